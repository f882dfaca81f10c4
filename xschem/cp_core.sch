v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Charge pump core} -400 -590 0 0 0.6 0.6 {}
T {Plates of X1 and Y2 follow CKA, plates of Y1 and X2 follow CKB} -400 -520 0 0 0.25 0.25 {}
T {Every PMOS switch gate is pulled to VSS to conduct and to its own rail or node when off, so the drive does not depend on the load} -400 -490 0 0 0.25 0.25 {}
T {Flying capacitors are 4 pF cap_cmim units with the bottom plate on the plate drive} -400 -460 0 0 0.25 0.25 {}
T {Branch A} 0 -370 0 0 0.4 0.4 {}
T {Stage 1} 100 -320 0 0 0.3 0.3 {}
T {Stage 2} 1200 -320 0 0 0.3 0.3 {}
T {20u, about 250 Ohm at ss_cold} 120 -90 0 0 0.2 0.2 {}
T {3 units, 12 pF, R_SSL 1.46 kOhm with the 16 pF of stage 2} 200 210 0 0 0.2 0.2 {}
T {40u, about 300 Ohm at ss_cold} 900 -90 0 0 0.2 0.2 {}
T {10u, gate to V1 within the dead time} 660 -218 0 1 0.2 0.2 {}
T {4u, gate down in 0.3 ns} 660 -118 0 1 0.2 0.2 {}
T {MS1A1 36u, MS1A2 12u, well within 0.3 V of the higher terminal} 740 315 0 0 0.2 0.2 {}
T {MS1A1 is 36u because the drawn well couples to V1 and GOX1 and lagged the X1 edge by 0.33 V at ff_hot with 12u} 740 340 0 0 0.2 0.2 {}
T {40u, about 300 Ohm at ss_cold} 1420 -90 0 0 0.2 0.2 {}
T {10u, gate to X2 before the plates move} 1120 -218 0 1 0.2 0.2 {}
T {4u, gate down in 0.3 ns} 1120 -118 0 1 0.2 0.2 {}
T {12u, well within 0.3 V of the higher terminal at ss_cold} 1200 315 0 0 0.2 0.2 {}
T {4 units, 16 pF} 1560 210 0 0 0.2 0.2 {}
T {30u, about 250 Ohm at ss_cold} 2460 -90 0 0 0.2 0.2 {}
T {16u, gate to VOUT within the dead time} 2220 -218 0 1 0.2 0.2 {}
T {4u, gate down in 0.3 ns} 2220 -118 0 1 0.2 0.2 {}
T {12u, well within 0.3 V of the higher terminal at ss_cold} 2300 315 0 0 0.2 0.2 {}
T {Branch B} 0 380 0 0 0.4 0.4 {}
T {20u, about 250 Ohm at ss_cold} 120 660 0 0 0.2 0.2 {}
T {3 units, 12 pF, R_SSL 1.46 kOhm with the 16 pF of stage 2} 200 960 0 0 0.2 0.2 {}
T {40u, about 300 Ohm at ss_cold} 900 660 0 0 0.2 0.2 {}
T {10u, gate to V1 within the dead time} 660 532 0 1 0.2 0.2 {}
T {4u, gate down in 0.3 ns} 660 632 0 1 0.2 0.2 {}
T {MS1B1 36u, MS1B2 12u, well within 0.3 V of the higher terminal} 740 1065 0 0 0.2 0.2 {}
T {MS1B1 is 36u because the drawn well couples to V1 and GOY1 and lagged the Y1 edge by 0.34 V at ff_hot with 12u} 740 1090 0 0 0.2 0.2 {}
T {40u, about 300 Ohm at ss_cold} 1420 660 0 0 0.2 0.2 {}
T {10u, gate to Y2 before the plates move} 1120 532 0 1 0.2 0.2 {}
T {4u, gate down in 0.3 ns} 1120 632 0 1 0.2 0.2 {}
T {12u, well within 0.3 V of the higher terminal at ss_cold} 1200 1065 0 0 0.2 0.2 {}
T {4 units, 16 pF} 1560 960 0 0 0.2 0.2 {}
T {30u, about 250 Ohm at ss_cold} 2460 660 0 0 0.2 0.2 {}
T {16u, gate to VOUT within the dead time} 2220 532 0 1 0.2 0.2 {}
T {4u, gate down in 0.3 ns} 2220 632 0 1 0.2 0.2 {}
T {12u, well within 0.3 V of the higher terminal at ss_cold} 2300 1065 0 0 0.2 0.2 {}
T {Stage-1 input gate pair} 0 1150 0 0 0.4 0.4 {}
T {Swings the MN1 gates from V1 to V1 + VDD} 0 1200 0 0 0.25 0.25 {}
T {0.8 pF, 10 times the gate load} 440 1290 0 0 0.2 0.2 {}
T {2u, clamps the low level to V1} 450 1440 0 0 0.2 0.2 {}
T {Pull-up timing pairs} 700 1150 0 0 0.4 0.4 {}
T {Swing from the rail - VDD to the rail, timed from GA and GB, so every switch is off before the plates move} 700 1200 0 0 0.25 0.25 {}
T {0.5 pF, 8 times the node load} 800 1660 0 0 0.2 0.2 {}
T {1u, clamps the high level to the rail} 800 1685 0 0 0.2 0.2 {}
T {0.5 pF, 8 times the node load} 1240 1660 0 0 0.2 0.2 {}
T {1u, clamps the high level to the rail} 1240 1685 0 0 0.2 0.2 {}
T {0.5 pF, 8 times the node load} 1680 1660 0 0 0.2 0.2 {}
T {1u, clamps the high level to the rail} 1680 1685 0 0 0.2 0.2 {}
T {0.5 pF, 8 times the node load} 2120 1660 0 0 0.2 0.2 {}
T {1u, clamps the high level to the rail} 2120 1685 0 0 0.2 0.2 {}
T {Plate and wire loads come from extraction of the drawn layout} 0 1760 0 0 0.3 0.3 {}
T {Precharge while PRE is high} 0 2060 0 0 0.4 0.4 {}
T {MPV is fed from VDD and its gate is shifted to V1, so it stays off when V1 runs ahead of VOUT at start-up} 0 2100 0 0 0.25 0.25 {}
T {1u, weaker than the pull-down} 40 2240 0 1 0.2 0.2 {}
T {4u, wins against the 1u pull-up} 40 2380 0 1 0.2 0.2 {}
T {1u, lifts PG in 20 ns} 480 2240 0 0 0.2 0.2 {}
T {4u, wins against the 1u pull-up} 470 2380 0 0 0.2 0.2 {}
T {200u, charges 500 pF to VDD - 0.15 V in 640 ns against 200 uA at tt} 680 2470 0 0 0.2 0.2 {}
T {12u, well follows the higher terminal} 1040 2330 0 0 0.2 0.2 {}
T {1u, weaker than the pull-down} 40 2640 0 1 0.2 0.2 {}
T {4u, wins against the 1u pull-up} 40 2780 0 1 0.2 0.2 {}
T {1u, holds PV at V1} 480 2640 0 0 0.2 0.2 {}
T {4u, wins against the 1u pull-up} 470 2780 0 0 0.2 0.2 {}
T {20u, V1 to VDD - 0.1 V in 300 ns at ss_cold} 680 2870 0 0 0.2 0.2 {}
T {12u, well follows the higher terminal} 1040 2730 0 0 0.2 0.2 {}
N 20 0 70 0 {lab=VDD}
N 130 0 240 0 {lab=X1}
N 240 0 420 0 {lab=X1}
N 420 0 600 0 {lab=X1}
N 600 0 800 0 {lab=X1}
N 800 0 850 0 {lab=X1}
N 100 -70 100 -40 {lab=GIX1}
N 100 0 100 120 {lab=VSS}
N 240 0 240 100 {lab=X1}
N 420 0 420 100 {lab=X1}
N 600 0 600 100 {lab=X1}
N 240 160 240 190 {lab=PLA1}
N 420 160 420 190 {lab=PLA1}
N 600 160 600 190 {lab=PLA1}
N 200 190 240 190 {lab=PLA1}
N 240 190 420 190 {lab=PLA1}
N 420 190 600 190 {lab=PLA1}
N 740 -180 740 -160 {lab=GOX1}
N 740 -160 740 -140 {lab=GOX1}
N 740 -160 880 -160 {lab=GOX1}
N 880 -160 880 -40 {lab=GOX1}
N 740 -260 740 -240 {lab=V1}
N 740 -260 840 -260 {lab=V1}
N 840 -260 840 -210 {lab=V1}
N 740 -210 840 -210 {lab=V1}
N 740 -80 740 -60 {lab=VSS}
N 740 -60 840 -60 {lab=VSS}
N 840 -110 840 -60 {lab=VSS}
N 740 -110 840 -110 {lab=VSS}
N 800 0 800 170 {lab=X1}
N 800 170 800 200 {lab=X1}
N 960 0 960 180 {lab=V1}
N 960 180 960 200 {lab=V1}
N 840 230 860 230 {lab=V1}
N 860 180 860 230 {lab=V1}
N 860 180 960 180 {lab=V1}
N 900 230 920 230 {lab=X1}
N 900 170 900 230 {lab=X1}
N 800 170 900 170 {lab=X1}
N 800 260 800 300 {lab=WX1}
N 960 260 960 300 {lab=WX1}
N 740 230 800 230 {lab=WX1}
N 740 230 740 300 {lab=WX1}
N 960 230 1020 230 {lab=WX1}
N 1020 230 1020 300 {lab=WX1}
N 740 300 800 300 {lab=WX1}
N 800 300 880 300 {lab=WX1}
N 880 300 960 300 {lab=WX1}
N 960 300 1020 300 {lab=WX1}
N 880 0 880 300 {lab=WX1}
N 910 0 960 0 {lab=V1}
N 960 0 1260 0 {lab=V1}
N 1260 0 1310 0 {lab=V1}
N 1200 -180 1200 -160 {lab=GIX2}
N 1200 -160 1200 -140 {lab=GIX2}
N 1200 -160 1340 -160 {lab=GIX2}
N 1340 -160 1340 -40 {lab=GIX2}
N 1200 -260 1200 -240 {lab=X2}
N 1200 -260 1400 -260 {lab=X2}
N 1400 -260 1400 0 {lab=X2}
N 1200 -210 1260 -210 {lab=WIX2}
N 1200 -80 1200 -60 {lab=VSS}
N 1200 -60 1300 -60 {lab=VSS}
N 1300 -110 1300 -60 {lab=VSS}
N 1200 -110 1300 -110 {lab=VSS}
N 1260 0 1260 170 {lab=V1}
N 1260 170 1260 200 {lab=V1}
N 1420 0 1420 180 {lab=X2}
N 1420 180 1420 200 {lab=X2}
N 1300 230 1320 230 {lab=X2}
N 1320 180 1320 230 {lab=X2}
N 1320 180 1420 180 {lab=X2}
N 1360 230 1380 230 {lab=V1}
N 1360 170 1360 230 {lab=V1}
N 1260 170 1360 170 {lab=V1}
N 1260 260 1260 300 {lab=WIX2}
N 1420 260 1420 300 {lab=WIX2}
N 1200 230 1260 230 {lab=WIX2}
N 1200 230 1200 300 {lab=WIX2}
N 1420 230 1480 230 {lab=WIX2}
N 1480 230 1480 300 {lab=WIX2}
N 1200 300 1260 300 {lab=WIX2}
N 1260 300 1340 300 {lab=WIX2}
N 1340 300 1420 300 {lab=WIX2}
N 1420 300 1480 300 {lab=WIX2}
N 1340 0 1340 300 {lab=WIX2}
N 1370 0 1400 0 {lab=X2}
N 1400 0 1420 0 {lab=X2}
N 1420 0 1600 0 {lab=X2}
N 1600 0 1780 0 {lab=X2}
N 1780 0 1960 0 {lab=X2}
N 1960 0 2140 0 {lab=X2}
N 2140 0 2360 0 {lab=X2}
N 2360 0 2410 0 {lab=X2}
N 1600 0 1600 100 {lab=X2}
N 1780 0 1780 100 {lab=X2}
N 1960 0 1960 100 {lab=X2}
N 2140 0 2140 100 {lab=X2}
N 1600 160 1600 190 {lab=PLA2}
N 1780 160 1780 190 {lab=PLA2}
N 1960 160 1960 190 {lab=PLA2}
N 2140 160 2140 190 {lab=PLA2}
N 1560 190 1600 190 {lab=PLA2}
N 1600 190 1780 190 {lab=PLA2}
N 1780 190 1960 190 {lab=PLA2}
N 1960 190 2140 190 {lab=PLA2}
N 2300 -180 2300 -160 {lab=GOX2}
N 2300 -160 2300 -140 {lab=GOX2}
N 2300 -160 2440 -160 {lab=GOX2}
N 2440 -160 2440 -40 {lab=GOX2}
N 2300 -260 2300 -240 {lab=VOUT}
N 2300 -260 2400 -260 {lab=VOUT}
N 2400 -260 2400 -210 {lab=VOUT}
N 2300 -210 2400 -210 {lab=VOUT}
N 2300 -80 2300 -60 {lab=VSS}
N 2300 -60 2400 -60 {lab=VSS}
N 2400 -110 2400 -60 {lab=VSS}
N 2300 -110 2400 -110 {lab=VSS}
N 2360 0 2360 170 {lab=X2}
N 2360 170 2360 200 {lab=X2}
N 2520 0 2520 180 {lab=VOUT}
N 2520 180 2520 200 {lab=VOUT}
N 2400 230 2420 230 {lab=VOUT}
N 2420 180 2420 230 {lab=VOUT}
N 2420 180 2520 180 {lab=VOUT}
N 2460 230 2480 230 {lab=X2}
N 2460 170 2460 230 {lab=X2}
N 2360 170 2460 170 {lab=X2}
N 2360 260 2360 300 {lab=WOX2}
N 2520 260 2520 300 {lab=WOX2}
N 2300 230 2360 230 {lab=WOX2}
N 2300 230 2300 300 {lab=WOX2}
N 2520 230 2580 230 {lab=WOX2}
N 2580 230 2580 300 {lab=WOX2}
N 2300 300 2360 300 {lab=WOX2}
N 2360 300 2440 300 {lab=WOX2}
N 2440 300 2520 300 {lab=WOX2}
N 2520 300 2580 300 {lab=WOX2}
N 2440 0 2440 300 {lab=WOX2}
N 2470 0 2520 0 {lab=VOUT}
N 2520 0 2640 0 {lab=VOUT}
N 20 750 70 750 {lab=VDD}
N 130 750 240 750 {lab=Y1}
N 240 750 420 750 {lab=Y1}
N 420 750 600 750 {lab=Y1}
N 600 750 800 750 {lab=Y1}
N 800 750 850 750 {lab=Y1}
N 100 680 100 710 {lab=GIY1}
N 100 750 100 870 {lab=VSS}
N 240 750 240 850 {lab=Y1}
N 420 750 420 850 {lab=Y1}
N 600 750 600 850 {lab=Y1}
N 240 910 240 940 {lab=PLB1}
N 420 910 420 940 {lab=PLB1}
N 600 910 600 940 {lab=PLB1}
N 200 940 240 940 {lab=PLB1}
N 240 940 420 940 {lab=PLB1}
N 420 940 600 940 {lab=PLB1}
N 740 570 740 590 {lab=GOY1}
N 740 590 740 610 {lab=GOY1}
N 740 590 880 590 {lab=GOY1}
N 880 590 880 710 {lab=GOY1}
N 740 490 740 510 {lab=V1}
N 740 490 840 490 {lab=V1}
N 840 490 840 540 {lab=V1}
N 740 540 840 540 {lab=V1}
N 740 670 740 690 {lab=VSS}
N 740 690 840 690 {lab=VSS}
N 840 640 840 690 {lab=VSS}
N 740 640 840 640 {lab=VSS}
N 800 750 800 920 {lab=Y1}
N 800 920 800 950 {lab=Y1}
N 960 750 960 930 {lab=V1}
N 960 930 960 950 {lab=V1}
N 840 980 860 980 {lab=V1}
N 860 930 860 980 {lab=V1}
N 860 930 960 930 {lab=V1}
N 900 980 920 980 {lab=Y1}
N 900 920 900 980 {lab=Y1}
N 800 920 900 920 {lab=Y1}
N 800 1010 800 1050 {lab=WY1}
N 960 1010 960 1050 {lab=WY1}
N 740 980 800 980 {lab=WY1}
N 740 980 740 1050 {lab=WY1}
N 960 980 1020 980 {lab=WY1}
N 1020 980 1020 1050 {lab=WY1}
N 740 1050 800 1050 {lab=WY1}
N 800 1050 880 1050 {lab=WY1}
N 880 1050 960 1050 {lab=WY1}
N 960 1050 1020 1050 {lab=WY1}
N 880 750 880 1050 {lab=WY1}
N 910 750 960 750 {lab=V1}
N 960 750 1260 750 {lab=V1}
N 1260 750 1310 750 {lab=V1}
N 1200 570 1200 590 {lab=GIY2}
N 1200 590 1200 610 {lab=GIY2}
N 1200 590 1340 590 {lab=GIY2}
N 1340 590 1340 710 {lab=GIY2}
N 1200 490 1200 510 {lab=Y2}
N 1200 490 1400 490 {lab=Y2}
N 1400 490 1400 750 {lab=Y2}
N 1200 540 1260 540 {lab=WIY2}
N 1200 670 1200 690 {lab=VSS}
N 1200 690 1300 690 {lab=VSS}
N 1300 640 1300 690 {lab=VSS}
N 1200 640 1300 640 {lab=VSS}
N 1260 750 1260 920 {lab=V1}
N 1260 920 1260 950 {lab=V1}
N 1420 750 1420 930 {lab=Y2}
N 1420 930 1420 950 {lab=Y2}
N 1300 980 1320 980 {lab=Y2}
N 1320 930 1320 980 {lab=Y2}
N 1320 930 1420 930 {lab=Y2}
N 1360 980 1380 980 {lab=V1}
N 1360 920 1360 980 {lab=V1}
N 1260 920 1360 920 {lab=V1}
N 1260 1010 1260 1050 {lab=WIY2}
N 1420 1010 1420 1050 {lab=WIY2}
N 1200 980 1260 980 {lab=WIY2}
N 1200 980 1200 1050 {lab=WIY2}
N 1420 980 1480 980 {lab=WIY2}
N 1480 980 1480 1050 {lab=WIY2}
N 1200 1050 1260 1050 {lab=WIY2}
N 1260 1050 1340 1050 {lab=WIY2}
N 1340 1050 1420 1050 {lab=WIY2}
N 1420 1050 1480 1050 {lab=WIY2}
N 1340 750 1340 1050 {lab=WIY2}
N 1370 750 1400 750 {lab=Y2}
N 1400 750 1420 750 {lab=Y2}
N 1420 750 1600 750 {lab=Y2}
N 1600 750 1780 750 {lab=Y2}
N 1780 750 1960 750 {lab=Y2}
N 1960 750 2140 750 {lab=Y2}
N 2140 750 2360 750 {lab=Y2}
N 2360 750 2410 750 {lab=Y2}
N 1600 750 1600 850 {lab=Y2}
N 1780 750 1780 850 {lab=Y2}
N 1960 750 1960 850 {lab=Y2}
N 2140 750 2140 850 {lab=Y2}
N 1600 910 1600 940 {lab=PLB2}
N 1780 910 1780 940 {lab=PLB2}
N 1960 910 1960 940 {lab=PLB2}
N 2140 910 2140 940 {lab=PLB2}
N 1560 940 1600 940 {lab=PLB2}
N 1600 940 1780 940 {lab=PLB2}
N 1780 940 1960 940 {lab=PLB2}
N 1960 940 2140 940 {lab=PLB2}
N 2300 570 2300 590 {lab=GOY2}
N 2300 590 2300 610 {lab=GOY2}
N 2300 590 2440 590 {lab=GOY2}
N 2440 590 2440 710 {lab=GOY2}
N 2300 490 2300 510 {lab=VOUT}
N 2300 490 2400 490 {lab=VOUT}
N 2400 490 2400 540 {lab=VOUT}
N 2300 540 2400 540 {lab=VOUT}
N 2300 670 2300 690 {lab=VSS}
N 2300 690 2400 690 {lab=VSS}
N 2400 640 2400 690 {lab=VSS}
N 2300 640 2400 640 {lab=VSS}
N 2360 750 2360 920 {lab=Y2}
N 2360 920 2360 950 {lab=Y2}
N 2520 750 2520 930 {lab=VOUT}
N 2520 930 2520 950 {lab=VOUT}
N 2400 980 2420 980 {lab=VOUT}
N 2420 930 2420 980 {lab=VOUT}
N 2420 930 2520 930 {lab=VOUT}
N 2460 980 2480 980 {lab=Y2}
N 2460 920 2460 980 {lab=Y2}
N 2360 920 2460 920 {lab=Y2}
N 2360 1010 2360 1050 {lab=WOY2}
N 2520 1010 2520 1050 {lab=WOY2}
N 2300 980 2360 980 {lab=WOY2}
N 2300 980 2300 1050 {lab=WOY2}
N 2520 980 2580 980 {lab=WOY2}
N 2580 980 2580 1050 {lab=WOY2}
N 2300 1050 2360 1050 {lab=WOY2}
N 2360 1050 2440 1050 {lab=WOY2}
N 2440 1050 2520 1050 {lab=WOY2}
N 2520 1050 2580 1050 {lab=WOY2}
N 2440 750 2440 1050 {lab=WOY2}
N 2470 750 2520 750 {lab=VOUT}
N 2520 750 2640 750 {lab=VOUT}
N 180 1450 200 1450 {lab=GIY1}
N 200 1400 200 1450 {lab=GIY1}
N 200 1400 340 1400 {lab=GIY1}
N 280 1450 300 1450 {lab=GIX1}
N 280 1390 280 1450 {lab=GIX1}
N 140 1390 280 1390 {lab=GIX1}
N 140 1330 140 1370 {lab=GIX1}
N 140 1370 140 1390 {lab=GIX1}
N 140 1390 140 1420 {lab=GIX1}
N 340 1330 340 1370 {lab=GIY1}
N 340 1370 340 1400 {lab=GIY1}
N 340 1400 340 1420 {lab=GIY1}
N 140 1250 140 1270 {lab=GB}
N 340 1250 340 1270 {lab=GA}
N 80 1370 140 1370 {lab=GIX1}
N 340 1370 400 1370 {lab=GIY1}
N 140 1480 140 1510 {lab=V1}
N 340 1480 340 1510 {lab=V1}
N 80 1510 140 1510 {lab=V1}
N 140 1510 340 1510 {lab=V1}
N 80 1450 140 1450 {lab=VSS}
N 340 1450 400 1450 {lab=VSS}
N 860 1390 860 1420 {lab=V1}
N 1060 1390 1060 1420 {lab=V1}
N 800 1450 860 1450 {lab=V1}
N 800 1390 800 1450 {lab=V1}
N 1060 1450 1120 1450 {lab=V1}
N 1120 1390 1120 1450 {lab=V1}
N 800 1390 860 1390 {lab=V1}
N 860 1390 1060 1390 {lab=V1}
N 1060 1390 1120 1390 {lab=V1}
N 900 1450 920 1450 {lab=QA}
N 920 1450 920 1500 {lab=QA}
N 920 1500 1060 1500 {lab=QA}
N 1000 1450 1020 1450 {lab=PA}
N 1000 1450 1000 1510 {lab=PA}
N 860 1510 1000 1510 {lab=PA}
N 860 1480 860 1510 {lab=PA}
N 860 1510 860 1530 {lab=PA}
N 860 1530 860 1550 {lab=PA}
N 1060 1480 1060 1500 {lab=QA}
N 1060 1500 1060 1530 {lab=QA}
N 1060 1530 1060 1550 {lab=QA}
N 860 1610 860 1630 {lab=GA}
N 1060 1610 1060 1630 {lab=GAN}
N 800 1530 860 1530 {lab=PA}
N 1060 1530 1120 1530 {lab=QA}
N 1300 1390 1300 1420 {lab=V1}
N 1500 1390 1500 1420 {lab=V1}
N 1240 1450 1300 1450 {lab=V1}
N 1240 1390 1240 1450 {lab=V1}
N 1500 1450 1560 1450 {lab=V1}
N 1560 1390 1560 1450 {lab=V1}
N 1240 1390 1300 1390 {lab=V1}
N 1300 1390 1500 1390 {lab=V1}
N 1500 1390 1560 1390 {lab=V1}
N 1340 1450 1360 1450 {lab=QB}
N 1360 1450 1360 1500 {lab=QB}
N 1360 1500 1500 1500 {lab=QB}
N 1440 1450 1460 1450 {lab=PB}
N 1440 1450 1440 1510 {lab=PB}
N 1300 1510 1440 1510 {lab=PB}
N 1300 1480 1300 1510 {lab=PB}
N 1300 1510 1300 1530 {lab=PB}
N 1300 1530 1300 1550 {lab=PB}
N 1500 1480 1500 1500 {lab=QB}
N 1500 1500 1500 1530 {lab=QB}
N 1500 1530 1500 1550 {lab=QB}
N 1300 1610 1300 1630 {lab=GB}
N 1500 1610 1500 1630 {lab=GBN}
N 1240 1530 1300 1530 {lab=PB}
N 1500 1530 1560 1530 {lab=QB}
N 1740 1390 1740 1420 {lab=VOUT}
N 1940 1390 1940 1420 {lab=VOUT}
N 1680 1450 1740 1450 {lab=VOUT}
N 1680 1390 1680 1450 {lab=VOUT}
N 1940 1450 2000 1450 {lab=VOUT}
N 2000 1390 2000 1450 {lab=VOUT}
N 1680 1390 1740 1390 {lab=VOUT}
N 1740 1390 1940 1390 {lab=VOUT}
N 1940 1390 2000 1390 {lab=VOUT}
N 1780 1450 1800 1450 {lab=RA}
N 1800 1450 1800 1500 {lab=RA}
N 1800 1500 1940 1500 {lab=RA}
N 1880 1450 1900 1450 {lab=OA}
N 1880 1450 1880 1510 {lab=OA}
N 1740 1510 1880 1510 {lab=OA}
N 1740 1480 1740 1510 {lab=OA}
N 1740 1510 1740 1530 {lab=OA}
N 1740 1530 1740 1550 {lab=OA}
N 1940 1480 1940 1500 {lab=RA}
N 1940 1500 1940 1530 {lab=RA}
N 1940 1530 1940 1550 {lab=RA}
N 1740 1610 1740 1630 {lab=GA}
N 1940 1610 1940 1630 {lab=GAN}
N 1680 1530 1740 1530 {lab=OA}
N 1940 1530 2000 1530 {lab=RA}
N 2180 1390 2180 1420 {lab=VOUT}
N 2380 1390 2380 1420 {lab=VOUT}
N 2120 1450 2180 1450 {lab=VOUT}
N 2120 1390 2120 1450 {lab=VOUT}
N 2380 1450 2440 1450 {lab=VOUT}
N 2440 1390 2440 1450 {lab=VOUT}
N 2120 1390 2180 1390 {lab=VOUT}
N 2180 1390 2380 1390 {lab=VOUT}
N 2380 1390 2440 1390 {lab=VOUT}
N 2220 1450 2240 1450 {lab=RB}
N 2240 1450 2240 1500 {lab=RB}
N 2240 1500 2380 1500 {lab=RB}
N 2320 1450 2340 1450 {lab=OB}
N 2320 1450 2320 1510 {lab=OB}
N 2180 1510 2320 1510 {lab=OB}
N 2180 1480 2180 1510 {lab=OB}
N 2180 1510 2180 1530 {lab=OB}
N 2180 1530 2180 1550 {lab=OB}
N 2380 1480 2380 1500 {lab=RB}
N 2380 1500 2380 1530 {lab=RB}
N 2380 1530 2380 1550 {lab=RB}
N 2180 1610 2180 1630 {lab=GB}
N 2380 1610 2380 1630 {lab=GBN}
N 2120 1530 2180 1530 {lab=OB}
N 2380 1530 2440 1530 {lab=RB}
N 140 2190 140 2220 {lab=VOUT}
N 380 2190 380 2220 {lab=VOUT}
N 80 2250 140 2250 {lab=VOUT}
N 80 2190 80 2250 {lab=VOUT}
N 380 2250 440 2250 {lab=VOUT}
N 440 2190 440 2250 {lab=VOUT}
N 80 2190 140 2190 {lab=VOUT}
N 140 2190 380 2190 {lab=VOUT}
N 380 2190 440 2190 {lab=VOUT}
N 180 2250 200 2250 {lab=PG}
N 200 2250 200 2300 {lab=PG}
N 200 2300 380 2300 {lab=PG}
N 320 2250 340 2250 {lab=PGN}
N 320 2250 320 2310 {lab=PGN}
N 140 2310 320 2310 {lab=PGN}
N 140 2280 140 2310 {lab=PGN}
N 140 2310 140 2340 {lab=PGN}
N 140 2340 140 2360 {lab=PGN}
N 380 2280 380 2300 {lab=PG}
N 380 2300 380 2340 {lab=PG}
N 380 2340 380 2360 {lab=PG}
N 80 2340 140 2340 {lab=PGN}
N 380 2340 680 2340 {lab=PG}
N 140 2420 140 2440 {lab=VSS}
N 380 2420 380 2430 {lab=LO}
N 380 2430 380 2440 {lab=LO}
N 140 2390 260 2390 {lab=VSS}
N 260 2390 380 2390 {lab=VSS}
N 260 2390 260 2440 {lab=VSS}
N 80 2440 140 2440 {lab=VSS}
N 140 2440 260 2440 {lab=VSS}
N 720 2340 840 2340 {lab=WPO}
N 840 2340 940 2340 {lab=WPO}
N 940 2320 940 2340 {lab=WPO}
N 940 2340 940 2360 {lab=WPO}
N 840 2290 940 2290 {lab=WPO}
N 840 2290 840 2340 {lab=WPO}
N 840 2390 940 2390 {lab=WPO}
N 840 2340 840 2390 {lab=WPO}
N 720 2230 720 2310 {lab=VDD}
N 940 2230 940 2260 {lab=VDD}
N 980 2390 1000 2390 {lab=VDD}
N 1000 2230 1000 2390 {lab=VDD}
N 720 2230 940 2230 {lab=VDD}
N 940 2230 1000 2230 {lab=VDD}
N 720 2370 720 2450 {lab=VOUT}
N 940 2420 940 2450 {lab=VOUT}
N 980 2290 1020 2290 {lab=VOUT}
N 1020 2290 1020 2450 {lab=VOUT}
N 720 2450 940 2450 {lab=VOUT}
N 940 2450 1020 2450 {lab=VOUT}
N 140 2590 140 2620 {lab=V1}
N 380 2590 380 2620 {lab=V1}
N 80 2650 140 2650 {lab=V1}
N 80 2590 80 2650 {lab=V1}
N 380 2650 440 2650 {lab=V1}
N 440 2590 440 2650 {lab=V1}
N 80 2590 140 2590 {lab=V1}
N 140 2590 380 2590 {lab=V1}
N 380 2590 440 2590 {lab=V1}
N 180 2650 200 2650 {lab=PV}
N 200 2650 200 2700 {lab=PV}
N 200 2700 380 2700 {lab=PV}
N 320 2650 340 2650 {lab=PVN}
N 320 2650 320 2710 {lab=PVN}
N 140 2710 320 2710 {lab=PVN}
N 140 2680 140 2710 {lab=PVN}
N 140 2710 140 2740 {lab=PVN}
N 140 2740 140 2760 {lab=PVN}
N 380 2680 380 2700 {lab=PV}
N 380 2700 380 2740 {lab=PV}
N 380 2740 380 2760 {lab=PV}
N 80 2740 140 2740 {lab=PVN}
N 380 2740 680 2740 {lab=PV}
N 140 2820 140 2840 {lab=VSS}
N 380 2820 380 2830 {lab=LV}
N 380 2830 380 2840 {lab=LV}
N 140 2790 260 2790 {lab=VSS}
N 260 2790 380 2790 {lab=VSS}
N 260 2790 260 2840 {lab=VSS}
N 80 2840 140 2840 {lab=VSS}
N 140 2840 260 2840 {lab=VSS}
N 720 2740 840 2740 {lab=WPV}
N 840 2740 940 2740 {lab=WPV}
N 940 2720 940 2740 {lab=WPV}
N 940 2740 940 2760 {lab=WPV}
N 840 2690 940 2690 {lab=WPV}
N 840 2690 840 2740 {lab=WPV}
N 840 2790 940 2790 {lab=WPV}
N 840 2740 840 2790 {lab=WPV}
N 720 2630 720 2710 {lab=VDD}
N 940 2630 940 2660 {lab=VDD}
N 980 2790 1000 2790 {lab=VDD}
N 1000 2630 1000 2790 {lab=VDD}
N 720 2630 940 2630 {lab=VDD}
N 940 2630 1000 2630 {lab=VDD}
N 720 2770 720 2850 {lab=V1}
N 940 2820 940 2850 {lab=V1}
N 980 2690 1020 2690 {lab=V1}
N 1020 2690 1020 2850 {lab=V1}
N 720 2850 940 2850 {lab=V1}
N 940 2850 1020 2850 {lab=V1}
C {iopin.sym} -400 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -350 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 1 {name=p3 lab=VOUT}
C {ipin.sym} -400 -290 0 0 {name=p4 lab=PRE}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=PLA1}
C {ipin.sym} -400 -230 0 0 {name=p6 lab=PLB1}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=PLA2}
C {ipin.sym} -400 -170 0 0 {name=p8 lab=PLB2}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=GA}
C {ipin.sym} -400 -110 0 0 {name=p10 lab=GAN}
C {ipin.sym} -400 -80 0 0 {name=p11 lab=GB}
C {ipin.sym} -400 -50 0 0 {name=p12 lab=GBN}
C {ipin.sym} -400 -20 0 0 {name=p13 lab=PREB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -20 3 1 {name=MN1A l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 -70 0 0 {name=l2 lab=GIX1}
C {lab_pin.sym} 100 120 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 130 0 0 {name=C1A1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 130 0 0 {name=C1A2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 130 0 0 {name=C1A3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 200 190 0 0 {name=l4 lab=PLA1}
C {lab_wire.sym} 690 0 0 0 {name=l5 lab=X1}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -20 3 1 {name=MP1A l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -210 0 0 {name=MU1A l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -110 0 0 {name=MD1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -210 0 0 {name=l6 lab=PA}
C {lab_pin.sym} 700 -110 0 0 {name=l7 lab=GA}
C {lab_pin.sym} 740 -260 0 0 {name=l8 lab=V1}
C {lab_pin.sym} 740 -60 0 0 {name=l9 lab=VSS}
C {lab_wire.sym} 860 -160 0 0 {name=l10 lab=GOX1}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 230 0 1 {name=MS1A1 l=0.4u w=36u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 230 0 0 {name=MS1A2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1000 300 0 0 {name=l11 lab=WX1}
C {lab_wire.sym} 1120 0 0 0 {name=l12 lab=V1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -20 3 1 {name=MP2A l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -210 0 0 {name=MU2A l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -110 0 0 {name=MD2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -210 0 0 {name=l13 lab=PA}
C {lab_pin.sym} 1160 -110 0 0 {name=l14 lab=GA}
C {lab_pin.sym} 1260 -210 0 1 {name=l15 lab=WIX2}
C {lab_pin.sym} 1200 -60 0 0 {name=l16 lab=VSS}
C {lab_wire.sym} 1320 -160 0 0 {name=l17 lab=GIX2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 230 0 1 {name=MS2A1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 230 0 0 {name=MS2A2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1460 300 0 0 {name=l18 lab=WIX2}
C {sg13g2_pr/cap_cmim.sym} 1600 130 0 0 {name=C2A1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1780 130 0 0 {name=C2A2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 130 0 0 {name=C2A3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2140 130 0 0 {name=C2A4 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 190 0 0 {name=l19 lab=PLA2}
C {lab_wire.sym} 2290 0 0 0 {name=l20 lab=X2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -20 3 1 {name=MP3A l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -210 0 0 {name=MU3A l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -110 0 0 {name=MD3A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -210 0 0 {name=l21 lab=OB}
C {lab_pin.sym} 2260 -110 0 0 {name=l22 lab=GB}
C {lab_pin.sym} 2300 -260 0 0 {name=l23 lab=VOUT}
C {lab_pin.sym} 2300 -60 0 0 {name=l24 lab=VSS}
C {lab_wire.sym} 2420 -160 0 0 {name=l25 lab=GOX2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 230 0 1 {name=MS3A1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 230 0 0 {name=MS3A2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2560 300 0 0 {name=l26 lab=WOX2}
C {lab_pin.sym} 2640 0 0 1 {name=l27 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 730 3 1 {name=MN1B l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 100 680 0 0 {name=l29 lab=GIY1}
C {lab_pin.sym} 100 870 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 880 0 0 {name=C1B1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 880 0 0 {name=C1B2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 880 0 0 {name=C1B3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 200 940 0 0 {name=l31 lab=PLB1}
C {lab_wire.sym} 690 750 0 0 {name=l32 lab=Y1}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 730 3 1 {name=MP1B l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 540 0 0 {name=MU1B l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 0 0 {name=MD1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 540 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 700 640 0 0 {name=l34 lab=GB}
C {lab_pin.sym} 740 490 0 0 {name=l35 lab=V1}
C {lab_pin.sym} 740 690 0 0 {name=l36 lab=VSS}
C {lab_wire.sym} 860 590 0 0 {name=l37 lab=GOY1}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 980 0 1 {name=MS1B1 l=0.4u w=36u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 980 0 0 {name=MS1B2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1000 1050 0 0 {name=l38 lab=WY1}
C {lab_wire.sym} 1120 750 0 0 {name=l39 lab=V1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 730 3 1 {name=MP2B l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 540 0 0 {name=MU2B l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 640 0 0 {name=MD2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 540 0 0 {name=l40 lab=PB}
C {lab_pin.sym} 1160 640 0 0 {name=l41 lab=GB}
C {lab_pin.sym} 1260 540 0 1 {name=l42 lab=WIY2}
C {lab_pin.sym} 1200 690 0 0 {name=l43 lab=VSS}
C {lab_wire.sym} 1320 590 0 0 {name=l44 lab=GIY2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 980 0 1 {name=MS2B1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 980 0 0 {name=MS2B2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1460 1050 0 0 {name=l45 lab=WIY2}
C {sg13g2_pr/cap_cmim.sym} 1600 880 0 0 {name=C2B1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1780 880 0 0 {name=C2B2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 880 0 0 {name=C2B3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2140 880 0 0 {name=C2B4 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 940 0 0 {name=l46 lab=PLB2}
C {lab_wire.sym} 2290 750 0 0 {name=l47 lab=Y2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 730 3 1 {name=MP3B l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 540 0 0 {name=MU3B l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 640 0 0 {name=MD3B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 540 0 0 {name=l48 lab=OA}
C {lab_pin.sym} 2260 640 0 0 {name=l49 lab=GA}
C {lab_pin.sym} 2300 490 0 0 {name=l50 lab=VOUT}
C {lab_pin.sym} 2300 690 0 0 {name=l51 lab=VSS}
C {lab_wire.sym} 2420 590 0 0 {name=l52 lab=GOY2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 980 0 1 {name=MS3B1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 980 0 0 {name=MS3B2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2560 1050 0 0 {name=l53 lab=WOY2}
C {lab_pin.sym} 2640 750 0 1 {name=l54 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 140 1300 2 0 {name=CGX model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 1300 2 0 {name=CGY model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1450 0 1 {name=MKX l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1450 0 0 {name=MKY l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1250 0 0 {name=l55 lab=GB}
C {lab_pin.sym} 340 1250 0 1 {name=l56 lab=GA}
C {lab_pin.sym} 80 1370 0 0 {name=l57 lab=GIX1}
C {lab_pin.sym} 400 1370 0 1 {name=l58 lab=GIY1}
C {lab_pin.sym} 80 1510 0 0 {name=l59 lab=V1}
C {lab_pin.sym} 80 1450 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 400 1450 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 860 1580 0 0 {name=CTPA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1450 0 1 {name=MTPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 1580 0 0 {name=CTQA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1450 0 0 {name=MTQA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 980 1390 0 0 {name=l62 lab=V1}
C {lab_pin.sym} 860 1630 0 0 {name=l63 lab=GA}
C {lab_pin.sym} 1060 1630 0 1 {name=l64 lab=GAN}
C {lab_pin.sym} 800 1530 0 0 {name=l65 lab=PA}
C {lab_pin.sym} 1120 1530 0 1 {name=l66 lab=QA}
C {sg13g2_pr/cap_cmim.sym} 1300 1580 0 0 {name=CTPB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1450 0 1 {name=MTPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 1580 0 0 {name=CTQB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1450 0 0 {name=MTQB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1420 1390 0 0 {name=l67 lab=V1}
C {lab_pin.sym} 1300 1630 0 0 {name=l68 lab=GB}
C {lab_pin.sym} 1500 1630 0 1 {name=l69 lab=GBN}
C {lab_pin.sym} 1240 1530 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 1560 1530 0 1 {name=l71 lab=QB}
C {sg13g2_pr/cap_cmim.sym} 1740 1580 0 0 {name=CTOA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1450 0 1 {name=MTOA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1940 1580 0 0 {name=CTRA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1450 0 0 {name=MTRA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1860 1390 0 0 {name=l72 lab=VOUT}
C {lab_pin.sym} 1740 1630 0 0 {name=l73 lab=GA}
C {lab_pin.sym} 1940 1630 0 1 {name=l74 lab=GAN}
C {lab_pin.sym} 1680 1530 0 0 {name=l75 lab=OA}
C {lab_pin.sym} 2000 1530 0 1 {name=l76 lab=RA}
C {sg13g2_pr/cap_cmim.sym} 2180 1580 0 0 {name=CTOB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1450 0 1 {name=MTOB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 1580 0 0 {name=CTRB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 1450 0 0 {name=MTRB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2300 1390 0 0 {name=l77 lab=VOUT}
C {lab_pin.sym} 2180 1630 0 0 {name=l78 lab=GB}
C {lab_pin.sym} 2380 1630 0 1 {name=l79 lab=GBN}
C {lab_pin.sym} 2120 1530 0 0 {name=l80 lab=OB}
C {lab_pin.sym} 2440 1530 0 1 {name=l81 lab=RB}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2250 0 1 {name=MLP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2250 0 0 {name=MLP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 2390 0 0 {name=MLN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2390 0 1 {name=MLN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 300 2190 0 0 {name=l96 lab=VOUT}
C {lab_pin.sym} 80 2340 0 0 {name=l97 lab=PGN}
C {lab_wire.sym} 600 2340 0 0 {name=l98 lab=PG}
C {lab_pin.sym} 100 2390 0 0 {name=l99 lab=PREB}
C {lab_pin.sym} 420 2390 0 1 {name=l100 lab=PRE}
C {lab_pin.sym} 80 2440 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2340 0 0 {name=MPO l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2290 0 1 {name=MSPO1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2390 2 0 {name=MSPO2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 830 2340 0 0 {name=l102 lab=WPO}
C {lab_pin.sym} 720 2230 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 720 2450 0 0 {name=l104 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2650 0 1 {name=MLP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2650 0 0 {name=MLP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 2790 0 0 {name=MLN4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2790 0 1 {name=MLN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 300 2590 0 0 {name=l105 lab=V1}
C {lab_pin.sym} 80 2740 0 0 {name=l106 lab=PVN}
C {lab_wire.sym} 600 2740 0 0 {name=l107 lab=PV}
C {lab_pin.sym} 100 2790 0 0 {name=l108 lab=PREB}
C {lab_pin.sym} 420 2790 0 1 {name=l109 lab=PRE}
C {lab_pin.sym} 80 2840 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2740 0 0 {name=MPV l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2690 0 1 {name=MSPV1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2790 2 0 {name=MSPV2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 830 2740 0 0 {name=l111 lab=WPV}
C {lab_pin.sym} 720 2630 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 720 2850 0 0 {name=l113 lab=V1}
T {4u: in series with MLN1, passes PRE only while VDD is above VOUT} 440 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2470 0 1 {name=MLN5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l114 lab=ALO}
C {lab_pin.sym} 320 2500 0 0 {name=l115 lab=VSS}
N 320 2470 380 2470 {lab=VSS}
N 320 2470 320 2500 {lab=VSS}
N 320 2500 380 2500 {lab=VSS}
T {4u: in series with MLN3, passes PRE only while VDD is above V1} 440 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2870 0 1 {name=MLN6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2870 0 1 {name=l116 lab=ALV}
C {lab_pin.sym} 320 2900 0 0 {name=l117 lab=VSS}
N 320 2870 380 2870 {lab=VSS}
N 320 2870 320 2900 {lab=VSS}
N 320 2900 380 2900 {lab=VSS}
T {Precharge only from below VDD} 1200 2100 0 0 0.4 0.4 {}
T {A reset while regulating must not discharge VOUT or V1 into VDD. Each detector raises its AL output only while VDD is above its node by about 0.1 V (MA twice the width of MB), and only while PRE is high. The level shifters latch, so a precharge once started runs to VDD.} 1200 2140 0 0 0.2 0.2 {}
T {2u/1u and 1u/1u: the width ratio sets the 0.1 V margin} 1600 2230 0 0 0.2 0.2 {}
T {0.6u/8u sinks: 0.3 to 1 uA, only while PRE is high} 1600 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2260 0 0 {name=MAO l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2260 0 0 {name=MBO l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2370 0 0 {name=MCO1 l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2370 0 0 {name=MCO2 l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2370 0 1 {name=MRO l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2200 0 0 {name=l118 lab=VOUT}
C {lab_pin.sym} 1560 2200 0 1 {name=l119 lab=VDD}
C {lab_wire.sym} 1400 2320 0 0 {name=l120 lab=NGO}
C {lab_wire.sym} 1600 2340 0 0 {name=l121 lab=ALO}
C {lab_pin.sym} 1280 2370 0 0 {name=l122 lab=PRE}
C {lab_pin.sym} 1480 2370 0 0 {name=l123 lab=PRE}
C {lab_pin.sym} 1720 2370 0 1 {name=l124 lab=PREB}
C {lab_pin.sym} 1320 2420 0 0 {name=l125 lab=VSS}
N 1320 2200 1320 2230 {lab=VOUT}
N 1320 2200 1360 2200 {lab=VOUT}
N 1360 2200 1360 2260 {lab=VOUT}
N 1320 2260 1360 2260 {lab=VOUT}
N 1320 2290 1320 2320 {lab=NGO}
N 1320 2320 1320 2340 {lab=NGO}
N 1280 2260 1260 2260 {lab=NGO}
N 1260 2260 1260 2320 {lab=NGO}
N 1260 2320 1320 2320 {lab=NGO}
N 1320 2320 1400 2320 {lab=NGO}
N 1400 2320 1420 2320 {lab=NGO}
N 1420 2320 1420 2260 {lab=NGO}
N 1420 2260 1480 2260 {lab=NGO}
N 1520 2200 1520 2230 {lab=VDD}
N 1520 2200 1560 2200 {lab=VDD}
N 1560 2200 1560 2260 {lab=VDD}
N 1520 2260 1560 2260 {lab=VDD}
N 1520 2290 1520 2340 {lab=ALO}
N 1520 2340 1600 2340 {lab=ALO}
N 1600 2340 1680 2340 {lab=ALO}
N 1320 2400 1320 2420 {lab=VSS}
N 1320 2370 1360 2370 {lab=VSS}
N 1360 2370 1360 2420 {lab=VSS}
N 1320 2420 1360 2420 {lab=VSS}
N 1360 2420 1520 2420 {lab=VSS}
N 1520 2400 1520 2420 {lab=VSS}
N 1520 2370 1560 2370 {lab=VSS}
N 1560 2370 1560 2420 {lab=VSS}
N 1520 2420 1560 2420 {lab=VSS}
N 1560 2420 1680 2420 {lab=VSS}
N 1680 2400 1680 2420 {lab=VSS}
N 1640 2370 1680 2370 {lab=VSS}
N 1640 2370 1640 2420 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2660 0 0 {name=MAV l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2660 0 0 {name=MBV l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2770 0 0 {name=MCV1 l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2770 0 0 {name=MCV2 l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2770 0 1 {name=MRV l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2600 0 0 {name=l126 lab=V1}
C {lab_pin.sym} 1560 2600 0 1 {name=l127 lab=VDD}
C {lab_wire.sym} 1400 2720 0 0 {name=l128 lab=NGV}
C {lab_wire.sym} 1600 2740 0 0 {name=l129 lab=ALV}
C {lab_pin.sym} 1280 2770 0 0 {name=l130 lab=PRE}
C {lab_pin.sym} 1480 2770 0 0 {name=l131 lab=PRE}
C {lab_pin.sym} 1720 2770 0 1 {name=l132 lab=PREB}
C {lab_pin.sym} 1320 2820 0 0 {name=l133 lab=VSS}
N 1320 2600 1320 2630 {lab=V1}
N 1320 2600 1360 2600 {lab=V1}
N 1360 2600 1360 2660 {lab=V1}
N 1320 2660 1360 2660 {lab=V1}
N 1320 2690 1320 2720 {lab=NGV}
N 1320 2720 1320 2740 {lab=NGV}
N 1280 2660 1260 2660 {lab=NGV}
N 1260 2660 1260 2720 {lab=NGV}
N 1260 2720 1320 2720 {lab=NGV}
N 1320 2720 1400 2720 {lab=NGV}
N 1400 2720 1420 2720 {lab=NGV}
N 1420 2720 1420 2660 {lab=NGV}
N 1420 2660 1480 2660 {lab=NGV}
N 1520 2600 1520 2630 {lab=VDD}
N 1520 2600 1560 2600 {lab=VDD}
N 1560 2600 1560 2660 {lab=VDD}
N 1520 2660 1560 2660 {lab=VDD}
N 1520 2690 1520 2740 {lab=ALV}
N 1520 2740 1600 2740 {lab=ALV}
N 1600 2740 1680 2740 {lab=ALV}
N 1320 2800 1320 2820 {lab=VSS}
N 1320 2770 1360 2770 {lab=VSS}
N 1360 2770 1360 2820 {lab=VSS}
N 1320 2820 1360 2820 {lab=VSS}
N 1360 2820 1520 2820 {lab=VSS}
N 1520 2800 1520 2820 {lab=VSS}
N 1520 2770 1560 2770 {lab=VSS}
N 1560 2770 1560 2820 {lab=VSS}
N 1520 2820 1560 2820 {lab=VSS}
N 1560 2820 1680 2820 {lab=VSS}
N 1680 2800 1680 2820 {lab=VSS}
N 1640 2770 1680 2770 {lab=VSS}
N 1640 2770 1640 2820 {lab=VSS}
C {lab_wire.sym} 380 2430 0 0 {name=l134 lab=LO}
C {lab_wire.sym} 380 2830 0 0 {name=l135 lab=LV}
T {0.5u: holds NGO and NGV on their rail while PRE is low; a detector node left floating there made ngspice stop more often} 1000 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 2260 0 0 {name=MHO l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2260 0 0 {name=l136 lab=PGN}
C {lab_pin.sym} 1180 2230 0 1 {name=l137 lab=VOUT}
C {lab_pin.sym} 1180 2260 0 1 {name=l138 lab=VOUT}
N 1180 2290 1180 2320 {lab=NGO}
N 1180 2320 1260 2320 {lab=NGO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 2660 0 0 {name=MHV l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2660 0 0 {name=l139 lab=PVN}
C {lab_pin.sym} 1180 2630 0 1 {name=l140 lab=V1}
C {lab_pin.sym} 1180 2660 0 1 {name=l141 lab=V1}
N 1180 2690 1180 2720 {lab=NGV}
N 1180 2720 1260 2720 {lab=NGV}
