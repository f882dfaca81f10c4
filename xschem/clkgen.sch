v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -400 -520 0 0 0.5 0.5 {}
T {CLK is gated by a latch that is transparent while CLK is low, so the gated clock PCLK only changes while CLK is high.} -400 -470 0 0 0.25 0.25 {}
T {Every cmim bottom plate sits on VSS, so its substrate capacitance is shorted. Top-plate and wire loads are estimates (CW1 to CW7).} -400 -410 0 0 0.25 0.25 {}
T {A three-section rppd-cmim ladder sets both dead times. Each tap is sensed by the same inverter (I21, I11, I14) on a ramp of similar slope, so the slow-ramp sense delay cancels between the outgoing phase, the plate clocks and the incoming phase.} -400 -440 0 0 0.25 0.25 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -260 0 0 {name=p5 lab=PHA}
C {opin.sym} -400 -240 0 0 {name=p6 lab=PHB}
C {opin.sym} -400 -220 0 0 {name=p7 lab=CKA}
C {opin.sym} -400 -200 0 0 {name=p8 lab=CKB}
C {opin.sym} -400 -180 0 0 {name=p9 lab=CKC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 0.7u/1.4u: small load on the 50 Ohm clock} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNI1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {W 0.7u/1.4u: small load on the 50 Ohm clock} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {W 1u/2u: drives latch, NAND3, CKC and delay} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W 1u/2u: drives latch, NAND3, CKC and delay} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=ckc_b}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {W 1u/2u: predriver for CKC} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ckc_b}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {W 1u/2u: predriver for CKC} 1540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=CKC}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=ckc_b}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {W 2u/4u: 20 fF salatch clock, edge under 150 ps} 1840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=CKC}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=ckc_b}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {W 2u/4u: 20 fF salatch clock, edge under 150 ps} 2140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPL1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=l1_p}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {W 0.5u/1u: latch input} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPL1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=l1_p}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=enlb}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VDD}
T {W 0.5u/1u: latch input} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNL1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=enlb}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=l1_n}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
T {W 0.5u/1u: latch input} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNL1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=l1_n}
C {lab_pin.sym} 920 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VSS}
T {W 0.5u/1u: latch input} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l50 lab=enl}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=enlb}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VDD}
T {W 0.5u/1u: latch output} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=enl}
C {lab_pin.sym} 1520 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l55 lab=enlb}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VSS}
T {W 0.5u/1u: latch output} 1540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPL2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1820 230 0 0 {name=l58 lab=l2_p}
C {lab_pin.sym} 1780 200 0 0 {name=l59 lab=enl}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VDD}
T {W 0.3u: weak keeper} 1840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPL2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=l2_p}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=enlb}
C {lab_pin.sym} 2080 200 0 0 {name=l63 lab=clkb}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=VDD}
T {W 0.3u: weak keeper} 2140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNL2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=enlb}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=l2_n}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=ck}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
T {W 0.3u: weak keeper} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNL2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=l2_n}
C {lab_pin.sym} 320 430 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l71 lab=enl}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VSS}
T {W 0.3u: weak keeper} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPI6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l74 lab=ckd1}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=ck}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=VDD}
T {W 0.3u: delay only} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=ckd1}
C {lab_pin.sym} 920 430 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=VSS}
T {W 0.3u: delay only} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPI7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l82 lab=ckd}
C {lab_pin.sym} 1180 400 0 0 {name=l83 lab=ckd1}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=VDD}
T {W 0.3u: delay only} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=ckd}
C {lab_pin.sym} 1520 430 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l87 lab=ckd1}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=VSS}
T {W 0.3u: delay only} 1540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1820 430 0 0 {name=l90 lab=pclkb}
C {lab_pin.sym} 1780 400 0 0 {name=l91 lab=ck}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=VDD}
T {W 1.5u/1u: 3-stack NAND, balanced edges} 1840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2120 430 0 0 {name=l94 lab=pclkb}
C {lab_pin.sym} 2080 400 0 0 {name=l95 lab=ckd}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=VDD}
T {W 1.5u/1u: 3-stack NAND, balanced edges} 2140 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPG1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=pclkb}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=enl}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VDD}
T {W 1.5u/1u: 3-stack NAND, balanced edges} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNG1a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=pclkb}
C {lab_pin.sym} 320 630 0 0 {name=l102 lab=g1_s0}
C {lab_pin.sym} 280 600 0 0 {name=l103 lab=ck}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=VSS}
T {W 1.5u/1u: 3-stack NAND, balanced edges} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNG1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=g1_s0}
C {lab_pin.sym} 620 630 0 0 {name=l106 lab=g1_s1}
C {lab_pin.sym} 580 600 0 0 {name=l107 lab=ckd}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=VSS}
T {W 1.5u/1u: 3-stack NAND, balanced edges} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNG1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=g1_s1}
C {lab_pin.sym} 920 630 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l111 lab=enl}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=VSS}
T {W 1.5u/1u: 3-stack NAND, balanced edges} 940 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPI8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l114 lab=pclk}
C {lab_pin.sym} 1180 600 0 0 {name=l115 lab=pclkb}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=VDD}
T {W 1u/2u: PCLK fans out to 4 gates} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNI8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=pclk}
C {lab_pin.sym} 1520 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l119 lab=pclkb}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=VSS}
T {W 1u/2u: PCLK fans out to 4 gates} 1540 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPI10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 1780 600 0 0 {name=l123 lab=pclk}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=VDD}
T {W 1u/3u: low Ron against the ladder, equal edges} 1840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNI10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=d1}
C {lab_pin.sym} 2120 630 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2080 600 0 0 {name=l127 lab=pclk}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=VSS}
T {W 1u/3u: low Ron against the ladder, equal edges} 2140 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R0 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l129 lab=d1}
C {lab_pin.sym} 0 830 0 0 {name=l130 lab=d0r}
T {rppd 30u x 0.5u: lead-in, so the outgoing phase also starts from a sensed ramp} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C0 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l131 lab=d0r}
C {lab_pin.sym} 300 830 0 0 {name=l132 lab=VSS}
T {cmim 3.2u square: first tap, bottom plate on VSS} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPI21 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l134 lab=pclkd}
C {lab_pin.sym} 580 800 0 0 {name=l135 lab=d0r}
C {lab_pin.sym} 620 800 0 0 {name=l136 lab=VDD}
T {W 1u/1.3u: same sense stage as I11 and I14, so their delays cancel} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNI21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l137 lab=pclkd}
C {lab_pin.sym} 920 830 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l139 lab=d0r}
C {lab_pin.sym} 920 800 0 0 {name=l140 lab=VSS}
T {W 1u/1.3u: same sense stage as I11 and I14, so their delays cancel} 940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPI9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l142 lab=pclkn}
C {lab_pin.sym} 1180 800 0 0 {name=l143 lab=pclkd}
C {lab_pin.sym} 1220 800 0 0 {name=l144 lab=VDD}
T {W 0.5u/1u: B-side phase input} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNI9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l145 lab=pclkn}
C {lab_pin.sym} 1520 830 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l147 lab=pclkd}
C {lab_pin.sym} 1520 800 0 0 {name=l148 lab=VSS}
T {W 0.5u/1u: B-side phase input} 1540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R1 w=0.5u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l149 lab=d0r}
C {lab_pin.sym} 1800 830 0 0 {name=l150 lab=d1r}
T {rppd 13u x 0.5u: dead time 1 with C1} 1840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=C1 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l151 lab=d1r}
C {lab_pin.sym} 2100 830 0 0 {name=l152 lab=VSS}
T {cmim 3.2u square: dead time 1, bottom plate on VSS} 2140 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPI11 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l154 lab=a2}
C {lab_pin.sym} -20 1000 0 0 {name=l155 lab=d1r}
C {lab_pin.sym} 20 1000 0 0 {name=l156 lab=VDD}
T {W 1u/1.3u: trips near VDD/2 on the RC node, same as I21 and I14} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNI11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l157 lab=a2}
C {lab_pin.sym} 320 1030 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 280 1000 0 0 {name=l159 lab=d1r}
C {lab_pin.sym} 320 1000 0 0 {name=l160 lab=VSS}
T {W 1u/1.3u: trips near VDD/2 on the RC node, same as I21 and I14} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPI12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 620 1030 0 0 {name=l162 lab=b2}
C {lab_pin.sym} 580 1000 0 0 {name=l163 lab=a2}
C {lab_pin.sym} 620 1000 0 0 {name=l164 lab=VDD}
T {W 1.5u/3u: sharpens the sensed edge, predriver for CKA} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNI12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l165 lab=b2}
C {lab_pin.sym} 920 1030 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 880 1000 0 0 {name=l167 lab=a2}
C {lab_pin.sym} 920 1000 0 0 {name=l168 lab=VSS}
T {W 1.5u/3u: sharpens the sensed edge, predriver for CKA} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=R2 w=0.5u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l169 lab=d1r}
C {lab_pin.sym} 1200 1030 0 0 {name=l170 lab=d2r}
T {rppd 25u x 0.5u: dead time 2 with C2} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l171 lab=d2r}
C {lab_pin.sym} 1500 1030 0 0 {name=l172 lab=VSS}
T {cmim 3.2u square: dead time 2, bottom plate on VSS} 1540 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPI14 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 1820 1030 0 0 {name=l174 lab=a3}
C {lab_pin.sym} 1780 1000 0 0 {name=l175 lab=d2r}
C {lab_pin.sym} 1820 1000 0 0 {name=l176 lab=VDD}
T {W 1u/1.3u: same sense stage as I21 and I11, drives G2 and I16} 1840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNI14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l177 lab=a3}
C {lab_pin.sym} 2120 1030 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 2080 1000 0 0 {name=l179 lab=d2r}
C {lab_pin.sym} 2120 1000 0 0 {name=l180 lab=VSS}
T {W 1u/1.3u: same sense stage as I21 and I11, drives G2 and I16} 2140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPI16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l182 lab=b3}
C {lab_pin.sym} -20 1200 0 0 {name=l183 lab=a3}
C {lab_pin.sym} 20 1200 0 0 {name=l184 lab=VDD}
T {W 1u/2u: complement of a3, fast so PHB rises with PHA} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNI16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l185 lab=b3}
C {lab_pin.sym} 320 1230 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l187 lab=a3}
C {lab_pin.sym} 320 1200 0 0 {name=l188 lab=VSS}
T {W 1u/2u: complement of a3, fast so PHB rises with PHA} 340 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPG2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 620 1230 0 0 {name=l190 lab=pha_b}
C {lab_pin.sym} 580 1200 0 0 {name=l191 lab=pclkd}
C {lab_pin.sym} 620 1200 0 0 {name=l192 lab=VDD}
T {W 2u: drives the PHA output stage} 640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPG2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 920 1230 0 0 {name=l194 lab=pha_b}
C {lab_pin.sym} 880 1200 0 0 {name=l195 lab=a3}
C {lab_pin.sym} 920 1200 0 0 {name=l196 lab=VDD}
T {W 2u: drives the PHA output stage} 940 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNG2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l197 lab=pha_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l198 lab=g2_s0}
C {lab_pin.sym} 1180 1200 0 0 {name=l199 lab=pclkd}
C {lab_pin.sym} 1220 1200 0 0 {name=l200 lab=VSS}
T {W 2u: drives the PHA output stage} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNG2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l201 lab=g2_s0}
C {lab_pin.sym} 1520 1230 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l203 lab=a3}
C {lab_pin.sym} 1520 1200 0 0 {name=l204 lab=VSS}
T {W 2u: drives the PHA output stage} 1540 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPI17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1820 1230 0 0 {name=l206 lab=PHA}
C {lab_pin.sym} 1780 1200 0 0 {name=l207 lab=pha_b}
C {lab_pin.sym} 1820 1200 0 0 {name=l208 lab=VDD}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 1840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNI17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l209 lab=PHA}
C {lab_pin.sym} 2120 1230 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 2080 1200 0 0 {name=l211 lab=pha_b}
C {lab_pin.sym} 2120 1200 0 0 {name=l212 lab=VSS}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 2140 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPG3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l214 lab=phb_b}
C {lab_pin.sym} -20 1400 0 0 {name=l215 lab=pclkn}
C {lab_pin.sym} 20 1400 0 0 {name=l216 lab=VDD}
T {W 2u: drives the PHB output stage} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPG3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 320 1430 0 0 {name=l218 lab=phb_b}
C {lab_pin.sym} 280 1400 0 0 {name=l219 lab=b3}
C {lab_pin.sym} 320 1400 0 0 {name=l220 lab=VDD}
T {W 2u: drives the PHB output stage} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNG3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l221 lab=phb_b}
C {lab_pin.sym} 620 1430 0 0 {name=l222 lab=g3_s0}
C {lab_pin.sym} 580 1400 0 0 {name=l223 lab=pclkn}
C {lab_pin.sym} 620 1400 0 0 {name=l224 lab=VSS}
T {W 2u: drives the PHB output stage} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNG3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l225 lab=g3_s0}
C {lab_pin.sym} 920 1430 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 880 1400 0 0 {name=l227 lab=b3}
C {lab_pin.sym} 920 1400 0 0 {name=l228 lab=VSS}
T {W 2u: drives the PHB output stage} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPI18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1220 1430 0 0 {name=l230 lab=PHB}
C {lab_pin.sym} 1180 1400 0 0 {name=l231 lab=phb_b}
C {lab_pin.sym} 1220 1400 0 0 {name=l232 lab=VDD}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MNI18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l233 lab=PHB}
C {lab_pin.sym} 1520 1430 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 1480 1400 0 0 {name=l235 lab=phb_b}
C {lab_pin.sym} 1520 1400 0 0 {name=l236 lab=VSS}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 1540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPI19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1820 1430 0 0 {name=l238 lab=CKA}
C {lab_pin.sym} 1780 1400 0 0 {name=l239 lab=b2}
C {lab_pin.sym} 1820 1400 0 0 {name=l240 lab=VDD}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 1840 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MNI19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l241 lab=CKA}
C {lab_pin.sym} 2120 1430 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 2080 1400 0 0 {name=l243 lab=b2}
C {lab_pin.sym} 2120 1400 0 0 {name=l244 lab=VSS}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 2140 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPI23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l246 lab=b2n}
C {lab_pin.sym} -20 1600 0 0 {name=l247 lab=b2}
C {lab_pin.sym} 20 1600 0 0 {name=l248 lab=VDD}
T {W 1u/2u: sharp predriver for CKB} 40 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MNI23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l249 lab=b2n}
C {lab_pin.sym} 320 1630 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 280 1600 0 0 {name=l251 lab=b2}
C {lab_pin.sym} 320 1600 0 0 {name=l252 lab=VSS}
T {W 1u/2u: sharp predriver for CKB} 340 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPI20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 620 1630 0 0 {name=l254 lab=CKB}
C {lab_pin.sym} 580 1600 0 0 {name=l255 lab=b2n}
C {lab_pin.sym} 620 1600 0 0 {name=l256 lab=VDD}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 640 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNI20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l257 lab=CKB}
C {lab_pin.sym} 920 1630 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 880 1600 0 0 {name=l259 lab=b2n}
C {lab_pin.sym} 920 1600 0 0 {name=l260 lab=VSS}
T {W 2u/4u: 50 fF cp_drv input, edge under 150 ps} 940 1640 0 0 0.15 0.15 {}
C {capa.sym} 1200 1600 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 1200 1570 0 0 {name=l261 lab=ck}
C {lab_pin.sym} 1200 1630 0 0 {name=l262 lab=VSS}
T {estimate: ck wire, 3 fF} 1240 1640 0 0 0.15 0.15 {}
C {capa.sym} 1500 1600 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 1500 1570 0 0 {name=l263 lab=pclk}
C {lab_pin.sym} 1500 1630 0 0 {name=l264 lab=VSS}
T {estimate: pclk wire, 3 fF} 1540 1640 0 0 0.15 0.15 {}
C {capa.sym} 1800 1600 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1800 1570 0 0 {name=l265 lab=d0r}
C {lab_pin.sym} 1800 1630 0 0 {name=l266 lab=VSS}
T {estimate: C0 top plate and wire, 2 fF} 1840 1640 0 0 0.15 0.15 {}
C {capa.sym} 2100 1600 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 2100 1570 0 0 {name=l267 lab=d1r}
C {lab_pin.sym} 2100 1630 0 0 {name=l268 lab=VSS}
T {estimate: C1 top plate and wire, 2 fF} 2140 1640 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 0 1770 0 0 {name=l269 lab=d2r}
C {lab_pin.sym} 0 1830 0 0 {name=l270 lab=VSS}
T {estimate: C2 top plate and wire, 2 fF} 40 1840 0 0 0.15 0.15 {}
C {capa.sym} 300 1800 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 300 1770 0 0 {name=l271 lab=a2}
C {lab_pin.sym} 300 1830 0 0 {name=l272 lab=VSS}
T {estimate: a2 wire, 2 fF} 340 1840 0 0 0.15 0.15 {}
C {capa.sym} 600 1800 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 600 1770 0 0 {name=l273 lab=a3}
C {lab_pin.sym} 600 1830 0 0 {name=l274 lab=VSS}
T {estimate: a3 wire, 2 fF} 640 1840 0 0 0.15 0.15 {}
T {Drawn by xschem/draw/clock.py. Change the circuit there and rerun it.} -400 -600 0 0 0.25 0.25 {}
