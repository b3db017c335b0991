* ---------------------------------------------------------------------------
* trim_codes.spice  trim codes of the biquad, written by trim_codes.py
* ---------------------------------------------------------------------------
* Generated file. Each pin is tied to vdd or vss through 1 kohm, as a trim
* register would drive it.

* measured at mid code: fp -0.200 %, Q -0.019 %, Hp +5.869 %

* chosen at typical: C2 15, C3 9, C4 16; predicted fp -0.055 %, Q -0.119 %, Hp -0.383 %
.subckt gt_trim_chosen vdd vss
+ c2_4 c2_3 c2_2 c2_1 c2_0 c3_4 c3_3 c3_2 c3_1 c3_0 c4_4 c4_3 c4_2 c4_1 c4_0
rc2_4 c2_4 vss 1k
rc2_3 c2_3 vdd 1k
rc2_2 c2_2 vdd 1k
rc2_1 c2_1 vdd 1k
rc2_0 c2_0 vdd 1k
rc3_4 c3_4 vss 1k
rc3_3 c3_3 vdd 1k
rc3_2 c3_2 vss 1k
rc3_1 c3_1 vss 1k
rc3_0 c3_0 vdd 1k
rc4_4 c4_4 vdd 1k
rc4_3 c4_3 vss 1k
rc4_2 c4_2 vss 1k
rc4_1 c4_1 vss 1k
rc4_0 c4_0 vss 1k
.ends gt_trim_chosen

* every array at mid code
.subckt gt_trim_mid vdd vss
+ c2_4 c2_3 c2_2 c2_1 c2_0 c3_4 c3_3 c3_2 c3_1 c3_0 c4_4 c4_3 c4_2 c4_1 c4_0
rc2_4 c2_4 vdd 1k
rc2_3 c2_3 vss 1k
rc2_2 c2_2 vss 1k
rc2_1 c2_1 vss 1k
rc2_0 c2_0 vss 1k
rc3_4 c3_4 vdd 1k
rc3_3 c3_3 vss 1k
rc3_2 c3_2 vss 1k
rc3_1 c3_1 vss 1k
rc3_0 c3_0 vss 1k
rc4_4 c4_4 vdd 1k
rc4_3 c4_3 vss 1k
rc4_2 c4_2 vss 1k
rc4_1 c4_1 vss 1k
rc4_0 c4_0 vss 1k
.ends gt_trim_mid
