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

Every figure below comes from the schematic netlists, because no block is drawn yet. The rows marked CI come from a `signoff run signoff/taiga_pump.toml` of commit 32a54e3 on a clean clone, which fed VDD through 1 Ohm and 1 nH with 10 Ohm across the 1 nH and was stopped after its reg200 and trim_tt runs. The other rows name the `signoff sim` run that made them, run on commits 77059dc to 32a54e3 with the same circuits. Rows still open are listed in signoff/pending, and `make signoff` writes the full table of a run to build/signoff/taiga_pump/spec/table.md.

| Specification row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Regulated VOUT at 200 uA, nominal code | 2.35 to 2.65 V | 2.483 to 2.488 V | tt, ss_cold, ff_hot | CI |
| VOUT at 200 uA after trim | 2.475 to 2.525 V | 2.5055 V (code 17) | tt | CI |
| Ripple at 200 uA, BURST2 low and high | at most 100 mV | 26.8 to 51.0 mV | ff_hot worst | CI |
| Regulated efficiency at 200 uA | at least 45% | 49.2 to 52.6% | ff_hot worst | CI |
| Output resistance, open loop | at most 3 kOhm | 2.01 kOhm | ss_cold | `signoff sim ... openloop` |
| Start-up from 0 V at 200 uA | at most 6 us | 1.69 us, but later runs stop with a time step too small, see signoff/pending | tt | `signoff sim ... startup --corner tt` |
| No-load supply power | at most 150 uW | 57.9 uW | tt | `signoff sim ... noload --corner tt` |
| Trim range at 20 uA | at least +8% and -8% | +10.9% and -9.5% | tt | `signoff sim ... trim_range --corner tt` |
| Highest pump node | at most 3.3 V | 2.96 V in regulation, 3.21 V with VOUT held at 2.7 V | tt, ff_hot | `signoff sim ... vmax --corner tt`, `openloop` |
| Error before trim, 3 sigma | within 6% | -0.09% and -0.07% in two samples | tt | `signoff sim ... pretrim --corner tt --samples 2` |
| Error after trim, 3 sigma | within 2% | not measured, see signoff/pending | | |
| Efficiency, stretch | at least 55% at tt | 52.6%, missed | tt | CI |

The pump's own figures from `openloop` at ss_cold are 0.51 V of end-of-transfer overdrive on the weakest switch, 0.27% reverse charge at worst (ff_hot), and 0.31 V of forward well bias, which misses the project's own 0.3 V bound. The comparator resolves 1 mV in 1.09 ns at ss_cold, and the preamplifier gain is 7.2 to 9.2.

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

Run the tests (trim procedure, ngspice output reading and the controller netlist writer):

    make test

`.ci/run` runs both. To run one bench at one corner while you design, use `signoff sim signoff/taiga_pump.toml BENCH --corner tt`.

## Simulation cost

Closed-loop runs cost 100 to 200 s of CPU for each simulated microsecond, measured with eight runs side by side on this machine (the whole macro as transistors, 2 ns step limit, gear integration, reltol 1e-3). The 0.5 us trim points took 80 to 125 s each and a 1 us reg200 run about 3 minutes. A steady-state run starts at its operating point and lasts 0.5 to 1 us, and a start-up run 4 us. The trim benches take the largest share, because each mismatch sample is trimmed from two closed-loop runs and then run at four conditions, and at no load a valley may take several starts. No whole CI run has finished yet, and from the parts that ran it is estimated at 90 to 110 minutes on 8 cores, over the 60 minutes aimed at.

## Where things are

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics, the scripts in xschem/draw/ that draw them, and the xschemrc |
| spice/ | the top, taiga_pump, as hand-written SPICE |
| rtl/ | the controller in SystemVerilog, its synthesis script and its reset testbench |
| benches/ | one ngspice deck or script for each bench |
| taiga/ | the trim procedure, the closed-loop runs of the trim benches, and the controller netlist writer |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests, and planted faults in tests/faults/ |
| doc/ | the design review table and the design notes of each block |

Built files go to build/ and stay out of git.
