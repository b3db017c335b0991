v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
gt_amp.sch  two-stage Miller amplifier, 40 dB
---------------------------------------------------------------------------} 40 -900 0 0 0.3 0.3 {}
T {The gain is set by current ratios and by the linear rppd load RL,
which holds it over the output swing.
CPA, CPD, CPI and CPO are estimated wire loads.} 900 -860 0 0 0.2 0.2 {}
T {Bias and cascode reference} 40 -700 0 0 0.4 0.4 {}
T {two VGS, gates
the cascodes} 30 -250 0 0 0.2 0.2 {}
T {bias diode,
1 uA from gt_bias} 30 -130 0 0 0.2 0.2 {}
T {copies ibias 1:1} 520 -125 0 0 0.2 0.2 {}
T {cascode, holds
the copy against
DIBL} 520 -245 0 0 0.2 0.2 {}
T {PMOS unit,
1 uA per 8u/4u} 300 -545 0 0 0.2 0.2 {}
T {First stage} 720 -700 0 0 0.4 0.4 {}
T {tail, 10 units,
10 uA} 1150 -545 0 0 0.2 0.2 {}
T {weak inversion
at 5 uA, short for
a high pole at d1} 970 -425 0 0 0.2 0.2 {}
T {same as MP1} 1310 -440 0 0 0.2 0.2 {}
T {mirror input,
10 units} 760 -125 0 0 0.2 0.2 {}
T {matches the drain
of MN1 to MN2} 750 -245 0 0 0.2 0.2 {}
T {mirror output,
8 units, k = 0.8} 1320 -125 0 0 0.2 0.2 {}
T {cascode, keeps
gds of MN2 off a} 1320 -245 0 0 0.2 0.2 {}
T {load diode, 2 units
at 1 uA, gain about 4} 1560 -80 0 0 0.2 0.2 {}
T {Second stage} 1620 -700 0 0 0.4 0.4 {}
T {16 units, 8 uA,
density of MN3} 1870 -125 0 0 0.2 0.2 {}
T {wide cascode, keeps
MN6 saturated at 85 C} 1870 -245 0 0 0.2 0.2 {}
T {linear load,
146 kohm} 1660 -560 0 0 0.2 0.2 {}
T {output bleed,
5.5 units, 5.5 uA} 2120 -545 0 0 0.2 0.2 {}
T {nulling, 10 kohm,
tracks 1/gm of MN6} 1520 -385 0 0 0.2 0.2 {}
T {Miller, 0.7 pF,
fc near 4 MHz} 1520 -510 0 0 0.2 0.2 {}
N 40 -600 440 -600 {lab=vdd}
N 440 -600 450 -600 {lab=vdd}
N 450 -600 1080 -600 {lab=vdd}
N 1080 -600 1090 -600 {lab=vdd}
N 1090 -600 1800 -600 {lab=vdd}
N 1800 -600 2050 -600 {lab=vdd}
N 2050 -600 2060 -600 {lab=vdd}
N 40 0 190 0 {lab=vss}
N 190 0 200 0 {lab=vss}
N 200 0 450 0 {lab=vss}
N 450 0 460 0 {lab=vss}
N 460 0 890 0 {lab=vss}
N 890 0 900 0 {lab=vss}
N 900 0 1260 0 {lab=vss}
N 1260 0 1270 0 {lab=vss}
N 1270 0 1490 0 {lab=vss}
N 1490 0 1500 0 {lab=vss}
N 1500 0 1800 0 {lab=vss}
N 1800 0 1810 0 {lab=vss}
N 60 -280 200 -280 {lab=ibias}
N 200 -280 260 -280 {lab=ibias}
N 200 -280 200 -250 {lab=ibias}
N 260 -280 260 -220 {lab=ibias}
N 240 -220 260 -220 {lab=ibias}
N 260 -220 410 -220 {lab=ibias}
N 200 -220 190 -220 {lab=vss}
N 190 -220 190 -100 {lab=vss}
N 200 -190 200 -160 {lab=nb}
N 200 -160 200 -130 {lab=nb}
N 200 -160 260 -160 {lab=nb}
N 260 -160 260 -100 {lab=nb}
N 240 -100 260 -100 {lab=nb}
N 260 -100 410 -100 {lab=nb}
N 200 -100 190 -100 {lab=vss}
N 190 -100 190 0 {lab=vss}
N 200 -70 200 0 {lab=vss}
N 450 -550 450 -600 {lab=vdd}
N 450 -520 440 -520 {lab=vdd}
N 440 -520 440 -600 {lab=vdd}
N 450 -490 450 -440 {lab=pb}
N 450 -440 450 -250 {lab=pb}
N 450 -440 510 -440 {lab=pb}
N 510 -440 510 -520 {lab=pb}
N 490 -520 510 -520 {lab=pb}
N 510 -520 1040 -520 {lab=pb}
N 450 -220 460 -220 {lab=vss}
N 460 -220 460 -100 {lab=vss}
N 450 -190 450 -130 {lab=sp}
N 450 -100 460 -100 {lab=vss}
N 460 -100 460 0 {lab=vss}
N 450 -70 450 0 {lab=vss}
N 1080 -550 1080 -600 {lab=vdd}
N 1080 -520 1090 -520 {lab=vdd}
N 1090 -520 1090 -600 {lab=vdd}
N 1080 -490 1080 -470 {lab=tail}
N 900 -470 910 -470 {lab=tail}
N 910 -470 1080 -470 {lab=tail}
N 1080 -470 1250 -470 {lab=tail}
N 1250 -470 1260 -470 {lab=tail}
N 900 -430 900 -470 {lab=tail}
N 900 -400 910 -400 {lab=tail}
N 910 -400 910 -470 {lab=tail}
N 1260 -430 1260 -470 {lab=tail}
N 1260 -400 1250 -400 {lab=tail}
N 1250 -400 1250 -470 {lab=tail}
N 720 -400 800 -400 {lab=inn}
N 800 -400 860 -400 {lab=inn}
N 1300 -400 1400 -400 {lab=inp}
N 900 -370 900 -330 {lab=d1}
N 900 -330 900 -250 {lab=d1}
N 900 -330 960 -330 {lab=d1}
N 960 -330 1080 -330 {lab=d1}
N 1080 -330 1080 -100 {lab=d1}
N 940 -100 1080 -100 {lab=d1}
N 1080 -100 1220 -100 {lab=d1}
N 900 -220 890 -220 {lab=vss}
N 890 -220 890 -100 {lab=vss}
N 900 -190 900 -130 {lab=s1}
N 900 -100 890 -100 {lab=vss}
N 890 -100 890 0 {lab=vss}
N 900 -70 900 0 {lab=vss}
N 1260 -370 1260 -330 {lab=a}
N 1260 -330 1260 -250 {lab=a}
N 1260 -220 1270 -220 {lab=vss}
N 1270 -220 1270 -100 {lab=vss}
N 1260 -190 1260 -130 {lab=s2}
N 1260 -100 1270 -100 {lab=vss}
N 1270 -100 1270 0 {lab=vss}
N 1260 -70 1260 0 {lab=vss}
N 1260 -330 1380 -330 {lab=a}
N 1380 -330 1500 -330 {lab=a}
N 1500 -330 1640 -330 {lab=a}
N 1500 -330 1500 -160 {lab=a}
N 1500 -160 1500 -130 {lab=a}
N 1500 -160 1580 -160 {lab=a}
N 1580 -160 1580 -100 {lab=a}
N 1540 -100 1580 -100 {lab=a}
N 1580 -100 1760 -100 {lab=a}
N 1500 -100 1490 -100 {lab=vss}
N 1490 -100 1490 0 {lab=vss}
N 1500 -70 1500 0 {lab=vss}
N 1640 -390 1640 -410 {lab=z}
N 1640 -470 1800 -470 {lab=out}
N 1800 -550 1800 -600 {lab=vdd}
N 1800 -490 1800 -470 {lab=out}
N 1800 -470 1800 -400 {lab=out}
N 1800 -400 1800 -250 {lab=out}
N 1800 -400 2050 -400 {lab=out}
N 2050 -400 2150 -400 {lab=out}
N 2150 -400 2260 -400 {lab=out}
N 2050 -490 2050 -400 {lab=out}
N 2050 -550 2050 -600 {lab=vdd}
N 2050 -520 2060 -520 {lab=vdd}
N 2060 -520 2060 -600 {lab=vdd}
N 1800 -220 1810 -220 {lab=vss}
N 1810 -220 1810 -100 {lab=vss}
N 1800 -190 1800 -130 {lab=s6}
N 1800 -100 1810 -100 {lab=vss}
N 1810 -100 1810 0 {lab=vss}
N 1800 -70 1800 0 {lab=vss}
C {iopin.sym} 40 -600 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 0 2 0 {name=p2 lab=vss}
C {ipin.sym} 1400 -400 2 0 {name=p3 lab=inp}
C {ipin.sym} 720 -400 0 0 {name=p4 lab=inn}
C {opin.sym} 2260 -400 0 0 {name=p5 lab=out}
C {ipin.sym} 60 -280 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -220 0 1 {name=MNC l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -100 0 0 {name=MNP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -220 0 0 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 -520 0 1 {name=MPB l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -520 0 0 {name=MPT l=4u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 -520 0 0 {name=MPS l=4u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MP1 l=0.3u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 1 {name=MP2 l=0.3u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 1 {name=MN1 l=0.5u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -220 0 1 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=MN2 l=0.5u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -220 0 0 {name=MC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -100 0 1 {name=MN3 l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 -300 0 0 {name=CPA C=3f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 -300 0 0 {name=CPD C=3f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 -370 0 0 {name=CPI C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -100 0 0 {name=MN6 l=0.5u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -220 0 0 {name=MC6 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 -520 0 0 {name=RL w=0.5u l=280u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1640 -360 2 1 {name=RZ w=0.5u l=20u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 -440 2 1 {name=CC w=21u l=21u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2150 -370 0 0 {name=CPO C=5f model=cparasitic spiceprefix=X}
C {lab_wire.sym} 240 -160 0 0 {name=l2 lab=nb}
C {lab_wire.sym} 450 -160 0 0 {name=l3 lab=sp}
C {lab_wire.sym} 450 -380 0 0 {name=l4 lab=pb}
C {lab_wire.sym} 1000 -470 0 0 {name=l5 lab=tail}
C {lab_wire.sym} 1040 -330 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 940 -220 0 1 {name=l7 lab=ibias}
C {lab_wire.sym} 900 -160 0 0 {name=l8 lab=s1}
C {lab_pin.sym} 1220 -220 0 0 {name=l9 lab=ibias}
C {lab_wire.sym} 1260 -160 0 0 {name=l10 lab=s2}
C {lab_wire.sym} 1460 -330 0 0 {name=l11 lab=a}
C {lab_pin.sym} 1380 -270 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 960 -270 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 800 -340 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1760 -220 0 0 {name=l15 lab=ibias}
C {lab_wire.sym} 1800 -160 0 0 {name=l16 lab=s6}
C {lab_wire.sym} 1640 -400 0 0 {name=l17 lab=z}
C {lab_pin.sym} 2010 -520 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 2150 -340 0 0 {name=l19 lab=vss}
