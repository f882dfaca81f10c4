# Burst controller (ctrl)

The controller decides, cycle by cycle, whether the pump runs. It is the SystemVerilog module `taiga_ctrl`, synthesised by Yosys to sg13g2 standard cells and written as a SPICE subcircuit, so that the closed-loop benches whose figures are supply powers, startup and trim_mc run it as transistors (the others run its RTL, see "RTL in the closed loop" below).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core rail and ground (SPICE subcircuit only) |
| clk | input | 50 MHz CLK, flops on the rising edge |
| rst_n | input | active-low asynchronous reset |
| dec | input | comparator decision, 1 asks for a pump cycle |
| burst2 | input | minimum burst of two cycles when high, one when low |
| en | output | pump enable to clkgen |
| pre | output | precharge, high from reset until 32 cycles after release |

The SPICE port order is `VDD VSS clk rst_n dec burst2 en pre`.

## Operation

While rst_n is low every flop is cleared, pre is high and en is low. After rst_n rises, a 5-bit counter counts 32 rising edges of clk, and pre falls at the 32nd. The pump only runs once pre is low.

The enable is combinational:

    en = running & (dec | (burst2 & first))

where `running` is the inverse of pre, and at each rising edge `pumping <= en` and `first <= en & !pumping`. A decision taken at the CLK falling edge therefore reaches clkgen's enable latch within the same CLK low phase and starts a transfer half a cycle later. With burst2 high, `first` holds en high for the second cycle of a burst. It is set only in the first cycle of a burst, so a decision taken inside a burst adds cycles only when it asks for them and never restarts the minimum count.

| Decisions (one per cycle) | burst2 low | burst2 high |
|---|---|---|
| 1 | 1 cycle | 2 cycles |
| 1, 1 | 2 cycles | 2 cycles |
| 1, 0, 1 | 2 cycles (two bursts) | 3 cycles |
| 1, 0, 0, 1 | 2 cycles (two bursts) | 4 cycles (two bursts) |

The library has no flop with an asynchronous set, so the precharge flag is stored inverted (`released`) and pre comes from an inverter.

## Building

Run these from the checkout root:

    mkdir -p build/ctrl
    TMPDIR=/tmp yosys -q -s rtl/synth.ys
    python3 -m taiga.spice_netlist build/ctrl/taiga_ctrl.json build/ctrl/taiga_ctrl.spice

rtl/synth.ys calls rtl/synth.tcl, which reads the kit's Liberty (typ_1p20V_25C) from PDK_ROOT, because a Yosys script can't read the environment. The result has 26 cells, 8 of them sg13g2_dfrbpq_1 flops, and 562 um2 of cell area. The converter takes each cell's pin order from the .subckt lines of the kit's standard-cell SPICE file and stops with a non-zero exit on an unknown cell, a pin that the cell doesn't have, an unconnected input, an undriven output port or input that isn't a Yosys JSON netlist. Its tests are in tests/test_spice_netlist.py (`python3 -m pytest tests/test_spice_netlist.py`).

## Verification

benches/ctrl_reset.sh runs the reset test rtl/tb_ctrl_reset.sv in Icarus, first on the RTL and then on the synthesised netlist with the kit's standard-cell Verilog models. It works in $SIGNOFF_DIR (or a temporary folder), prints the sum as `failures = N` and exits non-zero when anything fails to build or run. The test checks every 0.5 ns from reset assertion on that en and pre are never unknown, that pre is high and en low during reset and precharge, that precharge lasts exactly 32 cycles after each of two releases, the burst lengths of the table above, and that a reset inside a burst stops it at once. Both runs print failures = 0.

The kit's cell models don't compile in Icarus as shipped, because Icarus rejects their specify blocks (`ifnone` with an edge-sensitive path). The script therefore writes a copy without specify blocks, in which each `delayed_` net is driven by its pin. Those blocks hold only zero delays and timing checks, so the gate-level run checks function and reset, not timing.

tests/faults/ctrl_reset_counter_unreset.patch is a deliberate test bug that leaves the precharge counter out of the asynchronous reset. Applied with `patch -p1` to a copy, it makes the reset test report 6237 failures in each of the two runs (failures = 12474), because pre is unknown after reset.

The synthesised netlist was also simulated once in ngspice at tt with the kit's models and standard-cell SPICE (CLK at 50 MHz through 50 Ohm, 150 ps edges). Precharge ended 626 ns after rst_n rose, at the 32nd rising edge. One decision gave one pump cycle with burst2 low and two with it high, the pattern 1, 0, 1 gave two and three, and the pattern 1, 1 gave two with either setting. Each controller drew 7.1 uA at 1.2 V.

## RTL in the closed loop

Closed-loop benches whose figures are not supply powers can run the controller's RTL in place of its standard cells. The unchanged rtl/taiga_ctrl.sv runs inside ngspice through the d_cosim code model, compiled by Verilator with ngspice's vlnggen script (`make cosim`, which writes build/ctrl/taiga_ctrl_cosim.so). The wrapper rtl/taiga_ctrl_cosim.sv passes the pins as one input and one output vector, because vlnggen orders the ports of its top module by itself. spice/taiga_ctrl_rtl.spice holds the subcircuit `taiga_ctrl` with the same ports as the cell netlist, so spice/taiga_pump.spice is unchanged.

Kit cells stand at every pin, so the analog blocks see real drivers and input gates:

| Pin | Cells in the RTL subcircuit | In the cell netlist |
|---|---|---|
| clk | one sg13g2_inv_8 (5.92 um and 8.96 um of gate) | the input inverters of eight sg13g2_dfrbpq_1, the same widths |
| rst_n | sg13g2_inv_8 and sg13g2_inv_2, 18.6 um of gate | the reset inputs of eight flops, 20.2 um of gate |
| dec, burst2 | sg13g2_a21oi_1 (A2 held low), and an inv_1 on burst2 | the sg13g2_a21oi_1 that takes both |
| en | sg13g2_nor2_1 from pre and the RTL's en | the same nor2_1 |
| pre | two sg13g2_inv_1 | one sg13g2_inv_1 |

The cells' outputs enter the logic through adc_bridge models at mid-rail, and the logic drives its output cells through dac_bridge models with 60 ps edges. The clock bridge is delayed by 185 ps and the reset bridge by 240 ps, and d_cosim adds 10 ps. With these delays the RTL's en edges lie within 60 ps of the cell netlist's on a scratch deck at tt (50 MHz clock through 150 ps edges, the kit's standard-cell SPICE): 61 and 40 ps later from DEC, within 1 ps from CLK with BURST2 high, pre within 3 ps at reset and 30 ps at the end of precharge, 32 cycles after release in both. The en path has several nanoseconds of setup slack into clkgen, so these differences don't move a burst.

The start state follows the cells. benches/operating_point.inc sets the released flop's storage node (`xctrl.xreleased.net5`), and the RTL subcircuit keeps a node of that name on a capacitor, which the wrapper reads at the first evaluation and then starts past the precharge count. Benches without that initial condition start with every flop cleared, as after a reset, and RSTN and BURST2 act as they do on the cells.

A closed-loop bench runs the RTL when its `cell` list in signoff/taiga_pump.toml leaves out taiga_ctrl. `taiga.closed_loop.controller_lines` then adds the lines to the deck (for the decks of taiga.deck and for the trim benches' points), and it stops the bench when the library is missing or older than its sources, or when PDK_ROOT holds no standard cells. A run whose log shows that d_cosim could not load the library fails too. The toml says beside each bench which controller it runs:

| Controller | Benches | Reason |
|---|---|---|
| cells | reg200, noload | efficiency and supply power, which include the controller's own draw |
| cells | startup | the lowest flying node comes during the supply ramp, before reset is released, and moves with the cells' own power-up state (see the table below) |
| cells | trim_mc | a 200 uA point of one or two bursts moved by up to 6 mV with the RTL |
| RTL | vmax, reset, trim_range, pretrim, trim_tt | VOUT, node voltages and times, which the controller only sets by its cycle decisions |

### Agreement

Each pair below was run at tt (reg200 also at ff_hot) with `signoff sim CONFIG BENCH --corner tt -j 1`, once with the cell controller and once with the RTL, on the same build and machine. The cell runs used the configuration as it was before the change.

| Bench, tt | Figure | Cells | RTL | RTL less cells |
|---|---|---|---|---|
| reg200, BURST2 low | vout_v (V) | 2.48831 | 2.48827 | -0.04 mV |
| | ripple_mv | 34.340 | 34.206 | -0.13 mV |
| | bursts_n, longest and shortest burst | 11, 2 and 2 | 11, 2 and 2 | none |
| | pin_uw | 954.16 | 946.52 | -7.6 uW |
| | efficiency_pct | 52.5455 | 52.9671 | +0.42 points |
| reg200, BURST2 high | vout_v (V) | 2.48842 | 2.48827 | -0.15 mV |
| | ripple_mv | 36.152 | 35.247 | -0.91 mV |
| | bursts_n, longest and shortest burst | 17, 2 and 2 | 17, 2 and 2 | none |
| | pin_uw | 957.50 | 946.17 | -11.3 uW |
| | efficiency_pct | 52.3872 | 52.9997 | +0.61 points |
| startup | time_us | 1.75622 | 1.75601 | -0.01% |
| | flying_min_v (V) | -0.0062218 | -0.0000006 | +6.2 mV |
| vmax | vmax_v (V) | 3.23157 | 3.23219 | +0.62 mV |
| reset | reset_regain_us | 1.20707 | 1.20714 | +0.01% |
| | reset_return_pc | 0.0072 | 0 | -0.0072 pC |
| trim_range | up_pct, down_pct | 10.8626, 9.5005 | 10.8626, 9.5005 | none |
| pretrim, sample 1 | err_pct | 0.0412 | 0.0812 | +0.040 points (+1.0 mV) |
| pretrim, sample 2 | err_pct | -0.4000 | -0.3996 | +0.0004 points |
| trim_tt | vout_v (V), bursts_min | 2.501660, 13 | 2.502280, 13 | +0.62 mV |
| reg200 at ff_hot, BURST2 low | vout_v (V) | 2.48765 | 2.48738 | -0.27 mV |
| | ripple_mv | 50.613 | 50.609 | -0.004 mV |
| | bursts_n, longest and shortest burst | 11, 2 and 1 | 11, 2 and 1 | none |
| | pin_uw | 1031.82 | 1021.56 | -10.3 uW |
| | efficiency_pct | 48.6863 | 49.1699 | +0.48 points |
| trim_mc, sample 1 | trim code | 17 | 17 | none |
| | err_high_pct | 0.7896 | 0.8108 | +0.021 points |
| | err_low_pct | 0.3356 | 0.3352 | -0.0004 points |
| trim_mc, sample 2 | trim code | 17 | 17 | none |
| | err_high_pct | 0.3316 | 0.3176 | -0.014 points |
| | err_low_pct | -0.3524 | -0.2688 | +0.084 points |

The trim_tt and trim_mc cell figures are those of the CI run of bd3bb63, for which no cell run was made here. Every other cell figure above was run here and equals the one in that CI run. The RTL removes the controller's own supply current, 6.4 uA at tt with BURST2 low and 9.4 uA with it high, which is the whole of the efficiency difference, so reg200 and noload keep the cells. The startup run with cells reaches its lowest flying node (X2 at -6.2 mV, Y1 at -5.7 mV) 55 ns into the supply ramp, 145 ns before reset is released, while the cells' own state is still forming. The RTL holds en low from the first instant and its flying nodes stay at 0 V. That exceeds the 5 mV allowed for a node voltage, so startup keeps the cells. pretrim's first sample saw its first burst one cycle earlier with the RTL (141 ns against 161 ns), which at 20 uA is 0.8 to 1 mV of decay, the step of every first-valley figure. reset returns 0.0072 pC with the cells and none with the RTL, against a limit of 10 pC, so the cells' own draw at reset is what the RTL leaves out there. trim_mc's second sample moved by 0.084 points on err_low_pct, more than the 0.05 points allowed: its point at 1.08 V and 85 C read 2.49727 V with the RTL and 2.49119 V in the CI run, from a 0.4 us window that held a single burst (trim_mc.bursts_min is 1). A window that short takes its valley from whichever burst falls in it, so a shift of one decision moves it by millivolts, while reg200's windows of 11 to 17 bursts agree within 0.3 mV. trim_mc therefore keeps the cells until its windows are as long as reg200's.

The RTL runs of reg200, startup, vmax, reset and trim_range were made before the mismatch draws (below) were added. Those benches have no mismatch, so the draws add only resistors of 1 POhm on a node of their own there.

### CPU time

CPU time of each pair above, from `/usr/bin/time -v` around the signoff command (user and system time of signoff and its children, which includes about 12 s of extraction). The runs were made two at a time, beside other simulations, on an 8-core machine with one thread a core. Attempts count the runs of a deck that ngspice stopped on a time step too small and the one that finished.

| Bench | Simulated | Cells, s | Attempts | RTL, s | Attempts |
|---|---|---|---|---|---|
| reg200 at tt, BURST2 low | 1.7 us | 958 | 3 (stops at 0.50 and 0.44 us, finished with reltol 5e-4) | 342 | 1 |
| reg200 at tt, BURST2 high | 2.2 us | 578 | 2 (stop at 0.50 us, finished with trapezoidal integration) | 438 | 1 |
| reg200 at ff_hot, BURST2 low | 1.7 us | 438 | 1 | 242 | 1 |
| startup at tt | 2.2 us | 684 | 1 | 411 | 1 |
| vmax at tt | 3 us | 699 | 2 (stop at 0.83 us) | 806 | 2 (stop at 2.44 us) |
| reset at tt | 3.4 us | 869 | 1 | 532 | 1 |
| trim_range at tt | three first valleys | 204 | 1 each | 137 | 1 each |
| pretrim at tt, two samples | two first valleys | 155 | 1 each | 99 | 1 each |
| trim_tt at tt | 2 us at each of codes 8, 24 and 17 | 2803 in the CI run of bd3bb63, wall time of a run beside seven others | 2 (code 8 stopped at 1.34 us) | 902 | 1 each |
| trim_mc at tt, two samples | | | | 863 | three points ran again |

Where both ran through on their first attempt with the same settings, the RTL took 33 to 45% less CPU: reg200 at ff_hot took 250 s a simulated microsecond with the cells and 135 s with the RTL, and reg200 at tt 193 s with the RTL. The saving of a bench in CI also depends on where ngspice stops its decks, which moves with the circuit: vmax cost more with the RTL because its first attempt stopped at 2.44 us, not at 0.83 us. The same 0.45 us of reg200's deck at tt, taken from the decks that signoff had written and run by hand with ngspice on one thread (gear, reltol 1e-3, ending before the cells' first stop), took 131 s with the cells (3,549 time points accepted and 1,464 rejected) and 79 s with the RTL (3,707 and 1,554), 291 and 175 s a simulated microsecond, or 26 and 15 ms a time point.

The RTL subcircuit has 24 transistors in place of 364, which leaves 527 of the macro's 867.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| With a library that d_cosim could not load, ngspice ran to the end with exit code 0, en and pre held low. | d_cosim only prints a message when dlopen fails. | The deck writer refuses a missing or stale library, and taiga.ngspice fails a run whose log holds d_cosim's load messages. |
| The scratch deck's log read "Reducing trtol to 1 for xspice 'A' devices", so the RTL benches would have run on other time steps than the cells. | ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is present. | The deck sets `xtrtol` to the header's trtol (7 by default), so both controllers integrate alike. |
| trim_mc's first mismatch sample at tt trimmed to code 15 with the RTL and to code 17 with the cells. | The kit's mismatch models draw 24 random numbers for each transistor as ngspice expands the netlist, in netlist order, and the controller is the first instance of taiga_pump. The RTL subcircuit's 24 transistors drew 576 numbers where the cells drew 8,736, so every later block got another sample. | The deck writer counts the transistors of both subcircuits through the kit's cells and adds a subcircuit of 1 POhm resistors whose values call agauss for the missing draws (8,160). A scratch deck with a probe resistor after the controller drew the same number there with either controller, with the tt, ss and ff mismatch libraries. |
| vlnggen built its library as a hidden file named `.so`. | The script names the library after the first source whose name ends in `.v`, and both sources end in `.sv`. | `make cosim` copies the wrapper into the build folder as taiga_ctrl_cosim.v and tells Verilator to read .v as SystemVerilog. |

## Open items

- The flow bench (`ctrl_flow`, design note "Controller flow") and the Verilator bench around the model (`ctrl_tb`, design note "Real-number model") time and check the controller. The closed-loop benches still simulate the netlist that Yosys writes for them, not the routed one, whose hold cells delay en by about 2 ns at the slow corner (open item routed_controller_delay).
- The transistor-level check is a scratch deck, not a signoff bench.
- The RTL's bridge delays were set against the cells at tt. At ss_cold and ff_hot the cells' delays scale with the corner and the bridges' do not. The benches were compared at tt, and reg200 also at ff_hot.
- trim_mc keeps the cells while its 200 uA windows hold one or two bursts. Once they hold ten or more, the comparison of both samples above should be run again, and trim_mc can move to the RTL if every figure stays within 0.05 points.
- reset_return with the RTL leaves out the controller's own return at reset (0.0072 pC at tt with the cells).
