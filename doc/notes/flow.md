# Controller flow

The controller RTL (rtl/taiga_ctrl.sv) is placed and routed by the stock OpenROAD flow in `$FLOW_HOME` for the ihp-sg13g2 platform, and the routed result is timed by OpenSTA at the kit's slow and fast Liberty corners. The flow synthesises the RTL itself, so its netlist is not the one that the closed-loop benches simulate as transistors (build/ctrl/taiga_ctrl.v), although both come from the same RTL and library.

Run the flow by itself with:

    make flow

which calls `flow/run.sh build/flow`. Every result, report and log goes under build/flow (the flow's WORK_HOME), and nothing under `$FLOW_HOME` is written or edited. The routed layout is build/flow/results/ihp-sg13g2/taiga_ctrl/base/6_final.gds, with 6_final.v and 6_final.spef beside it. Further flow targets can follow the folder, for example `flow/run.sh build/flow drc`. The flow's `make lvs` fails as installed and is not used.

![Routed controller](../plots/ctrl_layout.png)

The picture is made by `$PYTHON_EXE doc/plots/ctrl_layout.py` from the GDS of `make flow`.

## Flow settings

flow/config.mk holds the design's settings. Everything else is the platform's default.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by slang as in the project's own synthesis |
| CORNERS | slow fast | timing repair at both corners, not at typical alone |
| SLOW_LIB_FILES, FAST_LIB_FILES, TYP_LIB_FILES | the kit's slow_1p08V_125C, fast_1p32V_m40C, typ_1p20V_25C | the platform carries an older copy of the Liberty (revision 0.1.3 against the kit's 0.1.4) |
| CORE_UTILIZATION, CORE_MARGIN, PLACE_DENSITY | 35%, 2 um, 0.60 | a small die with room for the hold buffers |
| PDN_TCL | flow/pdn.tcl | the stock grid's TopMetal rings and 75.6 um stripes don't fit a 40 um core (PDN-0185) |
| MAKE_TRACKS | flow/make_tracks.tcl | the platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment of 0.3 in place of 0.05 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| HOLD_SLACK_MARGIN | 0.1 ns | the routed parasitics differ from the estimates that the repair sees |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | fillers go in after routing, and decap cells carry Metal1 that the router never saw |

The supply grid is the cells' Metal1 rails under five 2.2 um TopMetal1 stripes, VSS and VDD in turn every 7.5 um (each net at a 15 um pitch), which are also the block's VDD and VSS pins. The analog macro's rails reach the controller on TopMetal1.

The flow repairs timing after clock tree synthesis in the stock way. The port delays of the SDC count from the CLK pin's own edge, not from the mean arrival at the controller's registers, because clkgen and the comparator take CLK from the same top-level net and not from the controller's tree (see below). The SDC therefore doesn't need to be read again once the tree is built, and SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL is not used.

## Constraints

flow/constraint.sdc is read by the flow and by the bench. Its numbers come from the clock generator and comparator design notes and from the README's CI figures.

| Constraint | Value | Reason |
|---|---|---|
| clk period | 20 ns | 50 MHz |
| clk transition | 0.15 ns | the bench clock's edges |
| clock uncertainty | 0.1 ns | bench clock jitter and the skew between the controller's clk and clkgen's CLK on the shared net |
| derate | 0.95 early, 1.05 late | 5% on cells and wires, the specification's derate |
| dec input delay, late | 1.5 ns after the CLK falling edge | 0.24 ns from CLK fall to CKC rise and 1.05 ns for the latch to resolve 1 mV, both at ss_cold, rounded up for the extracted CKC path |
| dec input delay, early | 0.1 ns after the CLK falling edge | CKC's 0.12 ns at ff_hot, with no time for the latch |
| dec driver | sg13g2_nor2_1 | DEC comes from a NOR SR latch (1 um PMOS stack, 0.3 um NMOS), no stronger than nor2_1 |
| en output delay, setup | 1.0 ns before the CLK rising edge | clkgen's enable latch is transparent while CLK is low and closes at the rising edge |
| en output delay, hold | 1.0 ns after the CLK rising edge | as above |
| en load | 10 fF | the latch's input gates (1.5 um wide) and 25 um of wire |
| pre load | 150 fF | cp_core's precharge switches and detectors (23 um2 of thick gate oxide), cp_drv's PRE gates and 50 um of wire |
| burst2 | false path | a static pin, set before reset is released |
| rst_n | false path | asynchronous, with no synchroniser: a release near a clock edge moves the end of precharge by one cycle, and the pump stays off until then |
| pre | false path | falls once, 32 cycles after reset, and forces the pump's rest state without a clock |
| rst_n, burst2 drivers | sg13g2_buf_1 | neighbouring logic |

The comparator decides at the CLK falling edge (CKC rises), so dec reaches the controller half a cycle before the rising edge that en must meet. The 1 ns on each side of the rising edge is measured: the clkgen_timing bench steps EN 1 ns before and 1 ns after a rising edge, and at all three corners every pulse comes out whole and no pulse is added (pulses_missing = 0, runts = 0). The latch's own window is narrower, so both numbers are conservative. The hold number is the one that costs something, because the flow delays en by about 0.65 ns per delay cell to meet it.

## Timing bench

The ctrl_flow bench (`python3 -m taiga.ctrl_flow`, in signoff/taiga_pump.toml) runs the whole flow into its own run folder, because benches share no results. It then runs OpenSTA (flow/sta.tcl) on the routed netlist and its SPEF twice, once with the slow Liberty loaded and once with the fast one, with the SDC and a 5% derate (set_timing_derate -early 0.95 -late 1.05). It prints the routing violations of the detailed router, then the setup, hold, max slew, max capacitance and max fanout violations summed over both corners, each on its own line, and then the three figures that the rows judge:

| Figure | Meaning | Row |
|---|---|---|
| setup_slack_ns | worst setup slack over both corners | controller_setup, at least 0 |
| hold_slack_ns | worst hold slack over both corners | controller_hold, at least 0 |
| violations | routing violations plus the five timing and electrical counts | controller_route, at most 0 |

The bench exits non-zero and prints no figure when the flow or OpenSTA stops, when OpenSTA rejects a command or finds no object for a constraint, when a report or a figure is missing or can't be read, when a slack is infinite (nothing was timed), when a driver has no parasitics from the SPEF, when an endpoint other than pre is unconstrained, or when the router's report and its log disagree on the violation count. Its tests are in tests/test_ctrl_flow.py.

## Results

The figures come from `signoff sim signoff/taiga_pump.toml ctrl_flow -j 2 --out build/sim_flow` on commit 64b1c0f. The bench has no SPICE corner and runs under the name tt. It took 44.7 s of wall time, 44 s of it in the flow, with two OpenROAD threads (47.5 s on commit ac49cd5, with the same figures). `make flow` on the same settings gave the same netlist and layout.

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack (ns) | 5.011 | 6.388 |
| hold slack (ns) | 0.389 | 0.102 |
| setup, hold, slew, capacitance and fanout violations | 0 | 0 |

| Figure | Value |
|---|---|
| setup_slack_ns | 5.011 ns (25% of the period) |
| hold_slack_ns | 0.102 ns |
| routing violations | 0 |
| violations | 0 |
| cells | 46: 8 flops, 17 gates and inverters, 3 clock buffers, 5 port buffers and 13 hold delay cells, 842 um2, plus 185 fillers |
| die | 44.2 by 44.2 um (1955 um2), core 1488 um2 |

The worst setup path runs from dec to en. Of its 2.39 ns inside the block at the slow corner, 1.96 ns is three sg13g2_dlygate4sd3_1 cells that the hold repair put on en for the 1 ns hold window of clkgen's latch. The worst hold path is between two precharge counter flops at the fast corner.

KLayout's minimal deck on 6_final.gds (`flow/run.sh build/flow drc`, run by hand) reports 14 items, every one a chip-level density rule (AFil, M1 to M5 j/k, M1Fil to M5Fil, TM1 and TM2 c/d) on the whole 44 um die. The bench does not run it.

## Limits

- Both corners use the one SPEF that the flow extracts with its nominal OpenRCX rules, not minimum and maximum RC. Wire delay is a few picoseconds a net in this block: with every resistance and capacitance of that SPEF scaled by 1.11 at the slow corner and by 0.89 at the fast one (by hand, on the run above), the setup slack was 4.998 ns and the hold slack 0.101 ns.
- The kit's slow Liberty is at 125 C and its fast one at -40 C, while the analog corners are ss_cold at -40 C and ff_hot at 85 C. The dec and en numbers take the comparator and clkgen at their own worst corners.
- The pins are placed by the flow, with no side assigned, since the top is not drawn yet.
