# Feedback divider

The divider scales VOUT down to the comparator's 0.9 V reference. It is a string of 425 equal rhigh units (w 1.8 um, l 1.09 um, about 0.93 kOhm each, 396 kOhm in all) from VOUT to VSS. Taps 138 to 169 are counted from the VSS end, and code k on TRIM4..TRIM0 selects tap 169 - k. Code 16 selects tap 153, so the ratio is exactly 153/425 = 0.3600 and VOUT regulates at 2.500 V with VREF at 0.9 V.

The schematic is xschem/divider.sch. Open and edit it in xschem with the project's xschemrc (`xschem --rcfile xschem/xschemrc xschem/divider.sch`).

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core rail, n-wells of the selection tree |
| VSS | supply | ground, rhigh bodies |
| VOUT | input | divided output |
| TRIM0..TRIM4 | input | static code, TRIM0 is the LSB |
| TAP | output | selected tap, to the preamp INN |

Every unit is its own instance. Merging the untapped runs into long resistors would lump their capacitance at the ends and change the share of head resistance, so the ratio and the tap lag would both be wrong. The unit area sets the ratio mismatch, which must stay under 1% (3 sigma).

A binary tree of five levels of sg13_lv transmission gates selects the tap without a decoder. TRIM0 drives the level next to the string and TRIM4 the level at TAP. The PMOS of each gate carries the 0.82 to 1.07 V taps and its n-well sits on VDD. The complements of the TRIM pins are made by five inverters inside the cell.

## Tap lag

The string capacitance, the tree and the preamp input would make TAP lag a VOUT ramp by about 38 ns at tt. Two cap_cmim capacitors from VOUT cancel it: CCS (about 190 fF) at tap 153 for the string and CCT (6 fF) at TAP for the local load. No ramp current then flows through the tree, whose on-resistance would otherwise add its own lag. Their bottom plates are on VOUT, and the estimated plate and wiring capacitances are drawn in the schematic.

The compensation is a fixed MIM value against rhigh and MOS capacitance, which follow other corners. The cap corner is -10% at ss_cold and rhigh is highest there, so TAP lags. At ff_hot the MIM is +10% and TAP leads. CCT is sized so that the two are about equal. CCT depends on the preamp input capacitance, so the divider_lag testbench must be rerun after any change of the preamp input pair.

## Results

Figures are from the divider_lag testbench on the schematic. The lag is taken 150 ns into a 2.3 to 2.7 V ramp (and back) at 2 mV/ns, which is 40 mV per 20 ns pump cycle, against the tap held at the same VOUT. The worse of rise and fall is reported, and a negative sign means that TAP leads.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio16 | 0.35720 | 0.35602 | 0.35810 |
| ratio0 | 0.39467 | 0.39341 | 0.39563 |
| ratio31 | 0.32211 | 0.32102 | 0.32295 |
| idiv_ua at 2.5 V | 6.29 | 4.44 | 9.26 |
| tap lag, rise, ns | -0.97 | 2.64 | -2.69 |
| tap lag, fall, ns | -1.56 | 2.04 | -3.11 |
| tap_lag_ns | 1.56 | 2.64 | 3.11 |

The ratios above are low by 0.8% at tt and 1.1% at ss_cold because of the simulator option rshunt=1e10 in the sign-off configuration, not because of the circuit. It puts 100 GOhm from every node to ground, including the internal nodes of each rhigh unit, and about 150 nA leaves the 6 uA string along its length. With the option removed, the same netlist gives 0.36000 at tt (0.35997 with rshunt=1e12). The limits on ratio16 cannot be met until that option is raised or removed.

## Ratio mismatch

Ten fixed-seed mismatch samples at tt (`signoff sim signoff/taiga_pump.toml divider_lag --corner tt --samples 10 -j 2`) give ratio16 from 0.35532 to 0.35746, with a mean of 0.35657 and a sigma of 0.00079. Three sigma is 0.66% of the ratio against the budget of 1%. The same run at ss_cold and ff_hot gives a three-sigma spread of 0.68% and 0.64%. Ten samples give sigma to about 25%, so this is an estimate. The mean lies with the rshunt error described above.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| TAP led by 8.9 ns at tt and 8.8 ns at ff_hot after the preamp change | The preamp input pair was reduced from 24 um by 1 um to 12 um by 0.5 um, so the 37 fF CCT overcompensated the smaller load. | CCT reduced to 2 um by 2 um (6 fF). |
| ss_cold lag of 4.8 ns in the first cut, with little margin | The corner spread of the compensation was not centred. | CCT now sets ss_cold at 2.6 ns and ff_hot at -3.1 ns. |
| ratio16 at 0.3572 in the sign-off runs | rshunt=1e10 in the simulator options loads every string node. | Open. The option has to change in the sign-off configuration. |

## Simulation cost of the unit string

Each rhigh unit is an r3_cmc instance with internal nodes. A 2 us transient of the divider alone at tt, with a 0.1 ns maximum step (21,206 steps), takes 95 s of CPU with the 425 units and 40 s with the untapped runs merged into two resistors (33 units). The string therefore adds about 2.6 ms to every time step, which is about 26 s of CPU per simulated us at that step. The closed-loop benches were not rerun with the merged string, so its share of their time is not measured. The string stays as drawn, because merging changes the ratio and the lag.

## Planted fault

tests/faults/divider_trim_bits_swapped.patch exchanges the select pins of the last two levels of the tree. Applied to a copy of the checkout, with the netlist rebuilt and the divider_lag deck run by hand at the sign-off models and options, it gives these ratios.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio16, design | 0.35720 | 0.35602 | 0.35810 |
| ratio16, with the fault | 0.37593 | 0.37471 | 0.37686 |

Codes 0 and 31 are not changed by the fault.

## Open items

The lag at codes other than 16 is not measured.
