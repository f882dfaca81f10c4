# Feedback divider

The divider scales VOUT down to the comparator's 0.9 V reference. It is a string of 425 equal rhigh units (w 1.8 um, l 1.09 um, about 0.93 kOhm each, 396 kOhm in all) from VOUT to VSS. Taps 138 to 169 are counted from the VSS end, and code k on TRIM4..TRIM0 selects tap 169 - k. Code 16 selects tap 153, so the ratio is exactly 153/425 = 0.3600 and VOUT regulates at 2.500 V with VREF at 0.9 V.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core rail, n-wells of the selection tree |
| VSS | supply | ground, rhigh bodies |
| VOUT | input | divided output |
| TRIM0..TRIM4 | input | static code, TRIM0 is the LSB |
| TAP | output | selected tap, to the preamp INN |

Every unit is its own instance. Merging the untapped runs into long resistors would lump their capacitance at the ends and change the share of head resistance, so the ratio and the tap lag would both be wrong. The unit area sets the ratio mismatch, which must stay under 1% (3 sigma).

A binary tree of five levels of sg13_lv transmission gates selects the tap without a decoder. The PMOS of each gate carries the 0.82 to 1.07 V taps and its n-well sits on VDD. The complements of the TRIM pins are made by five inverters inside the cell.

## Tap lag

The string capacitance, the tree and the preamp input would make TAP lag a VOUT ramp by about 38 ns at tt. Two cap_cmim capacitors from VOUT cancel it: CCS (about 190 fF) at tap 153 for the string and CCT (about 38 fF) at TAP for the local load. No ramp current then flows through the tree, whose on-resistance would otherwise add its own lag. Their bottom plates are on VOUT, and the estimated plate and wiring capacitances are drawn in the schematic.

## Results

Figures are from the divider_lag testbench on the schematic. The lag is taken 150 ns into a 2.3 to 2.7 V ramp (and back) at 2 mV/ns, which is 40 mV per 20 ns pump cycle, against the tap held at the same VOUT. The worse of rise and fall is reported.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio16 | 0.36000 | 0.36000 | 0.35999 |
| ratio0 | 0.39764 | 0.39762 | 0.39764 |
| ratio31 | 0.32470 | 0.32471 | 0.32470 |
| idiv_ua at 2.5 V | 6.19 | 4.33 | 9.16 |
| tap_lag_ns | 0.73 | 4.80 | 3.10 |

## Special cases

The compensation is a fixed MIM value against the rhigh and MOS capacitance, which follow other corners. With the cap corner at -10% the ss_cold lag is 4.8 ns against the 5 ns limit, and it swings the other way at ff_hot. You should expect this margin to move with extraction. The lag at codes other than 16 is not measured yet, and ratio mismatch has not been simulated yet (the unit area was chosen from the kit's rhigh mismatch parameters).
