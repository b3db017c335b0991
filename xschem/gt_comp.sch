v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
gt_comp.sch  StrongARM comparator with set-reset latch
---------------------------------------------------------------------------} 120 -760 0 0 0.3 0.3 {}
T {Both inputs are tracked onto equal capacitors while track is high and held
from its fall, before clk rises. The biquad's amplifier drives bp open loop in
its hold, so without the hold capacitors the pair's kickback pulled bp 60 mV
below vth within the decision.
C1 to C8 and C11 to C16 are estimated wire loads. Every latch net carries one,
as wake_fp stopped at slow_cold without them.} 900 -640 0 0 0.2 0.2 {}
T {Track and hold} 200 -40 0 0 0.3 0.3 {}
T {the biquad's gt_tgate
sizes, 8 ns with the
hold capacitor} 400 200 0 0 0.2 0.2 {}
T {0.5 pF, the kickback
of the pair lands on
both inputs alike} 560 280 0 0 0.2 0.2 {}
T {same switch on vth,
so that both inject
alike} 1480 200 0 0 0.2 0.2 {}
T {input pair, 128 um2 each,
the area that the 2 mV
offset at 3 sigma needs} 1120 230 0 0 0.2 0.2 {}
T {long tail limits the current,
so the pair stays in weak
inversion and gains before
the latch fires} 760 280 0 0 0.2 0.2 {}
T {enable, no evaluation
and so no kickback
while en is low} 1120 380 0 0 0.2 0.2 {}
T {latch NMOS, 24 um2,
a small share of its
mismatch reaches the input} 1190 -140 0 0 0.2 0.2 {}
T {latch PMOS, 0.04 of
its mismatch reaches
the input} 1130 -385 0 0 0.2 0.2 {}
T {reset} 600 -380 0 0 0.2 0.2 {}
T {reset} 1340 -380 0 0 0.2 0.2 {}
T {buffers keep the latch
load symmetric} 140 -385 0 0 0.2 0.2 {}
T {Set-reset latch} 2200 -480 0 0 0.3 0.3 {}
T {NOR latch, cmp} 1960 140 0 0 0.2 0.2 {}
T {NOR latch, cmpb} 2660 140 0 0 0.2 0.2 {}
N 120 -400 310 -400 {lab=vdd}
N 310 -400 320 -400 {lab=vdd}
N 320 -400 560 -400 {lab=vdd}
N 560 -400 570 -400 {lab=vdd}
N 570 -400 720 -400 {lab=vdd}
N 720 -400 730 -400 {lab=vdd}
N 730 -400 890 -400 {lab=vdd}
N 890 -400 900 -400 {lab=vdd}
N 900 -400 1100 -400 {lab=vdd}
N 1100 -400 1110 -400 {lab=vdd}
N 1110 -400 1270 -400 {lab=vdd}
N 1270 -400 1280 -400 {lab=vdd}
N 1280 -400 1430 -400 {lab=vdd}
N 1430 -400 1440 -400 {lab=vdd}
N 1440 -400 1680 -400 {lab=vdd}
N 1680 -400 1690 -400 {lab=vdd}
N 1690 -400 2020 -400 {lab=vdd}
N 2020 -400 2030 -400 {lab=vdd}
N 2030 -400 2730 -400 {lab=vdd}
N 2730 -400 2740 -400 {lab=vdd}
N 120 460 240 460 {lab=vss}
N 240 460 700 460 {lab=vss}
N 700 460 1000 460 {lab=vss}
N 1000 460 1010 460 {lab=vss}
N 1010 460 1080 460 {lab=vss}
N 1080 460 1300 460 {lab=vss}
N 1300 460 1760 460 {lab=vss}
N 120 30 240 30 {lab=inp}
N 240 30 420 30 {lab=inp}
N 420 30 600 30 {lab=inp}
N 240 90 240 460 {lab=vss}
N 330 100 380 100 {lab=track}
N 640 100 690 100 {lab=trackb}
N 420 30 420 70 {lab=inp}
N 600 30 600 70 {lab=inp}
N 420 130 420 170 {lab=hold_p}
N 600 130 600 170 {lab=hold_p}
N 420 170 600 170 {lab=hold_p}
N 600 170 700 170 {lab=hold_p}
N 700 170 800 170 {lab=hold_p}
N 800 170 800 100 {lab=hold_p}
N 800 100 860 100 {lab=hold_p}
N 700 230 700 460 {lab=vss}
N 1760 30 1840 30 {lab=inn}
N 1580 30 1760 30 {lab=inn}
N 1400 30 1580 30 {lab=inn}
N 1580 30 1580 70 {lab=inn}
N 1400 30 1400 70 {lab=inn}
N 1760 90 1760 460 {lab=vss}
N 1580 130 1580 170 {lab=hold_n}
N 1400 130 1400 170 {lab=hold_n}
N 1400 170 1580 170 {lab=hold_n}
N 1300 170 1400 170 {lab=hold_n}
N 1200 170 1300 170 {lab=hold_n}
N 1200 100 1200 170 {lab=hold_n}
N 1140 100 1200 100 {lab=hold_n}
N 1300 230 1300 460 {lab=vss}
N 900 130 900 180 {lab=tail}
N 1100 130 1100 180 {lab=tail}
N 840 180 900 180 {lab=tail}
N 900 180 1000 180 {lab=tail}
N 1000 180 1100 180 {lab=tail}
N 1000 180 1000 220 {lab=tail}
N 1000 280 1000 310 {lab=tail_en}
N 1000 310 1000 340 {lab=tail_en}
N 1000 310 1080 310 {lab=tail_en}
N 1080 370 1080 460 {lab=vss}
N 900 370 960 370 {lab=en}
N 1000 400 1000 460 {lab=vss}
N 1000 370 1010 370 {lab=vss}
N 1010 370 1010 460 {lab=vss}
N 900 -330 900 -400 {lab=vdd}
N 900 -300 890 -300 {lab=vdd}
N 890 -300 890 -400 {lab=vdd}
N 1100 -330 1100 -400 {lab=vdd}
N 1100 -300 1110 -300 {lab=vdd}
N 1110 -300 1110 -400 {lab=vdd}
N 940 -300 940 -210 {lab=outp}
N 940 -210 940 -100 {lab=outp}
N 940 -210 1100 -210 {lab=outp}
N 1060 -300 1060 -190 {lab=outn}
N 1060 -190 1060 -100 {lab=outn}
N 900 -190 1060 -190 {lab=outn}
N 900 -270 900 -230 {lab=outn}
N 900 -230 900 -190 {lab=outn}
N 900 -190 900 -130 {lab=outn}
N 1100 -270 1100 -230 {lab=outp}
N 1100 -230 1100 -210 {lab=outp}
N 1100 -210 1100 -130 {lab=outp}
N 900 -70 900 0 {lab=x}
N 900 0 900 70 {lab=x}
N 1100 -70 1100 0 {lab=y}
N 1100 0 1100 70 {lab=y}
N 720 -330 720 -400 {lab=vdd}
N 720 -300 730 -300 {lab=vdd}
N 730 -300 730 -400 {lab=vdd}
N 720 -270 720 -230 {lab=outn}
N 720 -230 900 -230 {lab=outn}
N 660 -230 720 -230 {lab=outn}
N 380 -230 660 -230 {lab=outn}
N 470 -300 520 -300 {lab=clk}
N 560 -330 560 -400 {lab=vdd}
N 560 -300 570 -300 {lab=vdd}
N 570 -300 570 -400 {lab=vdd}
N 560 -270 560 0 {lab=x}
N 560 0 760 0 {lab=x}
N 760 0 900 0 {lab=x}
N 1280 -330 1280 -400 {lab=vdd}
N 1280 -300 1270 -300 {lab=vdd}
N 1270 -300 1270 -400 {lab=vdd}
N 1280 -270 1280 -230 {lab=outp}
N 1100 -230 1280 -230 {lab=outp}
N 1280 -230 1340 -230 {lab=outp}
N 1340 -230 1620 -230 {lab=outp}
N 1440 -330 1440 -400 {lab=vdd}
N 1440 -300 1430 -300 {lab=vdd}
N 1430 -300 1430 -400 {lab=vdd}
N 1440 -270 1440 0 {lab=y}
N 1240 0 1440 0 {lab=y}
N 1100 0 1240 0 {lab=y}
N 320 -330 320 -400 {lab=vdd}
N 320 -300 310 -300 {lab=vdd}
N 310 -300 310 -400 {lab=vdd}
N 320 -130 320 -100 {lab=vss}
N 320 -160 310 -160 {lab=vss}
N 310 -160 310 -100 {lab=vss}
N 310 -100 320 -100 {lab=vss}
N 260 -100 310 -100 {lab=vss}
N 360 -300 380 -300 {lab=outn}
N 380 -300 380 -230 {lab=outn}
N 380 -230 380 -160 {lab=outn}
N 360 -160 380 -160 {lab=outn}
N 320 -270 320 -230 {lab=set}
N 320 -230 320 -190 {lab=set}
N 200 -230 320 -230 {lab=set}
N 140 -230 200 -230 {lab=set}
N 1680 -330 1680 -400 {lab=vdd}
N 1680 -300 1690 -300 {lab=vdd}
N 1690 -300 1690 -400 {lab=vdd}
N 1680 -130 1680 -100 {lab=vss}
N 1680 -160 1690 -160 {lab=vss}
N 1690 -160 1690 -100 {lab=vss}
N 1680 -100 1690 -100 {lab=vss}
N 1690 -100 1740 -100 {lab=vss}
N 1640 -300 1620 -300 {lab=outp}
N 1620 -300 1620 -230 {lab=outp}
N 1620 -230 1620 -160 {lab=outp}
N 1620 -160 1640 -160 {lab=outp}
N 1680 -270 1680 -230 {lab=reset}
N 1680 -230 1680 -190 {lab=reset}
N 1680 -230 1760 -230 {lab=reset}
N 1760 -230 1920 -230 {lab=reset}
N 1920 -300 1920 -230 {lab=reset}
N 1920 -230 1920 40 {lab=reset}
N 1920 -300 1980 -300 {lab=reset}
N 1920 40 1980 40 {lab=reset}
N 2020 -330 2020 -400 {lab=vdd}
N 2020 -300 2030 -300 {lab=vdd}
N 2030 -300 2030 -400 {lab=vdd}
N 2020 -270 2020 -210 {lab=nor1}
N 2020 -210 2020 -150 {lab=nor1}
N 2020 -210 2100 -210 {lab=nor1}
N 2060 -120 2280 -120 {lab=cmpb}
N 2020 -90 2020 -50 {lab=cmp}
N 2020 -50 2020 10 {lab=cmp}
N 2020 -50 2200 -50 {lab=cmp}
N 2200 -50 2200 10 {lab=cmp}
N 2200 -50 2480 -50 {lab=cmp}
N 2020 70 2020 100 {lab=vss}
N 2020 40 2030 40 {lab=vss}
N 2030 40 2030 100 {lab=vss}
N 2200 70 2200 100 {lab=vss}
N 2200 40 2190 40 {lab=vss}
N 2190 40 2190 100 {lab=vss}
N 2020 100 2030 100 {lab=vss}
N 2030 100 2190 100 {lab=vss}
N 2190 100 2200 100 {lab=vss}
N 2280 -120 2280 -30 {lab=cmpb}
N 2280 -30 2280 40 {lab=cmpb}
N 2240 40 2280 40 {lab=cmpb}
N 2280 40 2280 130 {lab=cmpb}
N 2480 -120 2700 -120 {lab=cmp}
N 2480 -120 2480 -50 {lab=cmp}
N 2480 -50 2480 40 {lab=cmp}
N 2480 40 2520 40 {lab=cmp}
N 2480 40 2480 160 {lab=cmp}
N 2480 160 2620 160 {lab=cmp}
N 2620 160 2900 160 {lab=cmp}
N 2740 -330 2740 -400 {lab=vdd}
N 2740 -300 2730 -300 {lab=vdd}
N 2730 -300 2730 -400 {lab=vdd}
N 2740 -270 2740 -210 {lab=nor2}
N 2740 -210 2740 -150 {lab=nor2}
N 2660 -210 2740 -210 {lab=nor2}
N 2740 -90 2740 -30 {lab=cmpb}
N 2740 -30 2740 10 {lab=cmpb}
N 2560 -30 2740 -30 {lab=cmpb}
N 2560 -30 2560 10 {lab=cmpb}
N 2280 -30 2560 -30 {lab=cmpb}
N 2740 70 2740 100 {lab=vss}
N 2740 40 2730 40 {lab=vss}
N 2730 40 2730 100 {lab=vss}
N 2560 70 2560 100 {lab=vss}
N 2560 40 2570 40 {lab=vss}
N 2570 40 2570 100 {lab=vss}
N 2560 100 2570 100 {lab=vss}
N 2570 100 2730 100 {lab=vss}
N 2730 100 2740 100 {lab=vss}
N 2780 -300 2840 -300 {lab=set}
N 2840 -300 2840 -120 {lab=set}
N 2840 -120 2840 40 {lab=set}
N 2780 40 2840 40 {lab=set}
C {iopin.sym} 120 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} 120 460 2 0 {name=p2 lab=vss}
C {ipin.sym} 120 30 0 0 {name=p3 lab=inp}
C {ipin.sym} 1840 30 2 0 {name=p4 lab=inn}
C {ipin.sym} 470 -300 0 0 {name=p5 lab=clk}
C {ipin.sym} 330 100 0 0 {name=p6 lab=track}
C {ipin.sym} 690 100 2 0 {name=p7 lab=trackb}
C {ipin.sym} 900 370 0 0 {name=p8 lab=en}
C {opin.sym} 2900 160 0 0 {name=p9 lab=cmp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 1 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 1 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 100 0 0 {name=M28 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C9 w=18.1u l=18.1u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C10 w=18.1u l=18.1u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M1 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 1 {name=M2 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 250 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 370 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 1 {name=M4 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -100 0 0 {name=M5 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 1 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 1 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -300 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 1 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -160 0 1 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -300 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -160 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -120 0 1 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 40 0 1 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -300 0 1 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -120 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 40 0 1 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 40 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 30 0 0 {name=C1 C=3f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 30 0 0 {name=C2 C=3f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 -200 0 0 {name=C3 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1340 -200 0 0 {name=C4 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2620 190 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 60 0 0 {name=C6 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 60 0 0 {name=C7 C=5f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 210 0 0 {name=C8 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 340 0 0 {name=C11 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 -200 0 0 {name=C12 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 -200 0 0 {name=C13 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 -180 0 0 {name=C14 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2660 -180 0 0 {name=C15 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2280 160 0 0 {name=C16 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 600 100 0 0 {name=l2 lab=vdd}
C {lab_wire.sym} 760 170 0 0 {name=l3 lab=hold_p}
C {lab_pin.sym} 1580 100 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l5 lab=track}
C {lab_pin.sym} 1400 100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1360 100 0 0 {name=l7 lab=trackb}
C {lab_wire.sym} 1260 170 0 0 {name=l8 lab=hold_n}
C {lab_pin.sym} 900 100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1100 100 0 0 {name=l10 lab=vss}
C {lab_wire.sym} 960 180 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 840 240 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1000 250 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 960 250 0 0 {name=l14 lab=clk}
C {lab_wire.sym} 1060 310 0 0 {name=l15 lab=tail_en}
C {lab_pin.sym} 900 -100 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1100 -100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=clk}
C {lab_wire.sym} 840 -230 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 660 -170 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 840 0 0 0 {name=l21 lab=x}
C {lab_pin.sym} 760 60 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l23 lab=clk}
C {lab_wire.sym} 1160 -230 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 1340 -170 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1480 -300 0 1 {name=l26 lab=clk}
C {lab_wire.sym} 1160 0 0 0 {name=l27 lab=y}
C {lab_pin.sym} 1240 60 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 260 -100 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 140 -230 0 0 {name=l30 lab=set}
C {lab_pin.sym} 200 -170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1740 -100 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 1860 -230 0 0 {name=l33 lab=reset}
C {lab_pin.sym} 1760 -170 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 2060 -210 0 0 {name=l35 lab=nor1}
C {lab_pin.sym} 2100 -150 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2020 -120 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2280 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2620 220 0 0 {name=l40 lab=vss}
C {lab_wire.sym} 2720 -210 0 0 {name=l41 lab=nor2}
C {lab_pin.sym} 2660 -150 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 2740 -120 0 1 {name=l43 lab=vdd}
C {lab_wire.sym} 2680 -30 0 0 {name=l44 lab=cmpb}
C {lab_pin.sym} 2740 100 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2840 -120 0 1 {name=l46 lab=set}
