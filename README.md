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

The pump core, its clock buffers and the clock generator are drawn in Magic, and every figure marked "extracted" comes from their extracted layouts, with the decoupling capacitor, divider, preamplifier, latch and controller as schematics. The run named CI is `.ci/run` on a clean clone of commit f358cae, with eight cores and seven more simulations beside it for its first 22 minutes. It took 5627 s and ended in SIGNOFF PASS for the drawn core (signoff/taiga_core.toml) and SIGNOFF FAIL for the macro (signoff/taiga_pump.toml), on three rows that the drawn cells broke and one trim_mc sample that ngspice stopped in all eight attempts; the rows are marked "missed" below, and the commits after it address them (see "After the CI run"). Rows still open are listed in signoff/pending, and `make signoff` writes the full table of a run to build/signoff/taiga_pump/spec/table.md.

| Specification row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Regulated VOUT at 200 uA, nominal code | 2.35 to 2.65 V | 2.483 to 2.488 V | tt, ss_cold, ff_hot | CI, extracted |
| VOUT at 200 uA after trim | 2.475 to 2.525 V | 2.503 V | tt | CI, extracted |
| Error after trim, 3 sigma over load, supply and temperature | within 2% | -1.12% (tt) to +1.53% (ss_cold) | 10 samples at each corner | CI run of 0cc6869, schematic; not measured in CI of f358cae (one ss_cold sample gave no value) |
| Error before trim, 3 sigma, 1.2 V, 27 C | within 6% | -1.47 to +1.17% | 10 samples at each corner | CI, extracted |
| Trim range at 20 uA | at least +8% and -8% | +10.86% and -9.46% | every corner | CI, extracted |
| Ripple at 200 uA, BURST2 low | at most 100 mV | 27.4 to 50.9 mV | ff_hot worst | CI, extracted, 10 or more bursts |
| Ripple at 200 uA, BURST2 high | at most 100 mV | 27.6 to 56.1 mV | ff_hot worst | CI, extracted |
| Regulated efficiency at 200 uA | at least 45% | 48.8% (ff_hot) to 53.1% (tt) | every corner | CI, extracted, 10 or more bursts |
| Start-up from 0 V at 200 uA | at most 6 us | 2.78 us (ss_cold); 1.37 us (ff_hot) and 1.72 us (tt) from the earlier bench, which timed 98% of a settled value rather than of the target | ss_cold, ff_hot, tt | `signoff sim ... startup --corner ss_cold` on the new bench, extracted; CI of f358cae for ff_hot and tt |
| No-load supply power | at most 150 uW | 59.1 uW | tt | CI, extracted |
| Output resistance, open loop | at most 3 kOhm | 2.10 kOhm | ss_cold | CI, extracted (taiga_core) |
| Highest pump node, every node, code 31 | at most 3.3 V | 3.277 V | ff_hot | CI, extracted |
| Efficiency, stretch | at least 55% at tt | 53.1%, missed | tt | CI, extracted |
| Error after trim, stretch | within 1% | -1.12% to +1.53%, missed | tt, ss_cold | CI run of 0cc6869, schematic |

The project's own rows in the same run: 0.56 V of end-of-transfer overdrive on the weakest switch (ss_cold), 0.19% reverse charge at worst (ff_hot), a highest node of 3.21 V with VOUT held at 2.7 V, tap lag 3.6 ns at ss_cold, comparator decision time 1.05 ns at ss_cold, comparator offset 9.5 mV at 3 sigma (tt, 10 samples), preamplifier gain 7.2 to 9.2, 10 to 18 whole bursts in every reg200 window and 13 in every trim_tt window, and a 1 us reset while regulating returns at most 0.012 pC into the supply and is back in regulation within 1.76 us. The drawn core's own configuration passed DRC, LVS, the output resistance and the branch match (0.009% between the A and B branches at worst), and caught its planted layout fault. Missed in that run:

| Row | Limit | Result | Where |
|---|---|---|---|
| well_forward_bias | at most 0.3 V | 0.341 V (X1 and Y1 against their wells) | ff_hot |
| dead_time_least | at least 0.3 ns | 0.205 ns | ss_cold |
| dead_time_greatest | at most 0.5 ns | 0.672 ns | ss_cold |
| trimmed_error_high and _low | within 2% | no value: one no-load point of ss_cold sample 7 stopped in all eight attempts (gear at 200 ns, trapezoidal at 140 ns, whatever the step limit) | ss_cold |

Against the schematic with its estimated loads (51.9% at tt and 49.0% at ff_hot in the CI run of 6a4b818), the drawn core gains 1.2 points of efficiency at tt and loses 0.2 points at ff_hot: the layout carries less plate capacitance than the estimates, but more on the top plates (design note "Drawn core"). The 50% aimed at for ff_hot is missed.

### After the CI run

The commits after f358cae mend what that run missed, and were not run through a whole CI. Single benches, run with `signoff sim signoff/taiga_pump.toml BENCH --corner tt,ss_cold,ff_hot` on commit 8173958 with every drawn cell extracted, give:

| Row | Limit | Result | Change |
|---|---|---|---|
| well_forward_bias | at most 0.3 V | 0.207 to 0.267 V (ff_hot worst) | the selectors that tie the stage-1 output wells to X1 and Y1 are 36u (design note "Pump core and drivers") |
| dead_time_least | at least 0.3 ns | 0.310 ns (ff_hot) | clkgen gains a 2 um MIM on the clock path's sense output, and R1 and R2 are 12.2 and 23.2 um (clkgen design note) |
| dead_time_greatest | at most 0.5 ns | 0.482 ns (ss_cold) | as above |
| output_resistance | at most 3 kOhm | 2.14 kOhm | ss_cold, also in signoff/taiga_core.toml, which passes whole |

Every other row of openloop and clkgen_timing holds at the three corners (overdrive 0.56 V at worst, reverse charge 0.19%, highest node 3.21 V with VOUT held at 2.7 V). A trim point that ngspice stops under every method and step limit now has two last attempts at reltol 2e-4 and 1e-4; by hand, the stopped deck of the CI run ran through with them. The burst-count row is split by BURST2, as the ripple row is, so reg200 runs six times instead of nine.

The closed-loop benches were started on the same commit with `signoff sim ... reg200 startup vmax reset noload trim_tt trim_range --corner tt,ss_cold,ff_hot`, and only part had finished when this revision was written. reg200: VOUT 2.483 to 2.488 V, efficiency 48.7% at ff_hot (49.2% with BURST2 high), 52.5% at tt and 52.3% at ss_cold, ripple 50.6 mV at ff_hot (55.6 mV with BURST2 high), 11 to 17 bursts; at ss_cold with BURST2 high ngspice stopped four attempts and the fifth (reltol 2e-4) gave 52.5% with 18 bursts. trim_tt: 2.5017 V after trim, 13 bursts. trim_range: +10.86% and -9.46% at worst. startup: 1.37 us at ff_hot and 1.74 us at tt, lowest flying node -0.051 V at ss_cold. vmax: 3.232 V at tt and 3.100 V at ss_cold. noload: 59.2 uW at tt. vmax at ff_hot, reset and trim_mc had not finished or were not run. More runs stopped on a time step too small than in the CI run (one to four retries in most closed-loop runs), so the CI after this revision is the first whole check of it.

ngspice stopped some closed-loop runs with a time step too small, at a clock edge, reported at the supply wire node. Each such stop is a Newton iteration that diverged while a standard-cell latch switched, because the OSDI transistor models have no voltage limiting, and ngspice retries smaller steps from the diverged (NaN) solution, not from the last accepted one. The node named is only the first free node of the matrix (design note "Closed-loop benches", time-step stops). The closed-loop fixture therefore sets chgtol to 1 fC, which integrates the standard cells' small nodes at the same relative accuracy as the rest (the short trim points take it only on their second attempt). Every bench still runs a stopped run again with another charge tolerance, trapezoidal integration or a tighter tolerance, and says so in its log. In the CI run of f358cae, 17 of the 116 bench runs ran at least one simulation again, and in that of bd3bb63, 45 of 388 simulations.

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

The datasheet is doc/datasheet.md. The model's studies stay outside CI: `make model-parameters` fits the pump at each corner with model_check, and `make trim-yield` and `make ripple` run the trim-yield study (10,000 parts a corner) and the 1 ms ripple records on the real-number model with those parameters (design note "Real-number model"). `make flow` runs the controller through the OpenROAD flow into build/flow, as the ctrl_flow bench does. `python3 doc/plots/datasheet.py` redraws the datasheet's curves from those runs (it needs matplotlib).

Three more runs stay outside CI, and their results are recorded in the design notes. `make crossings` runs the shortest bench of each block where the specification's ranges cross (design note "Crossed corners"). `make long-windows` compares the first regulated interval with ten or more at no load and at 20 uA, and `make trim-windows` compares the 200 uA valley of a short trim_mc run with that of ten bursts at each corner (design note "Closed-loop benches").

The leaf schematics are drawn and edited in xschem (`xschem --rcfile xschem/xschemrc xschem/cp_core.sch`). The drawn cells come from their Magic scripts (`make layout` writes build/layout/CELL.gds), and `signoff extract signoff/taiga_core.toml CELL` runs the LVS match of one cell in seconds while you draw. `$PYTHON_EXE doc/plots/layout.py cp_core cp_drv clkgen` redraws the layout pictures.

## Simulation cost

Closed-loop runs cost about 150 to 210 s of CPU for each simulated microsecond with eight runs side by side (the whole macro as transistors, 2 ns step limit, gear integration, reltol 1e-3), and about twice that with nine runs on eight cores. Steady-state runs start at their operating point. The trim benches take the valley at 20 uA and at no load from the first burst after a short decay and stop 60 ns after it, so a point costs 0.1 to 1.5 us of simulation.

Time for each bench and corner in the CI run of f358cae (drawn core extracted), from the times of each run's files, each run on one core, eight at a time, with seven more simulations beside them for the first 22 minutes. "Attempts run again" counts the simulations that ngspice stopped on a time step too small and that ran again.

| Bench | tt | ss_cold | ff_hot | Sum | Attempts run again |
|---|---|---|---|---|---|
| trim_mc | 8121 s (10 runs, 552 to 1169 s) | 6995 s (10 runs, 557 to 1061 s) | 5357 s (10 runs, 472 to 772 s) | 20473 s | 26 |
| reg200 | 2447 s (3 runs, 436 to 1221 s) | 2250 s (3 runs, 526 to 980 s) | 1501 s (3 runs, 346 to 694 s) | 6198 s | 2 |
| vmax | 795 s | 966 s | 724 s | 2485 s | 0 |
| reset | 773 s | 998 s | 668 s | 2439 s | 1 |
| startup | 753 s | 965 s | 476 s | 2194 s | 1 |
| pretrim | 714 s (10 runs, 33 to 102 s) | 746 s (10 runs, 33 to 109 s) | 715 s (10 runs, 29 to 109 s) | 2175 s | 0 |
| trim_tt | 1838 s | | | 1838 s | 0 |
| noload | 1113 s | | | 1113 s | 1 |
| trim_range | 168 s | 157 s | 154 s | 479 s | 0 |
| divider_lag | 360 s (11 runs) | 37 s | 32 s | 429 s | 0 |
| openloop | 136 s | 107 s | 165 s | 408 s | 0 |
| comparator | 167 s (11 runs) | 16 s | 17 s | 200 s | 0 |
| clkgen_timing | 29 s | 28 s | 29 s | 86 s | 0 |

The drawn core's configuration ran beside it and was done in under 6 minutes (openloop and branches at three corners, DRC, LVS and its fault). The whole `.ci/run` took 5627 s (94 minutes) against the 45 minutes aimed at; that stands in signoff/pending (ci_time). The simulation time is about 40,500 s, so 45 minutes on eight cores would need it halved with no row, sample or corner dropped. reg200 ran nine times in that run, because the burst-count row asked for BURST2 low as well as the corners' own BURST2, which is also low; it is now two rows, as the ripple is, and reg200 runs six times.

Cost of the extracted core, measured before the whole run on reg200 at tt (1.7 us with BURST2 low, 2.2 us high) with the previous revision of cp_core's layout: 363 and 594 s with the three cells extracted, against 350 and 501 s with their schematics (without the estimated plate loads), so extraction adds roughly 4 to 19%. The two sets ran at different times with six to eleven simulations on the machine, so the figures are rough.

### Where the time goes

One closed-loop run was profiled (reg200's deck at tt, 0.3 us, drawn cells extracted, ngspice's `rusage all`, runs made by hand in a scratch folder): 85% of the analysis time is the evaluation of the devices (46.6 of 54.6 s), 7% the factorisation and 2% the solution. The macro has 867 transistors (364 in the controller's standard cells, 156 in cp_drv, 134 in the divider's tap tree, 114 in cp_core, 62 in clkgen, 37 in the comparator), 434 resistors and about 1,500 capacitors, and ngspice takes about 8,000 accepted time points a simulated microsecond (160 a clock cycle, 0.3 ns apart even between edges) with 28% more rejected. Three changes that keep every figure were measured on the same deck: the KLU solver in place of Sparse gave the same time (on four trim decks that stopped on a time step too small in the CI run of f358cae, it ran two through, among them the one that stopped in all eight attempts, and stopped the other two at the same instants as Sparse), the divider's 425 string units lumped into three resistors gave the same time, and the supply without its 1 nF pin capacitance took 10% fewer time points. The CI time is set by the transistors and the simulated time that the rows need, so 45 minutes stays out of reach (signoff/pending, ci_time). The start-up bench now stops once VOUT has held within 2% of its target, which saves about a microsecond of simulation at tt and ff_hot.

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
