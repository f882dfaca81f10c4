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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 20 70 0 0 {name=l22 lab=TL}
C {lab_pin.sym} -20 40 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 20 40 0 0 {name=l24 lab=VSS}
T {M1, M2: W/L 24 for weak inversion, gm/I near 16} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 320 70 0 0 {name=l26 lab=TL}
C {lab_pin.sym} 280 40 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 320 40 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=RL1 w=0.5e-6 l=24.4e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 20 -150 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l30 lab=OUTN}
T {RL1, RL2: 200 um, 0.4 V drop, gain 7 at tt and 6.2 at ff_hot} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -120 0 0 {name=RL2 w=0.5e-6 l=24.4e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 320 -150 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 320 -90 0 0 {name=l32 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 900 -120 0 0 {name=CFP model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -150 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 900 -90 0 0 {name=l34 lab=VSS}
T {CFP, CFN: 40 fF each. They absorb the latch kick, so little of it reaches TAP through M2} 940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -120 0 0 {name=CFN model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 1100 -90 0 0 {name=l36 lab=VSS}
C {capa.sym} 600 -120 0 0 {name=CWP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -150 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 600 -90 0 0 {name=l38 lab=VSS}
T {estimate: output wiring to the latch} 640 -130 0 0 0.2 0.2 {}
C {capa.sym} 700 -120 0 0 {name=CWN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -150 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 700 -90 0 0 {name=l40 lab=VSS}
C {capa.sym} 600 100 0 0 {name=CWT m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 70 0 0 {name=l41 lab=TL}
C {lab_pin.sym} 600 130 0 0 {name=l42 lab=VSS}
T {estimate: tail wiring} 640 90 0 0 0.2 0.2 {}
