v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
gt_envdet.sch  self-mixing envelope detector with replica
---------------------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
T {The carrier raises the detector's mean drain current, so env falls
below env_ref while the carrier is on. Three RC poles near 0.8 to 0.9 MHz
hold the 10 MHz ripple under 3 % of the step. The replica carries the
same filter, so the biquad's sampling load shifts env and env_ref alike.
C6 to C10 and C16 to C18 are estimated wire loads.} 700 -620 0 0 0.2 0.2 {}
T {Detector and filter} 0 -480 0 0 0.4 0.4 {}
T {coupling, 1 pF
against 0.1 pF
of gate} 130 -45 0 0 0.2 0.2 {}
T {gate bias, 100 kohm,
high-pass at 1.6 MHz
with C1} 240 -180 0 0 0.2 0.2 {}
T {detector in weak
inversion near 0.35 uA,
2 um long to limit DIBL} 420 -60 0 0 0.2 0.2 {}
T {drain load, 195 kohm,
step near 20 mV
at fast_hot} 700 -330 0 0 0.2 0.2 {}
T {first pole
near 0.8 MHz} 710 -110 0 0 0.2 0.2 {}
T {second section,
200 kohm} 930 -280 0 0 0.2 0.2 {}
T {second pole
near 0.9 MHz} 1130 -110 0 0 0.2 0.2 {}
T {third section,
400 kohm, light
on the second} 1190 -300 0 0 0.2 0.2 {}
T {third pole
near 0.9 MHz,
lower while
sampling} 1390 -110 0 0 0.2 0.2 {}
T {Replica, same devices, no carrier} 0 120 0 0 0.4 0.4 {}
T {bias diode,
four detectors
wide} -400 640 0 0 0.2 0.2 {}
T {keeps the
carrier off
the bias node} -180 640 0 0 0.2 0.2 {}
N 0 -400 580 -400 {lab=vdd}
N 0 0 100 0 {lab=vss}
N 100 0 300 0 {lab=vss}
N 300 0 580 0 {lab=vss}
N 580 0 590 0 {lab=vss}
N 590 0 700 0 {lab=vss}
N 700 0 860 0 {lab=vss}
N 860 0 1120 0 {lab=vss}
N 1120 0 1380 0 {lab=vss}
N 1380 0 1540 0 {lab=vss}
N 0 -100 100 -100 {lab=rf_in}
N 100 -100 170 -100 {lab=rf_in}
N 100 -40 100 0 {lab=vss}
N 230 -100 300 -100 {lab=gate}
N 300 -100 400 -100 {lab=gate}
N 400 -100 540 -100 {lab=gate}
N 300 -40 300 0 {lab=vss}
N 400 -140 400 -100 {lab=gate}
N 580 -100 590 -100 {lab=vss}
N 590 -100 590 0 {lab=vss}
N 580 -70 580 0 {lab=vss}
N 580 -130 580 -200 {lab=drain}
N 580 -320 580 -400 {lab=vdd}
N 580 -260 580 -200 {lab=drain}
N 580 -200 700 -200 {lab=drain}
N 700 -200 860 -200 {lab=drain}
N 860 -200 950 -200 {lab=drain}
N 700 -140 700 0 {lab=vss}
N 860 -140 860 0 {lab=vss}
N 1010 -200 1120 -200 {lab=filter}
N 1120 -200 1210 -200 {lab=filter}
N 1120 -140 1120 0 {lab=vss}
N 1270 -200 1380 -200 {lab=env}
N 1380 -200 1540 -200 {lab=env}
N 1540 -200 1640 -200 {lab=env}
N 1380 -140 1380 0 {lab=vss}
N 1540 -140 1540 0 {lab=vss}
N 480 200 580 200 {lab=vdd}
N -240 600 -230 600 {lab=vss}
N -230 600 -140 600 {lab=vss}
N -140 600 -60 600 {lab=vss}
N -60 600 170 600 {lab=vss}
N 170 600 300 600 {lab=vss}
N 300 600 580 600 {lab=vss}
N 580 600 590 600 {lab=vss}
N 590 600 700 600 {lab=vss}
N 700 600 860 600 {lab=vss}
N 860 600 1120 600 {lab=vss}
N 1120 600 1380 600 {lab=vss}
N 1380 600 1540 600 {lab=vss}
N -400 400 -300 400 {lab=ibias}
N -300 400 -240 400 {lab=ibias}
N -240 400 -140 400 {lab=ibias}
N -140 400 -60 400 {lab=ibias}
N -60 400 400 400 {lab=ibias}
N -240 500 -230 500 {lab=vss}
N -230 500 -230 600 {lab=vss}
N -240 470 -240 400 {lab=ibias}
N -280 500 -300 500 {lab=ibias}
N -300 500 -300 400 {lab=ibias}
N -240 530 -240 600 {lab=vss}
N -140 460 -140 600 {lab=vss}
N -60 460 -60 600 {lab=vss}
N 170 500 170 600 {lab=vss}
N 230 500 300 500 {lab=gate_ref}
N 300 500 400 500 {lab=gate_ref}
N 400 500 540 500 {lab=gate_ref}
N 300 560 300 600 {lab=vss}
N 400 460 400 500 {lab=gate_ref}
N 580 500 590 500 {lab=vss}
N 590 500 590 600 {lab=vss}
N 580 530 580 600 {lab=vss}
N 580 470 580 400 {lab=drain_ref}
N 580 280 580 200 {lab=vdd}
N 580 340 580 400 {lab=drain_ref}
N 580 400 700 400 {lab=drain_ref}
N 700 400 860 400 {lab=drain_ref}
N 860 400 950 400 {lab=drain_ref}
N 700 460 700 600 {lab=vss}
N 860 460 860 600 {lab=vss}
N 1010 400 1120 400 {lab=filter_ref}
N 1120 400 1210 400 {lab=filter_ref}
N 1120 460 1120 600 {lab=vss}
N 1270 400 1380 400 {lab=env_ref}
N 1380 400 1540 400 {lab=env_ref}
N 1540 400 1640 400 {lab=env_ref}
N 1380 460 1380 600 {lab=vss}
N 1540 460 1540 600 {lab=vss}
C {iopin.sym} 0 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} 0 0 2 0 {name=p2 lab=vss}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=rf_in}
C {opin.sym} 1640 -200 0 0 {name=p4 lab=env}
C {opin.sym} 1640 400 0 0 {name=p5 lab=env_ref}
C {ipin.sym} -400 400 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/cap_cmim.sym} 200 -100 3 0 {name=C1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -170 0 0 {name=R1 w=0.5u l=192u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 -290 0 0 {name=R2 w=0.5u l=380u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -170 0 0 {name=C2 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 -200 3 0 {name=R3 w=0.5u l=390u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 -170 0 0 {name=C3 w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1240 -200 3 0 {name=R4 w=0.5u l=780u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 -170 0 0 {name=C4 w=17u l=17u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 500 0 0 {name=M2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -140 430 0 0 {name=C5 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 -70 0 0 {name=C6 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 -170 0 0 {name=C7 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 -170 0 0 {name=C8 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 -70 0 0 {name=C9 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 430 0 0 {name=C10 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 500 3 0 {name=C11 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 430 0 0 {name=R11 w=0.5u l=192u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=M11 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 310 0 0 {name=R12 w=0.5u l=380u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 430 0 0 {name=C12 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 400 3 0 {name=R13 w=0.5u l=390u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 430 0 0 {name=C13 w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1240 400 3 0 {name=R14 w=0.5u l=780u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 430 0 0 {name=C14 w=17u l=17u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 530 0 0 {name=C16 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 430 0 0 {name=C17 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 430 0 0 {name=C18 C=10f model=cparasitic spiceprefix=X}
C {lab_wire.sym} 350 -100 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 400 -200 0 0 {name=l2 lab=ibias}
C {lab_wire.sym} 640 -200 0 0 {name=l4 lab=drain}
C {lab_wire.sym} 1070 -200 0 0 {name=l5 lab=filter}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 1540 600 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 350 500 0 0 {name=l9 lab=gate_ref}
C {lab_wire.sym} 640 400 0 0 {name=l11 lab=drain_ref}
C {lab_wire.sym} 1070 400 0 0 {name=l12 lab=filter_ref}
