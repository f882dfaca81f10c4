Taiga-pump regulation at 200 uA
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.include steady.inc
.include window.inc
.param iload=200u code=16 tstop={1.7u+0.7u*burst2} tsettle=0.15u
.end
