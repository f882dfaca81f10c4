# Drawn core

The pump core (cp_core), its clock buffers (cp_drv) and the clock generator (clkgen) are drawn in Magic, each by one script in layout/ that places the kit's device generators and wires them by hand. `make layout` writes build/layout/CELL.gds. The other blocks stay schematics, and the top (spice/taiga_pump.spice) joins the cells with estimated wires (spice/core_wires.inc between the drawn cells, the rest beside the instances), each with its length in a comment.

| Cell | Size (um) | Devices | Extracted wiring |
|---|---|---|---|
| cp_core | 551.0 x 271.5 | 94 after merging (56 pumping MIMs as 14 units) | 3698 fF |
| cp_drv | 274.0 x 355.7 | 95 after merging (81 decoupling MIMs as one) | 1215 fF |
| clkgen | 54.6 x 15.0 | 68 | 139 fF |

The cells are placed left to right in signal order: clkgen's outputs on its right edge face cp_drv's inputs on its left edge, and cp_drv's plate and gate outputs on its right edge face cp_core's inputs on its left edge. VOUT leaves cp_core on the right.

## Pump core

Each pumping unit of 4 pF (51.64 um square in the schematic) is a group of four 25.82 um cap_cmim devices, because Magic's generator cuts a side above 30 um. LVS adds the parallel devices by area, so the schematic keeps its units. Stage 1 is an array of 24 devices (12 a branch) in four rows, ABBAAB, BAABBA, BAABBA, ABBAAB, and stage 2 one of 32 (16 a branch), ABBAABBA, BAABBAAB, BAABBAAB, ABBAABBA. Every row and every column holds as many A as B devices, so the two branches share their centroid and a linear gradient in either direction cancels. The top plates (X1, Y1, X2, Y2) are strapped on TopMetal2 and the bottom plates, which the drivers swing, on Metal4 between the columns.

Every PMOS sits in its own n-well with a guard ring wired to its schematic bulk. The wells of the output and stage-2 input switches are the nets of their bulk selectors (WX1, WY1, WIX2, WIY2, WOX2, WOY2, WPO, WPV), and LVS confirms that no well joins another net. The NMOS rings are on VSS.

One row of switches runs along the VDD rail above the arrays, stage-1 devices over the stage-1 array and stage-2 and output devices over the stage-2 array, with the precharge groups at the two ends. Each switch is placed with its pull-up, pull-down and bulk selectors, the PA/QA and PB/QB latch pairs between the stage-1 and stage-2 gate drivers, and the OA/RA and OB/RB pairs between the two output-switch drivers. The ten small boost capacitors (CGX, CGY and the CT pairs) sit above the VDD rail over the switches that their top plates drive.

Between the switches and the arrays runs a channel of shared tracks, so that no two nodes that swing in antiphase lie side by side: the plate tracks are grouped by phase (PLA1 with PLB2, then PLB1 with PLA2) with 8 um between the groups, then the gate clocks, X1, Y2, V1, X2, Y1, VOUT, VDD and VSS, and VSS shields the local rows. Every gate, well and precharge net runs only between its own ends, on one of eleven rows of short Metal3 tracks, and takes a row only where both neighbouring rows are clear along its length. The boosted gate nets carry 10 to 22 fF each and the wells 21 to 42 fF.

In the arrays every other column is mirrored, so that each gap between columns carries the plate line (2.5 um of Metal4) and the top-plate strap (3 um of TopMetal2) of one branch only, and no strap crosses the other branch's units. Rows that hold A beside B are 4 um further apart than rows of the same branch. The capacitance between nets of opposite phase, which costs about four times as much as the same capacitance to ground, is 13 fF between PLA1 and PLB1, 18 fF between PLA2 and PLB2, 19 fF between X1 and Y1 and 28 fF between X2 and Y2, 163 fF over all such pairs.

The branch bench (`branches`, in signoff/taiga_core.toml) reads the pumping capacitors and every parasitic capacitor between the two plates of each branch from the extracted netlist and simulates them at 1 MHz. The project row branch_match holds the larger difference between the A and B branches of a stage to 1%.

| Corner | Stage 1, A / B (pF) | Difference | Stage 2, A / B (pF) | Difference |
|---|---|---|---|---|
| tt | 12.106 / 12.106 | +0.003% | 16.143 / 16.141 | +0.009% |
| ss_cold (cap bcs) | 10.903 / 10.903 | +0.003% | 14.539 / 14.538 | +0.009% |
| ff_hot (cap wcs) | 13.309 / 13.308 | +0.002% | 17.747 / 17.745 | +0.007% |

The figures come from `signoff run signoff/taiga_core.toml` on the layouts of this revision. The difference is the plate wiring, because the MIM areas of the two branches are equal.

## Clock buffers

cp_drv is drawn as two mirrored rows about a shared VDD rail: the A chains (CKA delay, PLA1, PLB2, GA, GAN, PREB) above it and the B chains (CKB delay, PLB1, PLA2, GB, GBN) below, each plate driver at the same x as its partner. The 100 pF decoupling capacitor is a 9 by 9 array of 28.69 um devices below the rows (66,672 um2 against the schematic's 66,667 um2), with its bottom plates on the lower VSS rail and its top plates strapped to VDD on TopMetal1. The generator's w is per finger, so the large output devices are 6 um fingers (MPPLA24 12 of them), and the 15 um PMOS of stages 3 and 4 are three 5 um fingers, which LVS merges; their junction areas differ from the schematic's single finger.

The extracted plate nets agree between the branches within 2 fF: PLA1 56.5 and PLB1 57.5 fF, PLB2 70.5 and PLA2 72.4 fF, GA 27.9 and GB 28.3 fF.

## Checks

signoff/taiga_core.toml is the configuration of kind analog for the three cells: zero errors in the kit's KLayout deck, an LVS match, the row core_output_resistance on the extracted open loop, and the project row branch_match. signoff/taiga_pump.toml simulates the same three cells from their layouts in every closed-loop bench.

| Check | clkgen | cp_drv | cp_core |
|---|---|---|---|
| KLayout DRC, kit deck | no violation | no violation | no violation |
| LVS | 68 devices, 9 ports match | 95 devices, 16 ports match | 94 devices, 13 ports match |
| Extracted wiring | 139 fF | 1215 fF | 3698 fF |

The extracted open loop at ss_cold gives an output resistance of 2.14 kOhm (limit 3 kOhm, `signoff run signoff/taiga_core.toml` on the layouts of this revision, with the 36u selectors and the clock generator's C3), 0.56 V of overdrive on the stage-1 input switch, no reverse charge, and 0.21 V of forward well bias, against 2.03 kOhm, 0.52 V, 0 and 0.28 V on the schematic with 12u stage-1 selectors. The largest forward well bias at ff_hot is 0.27 V, on the stage-1 output wells, which is why MS1A1 and MS1B1 are 36u (see the pump note).

A planted layout fault (tests/faults/cp_core_unit_on_wrong_branch.patch) draws one stage-2 sub-device on branch B where the pattern puts A. branch_match reads 12.5% at every corner and catches it (`signoff run signoff/taiga_core.toml`, faults check); LVS refuses it too.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The kit's MOS generator drew gate pads on Metal2 of 0.26 by 0.29 um, 212 DRC errors (M2.d) in the first cp_core. | The generator's gate via leaves a pad under the Metal2 minimum area. | The scripts stretch each gate pad, or draw their own gate via where the pad also sits too close to the drain and source Metal2 (M2.b, at l 1 um with w 2 um and at w 0.5 um). |
| Long gate bars failed M1.e against the guard ring with `conn_gates 1`, and a gate contact on one side only failed pSD.i and pSD.j. | Generator geometry. | Gates are joined on metal outside the ring, with contacts on both sides. |
| The first drawn cp_core passed DRC and LVS but did not pump: its output current at 2.0 V was negative, the stage-1 input overdrive -0.19 V and the forward well bias 0.50 V at ss_cold. | Every net had a track across the whole 531 um channel, so each boosted gate and well net carried 150 to 250 fF against boost capacitors of 0.5 to 0.8 pF, and neighbouring tracks of antiphase nets coupled 56 to 62 fF (GIX1 to GIY1, PA to QA, WX1 to WY1). | Local nets run only between their own ends on short staggered tracks, the boost capacitors moved beside their switches, and the shared tracks were reordered so that antiphase nodes are never neighbours. Gate nets fell to 10 to 22 fF and the open loop came back to the schematic's figures. |
| With local nets mended, the drawn core regulated at tt with 49.4% efficiency at 200 uA, against 58% with the schematic's plates unloaded. | The plate tracks of the two phases ran 1 um apart across the channel, the A and B plate lines ran side by side between every column, and top-plate straps crossed the other branch's units: 974 fF between nets of opposite phase, 178 fF from PLA1 to PLB1 alone. | Mirrored columns, one branch to a gap, plate tracks grouped by phase with 8 um between the groups. The pairs fell to 163 fF in all, and reg200 at tt (cp_core extracted, BURST2 low) went from 49.4% to 53.9% with the same 12 bursts. |
| In the CI run of f358cae, the first whole run with every drawn cell extracted, the stage-1 output wells lagged X1 and Y1 by 0.341 V at ff_hot (row well_forward_bias, 0.3 V). | The drawn wells carry 25 to 28 fF, mostly to V1 and to the switch gates, and the 12u selector that ties each well to its pumped node works near threshold while X1 rises. | MS1A1 and MS1B1 are 36u (pump note): 0.27 V at ff_hot and 0.21 V at tt and ss_cold, extracted open loop. |
| In the same run the clock generator's dead times spread to 0.205 to 0.672 ns at ss_cold (rows dead_time_least and dead_time_greatest, 0.3 to 0.5 ns). | The phase-path sense outputs carried 8 to 9 fF of wire and the clock path's 5.4 fF, so their delays no longer cancelled across corners (clkgen note). | A 2 um MIM (C3) loads the clock path's sense output to match, and R1 and R2 are 12.2 and 23.2 um: 0.310 to 0.482 ns over the three corners, extracted. |
