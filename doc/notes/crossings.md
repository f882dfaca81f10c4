# Crossed corners

The three sign-off corners pair slow transistors with cold and low supply, and fast transistors with hot and high supply. The shortest bench of each block was also run once, outside CI, where the specification's ranges cross: slow at 85 C and 1.08 V, fast at -40 C and 1.32 V, fast at 85 C and 1.08 V, and typical transistors with every passive (res, cap, hbt) at bcs and then at wcs. The first three keep the passives of their process's own corner. Devices are nominal (no mismatch sample).

You can repeat the run with `make crossings`, which appends benches/outside_ci.toml to the sign-off configuration and runs `signoff sim build/outside_ci.toml openloop clkgen_timing divider_lag comparator --corner ss_hot_low,ff_cold_high,ff_hot_low,tt_passives_bcs,tt_passives_wcs --samples 0`. The figures below are from that run on the schematic. The pump core at that run held its precharge detectors. The decoupling capacitor has no bench of its own, and the controller is logic with no analog corner.

| Figure | Row | ss 85 C 1.08 V | ff -40 C 1.32 V | ff 85 C 1.08 V | tt, passives bcs | tt, passives wcs |
|---|---|---|---|---|---|---|
| R_CP (kOhm) | at most 3 | 2.39 | 1.71 | 1.77 | 2.09 | 2.00 |
| overdrive, stage-1 input (V) | at least 0.3 | 0.67 | 0.73 | 0.79 | 0.69 | 0.75 |
| overdrive, stage-1 output (V) | at least 0.3 | 0.96 | 1.01 | 1.05 | 0.97 | 1.03 |
| overdrive, stage-2 input (V) | at least 0.3 | 0.85 | 0.94 | 0.97 | 0.89 | 0.92 |
| overdrive, stage-2 output (V) | at least 0.3 | 1.46 | 1.44 | 1.55 | 1.42 | 1.46 |
| reverse charge, VOUT 2.0 V (%) | at most 2 | 0 | 0.10 | 0.13 | 0.12 | 0.09 |
| reverse charge, VOUT 2.7 V (%) | at most 2 | 0 | 0.39 | 0.51 | 0.23 | 0.22 |
| largest forward well bias (V) | at most 0.3 | 0.26 | 0.22 | 0.15 | 0.20 | 0.21 |
| highest node, VOUT held at 2.0 and 2.7 V (V) | at most 3.3 | 3.11 | 3.20 | 3.10 | 3.15 | 3.16 |
| shortest dead time (ns) | at least 0.3 | 0.393 | 0.355 | 0.355 | 0.317 | 0.439 |
| longest dead time (ns) | at most 0.5 | 0.442 | 0.389 | 0.388 | 0.347 | 0.470 |
| runt pulses | none | 0 | 0 | 0 | 0 | 0 |
| tap lag (ns, negative leads) | within 5 | 2.14 | -2.81 | -3.28 | 2.47 | -5.14 |
| divider ratio at code 16 | 0.3596 to 0.3604 | 0.35997 | 0.35997 | 0.35997 | 0.35997 | 0.35996 |
| comparator resolve time for 1 mV (ns) | at most 5 | 0.86 | 0.34 | 0.51 | 0.52 | 0.53 |
| preamplifier gain | 6 to 10 | 5.64 | 11.25 | 5.53 | 7.75 | 8.07 |
| preamplifier current (uA) | | 8.4 | 18.0 | 11.2 | 13.2 | 11.7 |

Two figures leave their bounds, and both stand in signoff/pending:

- The tap leads the VOUT ramp by 5.14 ns with res and cap at wcs. The compensation capacitors are cap_cmim and grow with the cap corner, while the string's own capacitance does not, so the string is over-compensated there. The lag is 3.6 ns at ss_cold, so the window between the two extremes is 8.7 ns wide against 10 ns allowed, and centring it needs a smaller compensation capacitor.
- The preamplifier gain falls to 5.5 with the fast process at 1.08 V and 85 C and rises to 11.3 with the fast process at 1.32 V and -40 C, against the 6 to 10 budget. The tail current is set by a resistor and a diode-connected device, so it follows the supply and the temperature, while the load is a resistor of another kind. A gain of 5.5 raises the latch's share of the input-referred offset, and 11.3 slows recovery slightly. The comparator itself still resolved 1 mV within 0.9 ns at every crossing.
