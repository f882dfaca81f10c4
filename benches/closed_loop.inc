* Closed-loop fixture around taiga_pump

* defaults, overridden by each deck
.param vdd=1.2 burst2=0 code=16 iload=200u vrefv=0.9 tper=20n
.param vdd_start={vdd} tramp=100n
.param ratio={(169-code)/425}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* Time-step control resolves charges down to 1 fC, not the default 10 fC. The standard cells' nodes hold
* a few femtocoulombs, and with the default a latch could flip within one step, where the undamped Newton
* iteration of the OSDI transistor models diverged and stopped the run (design note "Closed-loop benches").
.option chgtol=1e-15

* supply through 1 Ohm, 1 nF of package decoupling at the pin, and a 1 nH bond wire
* 10 Ohm across the 1 nH damps it above 1.6 GHz, as the wire's own losses would. A wire with less
* damping stopped ngspice with a time step too small as the comparator latch fired.
* A run that ngspice stops on a time step too small names vdd_wire only because it is the first free
* node of the matrix. The stop is a diverged Newton step in a switching latch (design note
* "Closed-loop benches", time-step stops), and the benches run such a run again.
vsup vdd_source 0 pwl(0 {vdd_start} {tramp} {vdd})
rsup vdd_source vdd_wire 1
cpin vdd_wire 0 1n
lsup vdd_wire vdd 1n
rwire vdd_wire vdd 10

* bench clock, 150 ps edges through 50 Ohm; low for the first half period, so that the clock generator
* starts in phase B, the rest phase that benches/operating_point.inc sets
vclk clk_source 0 pulse(0 {vdd} {0.5*tper} 150p 150p {0.5*tper-150p} {tper})
rclk clk_source clk 50

* reference through 10 kOhm
vref vref_source 0 {vrefv}
rref vref_source vref 10k

* static pins through 1 kOhm
vburst burst_source 0 {vdd*burst2}
rburst burst_source burst2 1k
vt0 trim0_source 0 {vdd*bit0}
rt0 trim0_source trim0 1k
vt1 trim1_source 0 {vdd*bit1}
rt1 trim1_source trim1 1k
vt2 trim2_source 0 {vdd*bit2}
rt2 trim2_source trim2 1k
vt3 trim3_source 0 {vdd*bit3}
rt3 trim3_source trim3 1k
vt4 trim4_source 0 {vdd*bit4}
rt4 trim4_source trim4 1k

* photodiode and load current
cdiode vout 0 0.3p
iload vout 0 {iload}

xdut vdd 0 clk rstn vref trim0 trim1 trim2 trim3 trim4 burst2 vout taiga_pump
