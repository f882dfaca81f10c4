Taiga-pump supply power with no load
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.include steady.inc
.include window.inc
.param iload=0 code=16 tstop=6u tsettle=0.2u

* print the output's drift, so a run without a second burst shows why
.control
meas tran vout_1us find v(vout) at=1u
meas tran vout_5p9us find v(vout) at=5.9u
.endc
.end
