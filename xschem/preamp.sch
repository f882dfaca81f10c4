v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier} -1120 -660 0 0 0.5 0.5 {}
T {Reference} -880 -520 0 0 0.3 0.3 {}
T {240 um of rppd:
3.8 uA at tt} -770 -360 0 0 0.2 0.2 {}
T {long diode at high overdrive,
holds the rise to ff_hot at 23%} -1120 40 0 0 0.2 0.2 {}
T {Load bias} -560 -520 0 0 0.3 0.3 {}
T {MT3A to MT3D: four stacked units,
a quarter of the reference} -320 -20 0 0 0.2 0.2 {}
T {estimate: load bias wiring} -300 -200 0 0 0.2 0.2 {}
T {Loads} 0 -520 0 0 0.3 0.3 {}
T {MPB, MP1A to MP2B 3u/6u: low overdrive, so they stay saturated with 0.3 V across them
Two units a side carry half of each input device current, so the loads can be twice as large
RL1, RL2 290 um: gain 7.2 at ff_hot and 9.2 at ss_cold} 0 -480 0 0 0.2 0.2 {}
T {Input pair} -160 -220 0 0 0.3 0.3 {}
T {M1, M2: W/L 24 for gm/I near 17
small, so little latch kick
reaches TAP through Cgd} 300 -200 0 0 0.2 0.2 {}
T {Tail} 240 -20 0 0 0.3 0.3 {}
T {MT1, MT2: tail,
twice the reference} 620 40 0 0 0.2 0.2 {}
T {estimate: tail wiring} 920 40 0 0 0.2 0.2 {}
T {Output wiring} 1000 -520 0 0 0.3 0.3 {}
T {No filter capacitors on the outputs:
the kick must decay within
the 10 ns reset phase} 1000 -480 0 0 0.2 0.2 {}
T {estimate: wiring
to the latch} 1160 -40 0 0 0.2 0.2 {}
N -1120 -400 960 -400 {lab=VDD}
N -1120 140 1140 140 {lab=VSS}
N -800 -400 -800 -350 {lab=VDD}
N -800 -290 -800 30 {lab=NB}
N -840 60 -840 0 {lab=NB}
N -840 0 -800 0 {lab=NB}
N -800 60 -800 90 {lab=VSS}
N -800 90 -800 140 {lab=VSS}
N -800 -90 -540 -90 {lab=NB}
N -460 -400 -460 -370 {lab=VDD}
N -460 -370 -460 -340 {lab=VDD}
N -500 -340 -500 -290 {lab=PB}
N -500 -290 -460 -290 {lab=PB}
N -460 -310 -460 -270 {lab=PB}
N -460 -290 -200 -290 {lab=PB}
N -460 -210 -460 -170 {lab=S1}
N -460 -110 -460 -70 {lab=S2}
N -460 -10 -460 30 {lab=S3}
N -460 -240 -380 -240 {lab=VSS}
N -460 -140 -380 -140 {lab=VSS}
N -460 -40 -380 -40 {lab=VSS}
N -460 60 -460 90 {lab=VSS}
N -460 90 -460 140 {lab=VSS}
N -500 -240 -540 -240 {lab=NB}
N -500 -140 -540 -140 {lab=NB}
N -500 -40 -540 -40 {lab=NB}
N -500 60 -540 60 {lab=NB}
N -540 -240 -540 60 {lab=NB}
N 20 -400 20 -370 {lab=VDD}
N 20 -370 20 -340 {lab=VDD}
N 200 -400 200 -370 {lab=VDD}
N 200 -370 200 -340 {lab=VDD}
N 340 -400 340 -370 {lab=VDD}
N 640 -400 640 -370 {lab=VDD}
N 640 -370 640 -340 {lab=VDD}
N 820 -400 820 -370 {lab=VDD}
N 820 -370 820 -340 {lab=VDD}
N 960 -400 960 -370 {lab=VDD}
N 20 -310 20 -240 {lab=OUTN}
N 200 -310 200 -240 {lab=OUTN}
N 340 -310 340 -240 {lab=OUTN}
N 20 -240 340 -240 {lab=OUTN}
N 120 -170 120 -240 {lab=OUTN}
N 640 -310 640 -240 {lab=OUTP}
N 820 -310 820 -240 {lab=OUTP}
N 960 -310 960 -240 {lab=OUTP}
N 640 -240 1240 -240 {lab=OUTP}
N 740 -170 740 -240 {lab=OUTP}
N -60 -140 80 -140 {lab=INP}
N 120 -140 200 -140 {lab=VSS}
N 740 -140 820 -140 {lab=VSS}
N 120 -110 120 -40 {lab=TL}
N 740 -110 740 -40 {lab=TL}
N 120 -40 900 -40 {lab=TL}
N 340 30 340 -40 {lab=TL}
N 520 30 520 -40 {lab=TL}
N 340 60 340 90 {lab=VSS}
N 340 90 340 140 {lab=VSS}
N 520 60 520 90 {lab=VSS}
N 520 90 520 140 {lab=VSS}
N 900 20 900 140 {lab=VSS}
N 1060 -180 1060 140 {lab=VSS}
N 1140 -80 1140 140 {lab=VSS}
N 1140 -140 1240 -140 {lab=OUTN}
C {iopin.sym} -1120 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -1120 140 2 0 {name=p2 lab=VSS}
C {ipin.sym} -60 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -60 -100 0 0 {name=p4 lab=INN}
C {opin.sym} 1240 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1240 -140 0 0 {name=p6 lab=OUTN}
C {sg13g2_pr/rppd.sym} -800 -320 0 1 {name=RB w=0.5e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 60 0 0 {name=MB l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 0 0 0 {name=l1 lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -340 0 0 {name=MPB l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -240 0 0 {name=MT3A l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -140 0 0 {name=MT3B l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -40 0 0 {name=MT3C l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 60 0 0 {name=MT3D l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -240 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -380 -140 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -40 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} -460 -190 0 0 {name=l5 lab=S1}
C {lab_pin.sym} -460 -90 0 0 {name=l6 lab=S2}
C {lab_pin.sym} -460 10 0 0 {name=l7 lab=S3}
C {capa.sym} -260 -260 0 0 {name=CWB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -260 -230 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} -200 -290 2 0 {name=l9 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MP1A l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -340 0 0 {name=MP1B l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 -340 0 0 {name=RL1 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -340 0 0 {name=MP2A l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=MP2B l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 -340 0 0 {name=RL2 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} -20 -340 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 160 -340 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 600 -340 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 780 -340 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 20 -240 0 0 {name=l14 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=M1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -140 0 0 {name=M2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -140 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 200 -140 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 820 -140 2 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MT1 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MT2 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 60 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 480 60 0 0 {name=l19 lab=NB}
C {lab_wire.sym} 660 -40 0 0 {name=l20 lab=TL}
C {capa.sym} 900 -10 0 0 {name=CWT m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1060 -210 0 0 {name=CWP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1140 -110 0 0 {name=CWN m=1 value=2f footprint=1206 device="ceramic capacitor"}
