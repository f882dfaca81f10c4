v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Charge pump core} -400 -520 0 0 0.5 0.5 {}
T {Two stages, two branches in antiphase. X1 and Y2 plates follow CKA, Y1 and X2 plates follow CKB.} -400 -470 0 0 0.25 0.25 {}
T {Every PMOS switch gate is pulled to VSS while it conducts and to its own rail or node while off, so the drive does not depend on the load.} -400 -440 0 0 0.25 0.25 {}
T {The pull-ups are gated by small coupled pairs timed from PHA and PHB, so every switch is off before the plates move.} -400 -410 0 0 0.25 0.25 {}
T {Flying capacitors are 4 pF cap_cmim units, bottom plate on the plate drive. Plain capacitors are parasitic estimates.} -400 -380 0 0 0.25 0.25 {}
T {While PRE is high, MPO charges VOUT from VDD and MPV charges V1 from VDD. PV is shifted to V1, so MPV stays off when V1 runs ahead of VOUT at start-up.} -400 -350 0 0 0.25 0.25 {}
C {iopin.sym} -400 -310 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -270 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=PRE}
C {ipin.sym} -400 -230 0 0 {name=p5 lab=PLA1}
C {ipin.sym} -400 -210 0 0 {name=p6 lab=PLB1}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=PLA2}
C {ipin.sym} -400 -170 0 0 {name=p8 lab=PLB2}
C {ipin.sym} -400 -150 0 0 {name=p9 lab=GA}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=GAN}
C {ipin.sym} -400 -110 0 0 {name=p11 lab=GB}
C {ipin.sym} -400 -90 0 0 {name=p12 lab=GBN}
C {ipin.sym} -400 -70 0 0 {name=p13 lab=PREB}
T {Branch A switches} -100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1A l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=GIX1}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=X1}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=VSS}
T {W 20u: stage-1 input, about 250 Ohm at ss_cold} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1A l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=V1}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=GOX1}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=X1}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=WX1}
T {W 40u: stage-1 output, gate to VSS, about 300 Ohm at ss_cold} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2A l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=GIX2}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=V1}
C {lab_pin.sym} 620 0 0 0 {name=l25 lab=WIX2}
T {W 40u: stage-2 input, gate to VSS, about 300 Ohm at ss_cold} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP3A l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l26 lab=VOUT}
C {lab_pin.sym} 880 0 0 0 {name=l27 lab=GOX2}
C {lab_pin.sym} 920 -30 0 0 {name=l28 lab=X2}
C {lab_pin.sym} 920 0 0 0 {name=l29 lab=WOX2}
T {W 30u: stage-2 output, gate to VSS, about 250 Ohm at ss_cold} 940 40 0 0 0.15 0.15 {}
T {Branch A gate drivers} -100 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MD1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l30 lab=GOX1}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=GA}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l33 lab=VSS}
T {W 4u: pulls the gate down in 0.3 ns} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MU1A l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l34 lab=GOX1}
C {lab_pin.sym} 280 200 0 0 {name=l35 lab=PA}
C {lab_pin.sym} 320 170 0 0 {name=l36 lab=V1}
C {lab_pin.sym} 320 200 0 0 {name=l37 lab=V1}
T {W 10u: lifts the gate to V1 inside the dead time} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MD2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l38 lab=GIX2}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=GA}
C {lab_pin.sym} 620 230 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l41 lab=VSS}
T {W 4u: pulls the gate down in 0.3 ns} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MU2A l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l42 lab=GIX2}
C {lab_pin.sym} 880 200 0 0 {name=l43 lab=PA}
C {lab_pin.sym} 920 170 0 0 {name=l44 lab=X2}
C {lab_pin.sym} 920 200 0 0 {name=l45 lab=WIX2}
T {W 10u: ties the gate to its node before the plates move} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MD3A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l46 lab=GOX2}
C {lab_pin.sym} 1180 200 0 0 {name=l47 lab=GB}
C {lab_pin.sym} 1220 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l49 lab=VSS}
T {W 4u: pulls the gate down in 0.3 ns} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MU3A l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l50 lab=GOX2}
C {lab_pin.sym} 1480 200 0 0 {name=l51 lab=OB}
C {lab_pin.sym} 1520 170 0 0 {name=l52 lab=VOUT}
C {lab_pin.sym} 1520 200 0 0 {name=l53 lab=VOUT}
T {W 16u: lifts the gate to VOUT inside the dead time} 1540 240 0 0 0.15 0.15 {}
T {Branch A well selectors} -100 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MS1A1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l54 lab=WX1}
C {lab_pin.sym} -20 400 0 0 {name=l55 lab=V1}
C {lab_pin.sym} 20 370 0 0 {name=l56 lab=X1}
C {lab_pin.sym} 20 400 0 0 {name=l57 lab=WX1}
T {W 12u: well follows the higher terminal within 0.3 V at ss_cold; 6u let it lag 0.31 V} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MS1A2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l58 lab=WX1}
C {lab_pin.sym} 280 400 0 0 {name=l59 lab=X1}
C {lab_pin.sym} 320 370 0 0 {name=l60 lab=V1}
C {lab_pin.sym} 320 400 0 0 {name=l61 lab=WX1}
T {W 12u: well follows the higher terminal} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MS2A1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l62 lab=WIX2}
C {lab_pin.sym} 580 400 0 0 {name=l63 lab=X2}
C {lab_pin.sym} 620 370 0 0 {name=l64 lab=V1}
C {lab_pin.sym} 620 400 0 0 {name=l65 lab=WIX2}
T {W 12u: well follows the higher terminal within 0.3 V at ss_cold; 6u let it lag 0.31 V} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MS2A2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l66 lab=WIX2}
C {lab_pin.sym} 880 400 0 0 {name=l67 lab=V1}
C {lab_pin.sym} 920 370 0 0 {name=l68 lab=X2}
C {lab_pin.sym} 920 400 0 0 {name=l69 lab=WIX2}
T {W 12u: well follows the higher terminal} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MS3A1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l70 lab=WOX2}
C {lab_pin.sym} 1180 400 0 0 {name=l71 lab=VOUT}
C {lab_pin.sym} 1220 370 0 0 {name=l72 lab=X2}
C {lab_pin.sym} 1220 400 0 0 {name=l73 lab=WOX2}
T {W 12u: well follows the higher terminal within 0.3 V at ss_cold; 6u let it lag 0.31 V} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MS3A2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l74 lab=WOX2}
C {lab_pin.sym} 1480 400 0 0 {name=l75 lab=X2}
C {lab_pin.sym} 1520 370 0 0 {name=l76 lab=VOUT}
C {lab_pin.sym} 1520 400 0 0 {name=l77 lab=WOX2}
T {W 12u: well follows the higher terminal} 1540 440 0 0 0.15 0.15 {}
T {Branch A flying capacitors, 4 pF units} -100 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1A1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l78 lab=X1}
C {lab_pin.sym} 0 630 0 0 {name=l79 lab=PLA1}
T {3 units, 12 pF: R_SSL 1.46 kOhm with 16 pF} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C1A2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l80 lab=X1}
C {lab_pin.sym} 300 630 0 0 {name=l81 lab=PLA1}
T {3 units, 12 pF: R_SSL 1.46 kOhm with 16 pF} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C1A3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l82 lab=X1}
C {lab_pin.sym} 600 630 0 0 {name=l83 lab=PLA1}
T {3 units, 12 pF: R_SSL 1.46 kOhm with 16 pF} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C2A1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l84 lab=X2}
C {lab_pin.sym} 900 630 0 0 {name=l85 lab=PLA2}
T {4 units, 16 pF} 940 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C2A2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l86 lab=X2}
C {lab_pin.sym} 1200 630 0 0 {name=l87 lab=PLA2}
T {4 units, 16 pF} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C2A3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l88 lab=X2}
C {lab_pin.sym} 1500 630 0 0 {name=l89 lab=PLA2}
T {4 units, 16 pF} 1540 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C2A4 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l90 lab=X2}
C {lab_pin.sym} 1800 630 0 0 {name=l91 lab=PLA2}
T {4 units, 16 pF} 1840 640 0 0 0.15 0.15 {}
T {Branch B switches} -100 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN1B l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l93 lab=GIY1}
C {lab_pin.sym} 20 830 0 0 {name=l94 lab=Y1}
C {lab_pin.sym} 20 800 0 0 {name=l95 lab=VSS}
T {W 20u: stage-1 input, about 250 Ohm at ss_cold} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MP1B l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l96 lab=V1}
C {lab_pin.sym} 280 800 0 0 {name=l97 lab=GOY1}
C {lab_pin.sym} 320 770 0 0 {name=l98 lab=Y1}
C {lab_pin.sym} 320 800 0 0 {name=l99 lab=WY1}
T {W 40u: stage-1 output, gate to VSS, about 300 Ohm at ss_cold} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MP2B l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l100 lab=Y2}
C {lab_pin.sym} 580 800 0 0 {name=l101 lab=GIY2}
C {lab_pin.sym} 620 770 0 0 {name=l102 lab=V1}
C {lab_pin.sym} 620 800 0 0 {name=l103 lab=WIY2}
T {W 40u: stage-2 input, gate to VSS, about 300 Ohm at ss_cold} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MP3B l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l104 lab=VOUT}
C {lab_pin.sym} 880 800 0 0 {name=l105 lab=GOY2}
C {lab_pin.sym} 920 770 0 0 {name=l106 lab=Y2}
C {lab_pin.sym} 920 800 0 0 {name=l107 lab=WOY2}
T {W 30u: stage-2 output, gate to VSS, about 250 Ohm at ss_cold} 940 840 0 0 0.15 0.15 {}
T {Branch B gate drivers} -100 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MD1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l108 lab=GOY1}
C {lab_pin.sym} -20 1000 0 0 {name=l109 lab=GB}
C {lab_pin.sym} 20 1030 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l111 lab=VSS}
T {W 4u: pulls the gate down in 0.3 ns} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MU1B l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l112 lab=GOY1}
C {lab_pin.sym} 280 1000 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 320 970 0 0 {name=l114 lab=V1}
C {lab_pin.sym} 320 1000 0 0 {name=l115 lab=V1}
T {W 10u: lifts the gate to V1 inside the dead time} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MD2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l116 lab=GIY2}
C {lab_pin.sym} 580 1000 0 0 {name=l117 lab=GB}
C {lab_pin.sym} 620 1030 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l119 lab=VSS}
T {W 4u: pulls the gate down in 0.3 ns} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MU2B l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l120 lab=GIY2}
C {lab_pin.sym} 880 1000 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 920 970 0 0 {name=l122 lab=Y2}
C {lab_pin.sym} 920 1000 0 0 {name=l123 lab=WIY2}
T {W 10u: ties the gate to its node before the plates move} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MD3B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l124 lab=GOY2}
C {lab_pin.sym} 1180 1000 0 0 {name=l125 lab=GA}
C {lab_pin.sym} 1220 1030 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l127 lab=VSS}
T {W 4u: pulls the gate down in 0.3 ns} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MU3B l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l128 lab=GOY2}
C {lab_pin.sym} 1480 1000 0 0 {name=l129 lab=OA}
C {lab_pin.sym} 1520 970 0 0 {name=l130 lab=VOUT}
C {lab_pin.sym} 1520 1000 0 0 {name=l131 lab=VOUT}
T {W 16u: lifts the gate to VOUT inside the dead time} 1540 1040 0 0 0.15 0.15 {}
T {Branch B well selectors} -100 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MS1B1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l132 lab=WY1}
C {lab_pin.sym} -20 1200 0 0 {name=l133 lab=V1}
C {lab_pin.sym} 20 1170 0 0 {name=l134 lab=Y1}
C {lab_pin.sym} 20 1200 0 0 {name=l135 lab=WY1}
T {W 12u: well follows the higher terminal within 0.3 V at ss_cold; 6u let it lag 0.31 V} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MS1B2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l136 lab=WY1}
C {lab_pin.sym} 280 1200 0 0 {name=l137 lab=Y1}
C {lab_pin.sym} 320 1170 0 0 {name=l138 lab=V1}
C {lab_pin.sym} 320 1200 0 0 {name=l139 lab=WY1}
T {W 12u: well follows the higher terminal} 340 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MS2B1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l140 lab=WIY2}
C {lab_pin.sym} 580 1200 0 0 {name=l141 lab=Y2}
C {lab_pin.sym} 620 1170 0 0 {name=l142 lab=V1}
C {lab_pin.sym} 620 1200 0 0 {name=l143 lab=WIY2}
T {W 12u: well follows the higher terminal within 0.3 V at ss_cold; 6u let it lag 0.31 V} 640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MS2B2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l144 lab=WIY2}
C {lab_pin.sym} 880 1200 0 0 {name=l145 lab=V1}
C {lab_pin.sym} 920 1170 0 0 {name=l146 lab=Y2}
C {lab_pin.sym} 920 1200 0 0 {name=l147 lab=WIY2}
T {W 12u: well follows the higher terminal} 940 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MS3B1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l148 lab=WOY2}
C {lab_pin.sym} 1180 1200 0 0 {name=l149 lab=VOUT}
C {lab_pin.sym} 1220 1170 0 0 {name=l150 lab=Y2}
C {lab_pin.sym} 1220 1200 0 0 {name=l151 lab=WOY2}
T {W 12u: well follows the higher terminal within 0.3 V at ss_cold; 6u let it lag 0.31 V} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MS3B2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l152 lab=WOY2}
C {lab_pin.sym} 1480 1200 0 0 {name=l153 lab=Y2}
C {lab_pin.sym} 1520 1170 0 0 {name=l154 lab=VOUT}
C {lab_pin.sym} 1520 1200 0 0 {name=l155 lab=WOY2}
T {W 12u: well follows the higher terminal} 1540 1240 0 0 0.15 0.15 {}
T {Branch B flying capacitors, 4 pF units} -100 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C1B1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l156 lab=Y1}
C {lab_pin.sym} 0 1430 0 0 {name=l157 lab=PLB1}
T {3 units, 12 pF: R_SSL 1.46 kOhm with 16 pF} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=C1B2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l158 lab=Y1}
C {lab_pin.sym} 300 1430 0 0 {name=l159 lab=PLB1}
T {3 units, 12 pF: R_SSL 1.46 kOhm with 16 pF} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=C1B3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l160 lab=Y1}
C {lab_pin.sym} 600 1430 0 0 {name=l161 lab=PLB1}
T {3 units, 12 pF: R_SSL 1.46 kOhm with 16 pF} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=C2B1 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l162 lab=Y2}
C {lab_pin.sym} 900 1430 0 0 {name=l163 lab=PLB2}
T {4 units, 16 pF} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=C2B2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l164 lab=Y2}
C {lab_pin.sym} 1200 1430 0 0 {name=l165 lab=PLB2}
T {4 units, 16 pF} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=C2B3 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l166 lab=Y2}
C {lab_pin.sym} 1500 1430 0 0 {name=l167 lab=PLB2}
T {4 units, 16 pF} 1540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=C2B4 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l168 lab=Y2}
C {lab_pin.sym} 1800 1430 0 0 {name=l169 lab=PLB2}
T {4 units, 16 pF} 1840 1440 0 0 0.15 0.15 {}
T {Stage-1 input gate pair on V1, swings V1 to V1 + VDD} -100 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CGX model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l170 lab=GIX1}
C {lab_pin.sym} 0 1630 0 0 {name=l171 lab=GB}
T {0.8 pF: 10 times the gate load} 40 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=CGY model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l172 lab=GIY1}
C {lab_pin.sym} 300 1630 0 0 {name=l173 lab=GA}
T {0.8 pF: 10 times the gate load} 340 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MKX l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l174 lab=GIX1}
C {lab_pin.sym} 580 1600 0 0 {name=l175 lab=GIY1}
C {lab_pin.sym} 620 1630 0 0 {name=l176 lab=V1}
C {lab_pin.sym} 620 1600 0 0 {name=l177 lab=VSS}
T {W 2u: clamps the low level to V1} 640 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1600 0 0 {name=MKY l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l178 lab=GIY1}
C {lab_pin.sym} 880 1600 0 0 {name=l179 lab=GIX1}
C {lab_pin.sym} 920 1630 0 0 {name=l180 lab=V1}
C {lab_pin.sym} 920 1600 0 0 {name=l181 lab=VSS}
T {W 2u: clamps the low level to V1} 940 1640 0 0 0.15 0.15 {}
T {Pull-up timing pairs on V1 and VOUT, swing rail - VDD to rail} -100 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CTPA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l182 lab=PA}
C {lab_pin.sym} 0 1830 0 0 {name=l183 lab=GA}
T {0.5 pF: 8 times the node load} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1800 0 0 {name=MTPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1830 0 0 {name=l184 lab=PA}
C {lab_pin.sym} 280 1800 0 0 {name=l185 lab=QA}
C {lab_pin.sym} 320 1770 0 0 {name=l186 lab=V1}
C {lab_pin.sym} 320 1800 0 0 {name=l187 lab=V1}
T {W 1u: clamps the high level to the rail} 340 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CTQA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l188 lab=QA}
C {lab_pin.sym} 600 1830 0 0 {name=l189 lab=GAN}
T {0.5 pF: 8 times the node load} 640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MTQA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l190 lab=QA}
C {lab_pin.sym} 880 1800 0 0 {name=l191 lab=PA}
C {lab_pin.sym} 920 1770 0 0 {name=l192 lab=V1}
C {lab_pin.sym} 920 1800 0 0 {name=l193 lab=V1}
T {W 1u: clamps the high level to the rail} 940 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CTPB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l194 lab=PB}
C {lab_pin.sym} 1200 1830 0 0 {name=l195 lab=GB}
T {0.5 pF: 8 times the node load} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=MTPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l196 lab=PB}
C {lab_pin.sym} 1480 1800 0 0 {name=l197 lab=QB}
C {lab_pin.sym} 1520 1770 0 0 {name=l198 lab=V1}
C {lab_pin.sym} 1520 1800 0 0 {name=l199 lab=V1}
T {W 1u: clamps the high level to the rail} 1540 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CTQB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l200 lab=QB}
C {lab_pin.sym} 1800 1830 0 0 {name=l201 lab=GBN}
T {0.5 pF: 8 times the node load} 1840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=MTQB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 0 {name=l202 lab=QB}
C {lab_pin.sym} 2080 1800 0 0 {name=l203 lab=PB}
C {lab_pin.sym} 2120 1770 0 0 {name=l204 lab=V1}
C {lab_pin.sym} 2120 1800 0 0 {name=l205 lab=V1}
T {W 1u: clamps the high level to the rail} 2140 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CTOA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l206 lab=OA}
C {lab_pin.sym} 0 2030 0 0 {name=l207 lab=GA}
T {0.5 pF: 8 times the node load} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2000 0 0 {name=MTOA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2030 0 0 {name=l208 lab=OA}
C {lab_pin.sym} 280 2000 0 0 {name=l209 lab=RA}
C {lab_pin.sym} 320 1970 0 0 {name=l210 lab=VOUT}
C {lab_pin.sym} 320 2000 0 0 {name=l211 lab=VOUT}
T {W 1u: clamps the high level to the rail} 340 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CTRA model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l212 lab=RA}
C {lab_pin.sym} 600 2030 0 0 {name=l213 lab=GAN}
T {0.5 pF: 8 times the node load} 640 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2000 0 0 {name=MTRA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2030 0 0 {name=l214 lab=RA}
C {lab_pin.sym} 880 2000 0 0 {name=l215 lab=OA}
C {lab_pin.sym} 920 1970 0 0 {name=l216 lab=VOUT}
C {lab_pin.sym} 920 2000 0 0 {name=l217 lab=VOUT}
T {W 1u: clamps the high level to the rail} 940 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CTOB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l218 lab=OB}
C {lab_pin.sym} 1200 2030 0 0 {name=l219 lab=GB}
T {0.5 pF: 8 times the node load} 1240 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2000 0 0 {name=MTOB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=l220 lab=OB}
C {lab_pin.sym} 1480 2000 0 0 {name=l221 lab=RB}
C {lab_pin.sym} 1520 1970 0 0 {name=l222 lab=VOUT}
C {lab_pin.sym} 1520 2000 0 0 {name=l223 lab=VOUT}
T {W 1u: clamps the high level to the rail} 1540 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=CTRB model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l224 lab=RB}
C {lab_pin.sym} 1800 2030 0 0 {name=l225 lab=GBN}
T {0.5 pF: 8 times the node load} 1840 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=MTRB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2030 0 0 {name=l226 lab=RB}
C {lab_pin.sym} 2080 2000 0 0 {name=l227 lab=OB}
C {lab_pin.sym} 2120 1970 0 0 {name=l228 lab=VOUT}
C {lab_pin.sym} 2120 2000 0 0 {name=l229 lab=VOUT}
T {W 1u: clamps the high level to the rail} 2140 2040 0 0 0.15 0.15 {}
T {Precharge while PRE is high} -100 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MPO l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l230 lab=VOUT}
C {lab_pin.sym} -20 2200 0 0 {name=l231 lab=PG}
C {lab_pin.sym} 20 2170 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 20 2200 0 0 {name=l233 lab=WPO}
T {W 200u: charges 500 pF to VDD - 0.15 V in 640 ns against 200 uA at tt} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2200 0 0 {name=MPV l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2230 0 0 {name=l234 lab=V1}
C {lab_pin.sym} 280 2200 0 0 {name=l235 lab=PV}
C {lab_pin.sym} 320 2170 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 320 2200 0 0 {name=l237 lab=WPV}
T {W 20u: V1 to VDD - 0.1 V in 300 ns at ss_cold, fed from VDD, not VOUT} 340 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=MSPO1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l238 lab=WPO}
C {lab_pin.sym} 580 2200 0 0 {name=l239 lab=VOUT}
C {lab_pin.sym} 620 2170 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 620 2200 0 0 {name=l241 lab=WPO}
T {W 12u: well follows the higher terminal} 640 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2200 0 0 {name=MSPO2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2230 0 0 {name=l242 lab=WPO}
C {lab_pin.sym} 880 2200 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 920 2170 0 0 {name=l244 lab=VOUT}
C {lab_pin.sym} 920 2200 0 0 {name=l245 lab=WPO}
T {W 12u: well follows the higher terminal} 940 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2200 0 0 {name=MSPV1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 0 {name=l246 lab=WPV}
C {lab_pin.sym} 1180 2200 0 0 {name=l247 lab=V1}
C {lab_pin.sym} 1220 2170 0 0 {name=l248 lab=VDD}
C {lab_pin.sym} 1220 2200 0 0 {name=l249 lab=WPV}
T {W 12u: well follows the higher terminal} 1240 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2200 0 0 {name=MSPV2 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2230 0 0 {name=l250 lab=WPV}
C {lab_pin.sym} 1480 2200 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1520 2170 0 0 {name=l252 lab=V1}
C {lab_pin.sym} 1520 2200 0 0 {name=l253 lab=WPV}
T {W 12u: well follows the higher terminal} 1540 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2200 0 0 {name=MLN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l254 lab=PG}
C {lab_pin.sym} 1780 2200 0 0 {name=l255 lab=PRE}
C {lab_pin.sym} 1820 2230 0 0 {name=l256 lab=VSS}
C {lab_pin.sym} 1820 2200 0 0 {name=l257 lab=VSS}
T {W 4u: level shifter to VOUT, wins against 1u} 1840 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=MLN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 0 {name=l258 lab=PGN}
C {lab_pin.sym} 2080 2200 0 0 {name=l259 lab=PREB}
C {lab_pin.sym} 2120 2230 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 2120 2200 0 0 {name=l261 lab=VSS}
T {W 4u: level shifter to VOUT, wins against 1u} 2140 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MLP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l262 lab=PG}
C {lab_pin.sym} -20 2400 0 0 {name=l263 lab=PGN}
C {lab_pin.sym} 20 2370 0 0 {name=l264 lab=VOUT}
C {lab_pin.sym} 20 2400 0 0 {name=l265 lab=VOUT}
T {W 1u: weaker than the pull-down, lifts PG in 20 ns} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2400 0 0 {name=MLP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 0 {name=l266 lab=PGN}
C {lab_pin.sym} 280 2400 0 0 {name=l267 lab=PG}
C {lab_pin.sym} 320 2370 0 0 {name=l268 lab=VOUT}
C {lab_pin.sym} 320 2400 0 0 {name=l269 lab=VOUT}
T {W 1u: weaker than the pull-down} 340 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2400 0 0 {name=MLN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l270 lab=PV}
C {lab_pin.sym} 580 2400 0 0 {name=l271 lab=PRE}
C {lab_pin.sym} 620 2430 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=l273 lab=VSS}
T {W 4u: level shifter to V1, wins against 1u} 640 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2400 0 0 {name=MLN4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l274 lab=PVN}
C {lab_pin.sym} 880 2400 0 0 {name=l275 lab=PREB}
C {lab_pin.sym} 920 2430 0 0 {name=l276 lab=VSS}
C {lab_pin.sym} 920 2400 0 0 {name=l277 lab=VSS}
T {W 4u: level shifter to V1, wins against 1u} 940 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MLP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l278 lab=PV}
C {lab_pin.sym} 1180 2400 0 0 {name=l279 lab=PVN}
C {lab_pin.sym} 1220 2370 0 0 {name=l280 lab=V1}
C {lab_pin.sym} 1220 2400 0 0 {name=l281 lab=V1}
T {W 1u: holds PV at V1, so MPV stays off while V1 runs ahead of VOUT} 1240 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2400 0 0 {name=MLP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 0 {name=l282 lab=PVN}
C {lab_pin.sym} 1480 2400 0 0 {name=l283 lab=PV}
C {lab_pin.sym} 1520 2370 0 0 {name=l284 lab=V1}
C {lab_pin.sym} 1520 2400 0 0 {name=l285 lab=V1}
T {W 1u: weaker than the pull-down} 1540 2440 0 0 0.15 0.15 {}
T {Parasitic estimates, to VSS} -100 2520 0 0 0.3 0.3 {}
C {capa.sym} 0 2600 0 0 {name=CEPA1 value=0.6p m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l286 lab=PLA1}
C {lab_pin.sym} 0 2630 0 0 {name=l287 lab=VSS}
T {estimate: bottom plate, 5% of 12 pF} 40 2640 0 0 0.15 0.15 {}
C {capa.sym} 300 2600 0 0 {name=CEPB1 value=0.6p m=1}
C {lab_pin.sym} 300 2570 0 0 {name=l288 lab=PLB1}
C {lab_pin.sym} 300 2630 0 0 {name=l289 lab=VSS}
T {estimate: bottom plate, 5% of 12 pF} 340 2640 0 0 0.15 0.15 {}
C {capa.sym} 600 2600 0 0 {name=CEPA2 value=0.8p m=1}
C {lab_pin.sym} 600 2570 0 0 {name=l290 lab=PLA2}
C {lab_pin.sym} 600 2630 0 0 {name=l291 lab=VSS}
T {estimate: bottom plate, 5% of 16 pF} 640 2640 0 0 0.15 0.15 {}
C {capa.sym} 900 2600 0 0 {name=CEPB2 value=0.8p m=1}
C {lab_pin.sym} 900 2570 0 0 {name=l292 lab=PLB2}
C {lab_pin.sym} 900 2630 0 0 {name=l293 lab=VSS}
T {estimate: bottom plate, 5% of 16 pF} 940 2640 0 0 0.15 0.15 {}
C {capa.sym} 1200 2600 0 0 {name=CEX1 value=0.15p m=1}
C {lab_pin.sym} 1200 2570 0 0 {name=l294 lab=X1}
C {lab_pin.sym} 1200 2630 0 0 {name=l295 lab=VSS}
T {estimate: top plate 1% of 12 pF and wire} 1240 2640 0 0 0.15 0.15 {}
C {capa.sym} 1500 2600 0 0 {name=CEY1 value=0.15p m=1}
C {lab_pin.sym} 1500 2570 0 0 {name=l296 lab=Y1}
C {lab_pin.sym} 1500 2630 0 0 {name=l297 lab=VSS}
T {estimate: top plate 1% of 12 pF and wire} 1540 2640 0 0 0.15 0.15 {}
C {capa.sym} 1800 2600 0 0 {name=CEX2 value=0.19p m=1}
C {lab_pin.sym} 1800 2570 0 0 {name=l298 lab=X2}
C {lab_pin.sym} 1800 2630 0 0 {name=l299 lab=VSS}
T {estimate: top plate 1% of 16 pF and wire} 1840 2640 0 0 0.15 0.15 {}
C {capa.sym} 2100 2600 0 0 {name=CEY2 value=0.19p m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l300 lab=Y2}
C {lab_pin.sym} 2100 2630 0 0 {name=l301 lab=VSS}
T {estimate: top plate 1% of 16 pF and wire} 2140 2640 0 0 0.15 0.15 {}
C {capa.sym} 0 2800 0 0 {name=CEV1 value=50f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l302 lab=V1}
C {lab_pin.sym} 0 2830 0 0 {name=l303 lab=VSS}
T {estimate: V1 wiring} 40 2840 0 0 0.15 0.15 {}
C {capa.sym} 300 2800 0 0 {name=CEGA value=0.15p m=1}
C {lab_pin.sym} 300 2770 0 0 {name=l304 lab=GA}
C {lab_pin.sym} 300 2830 0 0 {name=l305 lab=VSS}
T {estimate: bottom plates of three pair caps and wire} 340 2840 0 0 0.15 0.15 {}
C {capa.sym} 600 2800 0 0 {name=CEGB value=0.15p m=1}
C {lab_pin.sym} 600 2770 0 0 {name=l306 lab=GB}
C {lab_pin.sym} 600 2830 0 0 {name=l307 lab=VSS}
T {estimate: bottom plates of three pair caps and wire} 640 2840 0 0 0.15 0.15 {}
C {capa.sym} 900 2800 0 0 {name=CEGAN value=0.08p m=1}
C {lab_pin.sym} 900 2770 0 0 {name=l308 lab=GAN}
C {lab_pin.sym} 900 2830 0 0 {name=l309 lab=VSS}
T {estimate: bottom plates of two pair caps and wire} 940 2840 0 0 0.15 0.15 {}
C {capa.sym} 1200 2800 0 0 {name=CEGBN value=0.08p m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l310 lab=GBN}
C {lab_pin.sym} 1200 2830 0 0 {name=l311 lab=VSS}
T {estimate: bottom plates of two pair caps and wire} 1240 2840 0 0 0.15 0.15 {}
T {Drawn by xschem/draw/pump.py. Change the circuit there and rerun it.} -400 -600 0 0 0.25 0.25 {}
