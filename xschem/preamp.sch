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
C {opin.sym} -600 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -200 0 0 {name=p6 lab=OUTN}
T {Comparator preamplifier} -600 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RB w=0.5e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -300 -70 0 0 {name=l8 lab=NB}
T {240 um of rppd: 3.8 uA reference at tt} -260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 60 0 0 {name=MB l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} -300 90 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -340 60 0 0 {name=l11 lab=NB}
C {lab_pin.sym} -300 60 0 0 {name=l12 lab=VSS}
T {long diode at high overdrive: its Vgs rises at ff_hot, which holds the rise to 23%} -260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT1 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=TL}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {MT1, MT2: tail, twice the reference} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MT2 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=TL}
C {lab_pin.sym} 220 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 60 0 0 {name=MT3A l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 30 0 0 {name=l21 lab=PB}
C {lab_pin.sym} -680 90 0 0 {name=l22 lab=S1}
C {lab_pin.sym} -720 60 0 0 {name=l23 lab=NB}
C {lab_pin.sym} -680 60 0 0 {name=l24 lab=VSS}
T {MT3A to MT3D: four stacked units, a quarter of the reference} -640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 160 0 0 {name=MT3B l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 130 0 0 {name=l25 lab=S1}
C {lab_pin.sym} -680 190 0 0 {name=l26 lab=S2}
C {lab_pin.sym} -720 160 0 0 {name=l27 lab=NB}
C {lab_pin.sym} -680 160 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 260 0 0 {name=MT3C l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 230 0 0 {name=l29 lab=S2}
C {lab_pin.sym} -680 290 0 0 {name=l30 lab=S3}
C {lab_pin.sym} -720 260 0 0 {name=l31 lab=NB}
C {lab_pin.sym} -680 260 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 360 0 0 {name=MT3D l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 330 0 0 {name=l33 lab=S3}
C {lab_pin.sym} -680 390 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -720 360 0 0 {name=l35 lab=NB}
C {lab_pin.sym} -680 360 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -120 0 0 {name=MPB l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -90 0 0 {name=l37 lab=PB}
C {lab_pin.sym} -680 -150 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -720 -120 0 0 {name=l39 lab=PB}
C {lab_pin.sym} -680 -120 0 0 {name=l40 lab=VDD}
T {MPB, MP1A to MP2B: 3u/6u, low overdrive so they stay saturated with 0.3 V across them} -640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MP1A l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 20 -310 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -20 -280 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 20 -280 0 0 {name=l44 lab=VDD}
T {two units a side carry half of each input device current, so the loads can be twice as large} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -280 0 0 {name=MP1B l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -250 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 170 -310 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 130 -280 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 170 -280 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MP2A l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -250 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 320 -310 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 280 -280 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 320 -280 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -280 0 0 {name=MP2B l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -250 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 470 -310 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 430 -280 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 470 -280 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 20 70 0 0 {name=l58 lab=TL}
C {lab_pin.sym} -20 40 0 0 {name=l59 lab=INP}
C {lab_pin.sym} 20 40 0 0 {name=l60 lab=VSS}
T {M1, M2: W/L 24 for gm/I near 17. Short and narrow, so little latch kick reaches TAP through Cgd} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 320 70 0 0 {name=l62 lab=TL}
C {lab_pin.sym} 280 40 0 0 {name=l63 lab=INN}
C {lab_pin.sym} 320 40 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=RL1 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 20 -150 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l66 lab=OUTN}
T {RL1, RL2: 290 um, gain 7.2 at ff_hot and 9.2 at ss_cold} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -120 0 0 {name=RL2 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 320 -150 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 320 -90 0 0 {name=l68 lab=OUTP}
T {No filter capacitors on the outputs: the kick must decay within the 10 ns reset phase.} 600 -200 0 0 0.2 0.2 {}
C {capa.sym} 600 -120 0 0 {name=CWP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -150 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 600 -90 0 0 {name=l70 lab=VSS}
T {estimate: output wiring to the latch} 640 -130 0 0 0.2 0.2 {}
C {capa.sym} 700 -120 0 0 {name=CWN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -150 0 0 {name=l71 lab=OUTN}
C {lab_pin.sym} 700 -90 0 0 {name=l72 lab=VSS}
C {capa.sym} 600 100 0 0 {name=CWT m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 70 0 0 {name=l73 lab=TL}
C {lab_pin.sym} 600 130 0 0 {name=l74 lab=VSS}
T {estimate: tail wiring} 640 90 0 0 0.2 0.2 {}
C {capa.sym} 800 100 0 0 {name=CWB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 70 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 800 130 0 0 {name=l76 lab=VSS}
T {estimate: load bias wiring} 840 90 0 0 0.2 0.2 {}
T {Drawn by xschem/draw/sense.py. Change the circuit there and rerun it.} -600 -600 0 0 0.2 0.2 {}
