v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Plate and gate clock drivers} -400 -520 0 0 0.5 0.5 {}
T {PRE forces the rest state (phase B) on every output, whatever the inputs do.} -400 -470 0 0 0.25 0.25 {}
T {The plate clocks pass a delay line of about 0.5 ns, so the switches of the outgoing phase are off before any plate moves.} -400 -440 0 0 0.25 0.25 {}
T {The gate clocks of the incoming phase wait for a plate of that phase to rise, so no switch turns on before the plates have moved.} -400 -410 0 0 0.25 0.25 {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -330 0 0 {name=p3 lab=PHA}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PHB}
C {ipin.sym} -400 -290 0 0 {name=p5 lab=CKA}
C {ipin.sym} -400 -270 0 0 {name=p6 lab=CKB}
C {ipin.sym} -400 -250 0 0 {name=p7 lab=PRE}
C {opin.sym} -400 -230 0 0 {name=p8 lab=PLA1}
C {opin.sym} -400 -210 0 0 {name=p9 lab=PLB1}
C {opin.sym} -400 -190 0 0 {name=p10 lab=PLA2}
C {opin.sym} -400 -170 0 0 {name=p11 lab=PLB2}
C {opin.sym} -400 -150 0 0 {name=p12 lab=GA}
C {opin.sym} -400 -130 0 0 {name=p13 lab=GAN}
C {opin.sym} -400 -110 0 0 {name=p14 lab=GB}
C {opin.sym} -400 -90 0 0 {name=p15 lab=GBN}
C {opin.sym} -400 -70 0 0 {name=p16 lab=PREB}
T {Supply decoupling} -100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CDEC model=cap_cmim w=258.2u l=258.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l18 lab=VSS}
T {100 pF: holds VDD while the switches stop drawing in the dead time, bottom plate on VSS} 40 40 0 0 0.15 0.15 {}
T {PRE} -100 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPPRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=PREB}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=PRE}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=VDD}
T {W 1u/2u: drives the level shifter and four gates} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l23 lab=PREB}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=PRE}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=VSS}
T {W 1u/2u: drives the level shifter and four gates} 340 240 0 0 0.15 0.15 {}
T {Plate clock delay} -100 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPDA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=da_1}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=CKA}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l30 lab=VDD}
T {delays the plates so that every switch is off before they move} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNDA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l31 lab=da_1}
C {lab_pin.sym} 280 400 0 0 {name=l32 lab=CKA}
C {lab_pin.sym} 320 430 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l34 lab=VSS}
T {delays the plates so that every switch is off before they move} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CDA1 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l35 lab=da_1}
C {lab_pin.sym} 600 430 0 0 {name=l36 lab=VSS}
T {40 fF: sets the stage delay} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPDA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l37 lab=da_2}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=da_1}
C {lab_pin.sym} 920 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 920 400 0 0 {name=l40 lab=VDD}
T {delays the plates so that every switch is off before they move} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNDA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l41 lab=da_2}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=da_1}
C {lab_pin.sym} 1220 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l44 lab=VSS}
T {delays the plates so that every switch is off before they move} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CDA2 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l45 lab=da_2}
C {lab_pin.sym} 1500 430 0 0 {name=l46 lab=VSS}
T {40 fF: sets the stage delay} 1540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPDA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l47 lab=da_3}
C {lab_pin.sym} 1780 400 0 0 {name=l48 lab=da_2}
C {lab_pin.sym} 1820 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l50 lab=VDD}
T {delays the plates so that every switch is off before they move} 1840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNDA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l51 lab=da_3}
C {lab_pin.sym} 2080 400 0 0 {name=l52 lab=da_2}
C {lab_pin.sym} 2120 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l54 lab=VSS}
T {delays the plates so that every switch is off before they move} 2140 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CDA3 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=da_3}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=VSS}
T {40 fF: sets the stage delay} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPDA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l57 lab=cka_d}
C {lab_pin.sym} 280 600 0 0 {name=l58 lab=da_3}
C {lab_pin.sym} 320 570 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l60 lab=VDD}
T {delays the plates so that every switch is off before they move} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNDA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=cka_d}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=da_3}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=VSS}
T {delays the plates so that every switch is off before they move} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CDA4 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l65 lab=cka_d}
C {lab_pin.sym} 900 630 0 0 {name=l66 lab=VSS}
T {40 fF: sets the stage delay} 940 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPDB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=db_1}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=CKB}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l70 lab=VDD}
T {delays the plates so that every switch is off before they move} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNDB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l71 lab=db_1}
C {lab_pin.sym} 1480 600 0 0 {name=l72 lab=CKB}
C {lab_pin.sym} 1520 630 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l74 lab=VSS}
T {delays the plates so that every switch is off before they move} 1540 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CDB1 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l75 lab=db_1}
C {lab_pin.sym} 1800 630 0 0 {name=l76 lab=VSS}
T {40 fF: sets the stage delay} 1840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPDB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l77 lab=db_2}
C {lab_pin.sym} 2080 600 0 0 {name=l78 lab=db_1}
C {lab_pin.sym} 2120 570 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2120 600 0 0 {name=l80 lab=VDD}
T {delays the plates so that every switch is off before they move} 2140 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNDB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=db_2}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=db_1}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=VSS}
T {delays the plates so that every switch is off before they move} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CDB2 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l85 lab=db_2}
C {lab_pin.sym} 300 830 0 0 {name=l86 lab=VSS}
T {40 fF: sets the stage delay} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPDB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l87 lab=db_3}
C {lab_pin.sym} 580 800 0 0 {name=l88 lab=db_2}
C {lab_pin.sym} 620 770 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l90 lab=VDD}
T {delays the plates so that every switch is off before they move} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNDB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l91 lab=db_3}
C {lab_pin.sym} 880 800 0 0 {name=l92 lab=db_2}
C {lab_pin.sym} 920 830 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l94 lab=VSS}
T {delays the plates so that every switch is off before they move} 940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CDB3 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l95 lab=db_3}
C {lab_pin.sym} 1200 830 0 0 {name=l96 lab=VSS}
T {40 fF: sets the stage delay} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPDB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l97 lab=ckb_d}
C {lab_pin.sym} 1480 800 0 0 {name=l98 lab=db_3}
C {lab_pin.sym} 1520 770 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1520 800 0 0 {name=l100 lab=VDD}
T {delays the plates so that every switch is off before they move} 1540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNDB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l101 lab=ckb_d}
C {lab_pin.sym} 1780 800 0 0 {name=l102 lab=db_3}
C {lab_pin.sym} 1820 830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l104 lab=VSS}
T {delays the plates so that every switch is off before they move} 1840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CDB4 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l105 lab=ckb_d}
C {lab_pin.sym} 2100 830 0 0 {name=l106 lab=VSS}
T {40 fF: sets the stage delay} 2140 840 0 0 0.15 0.15 {}
T {Plate driver PLA1} -100 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPGPLA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=pla1_1}
C {lab_pin.sym} -20 1000 0 0 {name=l108 lab=cka_d}
C {lab_pin.sym} 20 970 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l110 lab=VDD}
T {small: light load on the delay line} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPGPLA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l111 lab=pla1_1}
C {lab_pin.sym} 280 1000 0 0 {name=l112 lab=PREB}
C {lab_pin.sym} 320 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 320 1000 0 0 {name=l114 lab=VDD}
T {small: light load on the delay line} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNGPLA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l115 lab=pla1_1}
C {lab_pin.sym} 580 1000 0 0 {name=l116 lab=cka_d}
C {lab_pin.sym} 620 1030 0 0 {name=l117 lab=gpla1_n}
C {lab_pin.sym} 620 1000 0 0 {name=l118 lab=VSS}
T {small: light load on the delay line} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNGPLA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l119 lab=gpla1_n}
C {lab_pin.sym} 880 1000 0 0 {name=l120 lab=PREB}
C {lab_pin.sym} 920 1030 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l122 lab=VSS}
T {small: light load on the delay line} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPPLA12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l123 lab=pla1_2}
C {lab_pin.sym} 1180 1000 0 0 {name=l124 lab=pla1_1}
C {lab_pin.sym} 1220 970 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l126 lab=VDD}
T {taper of four} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNPLA12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l127 lab=pla1_2}
C {lab_pin.sym} 1480 1000 0 0 {name=l128 lab=pla1_1}
C {lab_pin.sym} 1520 1030 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l130 lab=VSS}
T {taper of four} 1540 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPPLA13 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l131 lab=pla1_3}
C {lab_pin.sym} 1780 1000 0 0 {name=l132 lab=pla1_2}
C {lab_pin.sym} 1820 970 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1820 1000 0 0 {name=l134 lab=VDD}
T {taper of four} 1840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNPLA13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l135 lab=pla1_3}
C {lab_pin.sym} 2080 1000 0 0 {name=l136 lab=pla1_2}
C {lab_pin.sym} 2120 1030 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=l138 lab=VSS}
T {taper of four} 2140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPPLA14 l=0.13u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l139 lab=PLA1}
C {lab_pin.sym} -20 1200 0 0 {name=l140 lab=pla1_3}
C {lab_pin.sym} 20 1170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l142 lab=VDD}
T {W 24u/60u: edge under 1 ns, 40 Ohm against the switches} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNPLA14 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l143 lab=PLA1}
C {lab_pin.sym} 280 1200 0 0 {name=l144 lab=pla1_3}
C {lab_pin.sym} 320 1230 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l146 lab=VSS}
T {W 24u/60u: edge under 1 ns, 40 Ohm against the switches} 340 1240 0 0 0.15 0.15 {}
T {Plate driver PLB2} -100 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPGPLB2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=plb2_1}
C {lab_pin.sym} -20 1400 0 0 {name=l148 lab=cka_d}
C {lab_pin.sym} 20 1370 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l150 lab=VDD}
T {small: light load on the delay line} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPGPLB2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 0 {name=l151 lab=plb2_1}
C {lab_pin.sym} 280 1400 0 0 {name=l152 lab=PREB}
C {lab_pin.sym} 320 1370 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 320 1400 0 0 {name=l154 lab=VDD}
T {small: light load on the delay line} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNGPLB2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l155 lab=plb2_1}
C {lab_pin.sym} 580 1400 0 0 {name=l156 lab=cka_d}
C {lab_pin.sym} 620 1430 0 0 {name=l157 lab=gplb2_n}
C {lab_pin.sym} 620 1400 0 0 {name=l158 lab=VSS}
T {small: light load on the delay line} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNGPLB2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l159 lab=gplb2_n}
C {lab_pin.sym} 880 1400 0 0 {name=l160 lab=PREB}
C {lab_pin.sym} 920 1430 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l162 lab=VSS}
T {small: light load on the delay line} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPPLB22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l163 lab=plb2_2}
C {lab_pin.sym} 1180 1400 0 0 {name=l164 lab=plb2_1}
C {lab_pin.sym} 1220 1370 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1220 1400 0 0 {name=l166 lab=VDD}
T {taper of four} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MNPLB22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l167 lab=plb2_2}
C {lab_pin.sym} 1480 1400 0 0 {name=l168 lab=plb2_1}
C {lab_pin.sym} 1520 1430 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1520 1400 0 0 {name=l170 lab=VSS}
T {taper of four} 1540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPPLB23 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l171 lab=plb2_3}
C {lab_pin.sym} 1780 1400 0 0 {name=l172 lab=plb2_2}
C {lab_pin.sym} 1820 1370 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 1820 1400 0 0 {name=l174 lab=VDD}
T {taper of four} 1840 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MNPLB23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l175 lab=plb2_3}
C {lab_pin.sym} 2080 1400 0 0 {name=l176 lab=plb2_2}
C {lab_pin.sym} 2120 1430 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 2120 1400 0 0 {name=l178 lab=VSS}
T {taper of four} 2140 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPPLB24 l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l179 lab=PLB2}
C {lab_pin.sym} -20 1600 0 0 {name=l180 lab=plb2_3}
C {lab_pin.sym} 20 1570 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l182 lab=VDD}
T {W 30u/72u: edge under 1 ns, 40 Ohm against the switches} 40 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MNPLB24 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l183 lab=PLB2}
C {lab_pin.sym} 280 1600 0 0 {name=l184 lab=plb2_3}
C {lab_pin.sym} 320 1630 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 320 1600 0 0 {name=l186 lab=VSS}
T {W 30u/72u: edge under 1 ns, 40 Ohm against the switches} 340 1640 0 0 0.15 0.15 {}
T {Plate driver PLB1} -100 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPGPLB1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l187 lab=gplb1_p}
C {lab_pin.sym} -20 1800 0 0 {name=l188 lab=ckb_d}
C {lab_pin.sym} 20 1770 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l190 lab=VDD}
T {small: light load on the delay line} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPGPLB1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1830 0 0 {name=l191 lab=plb1_1}
C {lab_pin.sym} 280 1800 0 0 {name=l192 lab=PRE}
C {lab_pin.sym} 320 1770 0 0 {name=l193 lab=gplb1_p}
C {lab_pin.sym} 320 1800 0 0 {name=l194 lab=VDD}
T {small: light load on the delay line} 340 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNGPLB1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l195 lab=plb1_1}
C {lab_pin.sym} 580 1800 0 0 {name=l196 lab=ckb_d}
C {lab_pin.sym} 620 1830 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=l198 lab=VSS}
T {small: light load on the delay line} 640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MNGPLB1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l199 lab=plb1_1}
C {lab_pin.sym} 880 1800 0 0 {name=l200 lab=PRE}
C {lab_pin.sym} 920 1830 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 920 1800 0 0 {name=l202 lab=VSS}
T {small: light load on the delay line} 940 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPPLB12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l203 lab=plb1_2}
C {lab_pin.sym} 1180 1800 0 0 {name=l204 lab=plb1_1}
C {lab_pin.sym} 1220 1770 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1220 1800 0 0 {name=l206 lab=VDD}
T {taper of four} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MNPLB12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l207 lab=plb1_2}
C {lab_pin.sym} 1480 1800 0 0 {name=l208 lab=plb1_1}
C {lab_pin.sym} 1520 1830 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1520 1800 0 0 {name=l210 lab=VSS}
T {taper of four} 1540 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MPPLB13 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l211 lab=plb1_3}
C {lab_pin.sym} 1780 1800 0 0 {name=l212 lab=plb1_2}
C {lab_pin.sym} 1820 1770 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1820 1800 0 0 {name=l214 lab=VDD}
T {taper of four} 1840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MNPLB13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l215 lab=plb1_3}
C {lab_pin.sym} 2080 1800 0 0 {name=l216 lab=plb1_2}
C {lab_pin.sym} 2120 1830 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 2120 1800 0 0 {name=l218 lab=VSS}
T {taper of four} 2140 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPPLB14 l=0.13u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l219 lab=PLB1}
C {lab_pin.sym} -20 2000 0 0 {name=l220 lab=plb1_3}
C {lab_pin.sym} 20 1970 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 20 2000 0 0 {name=l222 lab=VDD}
T {W 24u/60u: edge under 1 ns, 40 Ohm against the switches} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MNPLB14 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l223 lab=PLB1}
C {lab_pin.sym} 280 2000 0 0 {name=l224 lab=plb1_3}
C {lab_pin.sym} 320 2030 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 320 2000 0 0 {name=l226 lab=VSS}
T {W 24u/60u: edge under 1 ns, 40 Ohm against the switches} 340 2040 0 0 0.15 0.15 {}
T {Plate driver PLA2} -100 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPGPLA2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l227 lab=gpla2_p}
C {lab_pin.sym} -20 2200 0 0 {name=l228 lab=ckb_d}
C {lab_pin.sym} 20 2170 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 20 2200 0 0 {name=l230 lab=VDD}
T {small: light load on the delay line} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MPGPLA2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2230 0 0 {name=l231 lab=pla2_1}
C {lab_pin.sym} 280 2200 0 0 {name=l232 lab=PRE}
C {lab_pin.sym} 320 2170 0 0 {name=l233 lab=gpla2_p}
C {lab_pin.sym} 320 2200 0 0 {name=l234 lab=VDD}
T {small: light load on the delay line} 340 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MNGPLA2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l235 lab=pla2_1}
C {lab_pin.sym} 580 2200 0 0 {name=l236 lab=ckb_d}
C {lab_pin.sym} 620 2230 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 620 2200 0 0 {name=l238 lab=VSS}
T {small: light load on the delay line} 640 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MNGPLA2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l239 lab=pla2_1}
C {lab_pin.sym} 880 2200 0 0 {name=l240 lab=PRE}
C {lab_pin.sym} 920 2230 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 920 2200 0 0 {name=l242 lab=VSS}
T {small: light load on the delay line} 940 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MPPLA22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 0 {name=l243 lab=pla2_2}
C {lab_pin.sym} 1180 2200 0 0 {name=l244 lab=pla2_1}
C {lab_pin.sym} 1220 2170 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1220 2200 0 0 {name=l246 lab=VDD}
T {taper of four} 1240 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MNPLA22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=l247 lab=pla2_2}
C {lab_pin.sym} 1480 2200 0 0 {name=l248 lab=pla2_1}
C {lab_pin.sym} 1520 2230 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 1520 2200 0 0 {name=l250 lab=VSS}
T {taper of four} 1540 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=MPPLA23 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2230 0 0 {name=l251 lab=pla2_3}
C {lab_pin.sym} 1780 2200 0 0 {name=l252 lab=pla2_2}
C {lab_pin.sym} 1820 2170 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 1820 2200 0 0 {name=l254 lab=VDD}
T {taper of four} 1840 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=MNPLA23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 0 {name=l255 lab=pla2_3}
C {lab_pin.sym} 2080 2200 0 0 {name=l256 lab=pla2_2}
C {lab_pin.sym} 2120 2230 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 2120 2200 0 0 {name=l258 lab=VSS}
T {taper of four} 2140 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPPLA24 l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l259 lab=PLA2}
C {lab_pin.sym} -20 2400 0 0 {name=l260 lab=pla2_3}
C {lab_pin.sym} 20 2370 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l262 lab=VDD}
T {W 30u/72u: edge under 1 ns, 40 Ohm against the switches} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MNPLA24 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l263 lab=PLA2}
C {lab_pin.sym} 280 2400 0 0 {name=l264 lab=pla2_3}
C {lab_pin.sym} 320 2430 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 320 2400 0 0 {name=l266 lab=VSS}
T {W 30u/72u: edge under 1 ns, 40 Ohm against the switches} 340 2440 0 0 0.15 0.15 {}
T {Gate clocks of phase A, on only after PLB2 has risen} -100 2520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPGGAA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l267 lab=ga_1}
C {lab_pin.sym} -20 2600 0 0 {name=l268 lab=PHA}
C {lab_pin.sym} 20 2570 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 20 2600 0 0 {name=l270 lab=VDD}
T {small: light load on PHA and the plate} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MPGGAB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2630 0 0 {name=l271 lab=ga_1}
C {lab_pin.sym} 280 2600 0 0 {name=l272 lab=PLB2}
C {lab_pin.sym} 320 2570 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 320 2600 0 0 {name=l274 lab=VDD}
T {small: light load on PHA and the plate} 340 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MPGGAC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 0 {name=l275 lab=ga_1}
C {lab_pin.sym} 580 2600 0 0 {name=l276 lab=PREB}
C {lab_pin.sym} 620 2570 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 620 2600 0 0 {name=l278 lab=VDD}
T {small: light load on PHA and the plate} 640 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MNGGAA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l279 lab=ga_1}
C {lab_pin.sym} 880 2600 0 0 {name=l280 lab=PHA}
C {lab_pin.sym} 920 2630 0 0 {name=l281 lab=gga_n1}
C {lab_pin.sym} 920 2600 0 0 {name=l282 lab=VSS}
T {small: light load on PHA and the plate} 940 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNGGAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l283 lab=gga_n1}
C {lab_pin.sym} 1180 2600 0 0 {name=l284 lab=PLB2}
C {lab_pin.sym} 1220 2630 0 0 {name=l285 lab=gga_n2}
C {lab_pin.sym} 1220 2600 0 0 {name=l286 lab=VSS}
T {small: light load on PHA and the plate} 1240 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MNGGAC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l287 lab=gga_n2}
C {lab_pin.sym} 1480 2600 0 0 {name=l288 lab=PREB}
C {lab_pin.sym} 1520 2630 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 1520 2600 0 0 {name=l290 lab=VSS}
T {small: light load on PHA and the plate} 1540 2640 0 0 0.15 0.15 {}
T {Gate clocks of phase B, on only after PLA2 has risen} -100 2720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPGGBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l291 lab=ggb_p}
C {lab_pin.sym} -20 2800 0 0 {name=l292 lab=PHB}
C {lab_pin.sym} 20 2770 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 20 2800 0 0 {name=l294 lab=VDD}
T {small: light load on PHB and the plate} 40 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2800 0 0 {name=MPGGBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 0 {name=l295 lab=ggb_p}
C {lab_pin.sym} 280 2800 0 0 {name=l296 lab=PLA2}
C {lab_pin.sym} 320 2770 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 320 2800 0 0 {name=l298 lab=VDD}
T {small: light load on PHB and the plate} 340 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MPGGBC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l299 lab=gb_1}
C {lab_pin.sym} 580 2800 0 0 {name=l300 lab=PRE}
C {lab_pin.sym} 620 2770 0 0 {name=l301 lab=ggb_p}
C {lab_pin.sym} 620 2800 0 0 {name=l302 lab=VDD}
T {small: light load on PHB and the plate} 640 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=MNGGBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 0 {name=l303 lab=gb_1}
C {lab_pin.sym} 880 2800 0 0 {name=l304 lab=PHB}
C {lab_pin.sym} 920 2830 0 0 {name=l305 lab=ggb_n}
C {lab_pin.sym} 920 2800 0 0 {name=l306 lab=VSS}
T {small: light load on PHB and the plate} 940 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MNGGBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l307 lab=ggb_n}
C {lab_pin.sym} 1180 2800 0 0 {name=l308 lab=PLA2}
C {lab_pin.sym} 1220 2830 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1220 2800 0 0 {name=l310 lab=VSS}
T {small: light load on PHB and the plate} 1240 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=MNGGBC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 0 {name=l311 lab=gb_1}
C {lab_pin.sym} 1480 2800 0 0 {name=l312 lab=PRE}
C {lab_pin.sym} 1520 2830 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 1520 2800 0 0 {name=l314 lab=VSS}
T {small: light load on PHB and the plate} 1540 2840 0 0 0.15 0.15 {}
T {Gate clock buffers of phase A} -100 2920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPGA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l315 lab=ga_2}
C {lab_pin.sym} -20 3000 0 0 {name=l316 lab=ga_1}
C {lab_pin.sym} 20 2970 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 20 3000 0 0 {name=l318 lab=VDD}
T {taper of four} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MNGA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l319 lab=ga_2}
C {lab_pin.sym} 280 3000 0 0 {name=l320 lab=ga_1}
C {lab_pin.sym} 320 3030 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 320 3000 0 0 {name=l322 lab=VSS}
T {taper of four} 340 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MPGA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 0 {name=l323 lab=ga_3}
C {lab_pin.sym} 580 3000 0 0 {name=l324 lab=ga_2}
C {lab_pin.sym} 620 2970 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 620 3000 0 0 {name=l326 lab=VDD}
T {matches the complement path delay} 640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MNGA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l327 lab=ga_3}
C {lab_pin.sym} 880 3000 0 0 {name=l328 lab=ga_2}
C {lab_pin.sym} 920 3030 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 920 3000 0 0 {name=l330 lab=VSS}
T {matches the complement path delay} 940 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPGA4 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 0 {name=l331 lab=GA}
C {lab_pin.sym} 1180 3000 0 0 {name=l332 lab=ga_3}
C {lab_pin.sym} 1220 2970 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 1220 3000 0 0 {name=l334 lab=VDD}
T {W 6u/15u: 0.3 pF of pair caps and pull-downs} 1240 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=MNGA4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l335 lab=GA}
C {lab_pin.sym} 1480 3000 0 0 {name=l336 lab=ga_3}
C {lab_pin.sym} 1520 3030 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 1520 3000 0 0 {name=l338 lab=VSS}
T {W 6u/15u: 0.3 pF of pair caps and pull-downs} 1540 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=MPGAN l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3030 0 0 {name=l339 lab=GAN}
C {lab_pin.sym} 1780 3000 0 0 {name=l340 lab=ga_2}
C {lab_pin.sym} 1820 2970 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 1820 3000 0 0 {name=l342 lab=VDD}
T {W 6u/15u: same load as the true clock} 1840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=MNGAN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 0 {name=l343 lab=GAN}
C {lab_pin.sym} 2080 3000 0 0 {name=l344 lab=ga_2}
C {lab_pin.sym} 2120 3030 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 2120 3000 0 0 {name=l346 lab=VSS}
T {W 6u/15u: same load as the true clock} 2140 3040 0 0 0.15 0.15 {}
T {Gate clock buffers of phase B} -100 3120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPGB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l347 lab=gb_2}
C {lab_pin.sym} -20 3200 0 0 {name=l348 lab=gb_1}
C {lab_pin.sym} 20 3170 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 20 3200 0 0 {name=l350 lab=VDD}
T {taper of four} 40 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=MNGB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l351 lab=gb_2}
C {lab_pin.sym} 280 3200 0 0 {name=l352 lab=gb_1}
C {lab_pin.sym} 320 3230 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 320 3200 0 0 {name=l354 lab=VSS}
T {taper of four} 340 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MPGB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3230 0 0 {name=l355 lab=gb_3}
C {lab_pin.sym} 580 3200 0 0 {name=l356 lab=gb_2}
C {lab_pin.sym} 620 3170 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 620 3200 0 0 {name=l358 lab=VDD}
T {matches the complement path delay} 640 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MNGB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=l359 lab=gb_3}
C {lab_pin.sym} 880 3200 0 0 {name=l360 lab=gb_2}
C {lab_pin.sym} 920 3230 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 920 3200 0 0 {name=l362 lab=VSS}
T {matches the complement path delay} 940 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MPGB4 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3230 0 0 {name=l363 lab=GB}
C {lab_pin.sym} 1180 3200 0 0 {name=l364 lab=gb_3}
C {lab_pin.sym} 1220 3170 0 0 {name=l365 lab=VDD}
C {lab_pin.sym} 1220 3200 0 0 {name=l366 lab=VDD}
T {W 6u/15u: 0.3 pF of pair caps and pull-downs} 1240 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=MNGB4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l367 lab=GB}
C {lab_pin.sym} 1480 3200 0 0 {name=l368 lab=gb_3}
C {lab_pin.sym} 1520 3230 0 0 {name=l369 lab=VSS}
C {lab_pin.sym} 1520 3200 0 0 {name=l370 lab=VSS}
T {W 6u/15u: 0.3 pF of pair caps and pull-downs} 1540 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=MPGBN l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3230 0 0 {name=l371 lab=GBN}
C {lab_pin.sym} 1780 3200 0 0 {name=l372 lab=gb_2}
C {lab_pin.sym} 1820 3170 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 1820 3200 0 0 {name=l374 lab=VDD}
T {W 6u/15u: same load as the true clock} 1840 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3200 0 0 {name=MNGBN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 0 {name=l375 lab=GBN}
C {lab_pin.sym} 2080 3200 0 0 {name=l376 lab=gb_2}
C {lab_pin.sym} 2120 3230 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 2120 3200 0 0 {name=l378 lab=VSS}
T {W 6u/15u: same load as the true clock} 2140 3240 0 0 0.15 0.15 {}
T {Drawn by xschem/draw/pump.py. Change the circuit there and rerun it.} -400 -600 0 0 0.25 0.25 {}
