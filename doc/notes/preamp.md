# Comparator preamplifier

The preamp is an sg13_lv NMOS pair (W 12 um, L 0.5 um, 2 fingers) with rppd loads of 290 um and PMOS current sources that carry half of each input device current. The sources let the loads be twice as large for the same voltage drop, so the gain is about 8 while the input pair keeps its headroom with VDD at 1.08 V and the inputs at 0.9 V. The preamp also keeps the latch's kickback off TAP and VREF. INP takes VREF and INN takes TAP, so OUTP rises when VREF is above TAP.

The schematic is xschem/preamp.sch. Open and edit it in xschem with the project's xschemrc (`xschem --rcfile xschem/xschemrc xschem/preamp.sch`).

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core rail |
| VSS | supply | ground |
| INP | input | VREF |
| INN | input | TAP |
| OUTP, OUTN | output | to the salatch INP and INN |

## Bias

The tail is twice the current of a resistor-fed mirror: 240 um of rppd from VDD into a long diode-connected NMOS (W 0.5 um, L 6 um). The diode runs at a high overdrive, where its Vgs rises with temperature, which holds the current rise from tt to ff_hot to about 23%. Four stacked units of the same NMOS take a quarter of the reference into the PMOS diode MPB (3 um by 6 um). Two copies of MPB on each output give half of the current of each input device. The resistors carry the other half, so the output common mode is set by the same reference as the tail. No part of the preamp is self-biased, so it needs no start-up circuit.

## Kickback and recovery

There is no filter capacitor on the outputs. The kick of the latch at the start of evaluation and at reset must decay within the 10 ns reset phase, and an output capacitor that absorbs the kick also slows that decay. The input pair is kept small (6 um2 of gate) because its gate-drain capacitance carries the common-mode kick of the outputs onto TAP. VREF is decoupled on chip and TAP is not, so that kick reaches the input as a differential error with a fixed sign.

## Results

Figures are from the comparator testbench on the schematic. One preamp and latch make every figure, so that mismatch shows in all of them. The gain is the DC gain between inputs 1 mV either side of the comparator's own trip point, with the latch held in reset. The recovery is the output differential 0.1 ns before the tenth sample, after nine samples of the same decision, against the DC output for the same input, each measured from the output at the trip point. It must be at least 0.7 for both decisions. The supply current is averaged over four clock cycles.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain | 7.93 | 9.21 | 7.21 |
| recovery, decision 1 | 0.94 | 0.90 | 0.99 |
| recovery, decision 0 | 1.08 | 1.11 | 1.03 |
| ipre_ua | 12.39 | 9.59 | 15.25 |

The current rises 23% from tt to ff_hot. Over ten mismatch samples the lowest gain is 7.86 at tt, 9.11 at ss_cold and 7.16 at ff_hot, and the lowest recovery is 0.90, 0.88 and 0.93.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Gain 5.92 at ff_hot in the first cut | The gain of a resistor-loaded pair is its drop times gm/I, and gm/I falls at 85 C. A larger drop pushed the input pair out of saturation (gain 4.9 at ff_hot with 240 um loads). | PMOS sources carry half of the current, so the loads are larger for a smaller drop. |
| Output at the sample 0.12 to 0.43 of the DC output in the first cut | The 40 fF output capacitors slowed the recovery to about 4 ns, and the 24 um by 1 um input pair coupled the common-mode kick onto TAP. | Output capacitors removed, input pair reduced to 12 um by 0.5 um, latch input pair reduced. |
| Gain figure depended on the output capacitors | The DC copy shared VREF with the copies whose latches were clocked, so their kicks reached it. | Every figure now comes from one instance in successive runs. |

## Open items

The input pair gate leakage shifts TAP by about 0.3 mV through 100 kOhm. It is part of the measured offset and has not been checked against the divider's real source. The smaller input pair changed the load on TAP, so the divider's CCT was resized with it. Any later change of the input pair must be followed by the divider_lag testbench.
