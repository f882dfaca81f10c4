v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with NOR SR latch} -900 -700 0 0 0.5 0.5 {}
T {Evaluates while CKC is high. ON falls when INP is above INN, which sets DEC. DEC holds while CKC is low.} -900 -630 0 0 0.2 0.2 {}
T {Reset} -680 -540 0 0 0.3 0.3 {}
T {M7 to M10: 0.5u} -680 -500 0 0 0.2 0.2 {}
T {Cross-coupled inverters} -200 -540 0 0 0.3 0.3 {}
T {M3 to M6: 1u regeneration pair} -200 -500 0 0 0.2 0.2 {}
T {Reset} 400 -540 0 0 0.3 0.3 {}
T {Input pair} -460 -10 0 0 0.3 0.3 {}
T {M1, M2 1u/0.13u: small gate charge for little kick,
the preamp gain covers their offset} 200 0 0 0 0.2 0.2 {}
T {Clocked tail} -260 160 0 0 0.3 0.3 {}
T {tail 2u: fast first discharge} 160 110 0 0 0.2 0.2 {}
T {Output inverters} 820 -540 0 0 0.3 0.3 {}
T {MI1 to MI4 give ON and OP the same load
in either DEC state, so the SR latch
adds no hysteresis} 820 -500 0 0 0.2 0.2 {}
T {NOR SR latch} 1400 -540 0 0 0.3 0.3 {}
T {NOR stacks 1u, pull-downs 0.3u} 1400 -500 0 0 0.2 0.2 {}
T {Wiring estimates} -700 230 0 0 0.3 0.3 {}
T {latch outputs} -660 420 0 0 0.2 0.2 {}
T {internal nodes} -380 420 0 0 0.2 0.2 {}
T {SR latch wiring} 40 420 0 0 0.2 0.2 {}
T {contacts and metal
between the stacked PMOS} 600 420 0 0 0.2 0.2 {}
N -900 -400 2480 -400 {lab=VDD}
N -900 200 2480 200 {lab=VSS}
N -620 -400 -620 -370 {lab=VDD}
N -620 -370 -620 -340 {lab=VDD}
N -620 -310 -620 -110 {lab=DN}
N -620 -110 -140 -110 {lab=DN}
N -420 -400 -420 -370 {lab=VDD}
N -420 -370 -420 -340 {lab=VDD}
N -420 -310 -420 -260 {lab=ON}
N -420 -260 -140 -260 {lab=ON}
N -140 -400 -140 -370 {lab=VDD}
N -140 -370 -140 -340 {lab=VDD}
N -140 -310 -140 -210 {lab=ON}
N 140 -400 140 -370 {lab=VDD}
N 140 -370 140 -340 {lab=VDD}
N 140 -310 140 -210 {lab=OP}
N 420 -400 420 -370 {lab=VDD}
N 420 -370 420 -340 {lab=VDD}
N 420 -310 420 -260 {lab=OP}
N 140 -260 420 -260 {lab=OP}
N 620 -400 620 -370 {lab=VDD}
N 620 -370 620 -340 {lab=VDD}
N 620 -310 620 -110 {lab=DP}
N 140 -110 620 -110 {lab=DP}
N -100 -340 -100 -180 {lab=OP}
N 100 -340 100 -180 {lab=ON}
N -100 -280 140 -280 {lab=OP}
N 100 -240 -140 -240 {lab=ON}
N -140 -180 -220 -180 {lab=VSS}
N -140 -150 -140 -110 {lab=DN}
N 140 -180 220 -180 {lab=VSS}
N 140 -150 140 -110 {lab=DP}
N -140 -70 -140 -110 {lab=DN}
N -140 -40 -60 -40 {lab=VSS}
N -140 -10 -140 40 {lab=TS}
N -300 -40 -180 -40 {lab=INP}
N 140 -70 140 -110 {lab=DP}
N 140 -40 60 -40 {lab=VSS}
N 140 -10 140 40 {lab=TS}
N 180 -40 300 -40 {lab=INN}
N -140 40 140 40 {lab=TS}
N 0 90 0 40 {lab=TS}
N 0 120 0 150 {lab=VSS}
N 0 150 0 200 {lab=VSS}
N -240 120 -40 120 {lab=CKC}
N 900 -400 900 -370 {lab=VDD}
N 900 -370 900 -340 {lab=VDD}
N 900 -310 900 -210 {lab=RST}
N 900 -180 900 -150 {lab=VSS}
N 900 -150 900 200 {lab=VSS}
N 860 -340 860 -180 {lab=OP}
N 860 -260 820 -260 {lab=OP}
N 900 -260 960 -260 {lab=RST}
N 1220 -400 1220 -370 {lab=VDD}
N 1220 -370 1220 -340 {lab=VDD}
N 1220 -310 1220 -210 {lab=SET}
N 1220 -180 1220 -150 {lab=VSS}
N 1220 -150 1220 200 {lab=VSS}
N 1180 -340 1180 -180 {lab=ON}
N 1180 -260 1140 -260 {lab=ON}
N 1220 -260 1400 -260 {lab=SET}
N 1400 -340 1400 140 {lab=SET}
N 1400 -340 1520 -340 {lab=SET}
N 1400 140 1520 140 {lab=SET}
N 1560 -400 1560 -370 {lab=VDD}
N 1560 -370 1560 -340 {lab=VDD}
N 1560 -310 1560 -270 {lab=NS2}
N 1560 -240 1480 -240 {lab=VDD}
N 1560 -210 1560 40 {lab=DECB}
N 1560 40 1560 110 {lab=DECB}
N 1560 140 1560 170 {lab=VSS}
N 1560 170 1560 200 {lab=VSS}
N 1840 140 1840 170 {lab=VSS}
N 1840 170 1840 200 {lab=VSS}
N 1560 40 1840 40 {lab=DECB}
N 1840 40 1840 110 {lab=DECB}
N 1600 -240 1880 -240 {lab=DEC}
N 1880 -240 1880 140 {lab=DEC}
N 1840 40 2040 40 {lab=DECB}
N 2040 -240 2040 140 {lab=DECB}
N 2040 -240 2160 -240 {lab=DECB}
N 2040 140 2160 140 {lab=DECB}
N 2200 -400 2200 -370 {lab=VDD}
N 2200 -370 2200 -340 {lab=VDD}
N 2200 -310 2200 -270 {lab=NS1}
N 2200 -240 2280 -240 {lab=VDD}
N 2200 -210 2200 -100 {lab=DEC}
N 2200 -100 2200 40 {lab=DEC}
N 2200 40 2200 110 {lab=DEC}
N 2200 140 2200 170 {lab=VSS}
N 2200 170 2200 200 {lab=VSS}
N 2480 140 2480 170 {lab=VSS}
N 2480 170 2480 200 {lab=VSS}
N 2200 40 2480 40 {lab=DEC}
N 2480 40 2480 110 {lab=DEC}
N 2480 40 2700 40 {lab=DEC}
N 2200 -100 1880 -100 {lab=DEC}
N -700 200 -700 400 {lab=VSS}
N -700 400 760 400 {lab=VSS}
N -640 360 -640 400 {lab=VSS}
N -500 360 -500 400 {lab=VSS}
N -360 360 -360 400 {lab=VSS}
N -220 360 -220 400 {lab=VSS}
N -80 360 -80 400 {lab=VSS}
N 60 360 60 400 {lab=VSS}
N 200 360 200 400 {lab=VSS}
N 340 360 340 400 {lab=VSS}
N 480 360 480 400 {lab=VSS}
N 620 360 620 400 {lab=VSS}
N 760 360 760 400 {lab=VSS}
C {iopin.sym} -900 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -900 200 2 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=INP}
C {ipin.sym} 300 -40 2 0 {name=p4 lab=INN}
C {ipin.sym} -240 120 0 0 {name=p5 lab=CKC}
C {opin.sym} 2700 40 0 0 {name=p6 lab=DEC}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -340 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -340 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -340 0 1 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -340 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -340 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -660 -340 0 0 {name=l1 lab=CKC}
C {lab_pin.sym} -460 -340 0 0 {name=l2 lab=CKC}
C {lab_pin.sym} 460 -340 2 0 {name=l3 lab=CKC}
C {lab_pin.sym} 660 -340 2 0 {name=l4 lab=CKC}
C {lab_pin.sym} -420 -260 0 0 {name=l5 lab=ON}
C {lab_pin.sym} 420 -260 2 0 {name=l6 lab=OP}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -180 0 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -180 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} -620 -110 0 0 {name=l9 lab=DN}
C {lab_pin.sym} 620 -110 2 0 {name=l10 lab=DP}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 1 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -40 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 60 -40 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -140 40 0 0 {name=l13 lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -340 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -180 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -260 0 0 {name=l14 lab=OP}
C {lab_pin.sym} 960 -260 2 0 {name=l15 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -260 0 0 {name=l16 lab=ON}
C {lab_wire.sym} 1330 -260 0 0 {name=l17 lab=SET}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -340 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -240 0 1 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 140 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 140 0 1 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -290 2 0 {name=l18 lab=NS2}
C {lab_pin.sym} 1480 -240 0 0 {name=l19 lab=VDD}
C {lab_wire.sym} 1720 40 0 0 {name=l20 lab=DECB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -340 0 1 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -240 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 140 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 140 0 1 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -290 0 0 {name=l21 lab=NS1}
C {lab_pin.sym} 2280 -240 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} 2240 -340 2 0 {name=l23 lab=RST}
C {lab_pin.sym} 2520 140 2 0 {name=l24 lab=RST}
C {capa.sym} -640 330 0 0 {name=CWON m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} -500 330 0 0 {name=CWOP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} -360 330 0 0 {name=CWDN m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} -220 330 0 0 {name=CWDP m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} -80 330 0 0 {name=CWTS m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 60 330 0 0 {name=CWDEC m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 200 330 0 0 {name=CWDECB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 340 330 0 0 {name=CWSET m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 480 330 0 0 {name=CWRST m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 620 330 0 0 {name=CWNS1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 760 330 0 0 {name=CWNS2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -640 300 0 0 {name=l25 lab=ON}
C {lab_pin.sym} -500 300 0 0 {name=l26 lab=OP}
C {lab_pin.sym} -360 300 0 0 {name=l27 lab=DN}
C {lab_pin.sym} -220 300 0 0 {name=l28 lab=DP}
C {lab_pin.sym} -80 300 0 0 {name=l29 lab=TS}
C {lab_pin.sym} 60 300 0 0 {name=l30 lab=DEC}
C {lab_pin.sym} 200 300 0 0 {name=l31 lab=DECB}
C {lab_pin.sym} 340 300 0 0 {name=l32 lab=SET}
C {lab_pin.sym} 480 300 0 0 {name=l33 lab=RST}
C {lab_pin.sym} 620 300 0 0 {name=l34 lab=NS1}
C {lab_pin.sym} 760 300 0 0 {name=l35 lab=NS2}
