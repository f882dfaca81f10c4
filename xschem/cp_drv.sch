v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Plate and gate clock drivers} -160 -1080 0 0 0.6 0.6 {}
T {PRE forces the rest state (phase B) on every output, whatever the inputs do.} -160 -1000 0 0 0.3 0.3 {}
T {PRE inverter} -100 -900 0 0 0.4 0.4 {}
T {1u/2u: drives the level shifter
and four gates} -40 -390 0 0 0.2 0.2 {}
T {Supply decoupling} 520 -900 0 0 0.4 0.4 {}
T {100 pF: holds VDD while the switches
stop drawing in the dead time} 560 -390 0 0 0.2 0.2 {}
T {Plate clock delay A} -100 -310 0 0 0.4 0.4 {}
T {About 0.5 ns, so the switches of the outgoing phase are off before any plate moves} -100 -260 0 0 0.25 0.25 {}
T {0.5u/1u, 40 fF cap_cmim: sets the stage delay} -40 210 0 0 0.2 0.2 {}
T {Plate driver PLA1} 1160 -310 0 0 0.4 0.4 {}
T {1u: light load on the delay line} 1160 210 0 0 0.2 0.2 {}
T {1.5u/4u: taper of four} 1500 210 0 0 0.2 0.2 {}
T {6u/15u: taper of four} 1700 210 0 0 0.2 0.2 {}
T {24u/60u: edge under 1 ns,
40 Ohm against the switches} 1900 210 0 0 0.2 0.2 {}
T {Plate driver PLB2} 1160 290 0 0 0.4 0.4 {}
T {1u: light load on the delay line} 1160 810 0 0 0.2 0.2 {}
T {1.5u/4u: taper of four} 1500 810 0 0 0.2 0.2 {}
T {6u/15u: taper of four} 1700 810 0 0 0.2 0.2 {}
T {30u/72u: edge under 1 ns,
40 Ohm against the switches} 1900 810 0 0 0.2 0.2 {}
T {Plate clock delay B} -100 890 0 0 0.4 0.4 {}
T {0.5u/1u, 40 fF cap_cmim: sets the stage delay} -40 1410 0 0 0.2 0.2 {}
T {Plate driver PLB1} 1160 890 0 0 0.4 0.4 {}
T {0.5u/2u: light load on the delay line} 1160 1410 0 0 0.2 0.2 {}
T {1.5u/4u: taper of four} 1500 1410 0 0 0.2 0.2 {}
T {6u/15u: taper of four} 1700 1410 0 0 0.2 0.2 {}
T {24u/60u: edge under 1 ns,
40 Ohm against the switches} 1900 1410 0 0 0.2 0.2 {}
T {Plate driver PLA2} 1160 1490 0 0 0.4 0.4 {}
T {0.5u/2u: light load on the delay line} 1160 2010 0 0 0.2 0.2 {}
T {1.5u/4u: taper of four} 1500 2010 0 0 0.2 0.2 {}
T {6u/15u: taper of four} 1700 2010 0 0 0.2 0.2 {}
T {30u/72u: edge under 1 ns,
40 Ohm against the switches} 1900 2010 0 0 0.2 0.2 {}
T {Gate clock logic A} -100 2090 0 0 0.4 0.4 {}
T {GA waits for PLB2 to rise, so no switch of phase A turns on before the plates have moved} -100 2140 0 0 0.25 0.25 {}
T {Gate clock buffers A} 460 2090 0 0 0.4 0.4 {}
T {1.5u/1u: light load on PHA
and the plate} -40 2730 0 0 0.2 0.2 {}
T {1.5u/4u: taper of four} 480 2730 0 0 0.2 0.2 {}
T {1.5u/4u: matches the
complement path delay} 720 2730 0 0 0.2 0.2 {}
T {6u/15u: 0.3 pF of pair
caps and pull-downs} 920 2730 0 0 0.2 0.2 {}
T {6u/15u: same load as
the true clock} 920 3270 0 0 0.2 0.2 {}
T {Gate clock logic B} -100 3350 0 0 0.4 0.4 {}
T {GB waits for PLA2 to rise, and PRE holds it high for the rest state} -100 3400 0 0 0.25 0.25 {}
T {Gate clock buffers B} 460 3350 0 0 0.4 0.4 {}
T {1u and 0.5u/2u: light load on PHB
and the plate} -40 3870 0 0 0.2 0.2 {}
T {1.5u/4u: taper of four} 480 3870 0 0 0.2 0.2 {}
T {1.5u/4u: matches the
complement path delay} 720 3870 0 0 0.2 0.2 {}
T {6u/15u: 0.3 pF of pair
caps and pull-downs} 920 3870 0 0 0.2 0.2 {}
T {6u/15u: same load as
the true clock} 920 4470 0 0 0.2 0.2 {}
C {iopin.sym} -100 -790 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 -410 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 2400 0 0 {name=p3 lab=PHA}
C {ipin.sym} -160 3660 0 0 {name=p4 lab=PHB}
C {ipin.sym} -160 0 0 0 {name=p5 lab=CKA}
C {ipin.sym} -160 1200 0 0 {name=p6 lab=CKB}
C {ipin.sym} -160 -600 0 0 {name=p7 lab=PRE}
C {opin.sym} 2080 0 0 0 {name=p8 lab=PLA1}
C {opin.sym} 2080 1200 0 0 {name=p9 lab=PLB1}
C {opin.sym} 2080 1800 0 0 {name=p10 lab=PLA2}
C {opin.sym} 2080 600 0 0 {name=p11 lab=PLB2}
C {opin.sym} 1100 2400 0 0 {name=p12 lab=GA}
C {opin.sym} 1100 3060 0 0 {name=p13 lab=GAN}
C {opin.sym} 1100 3660 0 0 {name=p14 lab=GB}
C {opin.sym} 1100 4260 0 0 {name=p15 lab=GBN}
C {opin.sym} 120 -600 0 0 {name=p16 lab=PREB}
N -100 -790 600 -790 {lab=VDD}
N -100 -410 600 -410 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=MPPRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MNPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -790 20 -680 {lab=VDD}
N 20 -650 40 -650 {lab=VDD}
N 40 -790 40 -650 {lab=VDD}
N 20 -620 20 -580 {lab=PREB}
N 20 -550 40 -550 {lab=VSS}
N 40 -550 40 -410 {lab=VSS}
N 20 -520 20 -410 {lab=VSS}
N -40 -650 -20 -650 {lab=PRE}
N -40 -650 -40 -550 {lab=PRE}
N -40 -550 -20 -550 {lab=PRE}
N -160 -600 -40 -600 {lab=PRE}
N 20 -600 120 -600 {lab=PREB}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CDEC model=cap_cmim w=258.2u l=258.2u m=1 spiceprefix=X}
N 600 -790 600 -630 {lab=VDD}
N 600 -570 600 -410 {lab=VSS}
N -100 -190 1980 -190 {lab=VDD}
N -100 190 1980 190 {lab=VSS}
C {lab_pin.sym} -100 -190 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 190 0 0 {name=l2 lab=VSS}
N -160 0 -40 0 {lab=CKA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPDA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MNDA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -190 20 -80 {lab=VDD}
N 20 -50 40 -50 {lab=VDD}
N 40 -190 40 -50 {lab=VDD}
N 20 -20 20 20 {lab=da_1}
N 20 50 40 50 {lab=VSS}
N 40 50 40 190 {lab=VSS}
N 20 80 20 190 {lab=VSS}
N -40 -50 -20 -50 {lab=CKA}
N -40 -50 -40 50 {lab=CKA}
N -40 50 -20 50 {lab=CKA}
C {sg13g2_pr/cap_cmim.sym} 130 50 0 0 {name=CDA1 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 130 0 130 20 {lab=da_1}
N 130 80 130 190 {lab=VSS}
N 20 0 240 0 {lab=da_1}
C {lab_wire.sym} 230 0 0 0 {name=l3 lab=da_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -50 0 0 {name=MPDA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 50 0 0 {name=MNDA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -190 300 -80 {lab=VDD}
N 300 -50 320 -50 {lab=VDD}
N 320 -190 320 -50 {lab=VDD}
N 300 -20 300 20 {lab=da_2}
N 300 50 320 50 {lab=VSS}
N 320 50 320 190 {lab=VSS}
N 300 80 300 190 {lab=VSS}
N 240 -50 260 -50 {lab=da_1}
N 240 -50 240 50 {lab=da_1}
N 240 50 260 50 {lab=da_1}
C {sg13g2_pr/cap_cmim.sym} 410 50 0 0 {name=CDA2 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 410 0 410 20 {lab=da_2}
N 410 80 410 190 {lab=VSS}
N 300 0 520 0 {lab=da_2}
C {lab_wire.sym} 510 0 0 0 {name=l4 lab=da_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=MPDA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 50 0 0 {name=MNDA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -190 580 -80 {lab=VDD}
N 580 -50 600 -50 {lab=VDD}
N 600 -190 600 -50 {lab=VDD}
N 580 -20 580 20 {lab=da_3}
N 580 50 600 50 {lab=VSS}
N 600 50 600 190 {lab=VSS}
N 580 80 580 190 {lab=VSS}
N 520 -50 540 -50 {lab=da_2}
N 520 -50 520 50 {lab=da_2}
N 520 50 540 50 {lab=da_2}
C {sg13g2_pr/cap_cmim.sym} 690 50 0 0 {name=CDA3 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 690 0 690 20 {lab=da_3}
N 690 80 690 190 {lab=VSS}
N 580 0 800 0 {lab=da_3}
C {lab_wire.sym} 790 0 0 0 {name=l5 lab=da_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -50 0 0 {name=MPDA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 50 0 0 {name=MNDA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 -190 860 -80 {lab=VDD}
N 860 -50 880 -50 {lab=VDD}
N 880 -190 880 -50 {lab=VDD}
N 860 -20 860 20 {lab=cka_d}
N 860 50 880 50 {lab=VSS}
N 880 50 880 190 {lab=VSS}
N 860 80 860 190 {lab=VSS}
N 800 -50 820 -50 {lab=da_3}
N 800 -50 800 50 {lab=da_3}
N 800 50 820 50 {lab=da_3}
C {sg13g2_pr/cap_cmim.sym} 970 50 0 0 {name=CDA4 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 970 0 970 20 {lab=cka_d}
N 970 80 970 190 {lab=VSS}
N 860 0 1160 0 {lab=cka_d}
C {lab_wire.sym} 1060 0 0 0 {name=l6 lab=cka_d}
N 1080 0 1080 600 {lab=cka_d}
N 1080 600 1160 600 {lab=cka_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=MPGPLA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -50 0 0 {name=MPGPLA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=MNGPLA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNGPLA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -190 1220 -80 {lab=VDD}
N 1220 -50 1240 -50 {lab=VDD}
N 1240 -190 1240 -50 {lab=VDD}
N 1400 -190 1400 -80 {lab=VDD}
N 1400 -50 1420 -50 {lab=VDD}
N 1420 -190 1420 -50 {lab=VDD}
N 1220 -20 1400 -20 {lab=pla1_1}
N 1220 -20 1220 20 {lab=pla1_1}
N 1220 80 1220 120 {lab=gpla1_n}
N 1220 50 1240 50 {lab=VSS}
N 1240 50 1240 190 {lab=VSS}
N 1220 150 1240 150 {lab=VSS}
N 1220 180 1220 190 {lab=VSS}
N 1160 -50 1180 -50 {lab=cka_d}
N 1160 -50 1160 50 {lab=cka_d}
N 1160 50 1180 50 {lab=cka_d}
C {lab_pin.sym} 1360 -50 0 0 {name=l7 lab=PREB}
C {lab_pin.sym} 1180 150 0 0 {name=l8 lab=PREB}
C {lab_pin.sym} 1220 100 0 0 {name=l9 lab=gpla1_n}
N 1220 0 1500 0 {lab=pla1_1}
C {lab_wire.sym} 1490 0 0 0 {name=l10 lab=pla1_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -50 0 0 {name=MPPLA12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 50 0 0 {name=MNPLA12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 -190 1560 -80 {lab=VDD}
N 1560 -50 1580 -50 {lab=VDD}
N 1580 -190 1580 -50 {lab=VDD}
N 1560 -20 1560 20 {lab=pla1_2}
N 1560 50 1580 50 {lab=VSS}
N 1580 50 1580 190 {lab=VSS}
N 1560 80 1560 190 {lab=VSS}
N 1500 -50 1520 -50 {lab=pla1_1}
N 1500 -50 1500 50 {lab=pla1_1}
N 1500 50 1520 50 {lab=pla1_1}
N 1560 0 1700 0 {lab=pla1_2}
C {lab_wire.sym} 1690 0 0 0 {name=l11 lab=pla1_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -50 0 0 {name=MPPLA13 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 50 0 0 {name=MNPLA13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 -190 1760 -80 {lab=VDD}
N 1760 -50 1780 -50 {lab=VDD}
N 1780 -190 1780 -50 {lab=VDD}
N 1760 -20 1760 20 {lab=pla1_3}
N 1760 50 1780 50 {lab=VSS}
N 1780 50 1780 190 {lab=VSS}
N 1760 80 1760 190 {lab=VSS}
N 1700 -50 1720 -50 {lab=pla1_2}
N 1700 -50 1700 50 {lab=pla1_2}
N 1700 50 1720 50 {lab=pla1_2}
N 1760 0 1900 0 {lab=pla1_3}
C {lab_wire.sym} 1890 0 0 0 {name=l12 lab=pla1_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -50 0 0 {name=MPPLA14 l=0.13u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 50 0 0 {name=MNPLA14 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 -190 1960 -80 {lab=VDD}
N 1960 -50 1980 -50 {lab=VDD}
N 1980 -190 1980 -50 {lab=VDD}
N 1960 -20 1960 20 {lab=PLA1}
N 1960 50 1980 50 {lab=VSS}
N 1980 50 1980 190 {lab=VSS}
N 1960 80 1960 190 {lab=VSS}
N 1900 -50 1920 -50 {lab=pla1_3}
N 1900 -50 1900 50 {lab=pla1_3}
N 1900 50 1920 50 {lab=pla1_3}
N 1960 0 2080 0 {lab=PLA1}
N 1160 410 1980 410 {lab=VDD}
N 1160 790 1980 790 {lab=VSS}
C {lab_pin.sym} 1160 410 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1160 790 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 550 0 0 {name=MPGPLB2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 550 0 0 {name=MPGPLB2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 650 0 0 {name=MNGPLB2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNGPLB2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 410 1220 520 {lab=VDD}
N 1220 550 1240 550 {lab=VDD}
N 1240 410 1240 550 {lab=VDD}
N 1400 410 1400 520 {lab=VDD}
N 1400 550 1420 550 {lab=VDD}
N 1420 410 1420 550 {lab=VDD}
N 1220 580 1400 580 {lab=plb2_1}
N 1220 580 1220 620 {lab=plb2_1}
N 1220 680 1220 720 {lab=gplb2_n}
N 1220 650 1240 650 {lab=VSS}
N 1240 650 1240 790 {lab=VSS}
N 1220 750 1240 750 {lab=VSS}
N 1220 780 1220 790 {lab=VSS}
N 1160 550 1180 550 {lab=cka_d}
N 1160 550 1160 650 {lab=cka_d}
N 1160 650 1180 650 {lab=cka_d}
C {lab_pin.sym} 1360 550 0 0 {name=l15 lab=PREB}
C {lab_pin.sym} 1180 750 0 0 {name=l16 lab=PREB}
C {lab_pin.sym} 1220 700 0 0 {name=l17 lab=gplb2_n}
N 1220 600 1500 600 {lab=plb2_1}
C {lab_wire.sym} 1490 600 0 0 {name=l18 lab=plb2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 550 0 0 {name=MPPLB22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 650 0 0 {name=MNPLB22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 410 1560 520 {lab=VDD}
N 1560 550 1580 550 {lab=VDD}
N 1580 410 1580 550 {lab=VDD}
N 1560 580 1560 620 {lab=plb2_2}
N 1560 650 1580 650 {lab=VSS}
N 1580 650 1580 790 {lab=VSS}
N 1560 680 1560 790 {lab=VSS}
N 1500 550 1520 550 {lab=plb2_1}
N 1500 550 1500 650 {lab=plb2_1}
N 1500 650 1520 650 {lab=plb2_1}
N 1560 600 1700 600 {lab=plb2_2}
C {lab_wire.sym} 1690 600 0 0 {name=l19 lab=plb2_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 550 0 0 {name=MPPLB23 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 650 0 0 {name=MNPLB23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 410 1760 520 {lab=VDD}
N 1760 550 1780 550 {lab=VDD}
N 1780 410 1780 550 {lab=VDD}
N 1760 580 1760 620 {lab=plb2_3}
N 1760 650 1780 650 {lab=VSS}
N 1780 650 1780 790 {lab=VSS}
N 1760 680 1760 790 {lab=VSS}
N 1700 550 1720 550 {lab=plb2_2}
N 1700 550 1700 650 {lab=plb2_2}
N 1700 650 1720 650 {lab=plb2_2}
N 1760 600 1900 600 {lab=plb2_3}
C {lab_wire.sym} 1890 600 0 0 {name=l20 lab=plb2_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 550 0 0 {name=MPPLB24 l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 650 0 0 {name=MNPLB24 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 410 1960 520 {lab=VDD}
N 1960 550 1980 550 {lab=VDD}
N 1980 410 1980 550 {lab=VDD}
N 1960 580 1960 620 {lab=PLB2}
N 1960 650 1980 650 {lab=VSS}
N 1980 650 1980 790 {lab=VSS}
N 1960 680 1960 790 {lab=VSS}
N 1900 550 1920 550 {lab=plb2_3}
N 1900 550 1900 650 {lab=plb2_3}
N 1900 650 1920 650 {lab=plb2_3}
N 1960 600 2080 600 {lab=PLB2}
N -100 1010 1980 1010 {lab=VDD}
N -100 1390 1980 1390 {lab=VSS}
C {lab_pin.sym} -100 1010 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -100 1390 0 0 {name=l22 lab=VSS}
N -160 1200 -40 1200 {lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MPDB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNDB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1010 20 1120 {lab=VDD}
N 20 1150 40 1150 {lab=VDD}
N 40 1010 40 1150 {lab=VDD}
N 20 1180 20 1220 {lab=db_1}
N 20 1250 40 1250 {lab=VSS}
N 40 1250 40 1390 {lab=VSS}
N 20 1280 20 1390 {lab=VSS}
N -40 1150 -20 1150 {lab=CKB}
N -40 1150 -40 1250 {lab=CKB}
N -40 1250 -20 1250 {lab=CKB}
C {sg13g2_pr/cap_cmim.sym} 130 1250 0 0 {name=CDB1 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 130 1200 130 1220 {lab=db_1}
N 130 1280 130 1390 {lab=VSS}
N 20 1200 240 1200 {lab=db_1}
C {lab_wire.sym} 230 1200 0 0 {name=l23 lab=db_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1150 0 0 {name=MPDB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1250 0 0 {name=MNDB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 1010 300 1120 {lab=VDD}
N 300 1150 320 1150 {lab=VDD}
N 320 1010 320 1150 {lab=VDD}
N 300 1180 300 1220 {lab=db_2}
N 300 1250 320 1250 {lab=VSS}
N 320 1250 320 1390 {lab=VSS}
N 300 1280 300 1390 {lab=VSS}
N 240 1150 260 1150 {lab=db_1}
N 240 1150 240 1250 {lab=db_1}
N 240 1250 260 1250 {lab=db_1}
C {sg13g2_pr/cap_cmim.sym} 410 1250 0 0 {name=CDB2 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 410 1200 410 1220 {lab=db_2}
N 410 1280 410 1390 {lab=VSS}
N 300 1200 520 1200 {lab=db_2}
C {lab_wire.sym} 510 1200 0 0 {name=l24 lab=db_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1150 0 0 {name=MPDB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1250 0 0 {name=MNDB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 1010 580 1120 {lab=VDD}
N 580 1150 600 1150 {lab=VDD}
N 600 1010 600 1150 {lab=VDD}
N 580 1180 580 1220 {lab=db_3}
N 580 1250 600 1250 {lab=VSS}
N 600 1250 600 1390 {lab=VSS}
N 580 1280 580 1390 {lab=VSS}
N 520 1150 540 1150 {lab=db_2}
N 520 1150 520 1250 {lab=db_2}
N 520 1250 540 1250 {lab=db_2}
C {sg13g2_pr/cap_cmim.sym} 690 1250 0 0 {name=CDB3 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 690 1200 690 1220 {lab=db_3}
N 690 1280 690 1390 {lab=VSS}
N 580 1200 800 1200 {lab=db_3}
C {lab_wire.sym} 790 1200 0 0 {name=l25 lab=db_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1150 0 0 {name=MPDB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1250 0 0 {name=MNDB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 1010 860 1120 {lab=VDD}
N 860 1150 880 1150 {lab=VDD}
N 880 1010 880 1150 {lab=VDD}
N 860 1180 860 1220 {lab=ckb_d}
N 860 1250 880 1250 {lab=VSS}
N 880 1250 880 1390 {lab=VSS}
N 860 1280 860 1390 {lab=VSS}
N 800 1150 820 1150 {lab=db_3}
N 800 1150 800 1250 {lab=db_3}
N 800 1250 820 1250 {lab=db_3}
C {sg13g2_pr/cap_cmim.sym} 970 1250 0 0 {name=CDB4 model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
N 970 1200 970 1220 {lab=ckb_d}
N 970 1280 970 1390 {lab=VSS}
N 860 1200 1120 1200 {lab=ckb_d}
C {lab_wire.sym} 1060 1200 0 0 {name=l26 lab=ckb_d}
N 1080 1200 1080 1800 {lab=ckb_d}
N 1080 1800 1120 1800 {lab=ckb_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1050 0 0 {name=MPGPLB1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=MPGPLB1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MNGPLB1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1250 0 0 {name=MNGPLB1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1010 1220 1020 {lab=VDD}
N 1220 1050 1240 1050 {lab=VDD}
N 1240 1010 1240 1150 {lab=VDD}
N 1220 1150 1240 1150 {lab=VDD}
N 1220 1080 1220 1120 {lab=gplb1_p}
N 1220 1180 1220 1220 {lab=plb1_1}
N 1220 1220 1400 1220 {lab=plb1_1}
N 1220 1250 1240 1250 {lab=VSS}
N 1240 1250 1240 1390 {lab=VSS}
N 1220 1280 1220 1390 {lab=VSS}
N 1400 1250 1420 1250 {lab=VSS}
N 1420 1250 1420 1390 {lab=VSS}
N 1400 1280 1400 1390 {lab=VSS}
N 1120 1050 1120 1200 {lab=ckb_d}
N 1120 1050 1180 1050 {lab=ckb_d}
N 1120 1200 1160 1200 {lab=ckb_d}
N 1160 1200 1160 1250 {lab=ckb_d}
N 1160 1250 1180 1250 {lab=ckb_d}
C {lab_pin.sym} 1180 1150 0 0 {name=l27 lab=PRE}
C {lab_pin.sym} 1360 1250 0 0 {name=l28 lab=PRE}
C {lab_pin.sym} 1220 1100 0 0 {name=l29 lab=gplb1_p}
N 1220 1200 1500 1200 {lab=plb1_1}
C {lab_wire.sym} 1490 1200 0 0 {name=l30 lab=plb1_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1150 0 0 {name=MPPLB12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1250 0 0 {name=MNPLB12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 1010 1560 1120 {lab=VDD}
N 1560 1150 1580 1150 {lab=VDD}
N 1580 1010 1580 1150 {lab=VDD}
N 1560 1180 1560 1220 {lab=plb1_2}
N 1560 1250 1580 1250 {lab=VSS}
N 1580 1250 1580 1390 {lab=VSS}
N 1560 1280 1560 1390 {lab=VSS}
N 1500 1150 1520 1150 {lab=plb1_1}
N 1500 1150 1500 1250 {lab=plb1_1}
N 1500 1250 1520 1250 {lab=plb1_1}
N 1560 1200 1700 1200 {lab=plb1_2}
C {lab_wire.sym} 1690 1200 0 0 {name=l31 lab=plb1_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1150 0 0 {name=MPPLB13 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1250 0 0 {name=MNPLB13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 1010 1760 1120 {lab=VDD}
N 1760 1150 1780 1150 {lab=VDD}
N 1780 1010 1780 1150 {lab=VDD}
N 1760 1180 1760 1220 {lab=plb1_3}
N 1760 1250 1780 1250 {lab=VSS}
N 1780 1250 1780 1390 {lab=VSS}
N 1760 1280 1760 1390 {lab=VSS}
N 1700 1150 1720 1150 {lab=plb1_2}
N 1700 1150 1700 1250 {lab=plb1_2}
N 1700 1250 1720 1250 {lab=plb1_2}
N 1760 1200 1900 1200 {lab=plb1_3}
C {lab_wire.sym} 1890 1200 0 0 {name=l32 lab=plb1_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1150 0 0 {name=MPPLB14 l=0.13u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1250 0 0 {name=MNPLB14 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 1010 1960 1120 {lab=VDD}
N 1960 1150 1980 1150 {lab=VDD}
N 1980 1010 1980 1150 {lab=VDD}
N 1960 1180 1960 1220 {lab=PLB1}
N 1960 1250 1980 1250 {lab=VSS}
N 1980 1250 1980 1390 {lab=VSS}
N 1960 1280 1960 1390 {lab=VSS}
N 1900 1150 1920 1150 {lab=plb1_3}
N 1900 1150 1900 1250 {lab=plb1_3}
N 1900 1250 1920 1250 {lab=plb1_3}
N 1960 1200 2080 1200 {lab=PLB1}
N 1160 1610 1980 1610 {lab=VDD}
N 1160 1990 1980 1990 {lab=VSS}
C {lab_pin.sym} 1160 1610 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1160 1990 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1650 0 0 {name=MPGPLA2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=MPGPLA2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MNGPLA2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1850 0 0 {name=MNGPLA2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1610 1220 1620 {lab=VDD}
N 1220 1650 1240 1650 {lab=VDD}
N 1240 1610 1240 1750 {lab=VDD}
N 1220 1750 1240 1750 {lab=VDD}
N 1220 1680 1220 1720 {lab=gpla2_p}
N 1220 1780 1220 1820 {lab=pla2_1}
N 1220 1820 1400 1820 {lab=pla2_1}
N 1220 1850 1240 1850 {lab=VSS}
N 1240 1850 1240 1990 {lab=VSS}
N 1220 1880 1220 1990 {lab=VSS}
N 1400 1850 1420 1850 {lab=VSS}
N 1420 1850 1420 1990 {lab=VSS}
N 1400 1880 1400 1990 {lab=VSS}
N 1120 1650 1120 1800 {lab=ckb_d}
N 1120 1650 1180 1650 {lab=ckb_d}
N 1120 1800 1160 1800 {lab=ckb_d}
N 1160 1800 1160 1850 {lab=ckb_d}
N 1160 1850 1180 1850 {lab=ckb_d}
C {lab_pin.sym} 1180 1750 0 0 {name=l35 lab=PRE}
C {lab_pin.sym} 1360 1850 0 0 {name=l36 lab=PRE}
C {lab_pin.sym} 1220 1700 0 0 {name=l37 lab=gpla2_p}
N 1220 1800 1500 1800 {lab=pla2_1}
C {lab_wire.sym} 1490 1800 0 0 {name=l38 lab=pla2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1750 0 0 {name=MPPLA22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1850 0 0 {name=MNPLA22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 1610 1560 1720 {lab=VDD}
N 1560 1750 1580 1750 {lab=VDD}
N 1580 1610 1580 1750 {lab=VDD}
N 1560 1780 1560 1820 {lab=pla2_2}
N 1560 1850 1580 1850 {lab=VSS}
N 1580 1850 1580 1990 {lab=VSS}
N 1560 1880 1560 1990 {lab=VSS}
N 1500 1750 1520 1750 {lab=pla2_1}
N 1500 1750 1500 1850 {lab=pla2_1}
N 1500 1850 1520 1850 {lab=pla2_1}
N 1560 1800 1700 1800 {lab=pla2_2}
C {lab_wire.sym} 1690 1800 0 0 {name=l39 lab=pla2_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1750 0 0 {name=MPPLA23 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1850 0 0 {name=MNPLA23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 1610 1760 1720 {lab=VDD}
N 1760 1750 1780 1750 {lab=VDD}
N 1780 1610 1780 1750 {lab=VDD}
N 1760 1780 1760 1820 {lab=pla2_3}
N 1760 1850 1780 1850 {lab=VSS}
N 1780 1850 1780 1990 {lab=VSS}
N 1760 1880 1760 1990 {lab=VSS}
N 1700 1750 1720 1750 {lab=pla2_2}
N 1700 1750 1700 1850 {lab=pla2_2}
N 1700 1850 1720 1850 {lab=pla2_2}
N 1760 1800 1900 1800 {lab=pla2_3}
C {lab_wire.sym} 1890 1800 0 0 {name=l40 lab=pla2_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1750 0 0 {name=MPPLA24 l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1850 0 0 {name=MNPLA24 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 1610 1960 1720 {lab=VDD}
N 1960 1750 1980 1750 {lab=VDD}
N 1980 1610 1980 1750 {lab=VDD}
N 1960 1780 1960 1820 {lab=PLA2}
N 1960 1850 1980 1850 {lab=VSS}
N 1980 1850 1980 1990 {lab=VSS}
N 1960 1880 1960 1990 {lab=VSS}
N 1900 1750 1920 1750 {lab=pla2_3}
N 1900 1750 1900 1850 {lab=pla2_3}
N 1900 1850 1920 1850 {lab=pla2_3}
N 1960 1800 2080 1800 {lab=PLA2}
N -100 2210 1000 2210 {lab=VDD}
N -100 2710 1000 2710 {lab=VSS}
C {lab_pin.sym} -100 2210 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -100 2710 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2350 0 0 {name=MPGGAA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2350 0 0 {name=MPGGAB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2350 0 0 {name=MPGGAC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2450 0 0 {name=MNGGAA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2550 0 0 {name=MNGGAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2650 0 0 {name=MNGGAC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2210 20 2320 {lab=VDD}
N 20 2350 40 2350 {lab=VDD}
N 40 2210 40 2350 {lab=VDD}
N 200 2210 200 2320 {lab=VDD}
N 200 2350 220 2350 {lab=VDD}
N 220 2210 220 2350 {lab=VDD}
N 380 2210 380 2320 {lab=VDD}
N 380 2350 400 2350 {lab=VDD}
N 400 2210 400 2350 {lab=VDD}
N 20 2380 380 2380 {lab=ga_1}
N 20 2380 20 2420 {lab=ga_1}
N 20 2480 20 2520 {lab=gga_n1}
N 20 2580 20 2620 {lab=gga_n2}
N 20 2680 20 2710 {lab=VSS}
N 20 2450 40 2450 {lab=VSS}
N 40 2450 40 2710 {lab=VSS}
N 20 2550 40 2550 {lab=VSS}
N 20 2650 40 2650 {lab=VSS}
N -160 2400 -40 2400 {lab=PHA}
N -40 2350 -20 2350 {lab=PHA}
N -40 2350 -40 2450 {lab=PHA}
N -40 2450 -20 2450 {lab=PHA}
C {lab_pin.sym} 160 2350 0 0 {name=l43 lab=PLB2}
C {lab_pin.sym} 340 2350 0 0 {name=l44 lab=PREB}
C {lab_pin.sym} -20 2550 0 0 {name=l45 lab=PLB2}
C {lab_pin.sym} -20 2650 0 0 {name=l46 lab=PREB}
C {lab_pin.sym} 20 2500 0 0 {name=l47 lab=gga_n1}
C {lab_pin.sym} 20 2600 0 0 {name=l48 lab=gga_n2}
N 20 2400 480 2400 {lab=ga_1}
C {lab_wire.sym} 470 2400 0 0 {name=l49 lab=ga_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2350 0 0 {name=MPGA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2450 0 0 {name=MNGA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 2210 540 2320 {lab=VDD}
N 540 2350 560 2350 {lab=VDD}
N 560 2210 560 2350 {lab=VDD}
N 540 2380 540 2420 {lab=ga_2}
N 540 2450 560 2450 {lab=VSS}
N 560 2450 560 2710 {lab=VSS}
N 540 2480 540 2710 {lab=VSS}
N 480 2350 500 2350 {lab=ga_1}
N 480 2350 480 2450 {lab=ga_1}
N 480 2450 500 2450 {lab=ga_1}
N 540 2400 720 2400 {lab=ga_2}
C {lab_wire.sym} 710 2400 0 0 {name=l50 lab=ga_2}
N 650 2400 650 3060 {lab=ga_2}
N 650 3060 920 3060 {lab=ga_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2350 0 0 {name=MPGA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2450 0 0 {name=MNGA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 2210 780 2320 {lab=VDD}
N 780 2350 800 2350 {lab=VDD}
N 800 2210 800 2350 {lab=VDD}
N 780 2380 780 2420 {lab=ga_3}
N 780 2450 800 2450 {lab=VSS}
N 800 2450 800 2710 {lab=VSS}
N 780 2480 780 2710 {lab=VSS}
N 720 2350 740 2350 {lab=ga_2}
N 720 2350 720 2450 {lab=ga_2}
N 720 2450 740 2450 {lab=ga_2}
N 780 2400 920 2400 {lab=ga_3}
C {lab_wire.sym} 910 2400 0 0 {name=l51 lab=ga_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2350 0 0 {name=MPGA4 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2450 0 0 {name=MNGA4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 2210 980 2320 {lab=VDD}
N 980 2350 1000 2350 {lab=VDD}
N 1000 2210 1000 2350 {lab=VDD}
N 980 2380 980 2420 {lab=GA}
N 980 2450 1000 2450 {lab=VSS}
N 1000 2450 1000 2710 {lab=VSS}
N 980 2480 980 2710 {lab=VSS}
N 920 2350 940 2350 {lab=ga_3}
N 920 2350 920 2450 {lab=ga_3}
N 920 2450 940 2450 {lab=ga_3}
N 980 2400 1100 2400 {lab=GA}
N 880 2870 1000 2870 {lab=VDD}
N 880 3250 1000 3250 {lab=VSS}
C {lab_pin.sym} 880 2870 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 880 3250 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3010 0 0 {name=MPGAN l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3110 0 0 {name=MNGAN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 2870 980 2980 {lab=VDD}
N 980 3010 1000 3010 {lab=VDD}
N 1000 2870 1000 3010 {lab=VDD}
N 980 3040 980 3080 {lab=GAN}
N 980 3110 1000 3110 {lab=VSS}
N 1000 3110 1000 3250 {lab=VSS}
N 980 3140 980 3250 {lab=VSS}
N 920 3010 940 3010 {lab=ga_2}
N 920 3010 920 3110 {lab=ga_2}
N 920 3110 940 3110 {lab=ga_2}
N 980 3060 1100 3060 {lab=GAN}
N -100 3470 1000 3470 {lab=VDD}
N -100 3850 1000 3850 {lab=VSS}
C {lab_pin.sym} -100 3470 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} -100 3850 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3510 0 0 {name=MPGGBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 3510 0 0 {name=MPGGBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3610 0 0 {name=MPGGBC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3710 0 0 {name=MNGGBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3810 0 0 {name=MNGGBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3710 0 0 {name=MNGGBC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 3470 20 3480 {lab=VDD}
N 20 3510 40 3510 {lab=VDD}
N 40 3470 40 3610 {lab=VDD}
N 20 3610 40 3610 {lab=VDD}
N 200 3470 200 3480 {lab=VDD}
N 200 3510 220 3510 {lab=VDD}
N 220 3470 220 3510 {lab=VDD}
N 20 3540 200 3540 {lab=ggb_p}
N 20 3540 20 3580 {lab=ggb_p}
N 20 3640 20 3680 {lab=gb_1}
N 20 3680 200 3680 {lab=gb_1}
N 20 3740 20 3780 {lab=ggb_n}
N 20 3840 20 3850 {lab=VSS}
N 20 3710 40 3710 {lab=VSS}
N 40 3710 40 3850 {lab=VSS}
N 20 3810 40 3810 {lab=VSS}
N 200 3740 200 3850 {lab=VSS}
N 200 3710 220 3710 {lab=VSS}
N 220 3710 220 3850 {lab=VSS}
N -160 3660 -80 3660 {lab=PHB}
N -80 3510 -80 3660 {lab=PHB}
N -80 3510 -20 3510 {lab=PHB}
N -80 3660 -40 3660 {lab=PHB}
N -40 3660 -40 3710 {lab=PHB}
N -40 3710 -20 3710 {lab=PHB}
C {lab_pin.sym} 160 3510 0 0 {name=l56 lab=PLA2}
C {lab_pin.sym} -20 3610 0 0 {name=l57 lab=PRE}
C {lab_pin.sym} -20 3810 0 0 {name=l58 lab=PLA2}
C {lab_pin.sym} 160 3710 0 0 {name=l59 lab=PRE}
C {lab_pin.sym} 20 3560 0 0 {name=l60 lab=ggb_p}
C {lab_pin.sym} 20 3760 0 0 {name=l61 lab=ggb_n}
N 20 3660 480 3660 {lab=gb_1}
C {lab_wire.sym} 470 3660 0 0 {name=l62 lab=gb_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3610 0 0 {name=MPGB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3710 0 0 {name=MNGB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 3470 540 3580 {lab=VDD}
N 540 3610 560 3610 {lab=VDD}
N 560 3470 560 3610 {lab=VDD}
N 540 3640 540 3680 {lab=gb_2}
N 540 3710 560 3710 {lab=VSS}
N 560 3710 560 3850 {lab=VSS}
N 540 3740 540 3850 {lab=VSS}
N 480 3610 500 3610 {lab=gb_1}
N 480 3610 480 3710 {lab=gb_1}
N 480 3710 500 3710 {lab=gb_1}
N 540 3660 720 3660 {lab=gb_2}
C {lab_wire.sym} 710 3660 0 0 {name=l63 lab=gb_2}
N 650 3660 650 4260 {lab=gb_2}
N 650 4260 920 4260 {lab=gb_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3610 0 0 {name=MPGB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3710 0 0 {name=MNGB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 3470 780 3580 {lab=VDD}
N 780 3610 800 3610 {lab=VDD}
N 800 3470 800 3610 {lab=VDD}
N 780 3640 780 3680 {lab=gb_3}
N 780 3710 800 3710 {lab=VSS}
N 800 3710 800 3850 {lab=VSS}
N 780 3740 780 3850 {lab=VSS}
N 720 3610 740 3610 {lab=gb_2}
N 720 3610 720 3710 {lab=gb_2}
N 720 3710 740 3710 {lab=gb_2}
N 780 3660 920 3660 {lab=gb_3}
C {lab_wire.sym} 910 3660 0 0 {name=l64 lab=gb_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3610 0 0 {name=MPGB4 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3710 0 0 {name=MNGB4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 3470 980 3580 {lab=VDD}
N 980 3610 1000 3610 {lab=VDD}
N 1000 3470 1000 3610 {lab=VDD}
N 980 3640 980 3680 {lab=GB}
N 980 3710 1000 3710 {lab=VSS}
N 1000 3710 1000 3850 {lab=VSS}
N 980 3740 980 3850 {lab=VSS}
N 920 3610 940 3610 {lab=gb_3}
N 920 3610 920 3710 {lab=gb_3}
N 920 3710 940 3710 {lab=gb_3}
N 980 3660 1100 3660 {lab=GB}
N 880 4070 1000 4070 {lab=VDD}
N 880 4450 1000 4450 {lab=VSS}
C {lab_pin.sym} 880 4070 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 880 4450 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4210 0 0 {name=MPGBN l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4310 0 0 {name=MNGBN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 4070 980 4180 {lab=VDD}
N 980 4210 1000 4210 {lab=VDD}
N 1000 4070 1000 4210 {lab=VDD}
N 980 4240 980 4280 {lab=GBN}
N 980 4310 1000 4310 {lab=VSS}
N 1000 4310 1000 4450 {lab=VSS}
N 980 4340 980 4450 {lab=VSS}
N 920 4210 940 4210 {lab=gb_2}
N 920 4210 920 4310 {lab=gb_2}
N 920 4310 940 4310 {lab=gb_2}
N 980 4260 1100 4260 {lab=GBN}
