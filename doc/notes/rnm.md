# Real-number model

The real-number model (model/taiga_pump_model.sv) stands in for the pump, the 500 pF decoupling capacitor, the divider, the comparator and the load, and wraps the controller rtl/taiga_ctrl.sv unchanged. It runs in Verilator 5.046 with `--timing`. You use it for runs that are too long for the transistors: the controller bench ctrl_tb, the trim-yield study and the long ripple records.

## Equations

The pump follows the equivalent circuit of "Charge Pumps for Ultra-Low-Power Applications: Analysis, Design and New Solutions", Section II (equations 3 to 5). Its open-circuit output is (1 + N_eff) VDD, and its output resistance R_CP is the root-sum-square of the slow-switching limit N_eff / (f C_CP) and the fast-switching limit R_FSL, with f = 50 MHz. Every enabled cycle delivers

    Q = ((1 + N_eff) VDD - VOUT) / (f R_CP)

in two equal transfers, one for each branch, and draws (1 + N_eff) Q + Q_loss from the supply.

The output node is 500.3 pF (the decap and the 0.3 pF photodiode). Between transfers it discharges into the load current and the divider resistance R_div. While PRE is high and VOUT lies below VDD, the precharge switch charges it from VDD through 300 Ohm, an estimate from the precharge draw of about 1 mA (pump design note, "Precharge and start-up").

The divider ratio is ratio(code) = (169 - code)/425 x (1 + e), where e is the relative ratio mismatch of the part. The comparator asks for a cycle (DEC high) when VOUT ratio(code) < VREF + V_os, so a positive offset V_os raises VOUT by V_os / ratio.

| Parameter | Unit | Source |
|---|---|---|
| N_eff, C_CP, R_FSL (or R_CP), Q_loss | 1, F, Ohm, C | the open-loop fit of taiga/equivalent.py (design note "Equivalent model of the pump"): ctrl_tb fits its own, and `make model-parameters` writes build/model/parameters.json from model_check at each corner for the studies |
| R_div | Ohm | 2.5 V over the divider current of the divider design note (397, 563 and 270 kOhm at tt, ss_cold and ff_hot) |
| t_edge | ns | CLK rise to CKA rise of the extracted clkgen (2.15, 3.01, 1.80 ns) |
| t_ckc | ns | CLK fall to CKC rise (0.16, 0.24, 0.12 ns, clkgen design note) |
| t_resolve | ns | latch decision time (0.53, 1.06, 0.36 ns, salatch design note) |

tests/cases/rnm_first_cut.json holds round values (N_eff 2.0, C_CP 27 pF, R_FSL 1.2 kOhm, Q_loss 1 pC) for the unit tests only. The fitted values differ by corner:

| Corner | N_eff | C_CP | R_FSL | R_CP at 50 MHz | Q_loss |
|---|---|---|---|---|---|
| tt | 2.004 | 28.17 pF | 1.261 kOhm | 1.901 kOhm | 8.52 pC |
| ss_cold | 1.926 | 26.31 pF | 1.416 kOhm | 2.037 kOhm | 8.61 pC |
| ff_hot | 2.065 | 30.85 pF | 1.148 kOhm | 1.763 kOhm | 8.43 pC |

These come from model_check at each corner with the three drawn cells extracted (`signoff sim signoff/taiga_pump.toml model_check --corner C`, the same fit as commit 2856df4), collected by `python3 -m taiga.model_study parameters`.

## Timing and time step

The model is driven by events on CLK, with the delays of the transistor design:

| Event | Time | Action |
|---|---|---|
| CLK rises | t | clkgen's latch closes on EN, and an enabled cycle starts phase A |
| phase A transfer | t + t_edge | half of Q |
| CLK falls | t + 10 ns | phase B of an enabled cycle starts |
| comparator sample | t + 10 ns + t_ckc | DEC is decided on VOUT at this instant |
| DEC changes | t + 10 ns + t_ckc + t_resolve | the SR latch holds it until the next sample |
| phase B transfer | t + 10 ns + t_edge | the other half of Q |

The decision of a falling edge reaches the controller's combinational EN in the same CLK low phase and is taken by clkgen's latch at the next rising edge. The sample sees the phase A charge of its own cycle but not the phase B charge.

There is no fixed time step. VOUT is updated at every event, and between events the linear decay into the load, divider and precharge switch is solved exactly (an exponential with the node's own time constant). The time resolution is 1 ps. A pump transfer is instantaneous at its plate edge.

Not modelled: the tap lag and the divider's own capacitance, the preamplifier delay and the latch's kickback on TAP, the recovery of the flying capacitors between bursts (every cycle delivers the steady-state charge), offset drift and any change of the pump parameters with temperature, supply ripple, and the clock generator's dead times.

## Building and running

`make model` builds build/model/Vtaiga_model_tb. The testbench (model/taiga_model_tb.sv) reads a jobs file of one run a line and writes a results file of `name figure value` lines, closed by `end jobs N`. taiga/rnm.py writes the jobs, runs the binary and reads the results, and stops with an error on a garbled line, a job without figures, a time-out or a missing end line.

| Kind | Run | Figures |
|---|---|---|
| 0 | regulation from the code's threshold after reset and precharge, over a window of whole bursts after settling bursts | valley, peak, ripple, interval between bursts, shortest and longest burst, bursts longer than the minimum, stale cycles |
| 1 | a ripple record of every transfer for a number of microseconds | as kind 0, and the record |
| 2 | reset from power-up, start-up, then a reset asserted inside a burst | en, pre and pump cycles during reset and precharge, precharge length, cycles to the next burst |
| 3 | CLK held low, then high, from regulation | transfers while stopped, VOUT slope, cycles to the next burst |

A cycle past the minimum burst is stale when the decision that enabled it was sampled before the first transfer of the cycle ahead of it, so that it could not see that charge.

## Controller bench

ctrl_tb (`signoff sim signoff/taiga_pump.toml ctrl_tb`) is a command bench at tt. Its function `fitted_pump` runs the open-loop points of model_check on clkgen, cp_drv and cp_core through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and fits them, so the model takes its pump from simulations of the same corner in the same run. On commit 687441a (`signoff sim signoff/taiga_pump.toml ctrl_tb`) it fitted N_eff 2.004, C_CP 28.17 pF, R_FSL 1.261 kOhm and Q_loss 8.52 pC and printed failures = 0. The bench builds the model in its run folder, runs six jobs and prints one line for each check, then `failures = N`.

| Check | Figure | Tolerance |
|---|---|---|
| regulation at no load, 20 and 200 uA, code 16, BURST2 low | valley against the transistors at tt | within 0.5% |
| bursts at 200 uA, BURST2 low | shortest burst, stale cycles | at least 1, 0 |
| bursts at 200 uA, BURST2 high | shortest and longest burst, stale cycles | 2 and 2, 0 |
| reset from power-up and inside a burst | edges with en high or pre low while rst_n is low, pump cycles started in reset or precharge | 0 |
| precharge after each release | rising edges from release to the fall of pre | 32 |
| restart after the reset inside a burst | cycles from the end of precharge to the first pump cycle | 1 to 2 |
| CLK held low and held high for 1 us | pump transfers | 0 |
| the same | VOUT slope against (200 uA + VOUT / R_div) / 500.3 pF | within 1% |
| restart of CLK | cycles to the first pump cycle | 1 to 2 |

The transistor valleys are 2.4995 V at no load and 2.49787 V at 20 uA (make long-windows at tt, schematic, design note "Closed-loop benches"), and 2.48831 V at 200 uA with BURST2 low (`signoff sim signoff/taiga_pump.toml reg200 --corner tt` on commit ae00ecf, extracted core, 11 bursts, on the third attempt at reltol 5e-4). That reg200 run gave 34.3 mV of ripple against the model's 37.6 mV, and 36.2 mV with BURST2 high (valley 2.4884 V) against the model's 41.3 mV. The 0.5% tolerance is half of the 1.0% that the error budget gives the valley against the threshold (latency, tap lag and kickback), most of which the model leaves out.

At 200 uA with BURST2 low, the round first-cut pump delivered 11.7 mV in the half-cycle before the sample against 8.3 mV of droop in a cycle, so 13 of 20 bursts took a second cycle, which a fresh decision asks for; with the fitted pump at tt 11 of 20 do. On the transistors every burst takes two cycles at tt with BURST2 low (the reg200 run above, 11 bursts, and 17 bursts of two cycles with BURST2 high in the same run). The length of a BURST2-low burst therefore depends on the pump, not on the controller, so the bench holds the controller's rule (bursts of exactly the minimum unless a fresh decision asks for more). It checks that no cycle comes from a stale decision and that no burst is shorter than the minimum, and with BURST2 high, where the charge of one and a half cycles always lifts VOUT above the threshold before the second sample, that every burst is exactly two cycles.

Two deliberate slips, each applied to a scratch copy of commit beca7de and not kept, show what the burst checks catch. With the comparator of the model moved to the CLK rising edge, the bench counted 23 stale cycles with BURST2 low and 3 with it high, and BURST2 high gave bursts of 3 cycles (failures = 3). With the controller's first-cycle flag set by every decision (`first <= en & dec`), so that the minimum count restarts inside a burst, BURST2 high gave bursts of 3 cycles (failures = 1).

## Trim-yield study

`make trim-yield` (PARTS=10000 by default) draws for every part a comparator offset and a divider ratio error, with fixed seeds (1, 2 and 3 for tt, ss_cold and ff_hot):

| Draw | Sigma | Source |
|---|---|---|
| comparator offset at the preamp input | 3.2 mV | 9.5 mV at three sigma at tt in the CI run of f358cae (README), above the 2.18 to 2.60 mV of the salatch design note at the three corners |
| divider ratio, relative | 0.227% | the largest three-sigma spread of the divider design note, 0.68% at ss_cold |

Each part is trimmed by taiga/trim.py as at test: at tt, 27 C and 1.2 V, from the valleys at codes 8 and 24 at 200 uA. A part that the procedure refuses (a fit that no part can give) or fails (no code within half a step) counts as lost at every corner. Each trimmed part is then judged at its chosen code at 0, 20 and 200 uA and at 1.08, 1.2 and 1.32 V (BURST2 low) with each corner's fitted pump, and at ss_cold and ff_hot with its offset and ratio moved by a drift of its own: the mean change of the comparator offset and of the divider ratio from tt to that corner, plus a normal draw (seeds 2 and 3) with the sigma of that change over the ten mismatch samples of the comparator and divider_lag benches (`make model-drift`, which runs the two benches with `--samples 10` at each corner and pairs each sample with itself at tt). The error of a point is its valley against 2.5 V, and a part yields within a bar when all nine points do. All parts of a corner run in one Verilator run for the trim points and one for the judged points. The parts, and each part's code and worst errors, are written to build/trim_yield/.

The drift table of `make model-drift` on commit 516365b (schematic comparator and divider):

| Corner | Offset change from tt, mean | Sigma | Ratio change from tt, mean | Sigma |
|---|---|---|---|---|
| ss_cold | +0.008 mV | 0.741 mV | -0.0035% | 0.0040% |
| ff_hot | +0.320 mV | 0.682 mV | +0.0020% | 0.0063% |

Results of `make trim-yield` with 10,000 parts, the pump fitted by `make model-parameters` on commit d9ced77 and the drift table above (model, not transistors), with every mismatch and drift sigma scaled by SIGMA_SCALE:

| Sigma scale | Corner | Codes | Error after trim, range | Mean + 3 sigma of the highest point | Mean - 3 sigma of the lowest point | Yield within 1% | Yield within 2% |
|---|---|---|---|---|---|---|---|
| 0.001 | tt | 17 | +0.133 to +0.649% | +0.649% | +0.134% | 100% | 100% |
| 0.001 | ss_cold | 17 | +0.130 to +0.657% | +0.656% | +0.130% | 100% | 100% |
| 0.001 | ff_hot | 17 | +0.164 to +0.682% | +0.683% | +0.164% | 100% | 100% |
| 1 | tt | 14 to 19 | -0.449 to +0.842% | +1.062% | -0.595% | 100% | 100% |
| 1 | ss_cold | 14 to 19 | -0.600 to +1.056% | +1.124% | -0.656% | 99.89% | 100% |
| 1 | ff_hot | 14 to 19 | -0.541 to +1.051% | +1.130% | -0.603% | 99.87% | 100% |
| 3 | tt | 9 to 24 | -0.506 to +0.839% | +1.055% | -0.630% | 100% | 100% |
| 3 | ss_cold | 9 to 24 | -1.264 to +1.568% | +1.423% | -0.992% | 95.25% | 100% |
| 3 | ff_hot | 9 to 24 | -1.084 to +1.585% | +1.399% | -0.920% | 95.45% | 100% |

No part failed trim in these runs. At tt, where the part is trimmed, the error is the code's quantisation and the droop over load and supply whatever the sigma: the offset and ratio error enter the model as a gain that the trim removes. At the other corners the drift is not trimmed, so the loss grows with the sigma. Each study takes about a minute (30,000 parts). The highest points are at no load, whose valley lies about 12 mV above the 200 uA valley that the trim centres. The study holds offset and divider mismatch and their change with the corner, drawn from ten samples; the pump is one fitted set a corner with no temperature terms of its own and no supply dependence beyond the equivalent model's, so the trimmed-error rows stay on the transistors (signoff/pending, model_temperature).

A first form of the study trimmed and judged every part on the same parameters, so that with the sigmas scaled by 0.001, 1 and 3 every corner gave 100% within 1%: the figure was quantisation and droop alone. Trimming at tt and judging with drift at each corner is the repair.

## Ripple records

`make ripple` writes 1 ms records at 200 uA, in both BURST2 modes at each corner, to build/ripple/ (one line for each transfer: time, VOUT before and after it), and prints the ripple. Results with the fitted parameters above (model):

| Corner | BURST2 low, mV | Bursts, cycles | BURST2 high, mV | Bursts, cycles |
|---|---|---|---|---|
| tt | 38.1 | 1 to 2 | 41.3 | 2 |
| ss_cold (1.08 V) | 21.9 | 2 to 3 | 21.9 | 2 to 3 |
| ff_hot (1.32 V) | 39.0 | 1 | 65.0 | 2 |

No record holds a stale cycle. At ss_cold a half-cycle delivers less than a cycle of droop, so every burst takes at least two cycles and the two modes run alike. The six records take about 1.5 s. With `REG200_RUNS` naming a signoff run, `make ripple` sets each record beside reg200's ripple and lists those more than 10% apart. Against the CI run of 4e910fb (pump fitted on d9ced77): tt 38.05 against 34.64 mV (+9.9%), tt with BURST2 high 41.33 against 35.81 mV (+15.4%), ss_cold 21.88 against 27.18 mV in both modes (-19.5%), ff_hot 39.03 against 50.78 mV (-23.1%) and 64.98 against 55.89 mV with BURST2 high (+16.3%). Five of six lie beyond 10%, which stands in signoff/pending (model_ripple): the held-VOUT check in ctrl_tb holds the mean charge a cycle within 1%, so the difference most likely lies in how the charge is split within a cycle and over a burst, which the equivalent model does not fit (not yet tested).

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| After the held-VOUT job was added, the testbench reported its jobs under wrong line numbers. | Under Verilator 5.046 with `--timing`, the job reader's `forever` loop left by `break` lost the value of its line counter after the loop. | The reader loops `while (reading && $fgets(text, jobs) != 0)` on a flag of its own; the unit tests of the garbled-job messages pass. |
| With the mismatch sigmas scaled by 0.001, 1 and 3 the trim-yield study gave 100% within 1% at every corner. | Each part was trimmed and judged on the same corner's parameters, and offset and ratio error enter the model as a gain that the trim removes. | Parts are trimmed at tt and judged at each corner with a drift drawn from the mismatch samples ("Trim-yield study"). |
| `make model-drift` found no samples at ss_cold and ff_hot. | `signoff sim` with a list of corners ran the mismatch samples at tt only; it runs them at the corner that `--corner` names when that is the only one. | One `signoff sim` a corner, each into a folder of its own; the drift step reads every figure of every sample and stops on any that is missing. |
| The studies kept a parameter file fitted before a netlist or fitting change. | build/model/parameters.json had only order-only prerequisites. | It depends on the layouts, netlists, bench, fitting code and configuration that the fit reads, and records its commit. |
