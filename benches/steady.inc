* Steady-state regulation window

.param tstop=2u tsettle=0.6u tprint=2n
.csparam tsettle={tsettle}
.csparam iload={iload}

* reset released before the run
vrst rstn_source 0 {vdd}
rrst rstn_source rstn 1k

.include operating_point.inc

.tran {tprint} {tstop}
