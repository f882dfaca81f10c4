v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} -700 -1220 0 0 0.5 0.5 {}
T {425 equal rhigh units from VOUT to VSS, taps 138 to 169 counted from VSS. Code k on TRIM4..TRIM0 selects tap 169 - k.} -700 -1150 0 0 0.2 0.2 {}
T {Unit string} -700 -720 0 0 0.3 0.3 {}
T {w 1.8u l 1.09u: 0.93 kOhm a unit, 396 kOhm in all,
9.3 uA at ff_hot. Area set by the 1% ratio mismatch} -700 -680 0 0 0.2 0.2 {}
T {Every unit is its own instance. Merged runs would lump the string capacitance
at their ends and change the head resistance share, so the ratio and the tap lag
would be wrong.} -700 -840 0 0 0.2 0.2 {}
T {unit 425} -440 -580 0 0 0.2 0.2 {}
T {units 424 to 170} -520 -420 0 0 0.2 0.2 {}
T {units 169 to 139, tapped} -600 -260 0 0 0.2 0.2 {}
T {units 138 to 2} -500 -100 0 0 0.2 0.2 {}
T {unit 1} -420 60 0 0 0.2 0.2 {}
T {estimate: metal link between units} 240 270 0 0 0.2 0.2 {}
T {Compensation} 200 -720 0 0 0.3 0.3 {}
T {CCS cancels the string capacitance on a VOUT ramp at s153 and CCT the tree and preamp load at TAP,
so no ramp current flows through the selection tree, whose on-resistance would add lag} 200 -680 0 0 0.2 0.2 {}
T {estimate: top plate 2%} 500 -450 0 0 0.2 0.2 {}
T {estimate: bottom plates 5%} 320 -560 0 0 0.2 0.2 {}
T {Trim complements} 400 -1060 0 0 0.3 0.3 {}
T {static inputs: small inverters} 400 -1020 0 0 0.2 0.2 {}
T {Selection tree} 1300 -500 0 0 0.3 0.3 {}
T {TG n 0.15u, p 0.5u: small junctions, since every fF at the taps adds lag. The PMOS carries the 0.82 to 1.07 V taps, n-wells on VDD} 1300 -460 0 0 0.2 0.2 {}
T {Level 1, TRIM0} 300 -380 0 0 0.25 0.25 {}
T {Level 2, TRIM1} 1020 -380 0 0 0.25 0.25 {}
T {Level 3, TRIM2} 1740 -380 0 0 0.25 0.25 {}
T {Level 4, TRIM3} 2460 -380 0 0 0.25 0.25 {}
T {Level 5, TRIM4} 3180 -380 0 0 0.25 0.25 {}
T {estimate: tree wiring} 780 -60 0 0 0.2 0.2 {}
T {estimate:
route to the preamp} 3640 -60 0 0 0.2 0.2 {}
T {CCT 6 fF: balances the lead at ff_hot
against the lag at ss_cold} 3900 -330 0 0 0.2 0.2 {}
N 300 -960 2220 -960 {lab=VDD}
N 560 -720 2220 -720 {lab=VSS}
N 620 -960 620 -930 {lab=VDD}
N 620 -930 620 -900 {lab=VDD}
N 620 -870 620 -810 {lab=T0B}
N 620 -780 620 -750 {lab=VSS}
N 620 -750 620 -720 {lab=VSS}
N 580 -900 580 -780 {lab=TRIM0}
N 500 -840 580 -840 {lab=TRIM0}
N 620 -840 680 -840 {lab=T0B}
N 1020 -960 1020 -930 {lab=VDD}
N 1020 -930 1020 -900 {lab=VDD}
N 1020 -870 1020 -810 {lab=T1B}
N 1020 -780 1020 -750 {lab=VSS}
N 1020 -750 1020 -720 {lab=VSS}
N 980 -900 980 -780 {lab=TRIM1}
N 900 -840 980 -840 {lab=TRIM1}
N 1020 -840 1080 -840 {lab=T1B}
N 1420 -960 1420 -930 {lab=VDD}
N 1420 -930 1420 -900 {lab=VDD}
N 1420 -870 1420 -810 {lab=T2B}
N 1420 -780 1420 -750 {lab=VSS}
N 1420 -750 1420 -720 {lab=VSS}
N 1380 -900 1380 -780 {lab=TRIM2}
N 1300 -840 1380 -840 {lab=TRIM2}
N 1420 -840 1480 -840 {lab=T2B}
N 1820 -960 1820 -930 {lab=VDD}
N 1820 -930 1820 -900 {lab=VDD}
N 1820 -870 1820 -810 {lab=T3B}
N 1820 -780 1820 -750 {lab=VSS}
N 1820 -750 1820 -720 {lab=VSS}
N 1780 -900 1780 -780 {lab=TRIM3}
N 1700 -840 1780 -840 {lab=TRIM3}
N 1820 -840 1880 -840 {lab=T3B}
N 2220 -960 2220 -930 {lab=VDD}
N 2220 -930 2220 -900 {lab=VDD}
N 2220 -870 2220 -810 {lab=T4B}
N 2220 -780 2220 -750 {lab=VSS}
N 2220 -750 2220 -720 {lab=VSS}
N 2180 -900 2180 -780 {lab=TRIM4}
N 2100 -840 2180 -840 {lab=TRIM4}
N 2220 -840 2280 -840 {lab=T4B}
N -240 -620 0 -620 {lab=VOUT}
N 0 -620 640 -620 {lab=VOUT}
N 0 -620 0 -590 {lab=VOUT}
N 0 -530 0 -510 {lab=s[424]}
N 0 -510 110 -510 {lab=s[424]}
N 0 -430 110 -430 {lab=s[424:170] bus=true}
N 0 -370 0 -350 {lab=s[423:169] bus=true}
N 0 -350 110 -350 {lab=s[423:169] bus=true}
N 0 -270 110 -270 {lab=s[169:139] bus=true}
N 0 -210 0 -190 {lab=s[168:138] bus=true}
N 0 -190 110 -190 {lab=s[168:138] bus=true}
N 0 -110 110 -110 {lab=s[138:2] bus=true}
N 0 -50 0 -30 {lab=s[137:1] bus=true}
N 0 -30 110 -30 {lab=s[137:1] bus=true}
N 0 50 110 50 {lab=s[1]}
N 0 110 0 340 {lab=VSS}
N 120 -500 120 250 {lab=s[424:1] bus=true}
N 120 310 120 340 {lab=VSS}
N -240 340 120 340 {lab=VSS}
N 130 -490 640 -490 {lab=s[153]}
N 640 -620 640 -590 {lab=VOUT}
N 640 -530 640 -490 {lab=s[153]}
N 130 -300 380 -300 {lab=s[169:139:2] bus=true}
N 130 -120 380 -120 {lab=s[168:138:2] bus=true}
N 380 -300 660 -300 {lab=s[169:139:2] bus=true}
N 380 -240 660 -240 {lab=a[0:15] bus=true}
N 380 -180 660 -180 {lab=a[0:15] bus=true}
N 380 -120 660 -120 {lab=s[168:138:2] bus=true}
N 660 -240 660 -180 {lab=a[0:15] bus=true}
N 660 -210 940 -210 {lab=a[0:15] bus=true}
N 380 -270 300 -270 {lab=VSS}
N 380 -150 300 -150 {lab=VSS}
N 660 -270 740 -270 {lab=VDD}
N 660 -150 740 -150 {lab=VDD}
N 800 -150 800 -90 {lab=VSS}
N 940 -290 940 -130 {lab=a[0:15] bus=true}
N 950 -300 1100 -300 {lab=a[0:14:2] bus=true}
N 950 -120 1100 -120 {lab=a[1:15:2] bus=true}
N 1100 -300 1380 -300 {lab=a[0:14:2] bus=true}
N 1100 -240 1380 -240 {lab=b[0:7] bus=true}
N 1100 -180 1380 -180 {lab=b[0:7] bus=true}
N 1100 -120 1380 -120 {lab=a[1:15:2] bus=true}
N 1380 -240 1380 -180 {lab=b[0:7] bus=true}
N 1380 -210 1660 -210 {lab=b[0:7] bus=true}
N 1100 -270 1020 -270 {lab=VSS}
N 1100 -150 1020 -150 {lab=VSS}
N 1380 -270 1460 -270 {lab=VDD}
N 1380 -150 1460 -150 {lab=VDD}
N 1520 -150 1520 -90 {lab=VSS}
N 1660 -290 1660 -130 {lab=b[0:7] bus=true}
N 1670 -300 1820 -300 {lab=b[0:6:2] bus=true}
N 1670 -120 1820 -120 {lab=b[1:7:2] bus=true}
N 1820 -300 2100 -300 {lab=b[0:6:2] bus=true}
N 1820 -240 2100 -240 {lab=c[0:3] bus=true}
N 1820 -180 2100 -180 {lab=c[0:3] bus=true}
N 1820 -120 2100 -120 {lab=b[1:7:2] bus=true}
N 2100 -240 2100 -180 {lab=c[0:3] bus=true}
N 2100 -210 2380 -210 {lab=c[0:3] bus=true}
N 1820 -270 1740 -270 {lab=VSS}
N 1820 -150 1740 -150 {lab=VSS}
N 2100 -270 2180 -270 {lab=VDD}
N 2100 -150 2180 -150 {lab=VDD}
N 2240 -150 2240 -90 {lab=VSS}
N 2380 -290 2380 -130 {lab=c[0:3] bus=true}
N 2390 -300 2540 -300 {lab=c[0:2:2] bus=true}
N 2390 -120 2540 -120 {lab=c[1:3:2] bus=true}
N 2540 -300 2820 -300 {lab=c[0:2:2] bus=true}
N 2540 -240 2820 -240 {lab=d[0:1] bus=true}
N 2540 -180 2820 -180 {lab=d[0:1] bus=true}
N 2540 -120 2820 -120 {lab=c[1:3:2] bus=true}
N 2820 -240 2820 -180 {lab=d[0:1] bus=true}
N 2820 -210 3100 -210 {lab=d[0:1] bus=true}
N 2540 -270 2460 -270 {lab=VSS}
N 2540 -150 2460 -150 {lab=VSS}
N 2820 -270 2900 -270 {lab=VDD}
N 2820 -150 2900 -150 {lab=VDD}
N 2960 -150 2960 -90 {lab=VSS}
N 3100 -290 3100 -130 {lab=d[0:1] bus=true}
N 3110 -300 3260 -300 {lab=d[0]}
N 3110 -120 3260 -120 {lab=d[1]}
N 3260 -300 3540 -300 {lab=d[0]}
N 3260 -240 3540 -240 {lab=TAP}
N 3260 -180 3540 -180 {lab=TAP}
N 3260 -120 3540 -120 {lab=d[1]}
N 3540 -240 3540 -180 {lab=TAP}
N 3540 -210 4300 -210 {lab=TAP}
N 3260 -270 3180 -270 {lab=VSS}
N 3260 -150 3180 -150 {lab=VSS}
N 3540 -270 3620 -270 {lab=VDD}
N 3540 -150 3620 -150 {lab=VDD}
N 3700 -150 3700 -90 {lab=VSS}
N 3820 -150 3820 -90 {lab=VSS}
N 4000 -150 4000 -40 {lab=VOUT}
N 4000 -40 4120 -40 {lab=VOUT}
C {iopin.sym} 300 -960 2 0 {name=p1 lab=VDD}
C {iopin.sym} -240 340 2 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -620 0 0 {name=p3 lab=VOUT}
C {ipin.sym} 500 -840 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} 900 -840 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} 1300 -840 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} 1700 -840 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} 2100 -840 0 0 {name=p8 lab=TRIM4}
C {opin.sym} 4300 -210 0 0 {name=p9 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -780 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -840 2 0 {name=l1 lab=T0B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -780 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -840 2 0 {name=l2 lab=T1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -780 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -840 2 0 {name=l3 lab=T2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -900 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -780 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -840 2 0 {name=l4 lab=T3B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -900 0 0 {name=MPI4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -780 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -840 2 0 {name=l5 lab=T4B}
C {lab_pin.sym} 560 -720 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -560 0 1 {name=RTOP[255] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -400 0 1 {name=RTOP[254:0] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -240 0 1 {name=RTAP[30:0] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -80 0 1 {name=RBOT[137:1] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 80 0 1 {name=RBOT[0] w=1.8e-6 l=1.09e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {bus_tap.sym} 120 -500 0 1 {name=l7 lab=[424]}
C {bus_tap.sym} 120 -420 0 1 {name=l8 lab=[424:170]}
C {bus_tap.sym} 120 -340 0 1 {name=l9 lab=[423:169]}
C {bus_tap.sym} 120 -260 0 1 {name=l10 lab=[169:139]}
C {bus_tap.sym} 120 -180 0 1 {name=l11 lab=[168:138]}
C {bus_tap.sym} 120 -100 0 1 {name=l12 lab=[138:2]}
C {bus_tap.sym} 120 -20 0 1 {name=l13 lab=[137:1]}
C {bus_tap.sym} 120 60 0 1 {name=l14 lab=[1]}
C {lab_wire.sym} 120 200 1 0 {name=l15 lab=s[424:1]}
C {capa.sym} 120 280 0 0 {name=CS[424:1] m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {bus_tap.sym} 120 -480 0 0 {name=l16 lab=[153]}
C {sg13g2_pr/cap_cmim.sym} 640 -560 2 0 {name=CCS model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {capa.sym} 440 -460 0 0 {name=CTS m=1 value=3.76f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 -430 0 0 {name=l17 lab=VSS}
C {capa.sym} 260 -590 0 0 {name=CBS m=1 value=9.41f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 -560 0 0 {name=l18 lab=VSS}
C {bus_tap.sym} 120 -290 0 0 {name=l19 lab=[169:139:2]}
C {bus_tap.sym} 120 -130 1 0 {name=l20 lab=[168:138:2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -270 0 1 {name=MN1A[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -270 2 1 {name=MP1A[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 2 0 {name=MN1B[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -150 0 0 {name=MP1B[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 2 0 {name=l21 lab=T0B}
C {lab_pin.sym} 620 -270 0 0 {name=l22 lab=TRIM0}
C {lab_pin.sym} 420 -150 2 0 {name=l23 lab=TRIM0}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=T0B}
C {lab_pin.sym} 300 -270 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 300 -150 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 740 -270 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 740 -150 2 0 {name=l28 lab=VDD}
C {capa.sym} 800 -180 0 0 {name=CWA[15:0] m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -90 0 0 {name=l29 lab=VSS}
C {lab_wire.sym} 900 -210 0 0 {name=l30 lab=a[0:15]}
C {bus_tap.sym} 940 -290 0 0 {name=l31 lab=[0:14:2]}
C {bus_tap.sym} 940 -130 1 0 {name=l32 lab=[1:15:2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -270 0 1 {name=MN2A[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -270 2 1 {name=MP2A[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -150 2 0 {name=MN2B[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -150 0 0 {name=MP2B[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -270 2 0 {name=l33 lab=T1B}
C {lab_pin.sym} 1340 -270 0 0 {name=l34 lab=TRIM1}
C {lab_pin.sym} 1140 -150 2 0 {name=l35 lab=TRIM1}
C {lab_pin.sym} 1340 -150 0 0 {name=l36 lab=T1B}
C {lab_pin.sym} 1020 -270 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 -150 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1460 -270 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1460 -150 2 0 {name=l40 lab=VDD}
C {capa.sym} 1520 -180 0 0 {name=CWB[7:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1520 -90 0 0 {name=l41 lab=VSS}
C {lab_wire.sym} 1620 -210 0 0 {name=l42 lab=b[0:7]}
C {bus_tap.sym} 1660 -290 0 0 {name=l43 lab=[0:6:2]}
C {bus_tap.sym} 1660 -130 1 0 {name=l44 lab=[1:7:2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -270 0 1 {name=MN3A[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -270 2 1 {name=MP3A[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -150 2 0 {name=MN3B[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -150 0 0 {name=MP3B[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -270 2 0 {name=l45 lab=T2B}
C {lab_pin.sym} 2060 -270 0 0 {name=l46 lab=TRIM2}
C {lab_pin.sym} 1860 -150 2 0 {name=l47 lab=TRIM2}
C {lab_pin.sym} 2060 -150 0 0 {name=l48 lab=T2B}
C {lab_pin.sym} 1740 -270 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1740 -150 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2180 -270 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2180 -150 2 0 {name=l52 lab=VDD}
C {capa.sym} 2240 -180 0 0 {name=CWC[3:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 -90 0 0 {name=l53 lab=VSS}
C {lab_wire.sym} 2340 -210 0 0 {name=l54 lab=c[0:3]}
C {bus_tap.sym} 2380 -290 0 0 {name=l55 lab=[0:2:2]}
C {bus_tap.sym} 2380 -130 1 0 {name=l56 lab=[1:3:2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -270 0 1 {name=MN4A[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -270 2 1 {name=MP4A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -150 2 0 {name=MN4B[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -150 0 0 {name=MP4B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -270 2 0 {name=l57 lab=T3B}
C {lab_pin.sym} 2780 -270 0 0 {name=l58 lab=TRIM3}
C {lab_pin.sym} 2580 -150 2 0 {name=l59 lab=TRIM3}
C {lab_pin.sym} 2780 -150 0 0 {name=l60 lab=T3B}
C {lab_pin.sym} 2460 -270 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2460 -150 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2900 -270 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2900 -150 2 0 {name=l64 lab=VDD}
C {capa.sym} 2960 -180 0 0 {name=CWD[1:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2960 -90 0 0 {name=l65 lab=VSS}
C {lab_wire.sym} 3060 -210 0 0 {name=l66 lab=d[0:1]}
C {bus_tap.sym} 3100 -290 0 0 {name=l67 lab=[0]}
C {bus_tap.sym} 3100 -130 1 0 {name=l68 lab=[1]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -270 0 1 {name=MN5A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -270 2 1 {name=MP5A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -150 2 0 {name=MN5B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -150 0 0 {name=MP5B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 -270 2 0 {name=l69 lab=T4B}
C {lab_pin.sym} 3500 -270 0 0 {name=l70 lab=TRIM4}
C {lab_pin.sym} 3300 -150 2 0 {name=l71 lab=TRIM4}
C {lab_pin.sym} 3500 -150 0 0 {name=l72 lab=T4B}
C {lab_pin.sym} 3180 -270 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 3180 -150 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 3620 -270 2 0 {name=l75 lab=VDD}
C {lab_pin.sym} 3620 -150 2 0 {name=l76 lab=VDD}
C {capa.sym} 3700 -180 0 0 {name=CWT m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 -90 0 0 {name=l77 lab=VSS}
C {capa.sym} 3820 -180 0 0 {name=CTT m=1 value=0.12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3820 -90 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4000 -180 0 1 {name=CCT model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -40 0 0 {name=l79 lab=VOUT}
C {capa.sym} 4120 -10 0 0 {name=CBT m=1 value=0.30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4120 20 0 0 {name=l80 lab=VSS}
