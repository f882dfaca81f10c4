# StrongARM latch

The salatch is a StrongARM latch that evaluates while CKC is high and resets while CKC is low. ON falls when INP is above INN. Two inverters drive a NOR SR latch, so DEC goes high on that decision and holds through the reset phase. DEC high means VOUT is below its target.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core rail |
| VSS | supply | ground |
| INP, INN | input | preamp OUTP and OUTN |
| CKC | input | comparator clock, high while CLK is low |
| DEC | output | decision to the controller |

The input pair is 2 um by 0.2 um, so its offset is about 1 mV referred through the preamp. The inverters between the latch and the SR latch give ON and OP the same load in either held state. A NAND SR latch driven straight from ON and OP loaded the two sides differently, depending on the held state, which made the latch repeat its last decision.

## Results

Figures are from the comparator testbench on the schematic, with 1 mV at the comparator input and TAP driven through 100 kOhm. Each copy starts from the opposite held decision, so the first sample must overturn it. The resolve time runs from CKC rising to DEC at 90% or 10% of VDD.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| resolve_ns | 0.49 | 0.91 | 0.34 |
| dec_pos | 1 | 1 | 1 |
| dec_neg | 0 | 0 | 0 |
| kick_mv on TAP, peak | 4.56 | 3.68 | 5.55 |
| icmp_ua, preamp and latch | 13.17 | 10.17 | 16.60 |
