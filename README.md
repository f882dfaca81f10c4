# Taiga-pump

Taiga-pump is a regulated charge-pump macro for the IHP SG13G2 optical-link receiver. It biases the on-chip PIN photodiodes at 2.5 V reverse, at up to 200 uA, from the 1.2 V core rail (1.08 to 1.32 V, -40 to 85 C). A two-stage dual-branch cross-coupled charge-transfer-switch pump with cap_cmim flying capacitors charges 500 pF of output capacitance. A preamplifier and StrongARM latch compare a 5-bit trimmed tap of an rhigh divider with a 0.9 V reference once per cycle, and a synthesised controller runs the pump in pulse-skipping bursts of one or two cycles. The output is trimmed once at test by a Python procedure.

```
 VDD 1.08..1.32 V (every block)
                          PHA,PHB,CKA,CKB             plate drives, gate clocks, PRE
 CLK 50 MHz --> clkgen ---------------------> cp_drv -----------------------> cp_core --V1 (inner)
                  ^  \ CKC                                                      |
                  |   `-----------------------------+                          VOUT ---+--- decap 500 pF
                  | EN, PRE                         v                                  |--- 0.3 pF + 0..200 uA
 RSTN, BURST2 -> ctrl <------ DEC ------ salatch <-- preamp <-- TAP -- divider <-------+
                                                      ^                 ^ TRIM[4:0]
                                       VREF 0.9 V ----+
```

## Results

The pump core, its clock buffers and the clock generator are drawn in Magic, and every figure marked "extracted" comes from their extracted layouts, with the decoupling capacitor, divider, preamplifier, latch and controller as schematics (signoff's table says "on the schematic" for every row that simulates an undrawn cell). "CI" is `.ci/run` on a clean clone of commit 4e910fb with an empty HOME, on eight cores: 6419 s, SIGNOFF PASS for the drawn core (signoff/taiga_core.toml) and SIGNOFF OPEN for the macro (signoff/taiga_pump.toml), whose one failing row, trim_mc_bursts, stands in signoff/pending. Rows still open are listed in signoff/pending, and `make signoff` writes the full table of a run to build/signoff/taiga_pump/spec/table.md.

| Specification row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Regulated VOUT at 200 uA, nominal code | 2.35 to 2.65 V | 2.4828 to 2.4884 V | tt, ss_cold, ff_hot | CI, extracted |
| VOUT at 200 uA after trim | 2.475 to 2.525 V | 2.5023 V | tt | CI, extracted |
| Error after trim, 3 sigma over load, supply and temperature | within 2% | -0.77 to +1.31% (ss_cold worst) | 10 samples at each corner | CI, extracted |
| Error before trim, 3 sigma, 1.2 V, 27 C | within 6% | -0.85 to +0.94% | 10 samples at each corner | CI, extracted |
| Trim range at 20 uA | at least +8% and -8% | +10.86% and -9.42% at worst | every corner | CI, extracted |
| Ripple at 200 uA, BURST2 low | at most 100 mV | 27.2 to 50.8 mV | ff_hot worst | CI, extracted, 11 or more bursts |
| Ripple at 200 uA, BURST2 high | at most 100 mV | 27.2 to 55.9 mV | ff_hot worst | CI, extracted, 12 or more bursts |
| Regulated efficiency at 200 uA | at least 45% | 49.4% (ff_hot) to 52.5% (tt); 49.3 to 52.6% with BURST2 high | every corner | CI, extracted, 11 or more bursts |
| Start-up from 0 V at 200 uA | at most 6 us | 2.77 us (ss_cold), 1.76 us (tt), 1.38 us (ff_hot) | every corner | CI, extracted |
| No-load supply power | at most 150 uW | 59.3 uW | tt | CI, extracted |
| Output resistance, open loop | at most 3 kOhm | 2.14 kOhm | ss_cold | CI, extracted |
| Highest pump node, every node, code 31 | at most 3.3 V | 3.278 V | ff_hot | CI, extracted |
| Efficiency, stretch | at least 55% at tt | 52.5%, missed | tt | CI, extracted |
| Error after trim, stretch | within 1% | +1.31% at ss_cold, missed | ss_cold | CI, extracted |

The project's own rows in the same run: 0.56 V of end-of-transfer overdrive on the weakest switch (ss_cold), 0.19% reverse charge at worst (ff_hot), forward well bias 0.27 V at worst (ff_hot), a highest node of 3.21 V with VOUT held at 2.7 V, lowest flying node -28 mV in start-up (ss_cold), tap lag 3.6 ns at ss_cold, comparator decision time 1.05 ns at ss_cold, comparator offset 9.5 mV at 3 sigma (tt, 10 samples), preamplifier gain 7.2 to 9.2, dead times 0.310 to 0.482 ns, 11 to 19 whole bursts in every reg200 window and 13 in every trim_tt window, a 1 us reset while regulating returns at most 0.0001 pC into the supply (with the RTL controller, see "Simulation cost") and is back in regulation within 1.76 us, the model within 4.0% of the transistors, ctrl_tb, ctrl_reset and the controller flow with no failure (5.01 ns setup and 0.10 ns hold slack). The drawn core's own configuration passed DRC, LVS, the output resistance and the branch match, and caught its planted layout fault. trim_mc's 200 uA windows hold one whole burst (trim_mc_bursts, 1 against 10), which stays open.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core rail, the only supply |
| VSS | supply | 0 V | ground and substrate |
| CLK | input | 0 to VDD, 50 MHz | clock for the pump, comparator and controller |
| RSTN | input | 0 to VDD | low resets the controller and holds the pump off |
| VREF | input | 0.9 V | reference, decoupled on chip by 2 pF |
| TRIM[4:0] | input | static | divider tap, code 16 is nominal |
| BURST2 | input | static | minimum burst of one cycle when low, two when high |
| VOUT | output | 2.5 V | regulated bias, up to 200 uA |

## Using it

You need a machine of the project's kind, with ngspice, xschem, Magic, Yosys, Icarus Verilog, Verilator, OpenROAD with OpenSTA and KLayout, the OpenROAD flow scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff` on the path. `signoff` is the project's sign-off and is required: only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`.

Run the sign-off, which installs what is missing, builds every netlist and layout from source and simulates every bench at every corner:

    make signoff

Run the tests (trim procedure, first-valley search, deck runner, node lists of the highest-node watch, ngspice output reading, the controller netlist writer, the equivalent-model fit, the real-number model and its studies, and the flow bench's report reading):

    make test

`.ci/run` runs both. To run one bench at one corner while you design, use `signoff sim signoff/taiga_pump.toml BENCH --corner tt`.

The datasheet is doc/datasheet.md. The model's studies stay outside CI: `make model-parameters` fits the pump at each corner with model_check, `make model-drift` runs the comparator and divider mismatch samples at each corner for the offset and ratio drift, and `make trim-yield` (SIGMA_SCALE scales every mismatch sigma) and `make ripple` (REG200_RUNS names a signoff run whose reg200 figures it compares) run the trim-yield study (10,000 parts trimmed at tt and judged at each corner) and the 1 ms ripple records on the real-number model with those parameters (design note "Real-number model"). `make flow` runs the controller through the OpenROAD flow into build/flow, as the ctrl_flow bench does. `make bench-cost` runs each bench alone at one corner under `/usr/bin/time` and lists its CPU time. `python3 doc/plots/datasheet.py [PLOT ...]` redraws the datasheet's curves from those runs (it needs matplotlib).

Three more runs stay outside CI, and their results are recorded in the design notes. `make crossings` runs the shortest bench of each block where the specification's ranges cross (design note "Crossed corners"). `make long-windows` compares the first regulated interval with ten or more at no load and at 20 uA, and `make trim-windows` compares the 200 uA valley of a short trim_mc run with that of ten bursts at each corner (design note "Closed-loop benches").

The leaf schematics are drawn and edited in xschem (`xschem --rcfile xschem/xschemrc xschem/cp_core.sch`). The drawn cells come from their Magic scripts (`make layout` writes build/layout/CELL.gds), and `signoff extract signoff/taiga_core.toml CELL` runs the LVS match of one cell in seconds while you draw. `$PYTHON_EXE doc/plots/layout.py cp_core cp_drv clkgen` redraws the layout pictures.

## Simulation cost

The closed loop costs about 175 to 290 s of CPU a simulated microsecond (the whole macro as transistors, or with the controller as RTL, 2 ns step limit, gear integration, reltol 1e-3). CI machines may have two cores and one CI run has 120 minutes, so the budget is the summed CPU time of every bench run, at most about 12,000 s. The CI run of the simulation-cost work, `.ci/run` on a clean clone of 4e910fb with an empty HOME on eight cores ("the CI run of 4e910fb"), ended in SIGNOFF PASS for taiga_core and SIGNOFF OPEN for taiga_pump. Its bench runs lasted about 44,200 s in sum (each run is one thread, so about its CPU time), and it used 43,839 s of CPU in all with the build, the tests, DRC and LVS (`.ci/run` prints it from bash's `times`), and 6419 s of wall time on eight cores. The budget is missed after the three attempts recorded below and stands in signoff/pending (ci_time); the review's run of bd3bb63 used about 60,700 s on a machine of the same kind, and f358cae about 40,500 s.

CPU time on this machine is a loose measure: the same openloop run at tt took 463 s of CPU under `/usr/bin/time` at one hour and 126 s at another, with about the same number of simulations beside it. The figures below name their run; compare iteration counts or figures of the same run where it matters.

### Bench time of the CI run

Sum of the run durations of each bench at each corner in the CI run of 4e910fb, from each run's first file to its newest log. Every run is one ngspice thread, eight at a time on eight cores, so a run's duration stands for its CPU time. "Stopped" counts the simulations that ngspice stopped on a time step too small and that ran again. The column bd3bb63 is the same sum in the review's run, on a machine of the same kind with three more simulations beside it; "Controller" says which controller a closed-loop bench runs.

| Bench | Controller | tt | ss_cold | ff_hot | Sum | bd3bb63 | Stopped |
|---|---|---|---|---|---|---|---|
| trim_mc | cells | 7483 s (10 runs) | 6967 s (10 runs) | 6975 s (10 runs) | 21425 s | 35097 s | 18 |
| reg200 | cells | 1812 s (2 runs) | 2454 s (2 runs) | 1598 s (2 runs) | 5864 s | 7987 s | 0 |
| startup | cells | 1247 s | 2691 s | 902 s | 4840 s | 2863 s | 2 |
| vmax | RTL | 1053 s | 1149 s | 790 s | 2992 s | 2762 s | 0 |
| reset | RTL | 768 s | 994 s | 634 s | 2397 s | 3483 s | 0 |
| pretrim | RTL | 721 s (10 runs) | 470 s (10 runs) | 478 s (10 runs) | 1670 s | 3288 s | 3 |
| noload | cells | 1561 s |  |  | 1561 s | 1579 s | 0 |
| trim_tt | RTL | 1049 s |  |  | 1049 s | 2803 s | 0 |
| model_check |  | 217 s | 194 s | 210 s | 620 s | 787 s | 0 |
| divider_lag |  | 451 s (11 runs) | 40 s | 42 s | 533 s | 648 s | 0 |
| trim_range | RTL | 122 s | 171 s | 121 s | 415 s | 741 s | 1 |
| openloop |  | 120 s | 140 s | 126 s | 386 s | 541 s | 0 |
| ctrl_tb |  | 205 s |  |  | 205 s | 271 s | 0 |
| comparator |  | 132 s (11 runs) | 11 s | 11 s | 154 s | 267 s | 0 |
| clkgen_timing |  | 22 s | 22 s | 22 s | 66 s | 102 s | 0 |
| ctrl_flow |  | 50 s |  |  | 50 s | 66 s | 0 |
| ctrl_reset |  | 1 s |  |  | 1 s | 1 s | 0 |
| all of taiga_pump | | | | | 44228 s | 63286 s | 24 |

### The three attempts

1. **The stops** (design note "Closed-loop benches", "Time-step stops"). A closed-loop run stops when a Newton step across a switching standard-cell flip-flop diverges: the kit's PSP transistors run as OSDI devices, which ngspice evaluates with no voltage limiting, and ngspice retries every smaller step from the diverged (NaN) solution, down to 2.5e-21 s. vdd_wire is named only because it is the first free node of the matrix. The closed-loop fixture now integrates charges to 1 fC (chgtol 1e-15, benches/closed_loop.inc), which gives the cells' few-femtocoulomb nodes the same relative accuracy as the rest. Nine decks that stopped in the review run ran through their stop instants, and reg200 at ss_cold with BURST2 high, which gave no figure there, ran through on its first attempt. The smaller steps cost 33 to 47% more Newton iterations a run, about what the stops cost on the long runs (reg200 at tt: 1428 s of CPU with three stops in five simulations before, 1438 s with none after), so the trim points keep the default 10 fC on their first attempt and take 1 fC on a retry. The attempts at step limits of 1.7, 1.4 and 1.1 ns are gone: a stop sat at the same instant under every step limit. In the CI run of 4e910fb, 24 of the 376 closed-loop simulations stopped and ran again (1 in 16, against the 1 in 20 aimed at): 18 first attempts of trim_mc points and three of pretrim, which keep the default charge tolerance on their first attempt, one trim_range point, and startup at ss_cold twice, whose third attempt at reltol 5e-4 gave its figure and took 2691 s; every other figure came from its first or second attempt, and none needed a fourth (signoff/pending, simulator_time_step).
2. **The controller's RTL in the closed loop** (design note "Burst controller", "RTL in the closed loop"). vmax, reset, trim_range, pretrim and trim_tt run the unchanged rtl/taiga_ctrl.sv in ngspice's d_cosim, compiled by Verilator (`make cosim`), with the kit's cells at its pins so that the analog blocks see the same drivers and gates; that leaves 24 transistors in place of 364. The same 0.45 us reg200 deck took 131 s with the cells (291 s a simulated microsecond) and 79 s with the RTL (175 s). reg200, noload, startup and trim_mc keep the cells: reg200 and noload because the RTL draws no supply current (the RTL reads the efficiency 0.42 points high at tt with BURST2 low, 0.61 with it high, 0.48 at ff_hot, the controller's own 6.4 and 9.4 uA), startup because its lowest flying node comes in the supply ramp, where the RTL differs by 6.2 mV, and trim_mc because a one-burst window moved one sample's error by 0.084 points. On the benches that switched, one corner each: reset 869 to 532 s, trim_range 204 to 137 s, pretrim 155 to 99 s for two samples, vmax 699 to 806 s (the RTL run stopped later in the run and ran again), each figure within 0.62 mV or 0.04 points of the cells' (single `signoff sim` runs at tt, design note).
3. **trim_mc's own structure** (design note "Closed-loop benches", "Cost of trim_mc"). About two thirds of a sample is its four 0.4 us points at 200 uA and the rest the two no-load searches; stopped runs added a third to one sample. The no-load searches now start from the sample's own figures, run 0.5 us in place of 1.5 us and end a run at once when its burst comes within 50 ns: 338.8 s against 422.5 s for the four searches of two tt samples, with every err_low unchanged and err_high within 0.022 points of the review run in six samples. Taking the 200 uA extremes from the no-load valley and a droop measured once does not hold: the gap between the two valleys ran from 5.8 to 14.8 mV over two tt samples, against the 1.25 mV that the figure must keep. The 200 uA points stay, about 450 to 850 s a sample.

Tolerances and step limit were checked against runs at reltol 1e-4. reg200 at tt with BURST2 low: reltol 1e-3 with chgtol 1e-15 took 647.6 s against 991.1 s and lies within 0.04 mV (valley), 0.2 mV (ripple) and 0.09 points (efficiency), with the same 11 bursts; reltol 2e-3 stopped at 261 ns, so no looser setting was kept, and a larger step limit can't help because the truncation error sets the steps (median 62 ps). openloop at tt: step limits of 100, 200 and 400 ps all took about 103 s, and the configured run lies within 0.5 mV of overdrive, 1.1 mV of the highest node, 3.5 mV of the forward bias and 0.006 points of reverse charge of its reltol 1e-4 reference (209 s); the step limit stays.

### Figures before and after

Each figure of the CI run of 4e910fb against the review's CI run of bd3bb63, with the tolerance that the change must keep: 1 mV on a valley, 2 mV on a ripple, 0.3 points of efficiency, 0.05 points of an error figure, 2% on a time. The figures of bd3bb63 are typed in from that run's record.

| Bench and run | Figure | bd3bb63 | 4e910fb | Tolerance | Within |
|---|---|---|---|---|---|
| reg200 tt | valley, ripple, efficiency, bursts | 2.48831 V, 34.340 mV, 52.5455%, 11 | 2.48837 V, 34.638 mV, 52.5369%, 11 | 1 mV, 2 mV, 0.3 points, equal | yes |
| reg200 tt, BURST2 high | the same | 2.48842 V, 36.152 mV, 52.3872%, 17 | 2.48837 V, 35.809 mV, 52.5783%, 17 | the same | yes |
| reg200 ss_cold | the same | 2.48272 V, 27.165 mV, 52.2501%, 12 | 2.48276 V, 27.180 mV, 52.3149%, 12 | the same | yes |
| reg200 ss_cold, BURST2 high | the same | no figure (stopped) | 2.48275 V, 27.181 mV, 52.5517%, 19 | the same | no figure before |
| reg200 ff_hot | the same | 2.48765 V, 50.613 mV, 48.6863%, 11 | 2.48753 V, 50.784 mV, 49.4070%, 11 | the same | no: efficiency +0.72 points; a reltol 1e-4 run of the same deck reads 48.8774%, 0.53 points under this run |
| reg200 ff_hot, BURST2 high | the same | 2.48827 V, 55.575 mV, 49.2349%, 12 | 2.48752 V, 55.886 mV, 49.2833%, 12 | the same | yes |
| noload tt | supply power | 59.182 uW | 59.302 uW | 1% | yes |
| startup tt, ss_cold, ff_hot | time to 2% | 1.7562, 2.7791, 1.3845 us | 1.7552, 2.7693, 1.3765 us | 2% | yes |
| startup tt, ss_cold, ff_hot | lowest flying node | -6.2, -28.1, -25.9 mV | -10.2, -28.0, -5.6 mV | 5 mV | no at ff_hot (+20.3 mV); a reltol 1e-4 run of the same deck reads -6.1 mV, so the earlier figure was the one off |
| vmax tt, ss_cold, ff_hot | highest node | 3.23157, 3.10000, 3.27656 V | 3.23454, 3.09744, 3.27776 V | 5 mV | yes |
| reset tt, ss_cold, ff_hot | charge returned | 0.0072, 0.0021, 0.0123 pC | 0, 0, 0.0001 pC | 0.1 pC | yes (the RTL returns no charge of its own) |
| reset tt, ss_cold, ff_hot | back in regulation | 1.2071, 1.7585, 1.0080 us | 1.2065, 1.7582, 1.0074 us | 2% | yes |
| trim_tt | VOUT after trim, bursts | 2.50166 V, 13 | 2.50228 V, 13 | 1 mV, equal | yes |
| trim_range tt, ss_cold, ff_hot | up | 10.8626, 10.8666, 10.8587% | 10.8626, 10.8662, 10.9022% | 0.05 points | yes |
| trim_range tt, ss_cold, ff_hot | down | 9.5005, 9.4648, 9.4963% | 9.5005, 9.5072, 9.4224% | 0.05 points | no at ff_hot (-0.074 points) |
| pretrim, 30 samples | error before trim | -0.4520 to +0.4964% | within 0.043 points of each sample's | 0.05 points | yes |
| trim_mc, 30 samples | err_high_pct | 0.1584 to 0.9736% | within 0.028 points of each sample's | 0.05 points | yes |
| trim_mc, 30 samples | err_low_pct | -0.4112 to +0.5148% | within 0.0064 points of each sample's | 0.05 points | yes |
| openloop, clkgen_timing, divider_lag, comparator, model_check (every run and sample), ctrl_tb, ctrl_reset, ctrl_flow | every figure | as listed in that run | equal | equal | yes |

The two references were run after the CI by hand on that run's decks of reg200 and startup at ff_hot, with reltol 1e-4 in the header and everything else unchanged (1398 s and 1518 s of CPU): reg200 gave 11 bursts, 2.48757 V, 50.598 mV and 48.8774%, and startup 1.377 us and -6.1 mV. The fixture's 1 fC charge tolerance thus brought the start-up node within 0.5 mV of its reference, but left the efficiency at ff_hot 0.53 points above its reference, outside the 0.3 points stated (signoff/pending, efficiency_tolerance); at tt it lies within 0.09 points. trim_range's -0.074 points at ff_hot most likely come from a first burst one cycle earlier with the RTL controller, as in pretrim's first sample at tt (design note "Burst controller"); that point was not run again with the cells.

### One burst against ten at 200 uA

trim_mc takes its 200 uA points from 0.4 us windows, one whole burst in most points. `make trim-windows` ran one such window and one of ten or more bursts at each corner on nominal devices (single runs, drawn cells extracted, the cell controller; design note "Closed-loop benches"): 2.48789 against 2.48793 V at tt and 1.2 V (-0.04 mV), 2.48286 against 2.48286 V at ss_cold and 1.08 V, and 2.48841 against 2.48653 V at ff_hot and 1.08 V (+1.88 mV, 0.075 points of error). Ten-burst windows at the 120 points of trim_mc would add about 60,000 s, so the row stands in signoff/pending (trim_mc_bursts).

### The linear solver

Both configurations run ngspice with the KLU solver in place of Sparse (`klu` among the `[spice]` options). Each of the first four pairs below is one bench at one corner through `signoff sim`, run once with Sparse and once with KLU on commit bd07a4f, drawn cells extracted, the two side by side with four to eight simulations on the eight cores; their times are the user CPU time of each `signoff sim` under `/usr/bin/time`. The last pair sets trim_mc at ss_cold through `signoff sim` with Sparse on bd07a4f (its ten samples alone on the eight cores) against the same samples in the CI run of 8bea557, which has KLU; its times are the sums of the samples' run durations, eight simulations at a time in both.

| Bench and corner | Sparse | KLU | Figures |
|---|---|---|---|
| trim_mc tt, two samples | 2148 s | 1792 s | every printed figure equal: err_high 0.8116 and 0.3316%, err_low 0.3356 and -0.3520%, code 17 in both samples |
| reg200 ff_hot, BURST2 low and high | 1675 s | 1367 s | valley 2.48752 V in all four; ripple 50.777 and 55.889 mV against 50.757 and 55.908 mV; efficiency 49.4074 and 49.2840% against 49.4051 and 49.2842%; 11 and 12 bursts in both |
| openloop ss_cold | 169 s | 157 s | every row equal but the highest node, 3.11051 against 3.11016 V |
| comparator and divider_lag tt, ten mismatch samples each | 810 s | 714 s | every row equal |
| trim_mc ss_cold, ten samples | 9630 s | 8083 s | err_high within 0.0084 points in every sample; err_low within 0.0036 points in nine samples and 0.143 points lower in sample 9 (see below); 3 sigma 1.2981 and 0.8586% against 1.2974 and 0.9076% |

One first-valley deck of trim_range at tt (code 16, 0.3 us, the RTL controller), run by hand in a scratch folder, took 53.5 s with Sparse and 34.9 s with KLU and printed the same valley and burst time. The two 200 uA points of trim_mc's first sample that ngspice stopped on a time step too small (code 24 at 1.2 V and 27 C, and 1.08 V at 85 C) stopped on their first attempt under both solvers and ran through on their second. The profile below, made before the three attempts, had found no gain from KLU on one reg200 deck; these later runs did, and the solver was changed on them.

The Sparse run of trim_mc at ss_cold gave the same figures as the CI run of bd07a4f. In sample 9 the 200 uA point at 1.08 V and -40 C started its first burst after the settling time at 201 ns with KLU and at 161 ns with Sparse, so that its 0.4 us run held one whole burst in place of two, and its valley lay 3.6 mV lower (2.49225 against 2.49582 V): err_low -0.310 against -0.167%, 0.143 points apart against the 0.05 points stated for a change of simulation settings. Neither run stopped in that sample. The two runs part at the burst of 161 ns; most likely the comparator's decision in that cycle lay within the rounding of the two solvers, and a window of one or two bursts carries such a shift whole into the valley, the short window of trim_mc_bursts. The difference stands in signoff/pending (solver_trim_mc).

The CI run with KLU, `.ci/run` on a clean clone of 8bea557 with an empty HOME on eight cores ("the CI run of 8bea557"), ended in SIGNOFF PASS for taiga_core and SIGNOFF OPEN for taiga_pump (46 of 47 items; trim_mc_bursts, which stands in signoff/pending) after 6661 s, with 46,120 s of CPU in all and 45,344 s of bench runs (trim_mc 22,997 s, reg200 5,672 s, startup 3,844 s, vmax 2,833 s, reset 2,535 s); 22 of its 375 closed-loop simulations stopped and ran again. The CI run of bd07a4f, with Sparse, on the same machine at another hour, took 7119 s and 49,920 s of CPU. The bench runs of the CI run of 8bea557 sum to more than those of the CI run of 4e910fb with Sparse (44,228 s), on the same benches: bench times on this machine drift by more than the solver saves, so the side-by-side pairs above are the measure of the solver.

### Where the time goes

One closed-loop run was profiled (reg200's deck at tt, 0.3 us, drawn cells extracted, ngspice's `rusage all`, runs made by hand in a scratch folder, before the changes of "The three attempts"): 85% of the analysis time is the evaluation of the devices (46.6 of 54.6 s), 7% the factorisation and 2% the solution. The macro has 867 transistors (364 in the controller's standard cells, 156 in cp_drv, 134 in the divider's tap tree, 114 in cp_core, 62 in clkgen, 37 in the comparator), 434 resistors and about 1,500 capacitors, and ngspice took about 8,000 accepted time points a simulated microsecond (160 a clock cycle, 0.3 ns apart even between edges) with 28% more rejected. With the RTL controller a deck has 527 transistors and runs at about 175 s of CPU a simulated microsecond against 291 s with the cells (the same 0.45 us reg200 deck). The fixture's 1 fC charge tolerance adds time points where small nodes switch: reg200 at tt to 490 ns took 8,408 time points and 27,122 Newton iterations with it, against 5,378 and 18,489 with the default. Three earlier changes that keep every figure were measured on the profiled deck: the KLU solver in place of Sparse gave the same time there (and stopped two of four stopped trim decks at the same instants) and was kept later on the runs of "The linear solver", while the divider's 425 string units lumped into three resistors gave the same time, and the supply without its 1 nF pin capacitance took 10% fewer time points; those two were not kept. What remains is set by the transistors and the simulated time that the rows need: trim_mc's 120 points at 200 uA, 48 us of the closed loop, hold the largest share. The start-up bench stops once VOUT has held within 2% of its target.

## Where things are

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics, drawn and edited in xschem, and the xschemrc |
| layout/ | one Magic script for each drawn cell (cp_core, cp_drv, clkgen) |
| spice/ | the top, taiga_pump, as hand-written SPICE |
| rtl/ | the controller in SystemVerilog, its synthesis script and its reset testbench |
| model/ | the real-number model of the pump, divider, comparator and load around the controller, and its Verilator testbench |
| flow/ | the controller's OpenROAD flow settings, constraints, supply grid and timing script |
| benches/ | one ngspice deck or script for each bench |
| taiga/ | the trim procedure, the closed-loop runs of the trim benches, the deck runner that runs a stopped simulation again, the branch-capacitance bench, the controller netlist writer, the equivalent model and model_check, the real-number model's runner, ctrl_tb and studies, and the flow bench |
| signoff/ | the sign-off configurations (taiga_pump for the macro, taiga_core for the drawn core), the locked limits and the list of open items |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design notes of each block, of the drawn core, the models and the flow, and the pictures in doc/plots/ with the scripts that make them |

Built files go to build/ and stay out of git.
