* Free-running pump for the equivalent model's open-loop points

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdl 1
lsup vdl vdd 1n

* clock, rising edges at 0.3 ns + k period, pump enabled throughout
vclk sclk 0 pulse(0 {vdd} 0.3n 150p 150p {period/2-150p} {period})
rclk sclk clk 50
ren vdd en 1k

xclk vdd 0 clk en pha phb cka ckb ckc clkgen

* salatch clock input
cckc ckc 0 20f

* precharge off
vpre spre 0 0
rpre spre pre 50

* pump
xdrv vdd 0 pha phb cka ckb pre pla1 plb1 pla2 plb2 ga gan gb gbn preb cp_drv
xcore vdd 0 vout pre pla1 plb1 pla2 plb2 ga gan gb gbn preb cp_core

* estimated wires between the cells, as at the top
.include ../spice/core_wires.inc
xwires 0 pha phb cka ckb pla1 plb1 pla2 plb2 ga gan gb gbn preb core_wires

* output held through a small resistance, from the vh source that the bench steps
rhold vout vh 1

* The flying, pair and well nodes have no DC path at -40 C, so the operating
* point needs a 10 GOhm shunt on every node (0.3 nA at 3 V).
.option rshunt=1e10

* start near the operating point at 2.0 V
.ic v(xcore.v1)=1.5 v(xcore.x1)=1.2 v(xcore.y1)=1.6 v(xcore.x2)=2.0 v(xcore.y2)=1.5
.ic v(xcore.gix1)=2.6 v(xcore.giy1)=1.5 v(xcore.pa)=0.3 v(xcore.qa)=1.5 v(xcore.pb)=1.5 v(xcore.qb)=0.3
.ic v(xcore.oa)=0.8 v(xcore.ra)=2.0 v(xcore.ob)=2.0 v(xcore.rb)=0.8 v(xcore.pg)=2.0 v(xcore.pgn)=0
