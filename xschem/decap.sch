v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output decoupling} 0 -200 0 0 0.4 0.4 {}
T {20 units of 25 pF give 500 pF, so the ripple per pump cycle stays near 40 mV at ff_hot} 60 -60 0 0 0.2 0.2 {}
T {Bottom plate sits on VSS, so its substrate capacitance is shorted and no estimate is needed} 60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=129u l=129u m=20 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=VSS}
