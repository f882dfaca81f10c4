# Taiga-pump datasheet

Taiga-pump is a regulated charge-pump macro for IHP SG13G2. It makes the 2.5 V reverse bias of on-chip PIN photodiodes, at up to 200 uA, from the 1.2 V core rail. A two-stage dual-branch cross-coupled charge-transfer-switch pump with cap_cmim flying capacitors (gain 3) charges 500 pF of on-chip decoupling. A preamplifier and StrongARM latch compare a trimmed tap of an rhigh divider with a 0.9 V reference once per 50 MHz cycle, and a synthesised controller runs the pump in bursts of one or two cycles minimum. You trim the output once at test, at 27 C and 1.2 V.

The pump core, its clock buffers and the clock generator are drawn (cp_core 551 x 272 um, cp_drv 274 x 356 um, clkgen 55 x 15 um); the decoupling capacitor, divider, comparator and controller are schematics. The controller's own layout (44 x 44 um) comes from the OpenROAD flow.

![Drawn pump core](plots/cp_core_layout.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core rail, the only supply |
| VSS | supply | 0 V | ground and substrate |
| CLK | input | 0 to VDD, 50 MHz | clock of the pump, comparator and controller |
| RSTN | input | 0 to VDD | low resets the controller and holds the pump off; precharge runs for 32 cycles after release |
| VREF | input | 0.9 V | reference, fed through a source resistance, decoupled on chip by 2 pF |
| TRIM[4:0] | input | static | divider tap; code k selects tap 169 - k of 425 units, code 16 gives 2.500 V |
| BURST2 | input | static | minimum burst of one cycle when low, two when high |
| VOUT | output | 2.5 V | regulated bias, 0 to 200 uA, with 0.3 pF of photodiode |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| load | 0 to 200 uA |
| corners of sign-off | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res wcs, cap bcs), ff_hot (ff, 1.32 V, 85 C, res bcs, cap wcs) |

No node of the macro exceeds 3.3 V, and the hv devices carry every node above the core rail.

## Figures

The views are: transistors with the three drawn cells extracted ("extracted"), the schematic of the same cells ("schematic"), the fitted equivalent model ("model") and the logic flow ("layout"). "CI 4e910fb" is `.ci/run` on a clean clone of commit 4e910fb, "single" is `signoff sim signoff/taiga_pump.toml BENCH --corner C` on the commit named. The README records every run and which rows are still open (signoff/pending).

The controller runs as the synthesised standard cells (transistors) in reg200, noload, startup and trim_mc, so every efficiency and supply-power figure includes the controller's own current. vmax, reset, trim_range, pretrim and trim_tt run the controller's unchanged RTL inside ngspice (d_cosim) with kit cells at its pins; on reg200 at tt the two agree within 0.15 mV on the valley, 0.9 mV on the ripple and exactly on the burst counts, and the RTL reads the efficiency 0.4 to 0.6 points higher, which is the controller's own 6 to 9 uA (design note "Burst controller", "RTL in the closed loop").

| Row | Limit | Figure | Corner | View | Run |
|---|---|---|---|---|---|
| VOUT at 200 uA, code 16 | 2.35 to 2.65 V | 2.483 to 2.488 V | all | extracted | CI 4e910fb |
| VOUT at 200 uA after trim | 2.475 to 2.525 V | 2.502 V | tt | extracted | CI 4e910fb |
| Error after trim over load, supply and temperature, 3 sigma | within 2% | -0.77 to +1.31% | 10 samples, all | extracted | CI 4e910fb |
| Error before trim, 3 sigma | within 6% | -0.85 to +0.94% | 10 samples, all | extracted | CI 4e910fb |
| Trim range at 20 uA | at least +8% and -8% | +10.86% and -9.42% | all | extracted | CI 4e910fb |
| Ripple at 200 uA, BURST2 low | at most 100 mV | 27.2 to 50.8 mV | all | extracted | CI 4e910fb |
| Ripple at 200 uA, BURST2 high | at most 100 mV | 27.2 to 55.9 mV | all | extracted | CI 4e910fb |
| Efficiency at 200 uA | at least 45% | 49.4% (ff_hot) to 52.5% (tt) | all | extracted | CI 4e910fb |
| Start-up from 0 V at 200 uA to 2% of target | at most 6 us | 1.38 us (ff_hot), 1.76 us (tt), 2.77 us (ss_cold) | all | extracted | CI 4e910fb |
| No-load supply power | at most 150 uW | 59.3 uW | tt | extracted | CI 4e910fb |
| Output resistance, open loop | at most 3 kOhm | 2.14 kOhm | ss_cold | extracted | CI 4e910fb |
| Highest node, every node of the drawn cells, code 31 | at most 3.3 V | 3.278 V | ff_hot | extracted | CI 4e910fb |
| Model against transistors, open-loop IOUT at 2.5 V | within 10% | 2.9 to 4.0% | all | model | CI 4e910fb |
| Controller bench around the model | 0 failures | 0 | tt | model | CI 4e910fb |
| Controller reset test | 0 failures | 0 | tt | logic (Icarus) | CI 4e910fb |
| Controller setup slack, slow and fast, 5% derate | at least 0 | 5.011 ns | slow 1.08 V 125 C | layout | CI 4e910fb |
| Controller hold slack | at least 0 | 0.102 ns | fast 1.32 V -40 C | layout | CI 4e910fb |
| Controller routing and timing violations | 0 | 0 | both | layout | CI 4e910fb |
| Efficiency, stretch | at least 55% at tt | 52.5%, missed | tt | extracted | CI 4e910fb |
| Error after trim, stretch | within 1% | +1.31% at ss_cold, missed | all | extracted | CI 4e910fb |

The start-up time runs from the release of RSTN. The stretch rows gate nothing. The error after trim takes each 200 uA point from a window of one burst (signoff/pending, trim_mc_bursts); on nominal devices a ten-burst window read the valley up to 1.9 mV (0.075 points) lower, at ff_hot and 1.08 V (`make trim-windows`, design note "Closed-loop benches").

![Start-up at tt](plots/startup.png)

## Trim procedure

taiga/trim.py trims a part at 27 C, 1.2 V and 200 uA:

1. Force code 8 and code 24, and measure the VOUT valley at each.
2. Fit VOUT = k / ratio(code) + d on the design ratio table, ratio(code) = (169 - code)/425.
3. Pick the code whose predicted VOUT lies nearest 2.5 V, and record the predicted residual error.

A fit whose k lies more than 5% from the 0.9 V reference or whose d lies beyond 0.1 V is refused as a garbled measurement, and a part whose best code leaves VOUT more than half a step from 2.5 V fails trim.

A code step is 1/(168 - k) of VOUT, 0.60 to 0.72%. On the transistors trim_tt gave 2.5023 V after trim at tt (CI 4e910fb, with the controller's RTL; 2.5017 V with the cells in the CI run of bd3bb63).

![Trim transfer](plots/trim_transfer.png)

## Equivalent model

The pump (clkgen, cp_drv and cp_core) reduces to VOUT = (1 + N_eff) VDD - R_CP IOUT, with R_CP the root-sum-square of N_eff/(f C_CP) and R_FSL, and an input charge Q_loss for every cycle that the pump runs (design note "Equivalent model of the pump"). model_check fits it on open-loop points at 2.0, 2.25 and 2.7 V at 50 and 25 MHz and compares it with the transistors at 2.5 V. Figures of single runs on 4d13c0b, extracted:

| Corner | N_eff | C_CP | R_FSL | R_CP at 50 MHz | Q_loss | G_IN at 50 MHz | Error at 2.5 V | Fitted C_CP against drawn |
|---|---|---|---|---|---|---|---|---|
| tt | 2.004 | 28.17 pF | 1.261 kOhm | 1.901 kOhm | 8.52 pC | 356 uS | -3.96% | -3.1% |
| ss_cold | 1.926 | 26.31 pF | 1.416 kOhm | 2.037 kOhm | 8.61 pC | 399 uS | -3.57% | +4.0% |
| ff_hot | 2.065 | 30.85 pF | 1.148 kOhm | 1.763 kOhm | 8.43 pC | 320 uS | -2.93% | -6.2% |

![Model against transistors](plots/model_check.png)

## Studies on the real-number model

The real-number SystemVerilog model (model/) runs the unchanged controller in Verilator with the fitted pump of each corner (design note "Real-number model"). These are not CI rows.

`make trim-yield` trims 10,000 parts at tt, 27 C and 1.2 V, as at test, with comparator offset (sigma 3.2 mV) and divider ratio mismatch (sigma 0.227%), and judges each at 0, 20 and 200 uA and 1.08, 1.2 and 1.32 V at each corner, with each part's offset and ratio moved at ss_cold and ff_hot by the change from tt that the comparator and divider mismatch samples show (`make model-drift` on 516365b). With the pump fitted on d9ced77: 100% of parts within 1% at tt, 99.89% at ss_cold and 99.87% at ff_hot, all within 2% (error -0.60 to +1.06%); with every sigma tripled, 95.3% and 95.5% within 1% at ss_cold and ff_hot, all within 2% (real-number model note, "Trim-yield study"). The model has one fitted pump a corner and no temperature terms of its own, so these yields do not stand for the trimmed-error rows, which come from the transistors.

![Trim yield](plots/trim_yield.png)

`make ripple` writes 1 ms records at 200 uA (pump fitted on d9ced77). Ripple is 38.1 and 41.3 mV at tt, 21.9 mV at ss_cold and 39.0 and 65.0 mV at ff_hot (BURST2 low and high), with no cycle added by a stale decision. Set beside reg200 in CI 4e910fb (34.6 and 35.8, 27.2 and 27.2, 50.8 and 55.9 mV), the model is within 10% only at tt with BURST2 low, so its records are a first estimate (signoff/pending, model_ripple).

![Ripple](plots/ripple.png)

The curves come from `python3 doc/plots/datasheet.py`, which reads the runs above from build/ (the start-up curve from the start-up bench at tt on f663113 with a `wrdata` line added, by hand).
