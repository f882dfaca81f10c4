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

Every figure below comes from the schematic netlists, because no block is drawn yet. The run named CI is the `signoff run signoff/taiga_pump.toml` inside `.ci/run` on a clean clone of commit 6a4b818, with eight cores and one more simulation (`make long-windows`) running beside it. It ended in SIGNOFF FAIL after 6299 s. Every row that gave a value was met, but seven runs gave none: one trim_mc sample at tt stopped on a time step too small in all six of its attempts, two startup runs and the noload run passed signoff's 30-minute time-out after several attempts, the reset bench at ss_cold failed on a measure that looked for a burst after the end of the run, and the reset bench at ff_hot stopped in all six attempts. trim_tt found 9 whole bursts in one of its 1.5 us points, against the row's 10. The commits after it mend those benches: reset no longer measures past its end, trim_tt runs 2.0 us a point, reg200 1.7 us (2.2 us with BURST2 high, tt had exactly 10 bursts), the closed-loop benches may take 75 minutes, a closed-loop point has two more attempts at a 1.1 ns step limit, the initial V1 of the closed-loop runs is back at its earlier value, and the precharge detectors' diode nodes are held on their rail while PRE is low, because left floating they made ngspice stop more often. Those commits were not run through the whole CI; the benches they touch were rerun singly with `signoff sim` (see the design notes). The row "CI run of 0cc6869" names the last CI run that passed, before the circuit changes of this revision. Rows still open are listed in signoff/pending, and `make signoff` writes the full table of a run to build/signoff/taiga_pump/spec/table.md.

| Specification row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Regulated VOUT at 200 uA, nominal code | 2.35 to 2.65 V | 2.483 to 2.487 V | tt, ss_cold, ff_hot | CI |
| VOUT at 200 uA after trim | 2.475 to 2.525 V | 2.5026 V | tt | CI |
| Error after trim, 3 sigma over load, supply and temperature | within 2% | -1.12% (tt) to +1.53% (ss_cold) | 10 samples at each corner | CI run of 0cc6869; not measured in CI (one tt sample gave no value) |
| Error before trim, 3 sigma, 1.2 V, 27 C | within 6% | 1.38 to 1.46% | 10 samples at each corner | CI |
| Trim range at 20 uA | at least +8% and -8% | +10.86% and -9.50% | every corner | CI |
| Ripple at 200 uA, BURST2 low | at most 100 mV | 26.6 to 51.2 mV | ff_hot worst | CI, 10 or more bursts |
| Ripple at 200 uA, BURST2 high | at most 100 mV | 26.9 to 53.8 mV | ff_hot worst | CI |
| Regulated efficiency at 200 uA | at least 45% | 49.0% (ff_hot) to 51.9% (tt) | every corner | CI, 10 or more bursts |
| Start-up from 0 V at 200 uA | at most 6 us | 1.35 to 1.76 us | ss_cold worst | CI run of 0cc6869; not measured at tt in CI (time-out) |
| No-load supply power | at most 150 uW | 57.3 uW; 57.7 uW over ten bursts | tt | `signoff sim ... noload --corner tt` on 49d1d43 (third attempt); `make long-windows` |
| Output resistance, open loop | at most 3 kOhm | 2.03 kOhm | ss_cold | CI |
| Highest pump node, every node, code 31 | at most 3.3 V | 3.279 V (ff_hot), 3.239 V (tt), 3.109 V (ss_cold) | every corner | CI |
| Efficiency, stretch | at least 55% at tt | 51.9%, missed | tt | CI, 10 bursts |
| Error after trim, stretch | within 1% | -1.12% to +1.53%, missed | tt, ss_cold | CI run of 0cc6869 |

The efficiency over ten or more bursts is 2 to 3 points lower at tt than the 55.3% that the earlier two- to three-burst window gave, so the 55% stretch row, met before, is missed. The project's own rows in the same CI run: 0.52 V of end-of-transfer overdrive on the weakest switch (ss_cold), 0.27% reverse charge at worst (ff_hot), 0.28 V of forward well bias (ss_cold), tap lag 3.6 ns at ss_cold, comparator resolve time 1.05 ns at ss_cold, comparator offset 9.4 mV at 3 sigma (tt, 10 samples), preamplifier gain 7.2 to 9.2, and 10 to 11 whole bursts in every reg200 window. A reset of 1 us while regulating returns 0.15 pC into the supply at tt and is back in regulation 1.19 us after the release (CI). At ss_cold the mended bench returns 0.09 pC and regains in 1.74 us (`signoff sim signoff/taiga_pump.toml reset --corner ss_cold`); the failed CI run's log had read 6.8 pC there, with the earlier initial V1.

ngspice stops some closed-loop and comparator runs with a time step too small, always reported at the supply wire node, a few nanoseconds after a clock edge; the cause was not found (design note "Closed-loop benches"). Every such bench runs a stopped run again with trapezoidal integration, a tighter tolerance or both, and says so in its log. In the CI run of 6a4b818, 27 of the 113 bench runs ran at least one simulation again, and three ran out of attempts or time.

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

You need a machine of the project's kind, with ngspice, xschem, Magic, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff` on the path. `signoff` is the project's sign-off and is required: only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`.

Run the sign-off, which installs what is missing, builds every netlist and layout from source and simulates every bench at every corner:

    make signoff

Run the tests (trim procedure, first-valley search, deck runner, node lists of the highest-node watch, ngspice output reading and the controller netlist writer):

    make test

`.ci/run` runs both. To run one bench at one corner while you design, use `signoff sim signoff/taiga_pump.toml BENCH --corner tt`.

Two runs stay outside CI, and their results are recorded in the design notes. `make crossings` runs the shortest bench of each block where the specification's ranges cross (design note "Crossed corners"). `make long-windows` compares the first regulated interval with ten or more at no load and at 20 uA (design note "Closed-loop benches").

The leaf schematics are drawn and edited in xschem (`xschem --rcfile xschem/xschemrc xschem/cp_core.sch`). The drawn cells come from their Magic scripts (`make layout` writes build/layout/CELL.gds), and `signoff extract signoff/taiga_core.toml CELL` runs the LVS match of one cell in seconds while you draw. `$PYTHON_EXE doc/plots/layout.py cp_core cp_drv clkgen` redraws the layout pictures.

## Simulation cost

Closed-loop runs cost about 150 to 210 s of CPU for each simulated microsecond with eight runs side by side (the whole macro as transistors, 2 ns step limit, gear integration, reltol 1e-3), and about twice that with nine runs on eight cores. Steady-state runs start at their operating point. The trim benches take the valley at 20 uA and at no load from the first burst after a short decay and stop 60 ns after it, so a point costs 0.1 to 1.5 us of simulation.

Time for each bench in the CI run of 6a4b818, from the times of each run's files, each run on one core, eight at a time with a ninth simulation beside them. Runs that were stopped by the time-out count 30 minutes.

| Bench | Runs | Time per run | Sum of run times |
|---|---|---|---|
| trim_mc | 30 (10 samples at each corner) | 318 to 1151 s | 19749 s |
| reg200 | 6 (three corners, BURST2 low and high) | 369 to 1194 s | 4527 s |
| startup | 3 | 1093 s to the time-out | about 4700 s |
| reset | 3 | 923 to 1400 s | 3408 s |
| vmax | 3 | 844 to 1136 s | 2883 s |
| pretrim | 30 (10 samples at each corner) | 30 to 208 s | 2156 s |
| noload | 1 | the time-out | 1800 s |
| trim_tt | 1 | 1210 s | 1210 s |
| trim_range | 3 | 168 to 230 s | 576 s |
| comparator | 13 | 16 to 23 s | 251 s |

The whole `.ci/run` took 6299 s (105 minutes) on a clean clone with 8 cores, against the 45 minutes aimed at and the 120 minutes allowed; that stands in signoff/pending. The CI run of 0cc6869, before ten-burst windows, the reset bench and the every-node watch, took 2515 s.

## Where things are

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics, drawn and edited in xschem, and the xschemrc |
| layout/ | one Magic script for each drawn cell (cp_core, cp_drv, clkgen) |
| spice/ | the top, taiga_pump, as hand-written SPICE |
| rtl/ | the controller in SystemVerilog, its synthesis script and its reset testbench |
| benches/ | one ngspice deck or script for each bench |
| taiga/ | the trim procedure, the closed-loop runs of the trim benches, the deck runner that runs a stopped simulation again, the branch-capacitance bench and the controller netlist writer |
| signoff/ | the sign-off configurations (taiga_pump for the macro, taiga_core for the drawn core), the locked limits and the list of open items |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the design review table, the design notes of each block and of the drawn core, and layout pictures in doc/plots/ with the script that makes them |

Built files go to build/ and stay out of git.
