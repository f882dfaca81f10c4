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

Every figure below comes from the schematic netlists, because no block is drawn yet. The run named CI is the `signoff run signoff/taiga_pump.toml` inside `.ci/run` on a clean clone of commit 0cc6869, which ended in SIGNOFF OPEN after 2515 s on 8 cores, with every transistor row measured and met and only the parts not yet built open. The run of 48e2fbd before it, with the same circuits, gave the same figures, and the bench times below are from that run. Rows still open are listed in signoff/pending, and `make signoff` writes the full table of a run to build/signoff/taiga_pump/spec/table.md.

| Specification row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Regulated VOUT at 200 uA, nominal code | 2.35 to 2.65 V | 2.484 to 2.491 V | tt, ss_cold, ff_hot | CI |
| VOUT at 200 uA after trim | 2.475 to 2.525 V | 2.5051 V (code 17) | tt | CI |
| Error after trim, 3 sigma over load, supply and temperature | within 2% | -1.12% (tt) to +1.53% (ss_cold) | 10 samples at each corner | CI |
| Error before trim, 3 sigma, 1.2 V, 27 C | within 6% | -0.87% at worst (ss_cold) | 10 samples at each corner | CI |
| Trim range at 20 uA | at least +8% and -8% | +10.86% and -9.50% | every corner | CI |
| Ripple at 200 uA, BURST2 low and high | at most 100 mV | 27.5 to 50.7 mV | ff_hot worst | CI |
| Regulated efficiency at 200 uA | at least 45% | 48.5% (ff_hot) to 55.3% (tt) | every corner | CI |
| Start-up from 0 V at 200 uA | at most 6 us | 1.35 to 1.76 us | ss_cold worst | CI |
| No-load supply power | at most 150 uW | 57.0 uW | tt | CI |
| Output resistance, open loop | at most 3 kOhm | 2.03 kOhm | ss_cold | CI |
| Highest pump node | at most 3.3 V | 3.11 V in regulation, 3.21 V with VOUT held at 2.7 V | ff_hot | CI |
| Efficiency, stretch | at least 55% at tt | 55.3%, met | tt | CI |
| Error after trim, stretch | within 1% | -1.12% to +1.53%, missed | tt, ss_cold | CI |

The pump's own figures from `openloop` in the same run are 0.52 V of end-of-transfer overdrive on the weakest switch (ss_cold), 0.27% reverse charge at worst (ff_hot), and 0.28 V of forward well bias (ss_cold), within the project's 0.3 V bound. The lowest flying node during start-up is -0.026 V (ss_cold). The comparator resolves 1 mV in 1.05 ns at ss_cold, its offset is 8.2 mV at 3 sigma (tt, 10 samples), and the preamplifier gain is 7.2 to 9.2.

ngspice stops some closed-loop and comparator runs with a time step too small, a few nanoseconds after a comparator clock edge; the cause was not found (design note "Closed-loop benches"). Every such bench runs a stopped run again with trapezoidal integration, a tighter tolerance or both, and says so in its log. In each of the two CI runs, 19 of the 113 bench runs ran at least one simulation again (17 trim_mc samples, one pretrim sample and one trim_range corner), and every one finished.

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

You need a machine of the project's kind, with ngspice, xschem, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff` on the path. `signoff` is the project's sign-off and is required: only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`.

Run the sign-off, which installs what is missing, builds every netlist from source and simulates every bench at every corner:

    make signoff

Run the tests (trim procedure, first-valley search, deck runner, ngspice output reading and the controller netlist writer):

    make test

`.ci/run` runs both. To run one bench at one corner while you design, use `signoff sim signoff/taiga_pump.toml BENCH --corner tt`.

## Simulation cost

Closed-loop runs cost about 150 to 210 s of CPU for each simulated microsecond, with eight runs side by side on this machine (the whole macro as transistors, 2 ns step limit, gear integration, reltol 1e-3): reg200's 0.6 us took 92 to 96 s at tt and the 3 us start-up 513 s at tt and 637 s at ss_cold. Steady-state runs start at their operating point. The trim benches take the valley at 20 uA and at no load from the first burst after a short decay and stop 60 ns after it, so a point costs 0.1 to 1.5 us of simulation.

Time for each bench in the CI run of 48e2fbd, each run on one core, eight at a time:

| Bench | Runs | Time per run | Sum of run times |
|---|---|---|---|
| trim_mc | 30 (10 samples at each corner) | 324 to 650 s | 13017 s |
| startup | 3 | 435 (ff_hot) to 637 s (ss_cold) | 1585 s |
| vmax | 3 | 392 (ff_hot) to 549 s (ss_cold) | 1382 s |
| pretrim | 30 (10 samples at each corner) | 21 to 58 s | 1141 s |
| reg200 | 9 (three corners, BURST2 low, high and unset) | 83 (ff_hot) to 143 s (ss_cold) | 947 s |
| noload | 1 | 537 s | 537 s |
| divider_lag | 13 | 24 to 27 s | 335 s |
| trim_range | 3 | 95 to 119 s | 313 s |
| trim_tt | 1 | 233 s | 233 s |
| openloop | 3 | 64 to 70 s | 202 s |
| comparator | 13 | 14 s | 182 s |
| clkgen_timing | 3 | 23 s | 70 s |

The whole `.ci/run` took 2565 s (43 minutes) for 48e2fbd and 2515 s for 0cc6869 on a clean clone with 8 cores, inside the 60 minutes aimed at; trim_mc is two thirds of the simulation time.

## Where things are

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics, drawn and edited in xschem, and the xschemrc |
| spice/ | the top, taiga_pump, as hand-written SPICE |
| rtl/ | the controller in SystemVerilog, its synthesis script and its reset testbench |
| benches/ | one ngspice deck or script for each bench |
| taiga/ | the trim procedure, the closed-loop runs of the trim benches, the deck runner that runs a stopped simulation again, and the controller netlist writer |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests, and planted faults in tests/faults/ |
| doc/ | the design review table and the design notes of each block |

Built files go to build/ and stay out of git.
