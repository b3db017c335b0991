v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
gt_bias.sch  PTAT bias, start-up and replica references
---------------------------------------------------------------------------} -100 -900 0 0 0.3 0.3 {}
T {Start-up} -100 -700 0 0 0.4 0.4 {}
T {weak pull-up,
about 0.15 uA} 380 -470 0 0 0.2 0.2 {}
T {sense, sinks 1 uA
once the core runs} 440 -200 0 0 0.2 0.2 {}
T {kick, pulls gp low
while the core is off} 20 -200 0 0 0.2 0.2 {}
T {PTAT core on rppd} 560 -700 0 0 0.4 0.4 {}
T {PMOS unit,
1 uA per 8u/4u} 515 -545 0 0 0.2 0.2 {}
T {mirror diode} 1030 -545 0 0 0.2 0.2 {}
T {cascode,
line regulation} 500 -285 0 0 0.2 0.2 {}
T {weak inversion,
1 uA} 505 -145 0 0 0.2 0.2 {}
T {cascode,
line regulation} 1030 -285 0 0 0.2 0.2 {}
T {K = 8,
63 mV across R1} 1030 -145 0 0 0.2 0.2 {}
T {62 kohm typical,
1 uA PTAT at 27 C} 1090 -45 0 0 0.2 0.2 {}
T {0.5 uA into
the cascode diode} 1330 -545 0 0 0.2 0.2 {}
T {long diode,
same as in gt_amp} 1340 -145 0 0 0.2 0.2 {}
T {Current outputs} 1460 -700 0 0 0.4 0.4 {}
T {1 uA to
amplifier 1} 1570 -390 0 0 0.2 0.2 {}
T {1 uA to
amplifier 2} 1770 -390 0 0 0.2 0.2 {}
T {1 uA to the
envelope detector} 1970 -390 0 0 0.2 0.2 {}
T {Replica references and followers} 2160 -700 0 0 0.4 0.4 {}
T {3 uA into the
vref_in replica} 2330 -545 0 0 0.2 0.2 {}
T {level shift,
a quarter of MNF} 2100 -285 0 0 0.2 0.2 {}
T {6 units of MN1
at its 0.5 uA} 2100 -145 0 0 0.2 0.2 {}
T {follower, 12 uA,
1/gm about 3 kohm} 2530 -285 0 0 0.2 0.2 {}
T {12 uA
follower sink} 2370 -70 0 0 0.2 0.2 {}
T {3.76 pF, absorbs
switch charge} 2580 -60 0 0 0.2 0.2 {}
T {1 uA into a copy
of the amplifier bias} 2870 -470 0 0 0.2 0.2 {}
T {same as MNB
of gt_amp} 2700 -145 0 0 0.2 0.2 {}
T {replica of RL,
3 uA across 118 kohm} 2940 -560 0 0 0.2 0.2 {}
T {level shift,
a quarter of MPF} 2950 -405 0 0 0.2 0.2 {}
T {cascode} 3190 -275 0 0 0.2 0.2 {}
T {3 uA, same path as
the amplifier bleed} 3190 -145 0 0 0.2 0.2 {}
T {follower, 12 uA,
1/gm about 3 kohm} 3410 -405 0 0 0.2 0.2 {}
T {12 uA follower source} 3360 -592 0 0 0.2 0.2 {}
T {3.76 pF to vdd,
level follows vdd} 3620 -560 0 0 0.2 0.2 {}
T {3.76 pF, filters the
replica noise at gin} 2180 -420 0 0 0.2 0.2 {}
T {3.76 pF, filters the
replica noise at gout} 3000 -700 0 0 0.2 0.2 {}
N -100 -600 360 -600 {lab=vdd}
N 360 -600 370 -600 {lab=vdd}
N 370 -600 650 -600 {lab=vdd}
N 650 -600 660 -600 {lab=vdd}
N 660 -600 960 -600 {lab=vdd}
N 960 -600 970 -600 {lab=vdd}
N 970 -600 1260 -600 {lab=vdd}
N 1260 -600 1270 -600 {lab=vdd}
N 1270 -600 1560 -600 {lab=vdd}
N 1560 -600 1570 -600 {lab=vdd}
N 1570 -600 1760 -600 {lab=vdd}
N 1760 -600 1770 -600 {lab=vdd}
N 1770 -600 1960 -600 {lab=vdd}
N 1960 -600 1970 -600 {lab=vdd}
N 1970 -600 2260 -600 {lab=vdd}
N 2260 -600 2270 -600 {lab=vdd}
N 2270 -600 2460 -600 {lab=vdd}
N 2460 -600 2860 -600 {lab=vdd}
N 2860 -600 2870 -600 {lab=vdd}
N 2870 -600 3120 -600 {lab=vdd}
N 3120 -600 3340 -600 {lab=vdd}
N 3340 -600 3350 -600 {lab=vdd}
N 3350 -600 3520 -600 {lab=vdd}
N -100 60 150 60 {lab=vss}
N 150 60 160 60 {lab=vss}
N 160 60 350 60 {lab=vss}
N 350 60 360 60 {lab=vss}
N 360 60 650 60 {lab=vss}
N 650 60 660 60 {lab=vss}
N 660 60 960 60 {lab=vss}
N 960 60 1250 60 {lab=vss}
N 1250 60 1260 60 {lab=vss}
N 1260 60 2250 60 {lab=vss}
N 2250 60 2260 60 {lab=vss}
N 2260 60 2460 60 {lab=vss}
N 2460 60 2470 60 {lab=vss}
N 2470 60 2560 60 {lab=vss}
N 2560 60 2850 60 {lab=vss}
N 2850 60 2860 60 {lab=vss}
N 2860 60 3120 60 {lab=vss}
N 3120 60 3130 60 {lab=vss}
N 3130 60 3340 60 {lab=vss}
N 660 -550 660 -600 {lab=vdd}
N 660 -520 650 -520 {lab=vdd}
N 650 -520 650 -600 {lab=vdd}
N 960 -550 960 -600 {lab=vdd}
N 960 -520 970 -520 {lab=vdd}
N 970 -520 970 -600 {lab=vdd}
N 700 -520 860 -520 {lab=gp}
N 860 -520 920 -520 {lab=gp}
N 860 -520 860 -420 {lab=gp}
N 860 -420 960 -420 {lab=gp}
N 960 -490 960 -420 {lab=gp}
N 960 -420 960 -290 {lab=gp}
N 660 -490 660 -340 {lab=ga}
N 660 -340 660 -290 {lab=ga}
N 420 -340 660 -340 {lab=ga}
N 660 -340 760 -340 {lab=ga}
N 760 -340 760 -120 {lab=ga}
N 700 -120 760 -120 {lab=ga}
N 760 -120 920 -120 {lab=ga}
N 660 -260 650 -260 {lab=vss}
N 650 -260 650 -120 {lab=vss}
N 660 -230 660 -150 {lab=sa}
N 660 -120 650 -120 {lab=vss}
N 650 -120 650 60 {lab=vss}
N 660 -90 660 60 {lab=vss}
N 960 -260 970 -260 {lab=vss}
N 970 -260 970 -120 {lab=vss}
N 960 -230 960 -150 {lab=sb}
N 960 -120 970 -120 {lab=vss}
N 970 -120 970 -80 {lab=vss}
N 960 -90 960 -50 {lab=sr}
N 960 10 960 60 {lab=vss}
N 1260 -550 1260 -600 {lab=vdd}
N 1260 -520 1270 -520 {lab=vdd}
N 1270 -520 1270 -600 {lab=vdd}
N 1260 -490 1260 -200 {lab=vcn}
N 1260 -200 1260 -150 {lab=vcn}
N 1260 -200 1320 -200 {lab=vcn}
N 1320 -200 1320 -120 {lab=vcn}
N 1300 -120 1320 -120 {lab=vcn}
N 1260 -120 1250 -120 {lab=vss}
N 1250 -120 1250 60 {lab=vss}
N 1260 -90 1260 60 {lab=vss}
N 360 -550 360 -600 {lab=vdd}
N 360 -520 370 -520 {lab=vdd}
N 370 -520 370 -600 {lab=vdd}
N 360 -490 360 -260 {lab=x}
N 360 -260 360 -150 {lab=x}
N 200 -260 360 -260 {lab=x}
N 400 -120 420 -120 {lab=ga}
N 420 -120 420 -340 {lab=ga}
N 360 -120 350 -120 {lab=vss}
N 350 -120 350 60 {lab=vss}
N 360 -90 360 60 {lab=vss}
N 160 -290 160 -340 {lab=gp}
N 160 -260 150 -260 {lab=vss}
N 150 -260 150 60 {lab=vss}
N 160 -230 160 60 {lab=vss}
N 1560 -550 1560 -600 {lab=vdd}
N 1560 -520 1570 -520 {lab=vdd}
N 1570 -520 1570 -600 {lab=vdd}
N 1560 -490 1560 -420 {lab=ibp_amp1}
N 1560 -420 1600 -420 {lab=ibp_amp1}
N 1760 -550 1760 -600 {lab=vdd}
N 1760 -520 1770 -520 {lab=vdd}
N 1770 -520 1770 -600 {lab=vdd}
N 1760 -490 1760 -420 {lab=ibp_amp2}
N 1760 -420 1800 -420 {lab=ibp_amp2}
N 1960 -550 1960 -600 {lab=vdd}
N 1960 -520 1970 -520 {lab=vdd}
N 1970 -520 1970 -600 {lab=vdd}
N 1960 -490 1960 -420 {lab=ibp_env}
N 1960 -420 2000 -420 {lab=ibp_env}
N 2260 -550 2260 -600 {lab=vdd}
N 2260 -520 2270 -520 {lab=vdd}
N 2270 -520 2270 -600 {lab=vdd}
N 2260 -490 2260 -340 {lab=gin}
N 2260 -340 2260 -290 {lab=gin}
N 2260 -340 2360 -340 {lab=gin}
N 2360 -340 2360 -260 {lab=gin}
N 2300 -260 2360 -260 {lab=gin}
N 2360 -260 2420 -260 {lab=gin}
N 2260 -260 2250 -260 {lab=vss}
N 2250 -260 2250 -120 {lab=vss}
N 2260 -230 2260 -190 {lab=ri}
N 2260 -190 2260 -150 {lab=ri}
N 2260 -190 2320 -190 {lab=ri}
N 2320 -190 2320 -120 {lab=ri}
N 2300 -120 2320 -120 {lab=ri}
N 2260 -120 2250 -120 {lab=vss}
N 2250 -120 2250 60 {lab=vss}
N 2260 -90 2260 60 {lab=vss}
N 2460 -290 2460 -600 {lab=vdd}
N 2460 -260 2470 -260 {lab=vss}
N 2470 -260 2470 -210 {lab=vss}
N 2460 -230 2460 -190 {lab=vref_in}
N 2460 -190 2460 -150 {lab=vref_in}
N 2460 -190 2560 -190 {lab=vref_in}
N 2560 -190 2640 -190 {lab=vref_in}
N 2560 -190 2560 -150 {lab=vref_in}
N 2560 -90 2560 60 {lab=vss}
N 2460 -120 2470 -120 {lab=vss}
N 2470 -120 2470 60 {lab=vss}
N 2460 -90 2460 60 {lab=vss}
N 2860 -550 2860 -600 {lab=vdd}
N 2860 -520 2870 -520 {lab=vdd}
N 2870 -520 2870 -600 {lab=vdd}
N 2860 -490 2860 -200 {lab=nr}
N 2860 -200 2860 -150 {lab=nr}
N 2860 -200 2920 -200 {lab=nr}
N 2920 -200 2920 -120 {lab=nr}
N 2900 -120 2920 -120 {lab=nr}
N 2920 -120 3080 -120 {lab=nr}
N 2860 -120 2850 -120 {lab=vss}
N 2850 -120 2850 60 {lab=vss}
N 2860 -90 2860 60 {lab=vss}
N 3120 -550 3120 -600 {lab=vdd}
N 3120 -490 3120 -440 {lab=ro}
N 3120 -440 3120 -410 {lab=ro}
N 3120 -380 3110 -380 {lab=ro}
N 3110 -380 3110 -440 {lab=ro}
N 3110 -440 3120 -440 {lab=ro}
N 3120 -350 3120 -320 {lab=gout}
N 3120 -320 3120 -290 {lab=gout}
N 3120 -320 3220 -320 {lab=gout}
N 3220 -320 3220 -380 {lab=gout}
N 3160 -380 3220 -380 {lab=gout}
N 3220 -380 3300 -380 {lab=gout}
N 3120 -260 3130 -260 {lab=vss}
N 3130 -260 3130 -120 {lab=vss}
N 3120 -230 3120 -150 {lab=sro}
N 3120 -120 3130 -120 {lab=vss}
N 3130 -120 3130 60 {lab=vss}
N 3120 -90 3120 60 {lab=vss}
N 3340 -550 3340 -600 {lab=vdd}
N 3340 -520 3350 -520 {lab=vdd}
N 3350 -520 3350 -600 {lab=vdd}
N 3340 -490 3340 -460 {lab=vref_out}
N 3340 -460 3340 -440 {lab=vref_out}
N 3340 -440 3340 -410 {lab=vref_out}
N 3340 -460 3520 -460 {lab=vref_out}
N 3520 -460 3620 -460 {lab=vref_out}
N 3520 -490 3520 -460 {lab=vref_out}
N 3520 -550 3520 -600 {lab=vdd}
N 3340 -380 3350 -380 {lab=vref_out}
N 3350 -380 3350 -440 {lab=vref_out}
N 3350 -440 3340 -440 {lab=vref_out}
N 3340 -350 3340 60 {lab=vss}
C {iopin.sym} -100 -600 2 0 {name=p1 lab=vdd}
C {iopin.sym} -100 60 2 0 {name=p2 lab=vss}
C {opin.sym} 1600 -420 0 0 {name=p3 lab=ibp_amp1}
C {opin.sym} 1800 -420 0 0 {name=p4 lab=ibp_amp2}
C {opin.sym} 2000 -420 0 0 {name=p5 lab=ibp_env}
C {opin.sym} 2640 -190 0 0 {name=p6 lab=vref_in}
C {opin.sym} 3620 -460 0 0 {name=p7 lab=vref_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -520 0 1 {name=MPA l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -520 0 0 {name=MPB l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -260 0 1 {name=MCA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -120 0 1 {name=MNA l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -260 0 0 {name=MCB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -120 0 0 {name=MNB l=1u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 -20 0 0 {name=R1 w=0.5u l=122u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -520 0 0 {name=MPC l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -120 0 1 {name=MNC l=8u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -520 0 0 {name=MSP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -120 0 1 {name=MSS l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -260 0 1 {name=MSK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -520 0 0 {name=MO1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -520 0 0 {name=MO2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -520 0 0 {name=MO3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -520 0 0 {name=MO4 l=4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -260 0 1 {name=MRS l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -120 0 1 {name=MRI l=0.5u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -260 0 0 {name=MNF l=0.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -120 0 0 {name=MNI l=2u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2560 -120 0 0 {name=CI w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -520 0 0 {name=MO5 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -120 0 1 {name=MNR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3120 -520 0 0 {name=RO w=0.5u l=233u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -380 0 1 {name=MRD l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -260 0 0 {name=MCS l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -120 0 0 {name=MNS l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -380 0 0 {name=MPF l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -520 0 0 {name=MO6 l=4u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3520 -520 2 1 {name=CO w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
C {lab_wire.sym} 920 -420 0 0 {name=l1 lab=gp}
C {lab_wire.sym} 720 -340 0 0 {name=l2 lab=ga}
C {lab_pin.sym} 700 -260 0 1 {name=l3 lab=vcn}
C {lab_wire.sym} 660 -190 0 0 {name=l4 lab=sa}
C {lab_pin.sym} 920 -260 0 0 {name=l5 lab=vcn}
C {lab_wire.sym} 960 -190 0 0 {name=l6 lab=sb}
C {lab_pin.sym} 970 -80 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 960 -70 0 0 {name=l8 lab=sr}
C {lab_pin.sym} 1220 -520 0 0 {name=l9 lab=gp}
C {lab_wire.sym} 1260 -350 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 320 -520 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 360 -400 0 0 {name=l12 lab=x}
C {lab_pin.sym} 160 -340 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1520 -520 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 1720 -520 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 1920 -520 0 0 {name=l16 lab=gp}
C {lab_pin.sym} 2220 -520 0 0 {name=l17 lab=gp}
C {lab_wire.sym} 2320 -340 0 0 {name=l18 lab=gin}
C {lab_wire.sym} 2260 -170 0 0 {name=l19 lab=ri}
C {lab_pin.sym} 2470 -210 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2420 -120 0 0 {name=l21 lab=nr}
C {lab_pin.sym} 2820 -520 0 0 {name=l22 lab=gp}
C {lab_wire.sym} 2860 -350 0 0 {name=l23 lab=nr}
C {lab_wire.sym} 3120 -465 0 0 {name=l24 lab=ro}
C {lab_pin.sym} 3080 -260 0 0 {name=l25 lab=vcn}
C {lab_wire.sym} 3180 -320 0 0 {name=l26 lab=gout}
C {lab_wire.sym} 3120 -190 0 0 {name=l27 lab=sro}
C {lab_pin.sym} 3300 -520 0 0 {name=l28 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 2200 -330 0 0 {name=CFI w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 -360 0 0 {name=l40 lab=gin}
C {lab_pin.sym} 2200 -300 0 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3020 -620 0 0 {name=CFO w=50u l=50u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3020 -650 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 3020 -590 0 0 {name=l43 lab=gout}
