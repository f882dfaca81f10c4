# Closed-loop benches

Every closed-loop bench runs the whole macro as transistors: the leaf schematics, the synthesised controller as sg13g2 standard cells, and the top in spice/taiga_pump.spice. The fixture in benches/closed_loop.inc feeds VDD through 1 Ohm and 1 nH, with 10 Ohm across the 1 nH, CLK through 50 Ohm with 150 ps edges, VREF through 10 kOhm, and the static pins through 1 kOhm. VOUT carries the 0.3 pF photodiode and the load current.

## Starting at the operating point

Steady-state runs (reg200, noload, pretrim, trim_range and the trim benches) start with RSTN high and every pump node at its regulated value, set by benches/operating_point.inc. VOUT starts at VREF divided by the ratio of the code under test, and V1 halfway between VDD and VOUT. The controller starts past its precharge count, so the precharge switches stay off.

The valley, ripple and efficiency are taken between the first burst after a settling time and the last burst of the run (benches/window.inc). Both ends of that window are burst starts, so the energy in the decap is nearly the same at each end and does not bias the efficiency. At no load a burst comes only every few microseconds, so the trim benches take the valley at the first burst after a start 15 mV above it (benches/first_valley.inc). The start is moved and the run repeated when the first burst comes at once or not at all.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The operating point of the whole macro gave NaN. | The flying nodes, boosted gates and wells have no DC path. | Initial conditions on every pump node, and a 1 TOhm shunt on every node (`rshunt`, 3 pA at 3 V). |
| The divider ratio read 0.3572 at code 16, not 0.3600, and VOUT sat 0.8% high. | A 10 GOhm shunt on every node drew about 150 nA out of the inner nodes of the 425 string units, against 6 uA in the string. | The shunt was raised to 1 TOhm, which leaves the ratio at 0.35997. |
| The controller left its released state at the first clock edge. | An initial condition on a flop's output does not set its slave latch, which drives the output back. | The initial condition is set on the slave latch's own nodes. The netlist writer names each cell after the net it drives, so the path (`xctrl.xreleased.net5`) stays fixed. |
| The first closed loop took 650 s of CPU per simulated microsecond. | ngspice limits the time step to the print step, which was 20 ps. | A 2 ns print step and reltol 1e-3. The tt valley moved by under 0.5 mV. |
| "Timestep too small", reported at the supply node, a few nanoseconds after a CLK falling edge, in some runs. | The failures come as the StrongARM latch starts to evaluate, likely when it fires near balance. Which runs fail changes with the integration method, trtol, the node shunt, the step limit and the damping across the 1 nH. With the 1 nH left out, the failing closed-loop runs that were tried passed, but others failed, and a comparator mismatch run failed too. | Not mended. The benches use 10 Ohm across the 1 nH, gear integration, the default trtol and a 1 TOhm shunt, which ran every reg200 and trim_tt point of a sign-off run. The trim benches retry a run that stops this way with another step limit and method. The item stays open. |
