# StrongARM latch

The salatch is a StrongARM latch that evaluates while CKC is high and resets while CKC is low. ON falls when INP is above INN. Two inverters drive a NOR SR latch, so DEC goes high on that decision and holds through the reset phase. DEC high means VOUT is below its target.

The schematic is xschem/salatch.sch. Open and edit it in xschem with the project's xschemrc (`xschem --rcfile xschem/xschemrc xschem/salatch.sch`).

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core rail |
| VSS | supply | ground |
| INP, INN | input | preamp OUTP and OUTN |
| CKC | input | comparator clock, high while CLK is low |
| DEC | output | decision to the controller |

The input pair is 1 um by 0.13 um. Its gate charge is what kicks the preamp outputs, so it is kept small, and the preamp gain of about 8 divides its offset. The inverters between the latch and the SR latch give ON and OP the same load in either held state. A NAND SR latch driven straight from ON and OP loaded the two sides differently, depending on the held state, which made the latch repeat its last decision.

## Results

Figures are from the comparator testbench on the schematic, with TAP driven through 100 kOhm and 50 fF. TAP first ramps from VREF - 12 mV to VREF + 12 mV at 10 mV/us (0.2 mV per clock cycle). The offset is TAP - VREF at the preamp input just before the sample that turned DEC low, less half a ramp step, so the ramp adds at most 0.1 mV and the lag of the preamp about 0.03 mV. Then the same instance is run 1 mV either side of that trip point, starting from the opposite decision. The resolve time runs from CKC rising to DEC at 90% or 10% of VDD. The kick is the peak deviation of TAP over four cycles.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv, nominal | -0.30 | -0.25 | -0.36 |
| resolve_ns | 0.53 | 1.06 | 0.36 |
| dec_pos, dec_neg | 1, 0 | 1, 0 | 1, 0 |
| kick_mv on TAP, peak | 4.10 | 3.18 | 5.02 |
| icmp_ua, preamp and latch | 13.71 | 10.63 | 17.03 |

## Offset under mismatch

Ten fixed-seed mismatch samples at tt (`signoff sim signoff/taiga_pump.toml comparator --corner tt --samples 10 -j 2`) give these offsets in mV: 1.30, -0.90, 2.70, 3.70, 1.11, -3.70, 2.70, 3.90, 0.10 and -0.10. Note that they fall on the 0.2 mV grid of the ramp.

| Corner | Mean, mV | Sigma, mV | Mean plus three sigma, mV |
|---|---|---|---|
| tt | 1.08 | 2.34 | 8.10 |
| ss_cold | 0.83 | 2.18 | 7.37 |
| ff_hot | 1.38 | 2.60 | 9.19 |

The table above was made with an earlier form of the bench. The present bench, run with the same ten samples at each corner for the trim-yield study's drift (`make model-drift` on commit 516365b, three `signoff sim` runs of comparator and divider_lag with `--samples 10`), gives a three-sigma offset of -9.49 mV at tt, -8.57 mV at ss_cold and +11.00 mV at ff_hot (samples from -10.48 to +11.00 mV there). CI judges the row at tt, where it is met; at ff_hot it is missed, and it stands in signoff/pending (comparator_offset_corners). The change of each sample's offset from tt has a sigma of 0.74 mV at ss_cold and 0.68 mV at ff_hot.

The budget is 10 mV. The margin at ff_hot is small, and ten samples give sigma only to about 25%, so these are estimates. The preamp input pair (6 um2 of gate) is expected to set most of it, but the contributions have not been separated. A larger pair reduces the offset but brings back the kick on TAP that the smaller pair removed.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Eight of ten mismatch runs failed with fixed 1 mV inputs | An offset above 1 mV turns the decision of one copy, so its resolve-time measure found nothing and voided the run. | The fixed-input runs are centred on the same instance's own trip point. |
| Eight of ten mismatch runs stopped with 'timestep too small' at node vsl near the end of the ramp | The 1 nH supply inductor had only device capacitance on its node. | The testbench carries 1 pF of estimated rail capacitance of the other blocks on VDD. |
| Negative resolve time at ss_cold and ff_hot | The SR latch settles at power-up, and that first DEC crossing was taken as the target. | The target is counted from 20 ns. |
| One comparator mismatch run (tt, sample 10) stopped with 'timestep too small' 0.07 ns into a rising CKC edge, while only the clock moved | Not found. With the same time points up to the stop, 0.5 fF on the inner node NS2 of a stacked NOR gate let that run through; with those caps and a clock without corners, 8 of 93 mismatch runs at three corners still stopped (design note "Closed-loop benches", section "Design failures met"). | NS1 and NS2 carry 0.5 fF each as an estimate of contacts and metal between the stacked PMOS. The benches run a stopped run again under another integration setting. |
