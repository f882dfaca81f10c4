v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -160 -480 0 0 0.6 0.6 {}
T {Input buffer} -100 -300 0 0 0.4 0.4 {}
T {0.7u/1.4u: small load
on the 50 Ohm clock} -40 330 0 0 0.2 0.2 {}
T {1u/2u: drives latch,
NAND3 and delay} 200 330 0 0 0.2 0.2 {}
T {Clock delay} 480 -300 0 0 0.4 0.4 {}
T {Holds off the rise of PCLK until the latch has closed} 480 -255 0 0 0.25 0.25 {}
T {0.3u/0.6u: delay only} 480 330 0 0 0.2 0.2 {}
T {0.3u/0.6u: delay only} 680 330 0 0 0.2 0.2 {}
T {Clock gate} 860 -300 0 0 0.4 0.4 {}
T {1.5u/1u: 3-stack NAND,
balanced edges} 860 330 0 0 0.2 0.2 {}
T {1u/2u: buffers
PCLK for I10} 1420 330 0 0 0.2 0.2 {}
T {Dead-time ladder} 1620 -300 0 0 0.4 0.4 {}
T {Each tap is sensed by the same inverter (I21, I11, I14) on a ramp of similar slope, so the sense delay cancels in both dead times} 1620 -255 0 0 0.25 0.25 {}
T {Every cmim bottom plate is on VSS. Top-plate and wire loads come from extraction of the layout.} 1620 -225 0 0 0.25 0.25 {}
T {1u/3u: low Ron
against the ladder,
equal edges} 1660 330 0 0 0.2 0.2 {}
T {rppd 30u x 0.5u: lead-in, so the
outgoing phase also starts
from a sensed ramp} 1560 440 0 0 0.2 0.2 {}
T {rppd 12.2u x 0.5u:
dead time 1 with C1,
shortened for C3} 1620 1185 0 0 0.2 0.2 {}
T {rppd 23.2u x 0.5u:
dead time 2 with C2,
shortened for the
drawn wire loads} 1620 2385 0 0 0.2 0.2 {}
T {Comparator clock} 160 420 0 0 0.4 0.4 {}
T {Not gated, so the comparator samples at every CLK falling edge} 160 460 0 0 0.25 0.25 {}
T {1u/2u: predriver for CKC} 200 910 0 0 0.2 0.2 {}
T {2u/4u: 20 fF salatch clock,
edge under 150 ps} 400 910 0 0 0.2 0.2 {}
T {Enable latch} -100 1110 0 0 0.4 0.4 {}
T {Transparent while CLK is low, so PCLK only changes while CLK is high} -100 1150 0 0 0.25 0.25 {}
T {0.5u/1u: latch input} -40 1610 0 0 0.2 0.2 {}
T {0.5u/1u: latch output} 420 1610 0 0 0.2 0.2 {}
T {0.3u: weak keeper} 420 1890 0 0 0.2 0.2 {}
T {First tap, outgoing phase} 1860 330 0 0 0.4 0.4 {}
T {Phase outputs} 2520 330 0 0 0.4 0.4 {}
T {3.2u square:
first tap} 1860 810 0 0 0.2 0.2 {}
T {1u/1.3u: same
sense stage as
I11 and I14} 2120 810 0 0 0.2 0.2 {}
T {2u: drives the
PHA output stage} 2520 810 0 0 0.2 0.2 {}
T {2u/4u: 50 fF cp_drv
input, edge under 150 ps} 2860 810 0 0 0.2 0.2 {}
T {0.5u/1u: B-side
phase input} 2320 1410 0 0 0.2 0.2 {}
T {2u: drives the
PHB output stage} 2520 1410 0 0 0.2 0.2 {}
T {2u/4u: 50 fF cp_drv
input, edge under 150 ps} 2860 1410 0 0 0.2 0.2 {}
T {Second tap, plate clocks} 1860 1530 0 0 0.4 0.4 {}
T {3.2u square:
dead time 1 with R1} 1860 2010 0 0 0.2 0.2 {}
T {1u/1.3u: trips near
VDD/2 on the RC node} 2120 2010 0 0 0.2 0.2 {}
T {1.5u/3u: sharpens
the sensed edge} 2360 2010 0 0 0.2 0.2 {}
T {2u/4u: 50 fF cp_drv
input, edge under 150 ps} 2860 2010 0 0 0.2 0.2 {}
T {1u/2u: sharp
predriver for CKB} 2660 2610 0 0 0.2 0.2 {}
T {2u/4u: 50 fF cp_drv
input, edge under 150 ps} 2860 2610 0 0 0.2 0.2 {}
T {Third tap, incoming phase} 1860 2730 0 0 0.4 0.4 {}
T {3.2u square:
dead time 2 with R2} 1860 3210 0 0 0.2 0.2 {}
T {1u/1.3u: same
sense stage,
drives G2 and I16} 2120 3210 0 0 0.2 0.2 {}
T {1u/2u: fast
complement of a3} 2360 3210 0 0 0.2 0.2 {}
C {iopin.sym} -100 -190 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 310 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p3 lab=CLK}
C {ipin.sym} -160 1400 0 0 {name=p4 lab=EN}
C {opin.sym} 3040 600 0 0 {name=p5 lab=PHA}
C {opin.sym} 3040 1200 0 0 {name=p6 lab=PHB}
C {opin.sym} 3040 1800 0 0 {name=p7 lab=CKA}
C {opin.sym} 3040 2400 0 0 {name=p8 lab=CKB}
C {opin.sym} 580 700 0 0 {name=p9 lab=CKC}
N -100 -190 1740 -190 {lab=VDD}
N -100 310 1740 310 {lab=VSS}
N -160 0 -40 0 {lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPI1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MNI1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -190 20 -80 {lab=VDD}
N 20 -50 40 -50 {lab=VDD}
N 40 -190 40 -50 {lab=VDD}
N 20 -20 20 20 {lab=clkb}
N 20 50 40 50 {lab=VSS}
N 40 50 40 310 {lab=VSS}
N 20 80 20 310 {lab=VSS}
N -40 -50 -20 -50 {lab=CLK}
N -40 -50 -40 50 {lab=CLK}
N -40 50 -20 50 {lab=CLK}
N 20 0 200 0 {lab=clkb}
C {lab_wire.sym} 110 0 0 0 {name=l1 lab=clkb}
N 120 0 120 700 {lab=clkb}
N 120 700 200 700 {lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -50 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 50 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -190 260 -80 {lab=VDD}
N 260 -50 280 -50 {lab=VDD}
N 280 -190 280 -50 {lab=VDD}
N 260 -20 260 20 {lab=ck}
N 260 50 280 50 {lab=VSS}
N 280 50 280 310 {lab=VSS}
N 260 80 260 310 {lab=VSS}
N 200 -50 220 -50 {lab=clkb}
N 200 -50 200 50 {lab=clkb}
N 200 50 220 50 {lab=clkb}
N 260 0 480 0 {lab=ck}
C {lab_wire.sym} 470 0 0 0 {name=l2 lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -50 0 0 {name=MPI6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 50 0 0 {name=MNI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -190 540 -80 {lab=VDD}
N 540 -50 560 -50 {lab=VDD}
N 560 -190 560 -50 {lab=VDD}
N 540 -20 540 20 {lab=ckd1}
N 540 50 560 50 {lab=VSS}
N 560 50 560 310 {lab=VSS}
N 540 80 540 310 {lab=VSS}
N 480 -50 500 -50 {lab=ck}
N 480 -50 480 50 {lab=ck}
N 480 50 500 50 {lab=ck}
N 540 0 680 0 {lab=ckd1}
C {lab_wire.sym} 670 0 0 0 {name=l3 lab=ckd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -50 0 0 {name=MPI7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 50 0 0 {name=MNI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -190 740 -80 {lab=VDD}
N 740 -50 760 -50 {lab=VDD}
N 760 -190 760 -50 {lab=VDD}
N 740 -20 740 20 {lab=ckd}
N 740 50 760 50 {lab=VSS}
N 760 50 760 310 {lab=VSS}
N 740 80 740 310 {lab=VSS}
N 680 -50 700 -50 {lab=ckd1}
N 680 -50 680 50 {lab=ckd1}
N 680 50 700 50 {lab=ckd1}
N 740 0 860 0 {lab=ckd}
C {lab_wire.sym} 850 0 0 0 {name=l4 lab=ckd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -50 0 0 {name=MPG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -50 0 0 {name=MPG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -50 0 0 {name=MPG1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 50 0 0 {name=MNG1a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 150 0 0 {name=MNG1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 250 0 0 {name=MNG1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 -190 960 -80 {lab=VDD}
N 960 -50 980 -50 {lab=VDD}
N 980 -190 980 -50 {lab=VDD}
N 1140 -190 1140 -80 {lab=VDD}
N 1140 -50 1160 -50 {lab=VDD}
N 1160 -190 1160 -50 {lab=VDD}
N 1320 -190 1320 -80 {lab=VDD}
N 1320 -50 1340 -50 {lab=VDD}
N 1340 -190 1340 -50 {lab=VDD}
N 960 -20 1320 -20 {lab=pclkb}
N 960 -20 960 20 {lab=pclkb}
N 960 80 960 120 {lab=g1_s0}
N 960 180 960 220 {lab=g1_s1}
N 960 280 960 310 {lab=VSS}
N 960 50 980 50 {lab=VSS}
N 980 50 980 310 {lab=VSS}
N 960 150 980 150 {lab=VSS}
N 960 250 980 250 {lab=VSS}
N 860 -50 860 150 {lab=ckd}
N 860 -50 920 -50 {lab=ckd}
N 860 150 920 150 {lab=ckd}
C {lab_pin.sym} 1100 -50 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 1280 -50 0 0 {name=l6 lab=enl}
C {lab_pin.sym} 920 50 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 920 250 0 0 {name=l8 lab=enl}
C {lab_pin.sym} 960 100 0 0 {name=l9 lab=g1_s0}
C {lab_pin.sym} 960 200 0 0 {name=l10 lab=g1_s1}
N 960 0 1420 0 {lab=pclkb}
C {lab_wire.sym} 1410 0 0 0 {name=l11 lab=pclkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -50 0 0 {name=MPI8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 50 0 0 {name=MNI8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 -190 1480 -80 {lab=VDD}
N 1480 -50 1500 -50 {lab=VDD}
N 1500 -190 1500 -50 {lab=VDD}
N 1480 -20 1480 20 {lab=pclk}
N 1480 50 1500 50 {lab=VSS}
N 1500 50 1500 310 {lab=VSS}
N 1480 80 1480 310 {lab=VSS}
N 1420 -50 1440 -50 {lab=pclkb}
N 1420 -50 1420 50 {lab=pclkb}
N 1420 50 1440 50 {lab=pclkb}
N 1480 0 1660 0 {lab=pclk}
C {lab_wire.sym} 1650 0 0 0 {name=l12 lab=pclk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -50 0 0 {name=MPI10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 50 0 0 {name=MNI10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -190 1720 -80 {lab=VDD}
N 1720 -50 1740 -50 {lab=VDD}
N 1740 -190 1740 -50 {lab=VDD}
N 1720 -20 1720 20 {lab=d1}
N 1720 50 1740 50 {lab=VSS}
N 1740 50 1740 310 {lab=VSS}
N 1720 80 1720 310 {lab=VSS}
N 1660 -50 1680 -50 {lab=pclk}
N 1660 -50 1660 50 {lab=pclk}
N 1660 50 1680 50 {lab=pclk}
N 1720 0 1800 0 {lab=d1}
N 1800 0 1800 430 {lab=d1}
C {lab_pin.sym} 1800 200 0 0 {name=l13 lab=d1}
C {sg13g2_pr/rppd.sym} 1800 460 0 0 {name=R0 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 490 1800 600 {lab=d0r}
N 1800 600 1800 1170 {lab=d0r}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R1 w=0.5u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 1230 1800 1800 {lab=d1r}
N 1800 1800 1800 2370 {lab=d1r}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=R2 w=0.5u l=23.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 2430 1800 3000 {lab=d2r}
N 180 510 480 510 {lab=VDD}
N 180 890 480 890 {lab=VSS}
C {lab_pin.sym} 180 510 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 180 890 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 650 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 750 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 510 260 620 {lab=VDD}
N 260 650 280 650 {lab=VDD}
N 280 510 280 650 {lab=VDD}
N 260 680 260 720 {lab=ckc_b}
N 260 750 280 750 {lab=VSS}
N 280 750 280 890 {lab=VSS}
N 260 780 260 890 {lab=VSS}
N 200 650 220 650 {lab=clkb}
N 200 650 200 750 {lab=clkb}
N 200 750 220 750 {lab=clkb}
N 260 700 400 700 {lab=ckc_b}
C {lab_wire.sym} 390 700 0 0 {name=l16 lab=ckc_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 650 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 750 0 0 {name=MNI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 510 460 620 {lab=VDD}
N 460 650 480 650 {lab=VDD}
N 480 510 480 650 {lab=VDD}
N 460 680 460 720 {lab=CKC}
N 460 750 480 750 {lab=VSS}
N 480 750 480 890 {lab=VSS}
N 460 780 460 890 {lab=VSS}
N 400 650 420 650 {lab=ckc_b}
N 400 650 400 750 {lab=ckc_b}
N 400 750 420 750 {lab=ckc_b}
N 460 700 580 700 {lab=CKC}
N -100 1210 340 1210 {lab=VDD}
N -100 1590 340 1590 {lab=VSS}
C {lab_pin.sym} -100 1210 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -100 1590 0 0 {name=l18 lab=VSS}
N -160 1400 -80 1400 {lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPL1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MPL1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=MNL1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MNL1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1210 20 1220 {lab=VDD}
N 20 1250 40 1250 {lab=VDD}
N 40 1210 40 1350 {lab=VDD}
N 20 1350 40 1350 {lab=VDD}
N 20 1280 20 1320 {lab=l1_p}
N 20 1380 20 1420 {lab=enlb}
N 20 1480 20 1520 {lab=l1_n}
N 20 1450 40 1450 {lab=VSS}
N 40 1450 40 1590 {lab=VSS}
N 20 1550 40 1550 {lab=VSS}
N 20 1580 20 1590 {lab=VSS}
N -80 1250 -80 1550 {lab=EN}
N -80 1250 -20 1250 {lab=EN}
N -80 1550 -20 1550 {lab=EN}
C {lab_pin.sym} -20 1350 0 0 {name=l19 lab=ck}
C {lab_pin.sym} -20 1450 0 0 {name=l20 lab=clkb}
C {lab_pin.sym} 20 1300 0 0 {name=l21 lab=l1_p}
C {lab_pin.sym} 20 1500 0 0 {name=l22 lab=l1_n}
N 20 1400 260 1400 {lab=enlb}
C {lab_wire.sym} 250 1400 0 0 {name=l23 lab=enlb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1350 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1450 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1210 320 1320 {lab=VDD}
N 320 1350 340 1350 {lab=VDD}
N 340 1210 340 1350 {lab=VDD}
N 320 1380 320 1420 {lab=enl}
N 320 1450 340 1450 {lab=VSS}
N 340 1450 340 1590 {lab=VSS}
N 320 1480 320 1590 {lab=VSS}
N 260 1350 280 1350 {lab=enlb}
N 260 1350 260 1450 {lab=enlb}
N 260 1450 280 1450 {lab=enlb}
N 320 1400 480 1400 {lab=enl}
C {lab_pin.sym} 480 1400 0 1 {name=l24 lab=enl}
N 400 1400 400 2050 {lab=enl}
N 200 1710 280 1710 {lab=VDD}
N 200 2090 280 2090 {lab=VSS}
C {lab_pin.sym} 200 1710 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 200 2090 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 1 {name=MPL2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1850 0 1 {name=MPL2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1950 0 1 {name=MNL2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2050 0 1 {name=MNL2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 1710 280 1720 {lab=VDD}
N 260 1750 280 1750 {lab=VDD}
N 260 1710 260 1850 {lab=VDD}
N 260 1850 280 1850 {lab=VDD}
N 280 1780 280 1820 {lab=l2_p}
N 280 1880 280 1920 {lab=enlb}
N 280 1980 280 2020 {lab=l2_n}
N 260 1950 280 1950 {lab=VSS}
N 260 1950 260 2090 {lab=VSS}
N 260 2050 280 2050 {lab=VSS}
N 280 2080 280 2090 {lab=VSS}
N 320 1750 400 1750 {lab=enl}
N 320 2050 400 2050 {lab=enl}
C {lab_pin.sym} 320 1850 0 1 {name=l27 lab=clkb}
C {lab_pin.sym} 320 1950 0 1 {name=l28 lab=ck}
C {lab_pin.sym} 280 1800 0 1 {name=l29 lab=l2_p}
C {lab_pin.sym} 280 2000 0 1 {name=l30 lab=l2_n}
N 140 1900 280 1900 {lab=enlb}
N 140 1400 140 1900 {lab=enlb}
N 1860 410 2940 410 {lab=VDD}
N 1860 790 2940 790 {lab=VSS}
C {lab_pin.sym} 1860 410 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1860 790 0 0 {name=l32 lab=VSS}
N 1800 600 2120 600 {lab=d0r}
C {sg13g2_pr/cap_cmim.sym} 1880 650 0 0 {name=C0 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
N 1880 600 1880 620 {lab=d0r}
N 1880 680 1880 790 {lab=VSS}
C {lab_wire.sym} 2110 600 0 0 {name=l33 lab=d0r}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 550 0 0 {name=MPI21 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 650 0 0 {name=MNI21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 410 2180 520 {lab=VDD}
N 2180 550 2200 550 {lab=VDD}
N 2200 410 2200 550 {lab=VDD}
N 2180 580 2180 620 {lab=pclkd}
N 2180 650 2200 650 {lab=VSS}
N 2200 650 2200 790 {lab=VSS}
N 2180 680 2180 790 {lab=VSS}
N 2120 550 2140 550 {lab=d0r}
N 2120 550 2120 650 {lab=d0r}
N 2120 650 2140 650 {lab=d0r}
N 2180 600 2520 600 {lab=pclkd}
C {lab_wire.sym} 2510 600 0 0 {name=l34 lab=pclkd}
N 2240 600 2240 1200 {lab=pclkd}
N 2240 1200 2320 1200 {lab=pclkd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 550 0 0 {name=MPG2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 550 0 0 {name=MPG2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 650 0 0 {name=MNG2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 750 0 0 {name=MNG2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 410 2580 520 {lab=VDD}
N 2580 550 2600 550 {lab=VDD}
N 2600 410 2600 550 {lab=VDD}
N 2760 410 2760 520 {lab=VDD}
N 2760 550 2780 550 {lab=VDD}
N 2780 410 2780 550 {lab=VDD}
N 2580 580 2760 580 {lab=pha_b}
N 2580 580 2580 620 {lab=pha_b}
N 2580 680 2580 720 {lab=g2_s0}
N 2580 650 2600 650 {lab=VSS}
N 2600 650 2600 790 {lab=VSS}
N 2580 750 2600 750 {lab=VSS}
N 2580 780 2580 790 {lab=VSS}
N 2520 550 2540 550 {lab=pclkd}
N 2520 550 2520 650 {lab=pclkd}
N 2520 650 2540 650 {lab=pclkd}
C {lab_pin.sym} 2720 550 0 0 {name=l35 lab=a3}
C {lab_pin.sym} 2540 750 0 0 {name=l36 lab=a3}
C {lab_pin.sym} 2580 700 0 0 {name=l37 lab=g2_s0}
N 2580 600 2860 600 {lab=pha_b}
C {lab_wire.sym} 2850 600 0 0 {name=l38 lab=pha_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 550 0 0 {name=MPI17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 650 0 0 {name=MNI17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 410 2920 520 {lab=VDD}
N 2920 550 2940 550 {lab=VDD}
N 2940 410 2940 550 {lab=VDD}
N 2920 580 2920 620 {lab=PHA}
N 2920 650 2940 650 {lab=VSS}
N 2940 650 2940 790 {lab=VSS}
N 2920 680 2920 790 {lab=VSS}
N 2860 550 2880 550 {lab=pha_b}
N 2860 550 2860 650 {lab=pha_b}
N 2860 650 2880 650 {lab=pha_b}
N 2920 600 3040 600 {lab=PHA}
N 2300 1010 2940 1010 {lab=VDD}
N 2300 1390 2940 1390 {lab=VSS}
C {lab_pin.sym} 2300 1010 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 2300 1390 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1150 0 0 {name=MPI9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1250 0 0 {name=MNI9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 1010 2380 1120 {lab=VDD}
N 2380 1150 2400 1150 {lab=VDD}
N 2400 1010 2400 1150 {lab=VDD}
N 2380 1180 2380 1220 {lab=pclkn}
N 2380 1250 2400 1250 {lab=VSS}
N 2400 1250 2400 1390 {lab=VSS}
N 2380 1280 2380 1390 {lab=VSS}
N 2320 1150 2340 1150 {lab=pclkd}
N 2320 1150 2320 1250 {lab=pclkd}
N 2320 1250 2340 1250 {lab=pclkd}
N 2380 1200 2520 1200 {lab=pclkn}
C {lab_wire.sym} 2510 1200 0 0 {name=l41 lab=pclkn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1150 0 0 {name=MPG3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1150 0 0 {name=MPG3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1250 0 0 {name=MNG3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1350 0 0 {name=MNG3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 1010 2580 1120 {lab=VDD}
N 2580 1150 2600 1150 {lab=VDD}
N 2600 1010 2600 1150 {lab=VDD}
N 2760 1010 2760 1120 {lab=VDD}
N 2760 1150 2780 1150 {lab=VDD}
N 2780 1010 2780 1150 {lab=VDD}
N 2580 1180 2760 1180 {lab=phb_b}
N 2580 1180 2580 1220 {lab=phb_b}
N 2580 1280 2580 1320 {lab=g3_s0}
N 2580 1250 2600 1250 {lab=VSS}
N 2600 1250 2600 1390 {lab=VSS}
N 2580 1350 2600 1350 {lab=VSS}
N 2580 1380 2580 1390 {lab=VSS}
N 2520 1150 2540 1150 {lab=pclkn}
N 2520 1150 2520 1250 {lab=pclkn}
N 2520 1250 2540 1250 {lab=pclkn}
C {lab_pin.sym} 2720 1150 0 0 {name=l42 lab=b3}
C {lab_pin.sym} 2540 1350 0 0 {name=l43 lab=b3}
C {lab_pin.sym} 2580 1300 0 0 {name=l44 lab=g3_s0}
N 2580 1200 2860 1200 {lab=phb_b}
C {lab_wire.sym} 2850 1200 0 0 {name=l45 lab=phb_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1150 0 0 {name=MPI18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1250 0 0 {name=MNI18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 1010 2920 1120 {lab=VDD}
N 2920 1150 2940 1150 {lab=VDD}
N 2940 1010 2940 1150 {lab=VDD}
N 2920 1180 2920 1220 {lab=PHB}
N 2920 1250 2940 1250 {lab=VSS}
N 2940 1250 2940 1390 {lab=VSS}
N 2920 1280 2920 1390 {lab=VSS}
N 2860 1150 2880 1150 {lab=phb_b}
N 2860 1150 2860 1250 {lab=phb_b}
N 2860 1250 2880 1250 {lab=phb_b}
N 2920 1200 3040 1200 {lab=PHB}
N 1860 1610 2940 1610 {lab=VDD}
N 1860 1990 2940 1990 {lab=VSS}
C {lab_pin.sym} 1860 1610 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1860 1990 0 0 {name=l47 lab=VSS}
N 1800 1800 2120 1800 {lab=d1r}
C {sg13g2_pr/cap_cmim.sym} 1880 1850 0 0 {name=C1 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
N 1880 1800 1880 1820 {lab=d1r}
N 1880 1880 1880 1990 {lab=VSS}
C {lab_wire.sym} 2110 1800 0 0 {name=l48 lab=d1r}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1750 0 0 {name=MPI11 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1850 0 0 {name=MNI11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1610 2180 1720 {lab=VDD}
N 2180 1750 2200 1750 {lab=VDD}
N 2200 1610 2200 1750 {lab=VDD}
N 2180 1780 2180 1820 {lab=a2}
N 2180 1850 2200 1850 {lab=VSS}
N 2200 1850 2200 1990 {lab=VSS}
N 2180 1880 2180 1990 {lab=VSS}
N 2120 1750 2140 1750 {lab=d1r}
N 2120 1750 2120 1850 {lab=d1r}
N 2120 1850 2140 1850 {lab=d1r}
N 2180 1800 2360 1800 {lab=a2}
C {lab_wire.sym} 2350 1800 0 0 {name=l49 lab=a2}
C {sg13g2_pr/cap_cmim.sym} 2300 1850 0 0 {name=C3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
N 2300 1800 2300 1820 {lab=a2}
N 2300 1880 2300 1990 {lab=VSS}
T {2u square: loads a2 like
the drawn pclkd and a3,
so the sense delays cancel} 2230 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1750 0 0 {name=MPI12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1850 0 0 {name=MNI12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1610 2420 1720 {lab=VDD}
N 2420 1750 2440 1750 {lab=VDD}
N 2440 1610 2440 1750 {lab=VDD}
N 2420 1780 2420 1820 {lab=b2}
N 2420 1850 2440 1850 {lab=VSS}
N 2440 1850 2440 1990 {lab=VSS}
N 2420 1880 2420 1990 {lab=VSS}
N 2360 1750 2380 1750 {lab=a2}
N 2360 1750 2360 1850 {lab=a2}
N 2360 1850 2380 1850 {lab=a2}
N 2420 1800 2860 1800 {lab=b2}
C {lab_wire.sym} 2850 1800 0 0 {name=l50 lab=b2}
N 2500 1800 2500 2400 {lab=b2}
N 2500 2400 2660 2400 {lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1750 0 0 {name=MPI19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1850 0 0 {name=MNI19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 1610 2920 1720 {lab=VDD}
N 2920 1750 2940 1750 {lab=VDD}
N 2940 1610 2940 1750 {lab=VDD}
N 2920 1780 2920 1820 {lab=CKA}
N 2920 1850 2940 1850 {lab=VSS}
N 2940 1850 2940 1990 {lab=VSS}
N 2920 1880 2920 1990 {lab=VSS}
N 2860 1750 2880 1750 {lab=b2}
N 2860 1750 2860 1850 {lab=b2}
N 2860 1850 2880 1850 {lab=b2}
N 2920 1800 3040 1800 {lab=CKA}
N 2600 2210 2940 2210 {lab=VDD}
N 2600 2590 2940 2590 {lab=VSS}
C {lab_pin.sym} 2600 2210 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2600 2590 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2350 0 0 {name=MPI23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2450 0 0 {name=MNI23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 2210 2720 2320 {lab=VDD}
N 2720 2350 2740 2350 {lab=VDD}
N 2740 2210 2740 2350 {lab=VDD}
N 2720 2380 2720 2420 {lab=b2n}
N 2720 2450 2740 2450 {lab=VSS}
N 2740 2450 2740 2590 {lab=VSS}
N 2720 2480 2720 2590 {lab=VSS}
N 2660 2350 2680 2350 {lab=b2}
N 2660 2350 2660 2450 {lab=b2}
N 2660 2450 2680 2450 {lab=b2}
N 2720 2400 2860 2400 {lab=b2n}
C {lab_wire.sym} 2850 2400 0 0 {name=l53 lab=b2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2350 0 0 {name=MPI20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2450 0 0 {name=MNI20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 2210 2920 2320 {lab=VDD}
N 2920 2350 2940 2350 {lab=VDD}
N 2940 2210 2940 2350 {lab=VDD}
N 2920 2380 2920 2420 {lab=CKB}
N 2920 2450 2940 2450 {lab=VSS}
N 2940 2450 2940 2590 {lab=VSS}
N 2920 2480 2920 2590 {lab=VSS}
N 2860 2350 2880 2350 {lab=b2n}
N 2860 2350 2860 2450 {lab=b2n}
N 2860 2450 2880 2450 {lab=b2n}
N 2920 2400 3040 2400 {lab=CKB}
N 1860 2810 2440 2810 {lab=VDD}
N 1860 3190 2440 3190 {lab=VSS}
C {lab_pin.sym} 1860 2810 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1860 3190 0 0 {name=l55 lab=VSS}
N 1800 3000 2120 3000 {lab=d2r}
C {sg13g2_pr/cap_cmim.sym} 1880 3050 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
N 1880 3000 1880 3020 {lab=d2r}
N 1880 3080 1880 3190 {lab=VSS}
C {lab_wire.sym} 2110 3000 0 0 {name=l56 lab=d2r}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2950 0 0 {name=MPI14 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3050 0 0 {name=MNI14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2810 2180 2920 {lab=VDD}
N 2180 2950 2200 2950 {lab=VDD}
N 2200 2810 2200 2950 {lab=VDD}
N 2180 2980 2180 3020 {lab=a3}
N 2180 3050 2200 3050 {lab=VSS}
N 2200 3050 2200 3190 {lab=VSS}
N 2180 3080 2180 3190 {lab=VSS}
N 2120 2950 2140 2950 {lab=d2r}
N 2120 2950 2120 3050 {lab=d2r}
N 2120 3050 2140 3050 {lab=d2r}
N 2180 3000 2360 3000 {lab=a3}
C {lab_wire.sym} 2350 3000 0 0 {name=l57 lab=a3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2950 0 0 {name=MPI16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3050 0 0 {name=MNI16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 2810 2420 2920 {lab=VDD}
N 2420 2950 2440 2950 {lab=VDD}
N 2440 2810 2440 2950 {lab=VDD}
N 2420 2980 2420 3020 {lab=b3}
N 2420 3050 2440 3050 {lab=VSS}
N 2440 3050 2440 3190 {lab=VSS}
N 2420 3080 2420 3190 {lab=VSS}
N 2360 2950 2380 2950 {lab=a3}
N 2360 2950 2360 3050 {lab=a3}
N 2360 3050 2380 3050 {lab=a3}
N 2420 3000 2540 3000 {lab=b3}
C {lab_pin.sym} 2540 3000 0 1 {name=l58 lab=b3}
