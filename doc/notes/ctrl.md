# Burst controller (ctrl)

The controller decides, cycle by cycle, whether the pump runs. It is the SystemVerilog module `taiga_ctrl`, synthesised by Yosys to sg13g2 standard cells and written as a SPICE subcircuit, so that closed-loop benches run it as transistors.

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

## Open items

- The flow bench (`ctrl_flow`, design note "Controller flow") and the Verilator bench around the model (`ctrl_tb`, design note "Real-number model") time and check the controller. The closed-loop benches still simulate the netlist that Yosys writes for them, not the routed one, whose hold cells delay en by about 2 ns at the slow corner (open item routed_controller_delay).
- The transistor-level check is a scratch deck, not a signoff bench.
