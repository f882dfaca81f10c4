# Comparator preamplifier

The preamp is an sg13_lv NMOS pair (W 24 um, L 1 um, 4 fingers) with rppd loads of about 60 kOhm. It gives a gain of about 6.5 ahead of the StrongARM latch and keeps the latch's kickback off TAP and VREF. INP takes VREF and INN takes TAP, so OUTP rises when VREF is above TAP.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core rail |
| VSS | supply | ground |
| INP | input | VREF |
| INN | input | TAP |
| OUTP, OUTN | output | to the salatch INP and INN |

The tail is twice the current of a resistor-fed mirror: 240 um of rppd from VDD into a long diode-connected NMOS (W 0.5 um, L 6 um). The diode runs at a high overdrive, where its Vgs rises with temperature, which holds the current rise from tt to ff_hot to about 23%. No part of the preamp is self-biased, so it needs no start-up circuit. The loads drop about 0.4 V, which keeps the input pair in saturation with VDD at 1.08 V and the inputs at 0.9 V. A 40 fF cap_cmim on each output absorbs most of the latch kick.

## Results

Figures are from the comparator testbench on the schematic. The gain is the DC gain with the latch held in reset. The supply current is averaged over five clock cycles.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain | 6.51 | 7.42 | 5.92 |
| ipre_ua | 11.45 | 8.87 | 14.09 |

## Special cases

The gain at ff_hot is 5.92, which is below the range of 6 to 10. The output recovery after the latch reset is not complete when the next sample is taken. The differential output at the sample is 1.9 times the input at tt and only 0.41 times at ff_hot, against a DC gain near 6 to 7. The decisions in the testbench are still correct at every corner. Both need work before the corners close. The input pair gate leakage is seen as about 0.2 mV on TAP through 100 kOhm, and this has not been checked against the divider's real source.
