# Closed-loop benches

Every closed-loop bench runs the whole macro as transistors: the leaf schematics, the synthesised controller as sg13g2 standard cells, and the top in spice/taiga_pump.spice. The fixture in benches/closed_loop.inc feeds VDD through 1 Ohm and 1 nH, CLK through 50 Ohm with 150 ps edges, VREF through 10 kOhm, and the static pins through 1 kOhm. VOUT carries the 0.3 pF photodiode and the load current.

## Starting at the operating point

Steady-state runs (reg200, noload, pretrim, trim_range and the trim benches) start with RSTN high and every pump node at its regulated value, set by benches/operating_point.inc. VOUT starts at VREF divided by the ratio of the code under test, and V1 halfway between VDD and VOUT. The controller starts past its precharge count, so the precharge switches stay off.

The valley, ripple and efficiency are taken between the first burst after a settling time and the last burst of the run (benches/window.inc). Both ends of that window are burst starts, so the energy in the decap is nearly the same at each end and does not bias the efficiency. At no load a burst comes only every few microseconds, so the trim benches take the valley at the first burst after a start 15 mV above it (benches/first_valley.inc). The start is moved and the run repeated when the first burst comes at once or not at all.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The operating point of the whole macro gave NaN. | The flying nodes, boosted gates and wells have no DC path. | A 10 GOhm shunt on every node (`rshunt`, 0.3 nA at 3 V) and initial conditions on every pump node. |
| The controller left its released state at the first clock edge. | An initial condition on a flop's output does not set its slave latch, which drives the output back. | The initial condition is set on the slave latch's own nodes. The netlist writer names each cell after the net it drives, so the path (`xctrl.xreleased.net5`) stays fixed. |
| The first closed loop took 650 s of CPU per simulated microsecond. | ngspice limits the time step to the print step, which was 20 ps. | A 2 ns print step and reltol 1e-3. The tt valley moved by under 0.5 mV. |
| "Timestep too small" at the supply wire, at a different time in each run. | The 1 nH wire with no loss rang against the macro's supply decoupling, and trapezoidal integration, or gear with trtol 20, let the ringing grow. 1 pF on the wire node did not help. | 30 Ohm across the 1 nH, which damps it above 5 GHz, and gear integration with the default trtol. Runs that had failed at 0.07 to 2.2 us then finished. |
