# Clock generator (clkgen)

The clock generator turns the 50 MHz bench clock into the two non-overlapping gate phases (PHA, PHB), the two plate clocks (CKA, CKB) and the comparator clock (CKC). It is a transistor schematic of sg13_lv devices, three rppd resistors and three cap_cmim capacitors. The schematic is xschem/clkgen.sch, edited in xschem.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core rail |
| VSS | supply | ground |
| CLK | input | 50 MHz bench clock, 0 to VDD |
| EN | input | pump enable from the controller, taken at the CLK rising edge |
| PHA | output | high inside phase A |
| PHB | output | high inside phase B |
| CKA | output | plate clock, high in phase A |
| CKB | output | plate clock, complement of CKA |
| CKC | output | comparator clock, high while CLK is low, never gated |

## Operation

CLK is buffered to `ck` and `clkb`. A clocked-inverter latch, transparent while CLK is low, takes EN, and a three-input NAND forms the gated clock PCLK from `ck`, a copy of `ck` delayed by two inverters, and the latched enable. The latch has closed before the delayed copy lets PCLK rise, and PCLK falls with `ck` before the latch opens, so a change of EN while CLK is low or high can neither cut nor add a pulse. A cycle with EN low at the rising edge produces no PCLK pulse, and the outputs stay in phase B (PHA = 0, PHB = 1, CKA = 0, CKB = 1).

A three-section rppd-cmim ladder driven from PCLK by I10 sets both dead times. Each tap is sensed by an identical 1u/1.3u inverter. The first tap (`d0r`, R0 and C0, sensed by I21) starts the outgoing phase's fall, the second (`d1r`, R1 and C1, I11) switches CKA and CKB, and the third (`d2r`, R2 and C2, I14) enables the incoming phase through a NAND with the first tap's output (`pclkd`) for PHA and with its complement for PHB. Every event is therefore sensed on a slow ramp of similar slope, and the sense delay, which is the part that moves most with the transistor corner, cancels in both dead times. The dead times are set by the RC differences of the ladder. Every output has a 2u/4u inverter for the 50 fF input of cp_drv.

| Device | Size | Sets |
|---|---|---|
| R0, C0 | rppd 30u x 0.5u, cmim 3.2u x 3.2u | slope at the first tap, close to that of the later taps |
| R1, C1 | rppd 12.2u x 0.5u, cmim 3.2u x 3.2u | PH fall to CK switch |
| R2, C2 | rppd 23.2u x 0.5u, cmim 3.2u x 3.2u | CK switch to PH rise |
| C3 | cmim 2u x 2u on `a2` | load of the CK sense output, equal to the drawn loads of `pclkd` and `a3` |

CKC is CLK inverted through three stages and does not pass through the gate, so the comparator samples at every CLK falling edge whether or not the pump runs.

## Results

The figures below are from the schematic with estimated wire and top-plate loads, before C3 was added and R1 and R2 were shortened, made by the clkgen_timing bench (`signoff sim signoff/taiga_pump.toml clkgen_timing --corner tt,ss_cold,ff_hot -j 2`). The bench loads PHA, PHB, CKA and CKB with 50 fF and CKC with 20 fF, and feeds CLK and EN through 50 Ohm with 150 ps edges.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| dead time, PCLK rise, PH fall to CK (ns) | 0.398 | 0.402 | 0.390 | 0.3 to 0.5 |
| dead time, PCLK rise, CK to PH rise (ns) | 0.376 | 0.391 | 0.351 | 0.3 to 0.5 |
| dead time, PCLK fall, PH fall to CK (ns) | 0.403 | 0.414 | 0.386 | 0.3 to 0.5 |
| dead time, PCLK fall, CK to PH rise (ns) | 0.403 | 0.464 | 0.377 | 0.3 to 0.5 |
| CLK rise to CKA rise (ns) | 1.80 | 2.44 | 1.56 | |
| CKA to CKB skew (ps) | 38 | 59 | 27 | |
| slowest output edge, 10 to 90% (ps) | 116 | 156 | 92 | 150 at tt |
| CLK fall to CKC rise (ns) | 0.16 | 0.24 | 0.12 | |
| supply current, running (uA) | 35.7 | 29.3 | 52.1 | |
| supply current, gated off (uA) | 4.7 | 4.2 | 5.5 | |
| runt pulses on PHA, PHB, CKA, CKB | 0 | 0 | 0 | 0 |
| rest-state errors while gated off | 0 | 0 | 0 | 0 |

The enable pattern of the bench steps EN at times from 1 to 9 ns into CLK high and CLK low, including a step 1 ns before a rising edge, and puts short EN pulses inside a CLK high and a CLK low half-cycle. It must let exactly 11 PCLK pulses through (pulses_missing = 0 at all three corners).

## Design history

The two-section ladder that came first put the outgoing phase's fall on a fast gate path and only the plate clocks and the incoming phase on sensed RC ramps. Its first dead time was 0.509 ns at ss_cold and 0.282 ns at ff_hot. Node timing showed that the RC part itself moved by under 10 ps over the corners, while the sensing inverter on the slow ramp took 0.18 ns at tt, 0.34 ns at ss_cold and 0.12 ns at ff_hot, and nothing in the fast path cancelled it. The lead-in section R0 and C0 with its own sense stage fixes that. A short lead-in (rppd 10u) left the first tap's ramp much steeper than the second's, so the sense delays did not cancel and the first dead time still spread from 0.69 to 0.98 ns. At 30u the ramps are close enough.

## Open items

- Running current rose from 33.2 to 35.7 uA at tt and from 40.7 to 52.1 uA at ff_hot, because the third sense inverter conducts through a slow ramp at every edge. With the controller (7 uA) the pair exceeds the 30 uW that the power budget gives them (about 51 uW at tt). Most of the rest is the 220 fF of bench load and the gate capacitance of the output inverters. Halving the sense inverters and their loads would save an estimated 3 to 5 uA and has not been tried. Bringing the pair under 30 uW would need smaller output stages, which cp_drv's 50 fF inputs and the 150 ps edge budget do not leave room for.
- The latency from CLK rise to the plate clocks grew by about 0.9 ns at tt and 1.1 ns at ss_cold. The closed-loop benches (reg200, startup) have not been rerun with this schematic, so the comparator's sampling point against the transfers is not yet checked.
- The slowest output edge is 156 ps at ss_cold, within the 150 ps budget only at tt, where it applies.
- Mismatch has not been run.

## Layout

The cell is drawn by layout/clkgen.tcl (54.6 by 15.0 um), with VDD on top, VSS at the bottom, the PMOS row under VDD and the NMOS row over VSS, and signals flowing left to right from CLK and EN to PHA, PHB, CKA and CKB on the right edge. CKC leaves on the bottom edge at x = 4.05 um. The PHB output stage is a mirrored copy of the PHA stage, and CKB of CKA, each pair on neighbouring tracks of equal length; their extracted wire loads agree within 0.3 fF. Continuous tap strips run under both rails.

Each rppd of the delay ladder is folded into two equal segments, so that every ladder node sits beside the inverter that senses it. The two extra contact heads add about 140 Ohm to each resistor (0.9% on R0, 2.1% on R1, 1.1% on R2), and the dead times come out slightly longer than on the schematic. EXTBlock is written over the resistors by the script itself (mask hints). The extracted ladder nodes carry 5.6 to 6.3 fF against the 2 fF that the schematic estimated, and the clock net 12 fF against 3 fF; the estimates are gone from the sheet, and the drawn configurations simulate the extracted netlist.

The dead times depend on the wire loads of the sensed paths as much as on the ladder. In the drawn cell the sense outputs `pclkd` and `a3` carry 8.1 and 9.0 fF of wire and `a2` only 5.4 fF, and the fourth stages `pclkn` and `b3` carry about 7 fF each. The weak sense inverters then take longer on the phase paths than on the plate-clock path, more so at ss_cold, so the sense delays no longer cancel. Without C3 the extracted cell gave dead times from 0.205 to 0.672 ns at ss_cold. C3 is placed over the CK sense stage (x = 41.05 um) and brings `a2` back in line with `pclkd` and `a3`, and R1 and R2 were shortened to centre the remaining spread. The coupling between the ladder nodes and their neighbours moves the dead times by up to 0.07 ns, by a similar amount at every corner, and is not the cause of the spread.

| Figure (extracted cell) | tt | ss_cold | ff_hot |
|---|---|---|---|
| dead time, PCLK rise, PH fall to CK (ns) | 0.383 | 0.350 | 0.389 |
| dead time, PCLK rise, CK to PH rise (ns) | 0.333 | 0.373 | 0.310 |
| dead time, PCLK fall, PH fall to CK (ns) | 0.444 | 0.458 | 0.422 |
| dead time, PCLK fall, CK to PH rise (ns) | 0.386 | 0.482 | 0.352 |
| CLK rise to CKA rise (ns) | 2.15 | 3.01 | 1.80 |
| CKA to CKB skew (ps) | 54 | 86 | 37 |
| slowest output edge, 10 to 90% (ps) | 131 | 176 | 101 |
| supply current, running (uA) | 42.0 | 35.3 | 59.3 |

The figures come from `signoff sim signoff/taiga_pump.toml clkgen_timing --corner tt,ss_cold,ff_hot`, which simulates the cell from its layout.

The spread between the second dead time at ff_hot and the fourth at ss_cold is still 0.17 ns, because the PHB rise passes four stages (I14, I16, G3, I18) against three on the CK path and `b3` is heavily loaded. Shorter `pclkn` and `b3` tracks would be needed to bring every dead time inside 0.33 to 0.47 ns.
