v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output decoupling} -160 -180 0 0 0.4 0.4 {}
T {20 units of 25 pF, 500 pF in all:
ripple near 40 mV per pump cycle at ff_hot} 80 -30 0 0 0.2 0.2 {}
T {Bottom plate on VSS, so its substrate
capacitance needs no estimate} 80 30 0 0 0.2 0.2 {}
N -160 -80 0 -80 {lab=VOUT}
N 0 -80 0 -30 {lab=VOUT}
N 0 30 0 80 {lab=VSS}
N -160 80 0 80 {lab=VSS}
C {iopin.sym} -160 -80 2 0 {name=p1 lab=VOUT}
C {iopin.sym} -160 80 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=129u l=129u m=20 spiceprefix=X}
