v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
gt_clkgen.sch  two-phase non-overlapping clock with delayed phases
---------------------------------------------------------------------------} -440 -800 0 0 0.3 0.3 {}
T {Each phase rises only after the other's delayed phase has fallen, so the
non-overlap is the RC delay plus the gate delays. The delayed phases fall one
RC delay after the early ones, for bottom-plate sampling.
C10 to C18 are estimated wire loads.} 600 -680 0 0 0.2 0.2 {}
T {Phase 1} -440 -460 0 0 0.4 0.4 {}
T {input inverter} -330 -170 0 0 0.2 0.2 {}
T {long NOR, holds p1
1 ns clear of p2d} -30 -290 0 0 0.2 0.2 {}
T {p1 driver, 0.3 to 0.5 pF
of switch gates} 1640 -300 0 0 0.2 0.2 {}
T {delay, 50 kohm and 200 fF,
9 ns at tt, 7 ns at fast_hot} 560 420 0 0 0.2 0.2 {}
T {p1d driver, also
the feedback} 1640 540 0 0 0.2 0.2 {}
T {strobe is p1db on its own
driver, so the slicer evaluates
once p1d has opened} 1640 820 0 0 0.2 0.2 {}
T {Phase 2} -440 1160 0 0 0.4 0.4 {}
T {long NOR, holds p2
1 ns clear of p1d} -30 1390 0 0 0.2 0.2 {}
T {p2 driver, 0.3 to 0.5 pF
of switch gates} 1640 1380 0 0 0.2 0.2 {}
T {delay, 50 kohm and 200 fF,
9 ns at tt, 7 ns at fast_hot} 560 2100 0 0 0.2 0.2 {}
T {p2d driver, also
the feedback} 1640 2220 0 0 0.2 0.2 {}
N -440 0 -360 0 {lab=clk}
N -360 0 -300 0 {lab=clk}
N -360 0 -360 1680 {lab=clk}
N -360 1680 -30 1680 {lab=clk}
N -300 -60 -280 -60 {lab=clk}
N -300 -60 -300 0 {lab=clk}
N -300 0 -300 60 {lab=clk}
N -300 60 -280 60 {lab=clk}
N -240 -30 -240 0 {lab=clk_b}
N -240 0 -240 30 {lab=clk_b}
N -240 -90 -240 -110 {lab=vdd}
N -240 -60 -230 -60 {lab=vdd}
N -230 -60 -230 -110 {lab=vdd}
N -240 -110 -230 -110 {lab=vdd}
N -240 90 -240 110 {lab=vss}
N -240 60 -230 60 {lab=vss}
N -230 60 -230 110 {lab=vss}
N -240 110 -230 110 {lab=vss}
N -230 110 -140 110 {lab=vss}
N -140 110 60 110 {lab=vss}
N 60 110 70 110 {lab=vss}
N 70 110 200 110 {lab=vss}
N 200 110 210 110 {lab=vss}
N 210 110 300 110 {lab=vss}
N 300 110 420 110 {lab=vss}
N 420 110 430 110 {lab=vss}
N -240 0 -140 0 {lab=clk_b}
N -140 0 -30 0 {lab=clk_b}
N -140 60 -140 110 {lab=vss}
N -30 -150 20 -150 {lab=clk_b}
N -30 -150 -30 0 {lab=clk_b}
N -30 0 -30 60 {lab=clk_b}
N -30 60 20 60 {lab=clk_b}
N 60 -180 60 -200 {lab=vdd}
N 60 -150 70 -150 {lab=vdd}
N 70 -150 70 -200 {lab=vdd}
N 60 -200 70 -200 {lab=vdd}
N 60 -120 60 -90 {lab=p1_stack}
N 60 -30 60 0 {lab=p1_set}
N 60 0 60 30 {lab=p1_set}
N 60 0 210 0 {lab=p1_set}
N 210 0 210 30 {lab=p1_set}
N 210 0 300 0 {lab=p1_set}
N 300 0 360 0 {lab=p1_set}
N 60 90 60 110 {lab=vss}
N 60 60 70 60 {lab=vss}
N 70 60 70 110 {lab=vss}
N 210 90 210 110 {lab=vss}
N 210 60 200 60 {lab=vss}
N 200 60 200 110 {lab=vss}
N 300 60 300 110 {lab=vss}
N 360 -60 380 -60 {lab=p1_set}
N 360 -60 360 0 {lab=p1_set}
N 360 0 360 60 {lab=p1_set}
N 360 60 380 60 {lab=p1_set}
N 420 -30 420 0 {lab=p1_early}
N 420 0 420 30 {lab=p1_early}
N 420 -90 420 -110 {lab=vdd}
N 420 -60 430 -60 {lab=vdd}
N 430 -60 430 -110 {lab=vdd}
N 420 -110 430 -110 {lab=vdd}
N 420 90 420 110 {lab=vss}
N 420 60 430 60 {lab=vss}
N 430 60 430 110 {lab=vss}
N 420 0 540 0 {lab=p1_early}
N 540 -280 540 0 {lab=p1_early}
N 540 0 540 140 {lab=p1_early}
N 540 140 540 280 {lab=p1_early}
N 480 140 540 140 {lab=p1_early}
N 540 -280 600 -280 {lab=p1_early}
N 600 -340 620 -340 {lab=p1_early}
N 600 -340 600 -280 {lab=p1_early}
N 600 -280 600 -220 {lab=p1_early}
N 600 -220 620 -220 {lab=p1_early}
N 660 -310 660 -280 {lab=p1}
N 660 -280 660 -250 {lab=p1}
N 660 -370 660 -390 {lab=vdd}
N 660 -340 670 -340 {lab=vdd}
N 670 -340 670 -390 {lab=vdd}
N 660 -390 670 -390 {lab=vdd}
N 660 -190 660 -170 {lab=vss}
N 660 -220 670 -220 {lab=vss}
N 670 -220 670 -170 {lab=vss}
N 660 -170 670 -170 {lab=vss}
N 660 -280 1540 -280 {lab=p1}
N 540 0 600 0 {lab=p1_early}
N 600 -60 620 -60 {lab=p1_early}
N 600 -60 600 0 {lab=p1_early}
N 600 0 600 60 {lab=p1_early}
N 600 60 620 60 {lab=p1_early}
N 660 -30 660 0 {lab=p1_pre}
N 660 0 660 30 {lab=p1_pre}
N 660 -90 660 -110 {lab=vdd}
N 660 -60 670 -60 {lab=vdd}
N 670 -60 670 -110 {lab=vdd}
N 660 90 660 110 {lab=vss}
N 660 60 670 60 {lab=vss}
N 670 60 670 110 {lab=vss}
N 660 0 800 0 {lab=p1_pre}
N 800 -60 820 -60 {lab=p1_pre}
N 800 -60 800 0 {lab=p1_pre}
N 800 0 800 60 {lab=p1_pre}
N 800 60 820 60 {lab=p1_pre}
N 860 -30 860 0 {lab=p1b}
N 860 0 860 30 {lab=p1b}
N 860 -90 860 -110 {lab=vdd}
N 860 -60 870 -60 {lab=vdd}
N 870 -60 870 -110 {lab=vdd}
N 860 90 860 110 {lab=vss}
N 860 60 870 60 {lab=vss}
N 870 60 870 110 {lab=vss}
N 660 -110 670 -110 {lab=vdd}
N 670 -110 860 -110 {lab=vdd}
N 860 -110 870 -110 {lab=vdd}
N 660 110 670 110 {lab=vss}
N 670 110 860 110 {lab=vss}
N 860 110 870 110 {lab=vss}
N 860 0 1540 0 {lab=p1b}
N 540 280 600 280 {lab=p1_early}
N 660 280 740 280 {lab=p1_rc}
N 740 280 840 280 {lab=p1_rc}
N 740 340 740 390 {lab=vss}
N 840 220 860 220 {lab=p1_rc}
N 840 220 840 280 {lab=p1_rc}
N 840 280 840 340 {lab=p1_rc}
N 840 340 860 340 {lab=p1_rc}
N 900 250 900 280 {lab=p1_late}
N 900 280 900 310 {lab=p1_late}
N 900 190 900 170 {lab=vdd}
N 900 220 910 220 {lab=vdd}
N 910 220 910 170 {lab=vdd}
N 900 170 910 170 {lab=vdd}
N 900 370 900 390 {lab=vss}
N 900 340 910 340 {lab=vss}
N 910 340 910 390 {lab=vss}
N 740 390 900 390 {lab=vss}
N 900 390 910 390 {lab=vss}
N 900 280 1020 280 {lab=p1_late}
N 1020 280 1020 420 {lab=p1_late}
N 1020 420 1020 560 {lab=p1_late}
N 1020 560 1020 840 {lab=p1_late}
N 960 420 1020 420 {lab=p1_late}
N 1020 280 1080 280 {lab=p1_late}
N 1080 220 1100 220 {lab=p1_late}
N 1080 220 1080 280 {lab=p1_late}
N 1080 280 1080 340 {lab=p1_late}
N 1080 340 1100 340 {lab=p1_late}
N 1140 250 1140 280 {lab=p1db}
N 1140 280 1140 310 {lab=p1db}
N 1140 190 1140 170 {lab=vdd}
N 1140 220 1150 220 {lab=vdd}
N 1150 220 1150 170 {lab=vdd}
N 1140 170 1150 170 {lab=vdd}
N 1140 370 1140 390 {lab=vss}
N 1140 340 1150 340 {lab=vss}
N 1150 340 1150 390 {lab=vss}
N 1140 390 1150 390 {lab=vss}
N 1140 280 1540 280 {lab=p1db}
N 1020 560 1080 560 {lab=p1_late}
N 1080 500 1100 500 {lab=p1_late}
N 1080 500 1080 560 {lab=p1_late}
N 1080 560 1080 620 {lab=p1_late}
N 1080 620 1100 620 {lab=p1_late}
N 1140 530 1140 560 {lab=p1_late_b}
N 1140 560 1140 590 {lab=p1_late_b}
N 1140 470 1140 450 {lab=vdd}
N 1140 500 1150 500 {lab=vdd}
N 1150 500 1150 450 {lab=vdd}
N 1140 650 1140 670 {lab=vss}
N 1140 620 1150 620 {lab=vss}
N 1150 620 1150 670 {lab=vss}
N 1140 560 1240 560 {lab=p1_late_b}
N 1240 560 1340 560 {lab=p1_late_b}
N 1240 620 1240 670 {lab=vss}
N 1340 500 1360 500 {lab=p1_late_b}
N 1340 500 1340 560 {lab=p1_late_b}
N 1340 560 1340 620 {lab=p1_late_b}
N 1340 620 1360 620 {lab=p1_late_b}
N 1400 530 1400 560 {lab=p1d}
N 1400 560 1400 590 {lab=p1d}
N 1400 470 1400 450 {lab=vdd}
N 1400 500 1410 500 {lab=vdd}
N 1410 500 1410 450 {lab=vdd}
N 1400 650 1400 670 {lab=vss}
N 1400 620 1410 620 {lab=vss}
N 1410 620 1410 670 {lab=vss}
N 1140 450 1150 450 {lab=vdd}
N 1150 450 1400 450 {lab=vdd}
N 1400 450 1410 450 {lab=vdd}
N 1140 670 1150 670 {lab=vss}
N 1150 670 1240 670 {lab=vss}
N 1240 670 1400 670 {lab=vss}
N 1400 670 1410 670 {lab=vss}
N 1400 560 1540 560 {lab=p1d}
N 1020 840 1080 840 {lab=p1_late}
N 1080 780 1100 780 {lab=p1_late}
N 1080 780 1080 840 {lab=p1_late}
N 1080 840 1080 900 {lab=p1_late}
N 1080 900 1100 900 {lab=p1_late}
N 1140 810 1140 840 {lab=strobe}
N 1140 840 1140 870 {lab=strobe}
N 1140 750 1140 730 {lab=vdd}
N 1140 780 1150 780 {lab=vdd}
N 1150 780 1150 730 {lab=vdd}
N 1140 730 1150 730 {lab=vdd}
N 1140 930 1140 950 {lab=vss}
N 1140 900 1150 900 {lab=vss}
N 1150 900 1150 950 {lab=vss}
N 1140 950 1150 950 {lab=vss}
N 1140 840 1540 840 {lab=strobe}
N -30 1530 20 1530 {lab=clk}
N -30 1530 -30 1680 {lab=clk}
N -30 1680 -30 1740 {lab=clk}
N -30 1740 20 1740 {lab=clk}
N 60 1500 60 1480 {lab=vdd}
N 60 1530 70 1530 {lab=vdd}
N 70 1530 70 1480 {lab=vdd}
N 60 1480 70 1480 {lab=vdd}
N 60 1560 60 1590 {lab=p2_stack}
N 60 1650 60 1680 {lab=p2_set}
N 60 1680 60 1710 {lab=p2_set}
N 60 1680 210 1680 {lab=p2_set}
N 210 1680 210 1710 {lab=p2_set}
N 210 1680 300 1680 {lab=p2_set}
N 300 1680 360 1680 {lab=p2_set}
N 60 1770 60 1790 {lab=vss}
N 60 1740 70 1740 {lab=vss}
N 70 1740 70 1790 {lab=vss}
N 210 1770 210 1790 {lab=vss}
N 210 1740 200 1740 {lab=vss}
N 200 1740 200 1790 {lab=vss}
N 300 1740 300 1790 {lab=vss}
N 60 1790 70 1790 {lab=vss}
N 70 1790 200 1790 {lab=vss}
N 200 1790 210 1790 {lab=vss}
N 210 1790 300 1790 {lab=vss}
N 300 1790 420 1790 {lab=vss}
N 420 1790 430 1790 {lab=vss}
N 360 1620 380 1620 {lab=p2_set}
N 360 1620 360 1680 {lab=p2_set}
N 360 1680 360 1740 {lab=p2_set}
N 360 1740 380 1740 {lab=p2_set}
N 420 1650 420 1680 {lab=p2_early}
N 420 1680 420 1710 {lab=p2_early}
N 420 1590 420 1570 {lab=vdd}
N 420 1620 430 1620 {lab=vdd}
N 430 1620 430 1570 {lab=vdd}
N 420 1570 430 1570 {lab=vdd}
N 420 1770 420 1790 {lab=vss}
N 420 1740 430 1740 {lab=vss}
N 430 1740 430 1790 {lab=vss}
N 420 1680 540 1680 {lab=p2_early}
N 540 1400 540 1680 {lab=p2_early}
N 540 1680 540 1820 {lab=p2_early}
N 540 1820 540 1960 {lab=p2_early}
N 480 1820 540 1820 {lab=p2_early}
N 540 1400 600 1400 {lab=p2_early}
N 600 1340 620 1340 {lab=p2_early}
N 600 1340 600 1400 {lab=p2_early}
N 600 1400 600 1460 {lab=p2_early}
N 600 1460 620 1460 {lab=p2_early}
N 660 1370 660 1400 {lab=p2}
N 660 1400 660 1430 {lab=p2}
N 660 1310 660 1290 {lab=vdd}
N 660 1340 670 1340 {lab=vdd}
N 670 1340 670 1290 {lab=vdd}
N 660 1290 670 1290 {lab=vdd}
N 660 1490 660 1510 {lab=vss}
N 660 1460 670 1460 {lab=vss}
N 670 1460 670 1510 {lab=vss}
N 660 1510 670 1510 {lab=vss}
N 660 1400 1540 1400 {lab=p2}
N 540 1680 600 1680 {lab=p2_early}
N 600 1620 620 1620 {lab=p2_early}
N 600 1620 600 1680 {lab=p2_early}
N 600 1680 600 1740 {lab=p2_early}
N 600 1740 620 1740 {lab=p2_early}
N 660 1650 660 1680 {lab=p2_pre}
N 660 1680 660 1710 {lab=p2_pre}
N 660 1590 660 1570 {lab=vdd}
N 660 1620 670 1620 {lab=vdd}
N 670 1620 670 1570 {lab=vdd}
N 660 1770 660 1790 {lab=vss}
N 660 1740 670 1740 {lab=vss}
N 670 1740 670 1790 {lab=vss}
N 660 1680 800 1680 {lab=p2_pre}
N 800 1620 820 1620 {lab=p2_pre}
N 800 1620 800 1680 {lab=p2_pre}
N 800 1680 800 1740 {lab=p2_pre}
N 800 1740 820 1740 {lab=p2_pre}
N 860 1650 860 1680 {lab=p2b}
N 860 1680 860 1710 {lab=p2b}
N 860 1590 860 1570 {lab=vdd}
N 860 1620 870 1620 {lab=vdd}
N 870 1620 870 1570 {lab=vdd}
N 860 1770 860 1790 {lab=vss}
N 860 1740 870 1740 {lab=vss}
N 870 1740 870 1790 {lab=vss}
N 660 1570 670 1570 {lab=vdd}
N 670 1570 860 1570 {lab=vdd}
N 860 1570 870 1570 {lab=vdd}
N 660 1790 670 1790 {lab=vss}
N 670 1790 860 1790 {lab=vss}
N 860 1790 870 1790 {lab=vss}
N 860 1680 1540 1680 {lab=p2b}
N 540 1960 600 1960 {lab=p2_early}
N 660 1960 740 1960 {lab=p2_rc}
N 740 1960 840 1960 {lab=p2_rc}
N 740 2020 740 2070 {lab=vss}
N 840 1900 860 1900 {lab=p2_rc}
N 840 1900 840 1960 {lab=p2_rc}
N 840 1960 840 2020 {lab=p2_rc}
N 840 2020 860 2020 {lab=p2_rc}
N 900 1930 900 1960 {lab=p2_late}
N 900 1960 900 1990 {lab=p2_late}
N 900 1870 900 1850 {lab=vdd}
N 900 1900 910 1900 {lab=vdd}
N 910 1900 910 1850 {lab=vdd}
N 900 1850 910 1850 {lab=vdd}
N 900 2050 900 2070 {lab=vss}
N 900 2020 910 2020 {lab=vss}
N 910 2020 910 2070 {lab=vss}
N 740 2070 900 2070 {lab=vss}
N 900 2070 910 2070 {lab=vss}
N 900 1960 1020 1960 {lab=p2_late}
N 1020 1960 1020 2100 {lab=p2_late}
N 1020 2100 1020 2240 {lab=p2_late}
N 960 2100 1020 2100 {lab=p2_late}
N 1020 1960 1080 1960 {lab=p2_late}
N 1080 1900 1100 1900 {lab=p2_late}
N 1080 1900 1080 1960 {lab=p2_late}
N 1080 1960 1080 2020 {lab=p2_late}
N 1080 2020 1100 2020 {lab=p2_late}
N 1140 1930 1140 1960 {lab=p2db}
N 1140 1960 1140 1990 {lab=p2db}
N 1140 1870 1140 1850 {lab=vdd}
N 1140 1900 1150 1900 {lab=vdd}
N 1150 1900 1150 1850 {lab=vdd}
N 1140 1850 1150 1850 {lab=vdd}
N 1140 2050 1140 2070 {lab=vss}
N 1140 2020 1150 2020 {lab=vss}
N 1150 2020 1150 2070 {lab=vss}
N 1140 2070 1150 2070 {lab=vss}
N 1140 1960 1540 1960 {lab=p2db}
N 1020 2240 1080 2240 {lab=p2_late}
N 1080 2180 1100 2180 {lab=p2_late}
N 1080 2180 1080 2240 {lab=p2_late}
N 1080 2240 1080 2300 {lab=p2_late}
N 1080 2300 1100 2300 {lab=p2_late}
N 1140 2210 1140 2240 {lab=p2_late_b}
N 1140 2240 1140 2270 {lab=p2_late_b}
N 1140 2150 1140 2130 {lab=vdd}
N 1140 2180 1150 2180 {lab=vdd}
N 1150 2180 1150 2130 {lab=vdd}
N 1140 2330 1140 2350 {lab=vss}
N 1140 2300 1150 2300 {lab=vss}
N 1150 2300 1150 2350 {lab=vss}
N 1140 2240 1240 2240 {lab=p2_late_b}
N 1240 2240 1340 2240 {lab=p2_late_b}
N 1240 2300 1240 2350 {lab=vss}
N 1340 2180 1360 2180 {lab=p2_late_b}
N 1340 2180 1340 2240 {lab=p2_late_b}
N 1340 2240 1340 2300 {lab=p2_late_b}
N 1340 2300 1360 2300 {lab=p2_late_b}
N 1400 2210 1400 2240 {lab=p2d}
N 1400 2240 1400 2270 {lab=p2d}
N 1400 2150 1400 2130 {lab=vdd}
N 1400 2180 1410 2180 {lab=vdd}
N 1410 2180 1410 2130 {lab=vdd}
N 1400 2330 1400 2350 {lab=vss}
N 1400 2300 1410 2300 {lab=vss}
N 1410 2300 1410 2350 {lab=vss}
N 1140 2130 1150 2130 {lab=vdd}
N 1150 2130 1400 2130 {lab=vdd}
N 1400 2130 1410 2130 {lab=vdd}
N 1140 2350 1150 2350 {lab=vss}
N 1150 2350 1240 2350 {lab=vss}
N 1240 2350 1400 2350 {lab=vss}
N 1400 2350 1410 2350 {lab=vss}
N 1400 2240 1540 2240 {lab=p2d}
C {iopin.sym} -240 -110 2 0 {name=p1 lab=vdd}
C {iopin.sym} -240 110 2 0 {name=p2 lab=vss}
C {ipin.sym} -440 0 0 0 {name=p3 lab=clk}
C {opin.sym} 1540 -280 0 0 {name=p4 lab=p1}
C {opin.sym} 1540 0 0 0 {name=p5 lab=p1b}
C {opin.sym} 1540 560 0 0 {name=p6 lab=p1d}
C {opin.sym} 1540 280 0 0 {name=p7 lab=p1db}
C {opin.sym} 1540 1400 0 0 {name=p8 lab=p2}
C {opin.sym} 1540 1680 0 0 {name=p9 lab=p2b}
C {opin.sym} 1540 2240 0 0 {name=p10 lab=p2d}
C {opin.sym} 1540 1960 0 0 {name=p11 lab=p2db}
C {opin.sym} 1540 840 0 0 {name=p12 lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -60 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 60 0 0 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -150 0 0 {name=M10pa l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -60 0 1 {name=M10pb l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 60 0 0 {name=M10na l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 60 0 1 {name=M10nb l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M11p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M11n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=M12p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -220 0 0 {name=M12n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=M13p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=M13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=M14p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=M14n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 630 280 3 0 {name=R1 w=0.5u l=97u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 310 0 0 {name=C1 w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=M15p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=M15n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=M16p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 340 0 0 {name=M16n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 500 0 0 {name=M17p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 620 0 0 {name=M17n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 500 0 0 {name=M18p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 620 0 0 {name=M18n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 780 0 0 {name=M19p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 900 0 0 {name=M19n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1530 0 0 {name=M20pa l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1620 0 1 {name=M20pb l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1740 0 0 {name=M20na l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1740 0 1 {name=M20nb l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1620 0 0 {name=M21p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1740 0 0 {name=M21n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1340 0 0 {name=M22p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1460 0 0 {name=M22n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1620 0 0 {name=M23p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1740 0 0 {name=M23n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1620 0 0 {name=M24p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1740 0 0 {name=M24n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 630 1960 3 0 {name=R2 w=0.5u l=97u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 1990 0 0 {name=C2 w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1900 0 0 {name=M25p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2020 0 0 {name=M25n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1900 0 0 {name=M26p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2020 0 0 {name=M26n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2180 0 0 {name=M27p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2300 0 0 {name=M27n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2180 0 0 {name=M28p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2300 0 0 {name=M28n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 30 0 0 {name=C10 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 30 0 0 {name=C11 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 170 0 0 {name=C12 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 450 0 0 {name=C13 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 590 0 0 {name=C14 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 1710 0 0 {name=C15 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1850 0 0 {name=C16 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2130 0 0 {name=C17 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 2270 0 0 {name=C18 C=2f model=cparasitic spiceprefix=X}
C {lab_wire.sym} -80 0 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 60 -200 0 0 {name=l4 lab=vdd}
C {lab_wire.sym} 60 -105 0 0 {name=l5 lab=p1_stack}
C {lab_pin.sym} 60 -60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 100 -60 0 1 {name=l7 lab=p2d}
C {lab_pin.sym} 250 60 0 1 {name=l8 lab=p2d}
C {lab_wire.sym} 130 0 0 0 {name=l9 lab=p1_set}
C {lab_pin.sym} 420 -110 0 0 {name=l10 lab=vdd}
C {lab_wire.sym} 500 0 0 0 {name=l11 lab=p1_early}
C {lab_pin.sym} 480 200 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 660 -390 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 660 -170 0 0 {name=l14 lab=vss}
C {lab_wire.sym} 760 0 0 0 {name=l15 lab=p1_pre}
C {lab_pin.sym} 660 -110 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 660 110 0 0 {name=l17 lab=vss}
C {lab_wire.sym} 730 280 0 0 {name=l18 lab=p1_rc}
C {lab_pin.sym} 900 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 740 390 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 980 280 0 0 {name=l21 lab=p1_late}
C {lab_pin.sym} 960 480 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1140 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1140 390 0 0 {name=l24 lab=vss}
C {lab_wire.sym} 1300 560 0 0 {name=l25 lab=p1_late_b}
C {lab_pin.sym} 1140 450 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1140 670 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1140 730 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1140 950 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 60 1480 0 0 {name=l30 lab=vdd}
C {lab_wire.sym} 60 1575 0 0 {name=l31 lab=p2_stack}
C {lab_pin.sym} 60 1620 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 100 1620 0 1 {name=l33 lab=p1d}
C {lab_pin.sym} 250 1740 0 1 {name=l34 lab=p1d}
C {lab_wire.sym} 130 1680 0 0 {name=l35 lab=p2_set}
C {lab_pin.sym} 60 1790 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 420 1570 0 0 {name=l37 lab=vdd}
C {lab_wire.sym} 500 1680 0 0 {name=l38 lab=p2_early}
C {lab_pin.sym} 480 1880 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 1290 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 660 1510 0 0 {name=l41 lab=vss}
C {lab_wire.sym} 760 1680 0 0 {name=l42 lab=p2_pre}
C {lab_pin.sym} 660 1570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 1790 0 0 {name=l44 lab=vss}
C {lab_wire.sym} 730 1960 0 0 {name=l45 lab=p2_rc}
C {lab_pin.sym} 900 1850 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 740 2070 0 0 {name=l47 lab=vss}
C {lab_wire.sym} 980 1960 0 0 {name=l48 lab=p2_late}
C {lab_pin.sym} 960 2160 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1140 1850 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1140 2070 0 0 {name=l51 lab=vss}
C {lab_wire.sym} 1300 2240 0 0 {name=l52 lab=p2_late_b}
C {lab_pin.sym} 1140 2130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1140 2350 0 0 {name=l54 lab=vss}
