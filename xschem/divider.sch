v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=TRIM4}
C {opin.sym} -600 -240 0 0 {name=p9 lab=TAP}
T {Feedback divider} -600 -560 0 0 0.4 0.4 {}
T {425 equal rhigh units, taps 138 to 169. Code k selects tap 169 - k.} -600 -500 0 0 0.2 0.2 {}
T {Every unit is drawn as its own instance: merged runs would lump the string capacitance at} -200 -300 0 0 0.2 0.2 {}
T {their ends and change the head resistance share, so the ratio and the tap lag would be wrong.} -200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -160 0 0 {name=RTOP[255:0] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l10 lab=VOUT,s[424:170]}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=s[424:169]}
T {units 425 to 170} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RTAP[30:0] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=s[169:139]}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=s[168:138]}
T {units 169 to 139, tapped. w 1.8u l 1.09u: 0.93 kOhm, 396 kOhm in all, 9.3 uA at ff_hot. Area set by the 1% ratio mismatch} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=RBOT[137:0] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l14 lab=s[138:1]}
C {lab_pin.sym} 0 190 0 0 {name=l15 lab=s[137:1],VSS}
T {units 138 to 1} 40 150 0 0 0.2 0.2 {}
C {capa.sym} 0 320 0 0 {name=CS[424:1] m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 290 0 0 {name=l16 lab=s[424:1]}
C {lab_pin.sym} 0 350 0 0 {name=l17 lab=VSS}
T {estimate: metal link between units} 40 310 0 0 0.2 0.2 {}
T {The string current on a ramp is cancelled at s153 and the TAP load at TAP, so no ramp current} 400 -300 0 0 0.2 0.2 {}
T {flows through the selection tree, whose on-resistance would otherwise add lag.} 400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -160 0 0 {name=CCS model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -190 0 0 {name=l18 lab=s[153]}
C {lab_pin.sym} 500 -130 0 0 {name=l19 lab=VOUT}
T {cancels the string capacitance on a VOUT ramp; bottom plate on VOUT} 540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -160 0 0 {name=CCT model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -190 0 0 {name=l20 lab=TAP}
C {lab_pin.sym} 800 -130 0 0 {name=l21 lab=VOUT}
T {cancels the preamp and tree load on TAP, 6 fF: balances the lead at ff_hot against the lag at ss_cold} 840 -170 0 0 0.2 0.2 {}
C {capa.sym} 500 0 0 0 {name=CBS m=1 value=9.41f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -30 0 0 {name=l22 lab=VOUT}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=VSS}
T {estimate: bottom plates, 5%} 540 -10 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=CBT m=1 value=0.30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -30 0 0 {name=l24 lab=VOUT}
C {lab_pin.sym} 800 30 0 0 {name=l25 lab=VSS}
C {capa.sym} 500 160 0 0 {name=CTS m=1 value=3.76f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 130 0 0 {name=l26 lab=s[153]}
C {lab_pin.sym} 500 190 0 0 {name=l27 lab=VSS}
T {estimate: top plates, 2%} 540 150 0 0 0.2 0.2 {}
C {capa.sym} 800 160 0 0 {name=CTT m=1 value=0.12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 130 0 0 {name=l28 lab=TAP}
C {lab_pin.sym} 800 190 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l30 lab=T0B}
C {lab_pin.sym} 1220 -430 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l32 lab=TRIM0}
C {lab_pin.sym} 1220 -400 0 0 {name=l33 lab=VDD}
T {static} 1260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l34 lab=T0B}
C {lab_pin.sym} 1220 -270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1180 -300 0 0 {name=l36 lab=TRIM0}
C {lab_pin.sym} 1220 -300 0 0 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l38 lab=T1B}
C {lab_pin.sym} 1420 -430 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l40 lab=TRIM1}
C {lab_pin.sym} 1420 -400 0 0 {name=l41 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l42 lab=T1B}
C {lab_pin.sym} 1420 -270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1380 -300 0 0 {name=l44 lab=TRIM1}
C {lab_pin.sym} 1420 -300 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l46 lab=T2B}
C {lab_pin.sym} 1620 -430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l48 lab=TRIM2}
C {lab_pin.sym} 1620 -400 0 0 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l50 lab=T2B}
C {lab_pin.sym} 1620 -270 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1580 -300 0 0 {name=l52 lab=TRIM2}
C {lab_pin.sym} 1620 -300 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l54 lab=T3B}
C {lab_pin.sym} 1820 -430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l56 lab=TRIM3}
C {lab_pin.sym} 1820 -400 0 0 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l58 lab=T3B}
C {lab_pin.sym} 1820 -270 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1780 -300 0 0 {name=l60 lab=TRIM3}
C {lab_pin.sym} 1820 -300 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPI4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l62 lab=T4B}
C {lab_pin.sym} 2020 -430 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l64 lab=TRIM4}
C {lab_pin.sym} 2020 -400 0 0 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l66 lab=T4B}
C {lab_pin.sym} 2020 -270 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1980 -300 0 0 {name=l68 lab=TRIM4}
C {lab_pin.sym} 2020 -300 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MN1A[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l70 lab=s[169:139:2]}
C {lab_pin.sym} 1220 -70 0 0 {name=l71 lab=a[0:15]}
C {lab_pin.sym} 1180 -100 0 0 {name=l72 lab=T0B}
C {lab_pin.sym} 1220 -100 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1A[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l74 lab=s[169:139:2]}
C {lab_pin.sym} 1220 -30 0 0 {name=l75 lab=a[0:15]}
C {lab_pin.sym} 1180 0 0 0 {name=l76 lab=TRIM0}
C {lab_pin.sym} 1220 0 0 0 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN1B[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l78 lab=s[168:138:2]}
C {lab_pin.sym} 1220 180 0 0 {name=l79 lab=a[0:15]}
C {lab_pin.sym} 1180 150 0 0 {name=l80 lab=TRIM0}
C {lab_pin.sym} 1220 150 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MP1B[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l82 lab=s[168:138:2]}
C {lab_pin.sym} 1220 220 0 0 {name=l83 lab=a[0:15]}
C {lab_pin.sym} 1180 250 0 0 {name=l84 lab=T0B}
C {lab_pin.sym} 1220 250 0 0 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MN2A[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l86 lab=a[0:14:2]}
C {lab_pin.sym} 1520 -70 0 0 {name=l87 lab=b[0:7]}
C {lab_pin.sym} 1480 -100 0 0 {name=l88 lab=T1B}
C {lab_pin.sym} 1520 -100 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2A[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l90 lab=a[0:14:2]}
C {lab_pin.sym} 1520 -30 0 0 {name=l91 lab=b[0:7]}
C {lab_pin.sym} 1480 0 0 0 {name=l92 lab=TRIM1}
C {lab_pin.sym} 1520 0 0 0 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MN2B[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l94 lab=a[1:15:2]}
C {lab_pin.sym} 1520 180 0 0 {name=l95 lab=b[0:7]}
C {lab_pin.sym} 1480 150 0 0 {name=l96 lab=TRIM1}
C {lab_pin.sym} 1520 150 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MP2B[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l98 lab=a[1:15:2]}
C {lab_pin.sym} 1520 220 0 0 {name=l99 lab=b[0:7]}
C {lab_pin.sym} 1480 250 0 0 {name=l100 lab=T1B}
C {lab_pin.sym} 1520 250 0 0 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MN3A[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l102 lab=b[0:6:2]}
C {lab_pin.sym} 1820 -70 0 0 {name=l103 lab=c[0:3]}
C {lab_pin.sym} 1780 -100 0 0 {name=l104 lab=T2B}
C {lab_pin.sym} 1820 -100 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3A[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l106 lab=b[0:6:2]}
C {lab_pin.sym} 1820 -30 0 0 {name=l107 lab=c[0:3]}
C {lab_pin.sym} 1780 0 0 0 {name=l108 lab=TRIM2}
C {lab_pin.sym} 1820 0 0 0 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MN3B[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l110 lab=b[1:7:2]}
C {lab_pin.sym} 1820 180 0 0 {name=l111 lab=c[0:3]}
C {lab_pin.sym} 1780 150 0 0 {name=l112 lab=TRIM2}
C {lab_pin.sym} 1820 150 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MP3B[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 280 0 0 {name=l114 lab=b[1:7:2]}
C {lab_pin.sym} 1820 220 0 0 {name=l115 lab=c[0:3]}
C {lab_pin.sym} 1780 250 0 0 {name=l116 lab=T2B}
C {lab_pin.sym} 1820 250 0 0 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MN4A[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l118 lab=c[0:2:2]}
C {lab_pin.sym} 2120 -70 0 0 {name=l119 lab=d[0:1]}
C {lab_pin.sym} 2080 -100 0 0 {name=l120 lab=T3B}
C {lab_pin.sym} 2120 -100 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP4A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l122 lab=c[0:2:2]}
C {lab_pin.sym} 2120 -30 0 0 {name=l123 lab=d[0:1]}
C {lab_pin.sym} 2080 0 0 0 {name=l124 lab=TRIM3}
C {lab_pin.sym} 2120 0 0 0 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MN4B[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l126 lab=c[1:3:2]}
C {lab_pin.sym} 2120 180 0 0 {name=l127 lab=d[0:1]}
C {lab_pin.sym} 2080 150 0 0 {name=l128 lab=TRIM3}
C {lab_pin.sym} 2120 150 0 0 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=MP4B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 280 0 0 {name=l130 lab=c[1:3:2]}
C {lab_pin.sym} 2120 220 0 0 {name=l131 lab=d[0:1]}
C {lab_pin.sym} 2080 250 0 0 {name=l132 lab=T3B}
C {lab_pin.sym} 2120 250 0 0 {name=l133 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MN5A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l134 lab=d[0]}
C {lab_pin.sym} 2420 -70 0 0 {name=l135 lab=TAP}
C {lab_pin.sym} 2380 -100 0 0 {name=l136 lab=T4B}
C {lab_pin.sym} 2420 -100 0 0 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP5A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l138 lab=d[0]}
C {lab_pin.sym} 2420 -30 0 0 {name=l139 lab=TAP}
C {lab_pin.sym} 2380 0 0 0 {name=l140 lab=TRIM4}
C {lab_pin.sym} 2420 0 0 0 {name=l141 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=MN5B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l142 lab=d[1]}
C {lab_pin.sym} 2420 180 0 0 {name=l143 lab=TAP}
C {lab_pin.sym} 2380 150 0 0 {name=l144 lab=TRIM4}
C {lab_pin.sym} 2420 150 0 0 {name=l145 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MP5B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 280 0 0 {name=l146 lab=d[1]}
C {lab_pin.sym} 2420 220 0 0 {name=l147 lab=TAP}
C {lab_pin.sym} 2380 250 0 0 {name=l148 lab=T4B}
C {lab_pin.sym} 2420 250 0 0 {name=l149 lab=VDD}
T {TG n 0.15u, p 0.5u: small junctions, since every fF at the taps adds lag. The PMOS carries the 0.82 to 1.07 V taps. n-wells on VDD} 1200 -200 0 0 0.2 0.2 {}
C {capa.sym} 1200 450 0 0 {name=CWA[15:0] m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 420 0 0 {name=l150 lab=a[0:15]}
C {lab_pin.sym} 1200 480 0 0 {name=l151 lab=VSS}
T {estimate: tree wiring} 1240 440 0 0 0.2 0.2 {}
C {capa.sym} 1400 450 0 0 {name=CWB[7:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 420 0 0 {name=l152 lab=b[0:7]}
C {lab_pin.sym} 1400 480 0 0 {name=l153 lab=VSS}
C {capa.sym} 1600 450 0 0 {name=CWC[3:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 420 0 0 {name=l154 lab=c[0:3]}
C {lab_pin.sym} 1600 480 0 0 {name=l155 lab=VSS}
C {capa.sym} 1800 450 0 0 {name=CWD[1:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 420 0 0 {name=l156 lab=d[0:1]}
C {lab_pin.sym} 1800 480 0 0 {name=l157 lab=VSS}
C {capa.sym} 2000 450 0 0 {name=CWT m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 420 0 0 {name=l158 lab=TAP}
C {lab_pin.sym} 2000 480 0 0 {name=l159 lab=VSS}
T {estimate: route to the preamp} 2040 440 0 0 0.2 0.2 {}
T {Drawn by xschem/draw/sense.py. Change the circuit there and rerun it.} -600 -600 0 0 0.2 0.2 {}
