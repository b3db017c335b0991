ringdown_mid  pole Q of the bandpass at mid-code trim
* ---------------------------------------------------------------------------
* ringdown_mid.sp  biquad ring-down with every trim array at mid code
* ---------------------------------------------------------------------------

.param phases     = 0
.param references = 0

.include $ROOT/benches/biquad_fixture.spice
.include $ROOT/benches/ringdown_fixture.spice

* every array at mid code, the re-centred capacitor values
xtrim   vdd 0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_mid

.end
