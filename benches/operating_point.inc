* Regulated operating point at the start of a run

* Phase B rests at t = 0: X1 charges from VDD, Y1 delivers into V1, X2 delivers into VOUT, Y2 charges from V1.
.param vout0={vrefv/ratio} v10={0.5*(vdd+vout0)}
.ic v(vout)={vout0} v(xdut.xcore.v1)={v10}
.ic v(xdut.xcore.x1)={vdd} v(xdut.xcore.y1)={v10} v(xdut.xcore.x2)={vout0} v(xdut.xcore.y2)={v10}
.ic v(xdut.xcore.gix1)={v10+vdd} v(xdut.xcore.giy1)={v10}
.ic v(xdut.xcore.pa)={v10-vdd} v(xdut.xcore.qa)={v10} v(xdut.xcore.pb)={v10} v(xdut.xcore.qb)={v10-vdd}
.ic v(xdut.xcore.oa)={vout0-vdd} v(xdut.xcore.ra)={vout0} v(xdut.xcore.ob)={vout0} v(xdut.xcore.rb)={vout0-vdd}
.ic v(xdut.xcore.pg)={vout0} v(xdut.xcore.pgn)=0

* controller past its precharge count
.ic v(xdut.xctrl.xreleased.net5)={vdd} v(xdut.xctrl.xreleased.net2)=0

* Comparator resolved to "VOUT high" (OP low, ON high, DEC low). CLK is low at t = 0, so the latch is evaluating,
* and its DC solution is otherwise arbitrary; a burst could then start before the first real decision.
.ic v(xdut.xlatch.op)=0 v(xdut.xlatch.on)={vdd} v(xdut.dec)=0 v(xdut.xlatch.decb)={vdd}
