v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=CKC}
C {opin.sym} -600 -200 0 0 {name=p6 lab=DEC}
T {StrongARM latch with NOR SR latch} -600 -460 0 0 0.4 0.4 {}
T {Evaluates while CKC is high. ON falls when INP is above INN, which sets DEC. DEC holds while CKC is low.} -600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l7 lab=TS}
C {lab_pin.sym} 120 330 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=l9 lab=CKC}
C {lab_pin.sym} 120 300 0 0 {name=l10 lab=VSS}
T {tail, 2u: fast first discharge} 160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 20 210 0 0 {name=l12 lab=TS}
C {lab_pin.sym} -20 180 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 20 180 0 0 {name=l14 lab=VSS}
T {M1, M2: 1u/0.13u, small gate charge for little kick; the preamp gain covers their offset} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l15 lab=DP}
C {lab_pin.sym} 320 210 0 0 {name=l16 lab=TS}
C {lab_pin.sym} 280 180 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 320 180 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l19 lab=ON}
C {lab_pin.sym} 20 70 0 0 {name=l20 lab=DN}
C {lab_pin.sym} -20 40 0 0 {name=l21 lab=OP}
C {lab_pin.sym} 20 40 0 0 {name=l22 lab=VSS}
T {M3 to M6: 1u regeneration pair} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l23 lab=OP}
C {lab_pin.sym} 320 70 0 0 {name=l24 lab=DP}
C {lab_pin.sym} 280 40 0 0 {name=l25 lab=ON}
C {lab_pin.sym} 320 40 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l27 lab=ON}
C {lab_pin.sym} 20 -130 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l29 lab=OP}
C {lab_pin.sym} 20 -100 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l31 lab=OP}
C {lab_pin.sym} 320 -130 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l33 lab=ON}
C {lab_pin.sym} 320 -100 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -70 0 0 {name=l35 lab=ON}
C {lab_pin.sym} -180 -130 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} -220 -100 0 0 {name=l37 lab=CKC}
C {lab_pin.sym} -180 -100 0 0 {name=l38 lab=VDD}
T {M7 to M10: reset, 0.5u} -140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l39 lab=OP}
C {lab_pin.sym} 520 -130 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l41 lab=CKC}
C {lab_pin.sym} 520 -100 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 150 0 0 {name=l43 lab=DN}
C {lab_pin.sym} -180 90 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -220 120 0 0 {name=l45 lab=CKC}
C {lab_pin.sym} -180 120 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l47 lab=DP}
C {lab_pin.sym} 520 90 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 480 120 0 0 {name=l49 lab=CKC}
C {lab_pin.sym} 520 120 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l51 lab=SET}
C {lab_pin.sym} 920 -130 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l53 lab=ON}
C {lab_pin.sym} 920 -100 0 0 {name=l54 lab=VDD}
T {MI1 to MI4: inverters give ON and OP the same load in either DEC state, so the SR latch adds no hysteresis} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=l55 lab=SET}
C {lab_pin.sym} 920 70 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 880 40 0 0 {name=l57 lab=ON}
C {lab_pin.sym} 920 40 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 0 {name=l59 lab=RST}
C {lab_pin.sym} 1120 -130 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l61 lab=OP}
C {lab_pin.sym} 1120 -100 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 0 {name=l63 lab=RST}
C {lab_pin.sym} 1120 70 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1080 40 0 0 {name=l65 lab=OP}
C {lab_pin.sym} 1120 40 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 0 {name=l67 lab=NS1}
C {lab_pin.sym} 1520 -170 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1480 -140 0 0 {name=l69 lab=RST}
C {lab_pin.sym} 1520 -140 0 0 {name=l70 lab=VDD}
T {NOR stacks 1u} 1560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -20 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l71 lab=DEC}
C {lab_pin.sym} 1520 -50 0 0 {name=l72 lab=NS1}
C {lab_pin.sym} 1480 -20 0 0 {name=l73 lab=DECB}
C {lab_pin.sym} 1520 -20 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 0 {name=l75 lab=DEC}
C {lab_pin.sym} 1520 150 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1480 120 0 0 {name=l77 lab=RST}
C {lab_pin.sym} 1520 120 0 0 {name=l78 lab=VSS}
T {NOR pull-downs 0.3u} 1560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=l79 lab=DEC}
C {lab_pin.sym} 1720 150 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1680 120 0 0 {name=l81 lab=DECB}
C {lab_pin.sym} 1720 120 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -140 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 0 {name=l83 lab=NS2}
C {lab_pin.sym} 2020 -170 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1980 -140 0 0 {name=l85 lab=SET}
C {lab_pin.sym} 2020 -140 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -20 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 0 {name=l87 lab=DECB}
C {lab_pin.sym} 2020 -50 0 0 {name=l88 lab=NS2}
C {lab_pin.sym} 1980 -20 0 0 {name=l89 lab=DEC}
C {lab_pin.sym} 2020 -20 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l91 lab=DECB}
C {lab_pin.sym} 2020 150 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1980 120 0 0 {name=l93 lab=SET}
C {lab_pin.sym} 2020 120 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=l95 lab=DECB}
C {lab_pin.sym} 2220 150 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2180 120 0 0 {name=l97 lab=DEC}
C {lab_pin.sym} 2220 120 0 0 {name=l98 lab=VSS}
C {capa.sym} 100 460 0 0 {name=CWON m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 430 0 0 {name=l99 lab=ON}
C {lab_pin.sym} 100 490 0 0 {name=l100 lab=VSS}
T {estimate: latch output wiring} 140 450 0 0 0.2 0.2 {}
C {capa.sym} 250 460 0 0 {name=CWOP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 430 0 0 {name=l101 lab=OP}
C {lab_pin.sym} 250 490 0 0 {name=l102 lab=VSS}
C {capa.sym} 400 460 0 0 {name=CWDN m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 430 0 0 {name=l103 lab=DN}
C {lab_pin.sym} 400 490 0 0 {name=l104 lab=VSS}
T {estimate: internal nodes} 440 450 0 0 0.2 0.2 {}
C {capa.sym} 550 460 0 0 {name=CWDP m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 550 430 0 0 {name=l105 lab=DP}
C {lab_pin.sym} 550 490 0 0 {name=l106 lab=VSS}
C {capa.sym} 700 460 0 0 {name=CWTS m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 430 0 0 {name=l107 lab=TS}
C {lab_pin.sym} 700 490 0 0 {name=l108 lab=VSS}
C {capa.sym} 1500 300 0 0 {name=CWDEC m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 270 0 0 {name=l109 lab=DEC}
C {lab_pin.sym} 1500 330 0 0 {name=l110 lab=VSS}
T {estimate: SR latch wiring} 1540 290 0 0 0.2 0.2 {}
C {capa.sym} 1650 300 0 0 {name=CWDECB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 270 0 0 {name=l111 lab=DECB}
C {lab_pin.sym} 1650 330 0 0 {name=l112 lab=VSS}
C {capa.sym} 1800 300 0 0 {name=CWSET m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 270 0 0 {name=l113 lab=SET}
C {lab_pin.sym} 1800 330 0 0 {name=l114 lab=VSS}
C {capa.sym} 1950 300 0 0 {name=CWRST m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1950 270 0 0 {name=l115 lab=RST}
C {lab_pin.sym} 1950 330 0 0 {name=l116 lab=VSS}
C {capa.sym} 2100 300 0 0 {name=CWNS1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 270 0 0 {name=l117 lab=NS1}
C {lab_pin.sym} 2100 330 0 0 {name=l118 lab=VSS}
T {estimate: contacts and metal between the stacked PMOS} 2140 290 0 0 0.2 0.2 {}
C {capa.sym} 2250 300 0 0 {name=CWNS2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2250 270 0 0 {name=l119 lab=NS2}
C {lab_pin.sym} 2250 330 0 0 {name=l120 lab=VSS}
T {Drawn by xschem/draw/sense.py. Change the circuit there and rerun it.} -600 -600 0 0 0.2 0.2 {}
