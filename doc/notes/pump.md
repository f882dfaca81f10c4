# Pump core and drivers

The pump is a two-stage, dual-branch cross-coupled charge pump with an ideal gain of three (cp_core), driven by its own plate and gate clock buffers (cp_drv). Branch A holds X1 and X2, branch B holds Y1 and Y2, and V1 joins the stages. The plates of X1 and Y2 follow CKA, those of Y1 and X2 follow CKB, so X1 delivers into V1 while X2 charges from it, and the other branch does the same half a cycle later.

## Ports

Both cells share the plate and gate clock nets, in the same order.

| cp_drv | cp_core | Level | Function |
|---|---|---|---|
| VDD, VSS | VDD, VSS | core rail | supply |
| PHA, PHB, CKA, CKB | | VDD | phase and plate clocks from clkgen |
| PRE | PRE | VDD | high forces the rest state and precharges V1 and VOUT |
| | VOUT | up to 2.7 V | pump output |
| PLA1, PLB1, PLA2, PLB2 (out) | PLA1, PLB1, PLA2, PLB2 | VDD | plates of X1, Y1, X2, Y2 |
| GA, GAN, GB, GBN (out) | GA, GAN, GB, GBN | VDD | gate clocks, high only while the switches of that phase may conduct, and their complements |
| PREB (out) | PREB | VDD | complement of PRE |

Port order: cp_drv is `VDD VSS PHA PHB CKA CKB PRE PLA1 PLB1 PLA2 PLB2 GA GAN GB GBN PREB` and cp_core is `VDD VSS VOUT PRE PLA1 PLB1 PLA2 PLB2 GA GAN GB GBN PREB`.

## Normal operation

Every switch is driven by a gate that does not depend on the load.

| Switch | Device | On drive | Off level |
|---|---|---|---|
| stage-1 input (VDD to X1) | sg13_hv_nmos 20u/0.45u | coupled pair on V1, gate at V1 + VDD | V1 |
| stage-1 output (X1 to V1) | sg13_hv_pmos 40u/0.4u | pulled to VSS | V1 |
| stage-2 input (V1 to X2) | sg13_hv_pmos 40u/0.4u | pulled to VSS | X2 |
| stage-2 output (X2 to VOUT) | sg13_hv_pmos 30u/0.4u | pulled to VSS | VOUT |

Each PMOS gate has an sg13_hv_nmos pull-down gated by GA or GB and an sg13_hv_pmos pull-up to V1, X2 or VOUT. The pull-ups are gated by small capacitively coupled pairs on V1 and VOUT, which swing from the rail minus VDD to the rail and are timed from GA and GB. When a phase ends, the pull-downs release and the pull-ups turn on in the same edge, so every switch of the outgoing phase is off before the plates move. Every PMOS switch has its own well, held at the higher of its two terminals by a two-transistor bulk selector (12u sg13_hv_pmos each). With 6u selectors the stage-1 output well lagged V1 by 0.31 V at ss_cold and VOUT 2.7 V, over the project's 0.3 V bound; 12u brings the largest forward well bias to 0.20 V at tt, 0.28 V at ss_cold and 0.23 V at ff_hot, with R_CP 2.03 kOhm at ss_cold against 2.01 (`signoff sim signoff/taiga_pump.toml openloop`, one corner at a time). In the drawn core the stage-1 output wells (WX1, WY1) carry 25 to 28 fF of wiring, mostly to V1 and to the switch gate (GOX1, GOY1), and with 12u selectors they lagged the rising X1 and Y1 by up to 0.34 V at ff_hot. The selector that ties each of these wells to its pumped node (MS1A1, MS1B1) is therefore 36u in three fingers, while its partner stays at 12u. Extracted, the largest forward well bias is then 0.21 V at tt and ss_cold and 0.27 V at ff_hot, with R_CP 2.12 kOhm at ss_cold against 2.10. A 48u selector gave 0.270 V at ff_hot, no better than 36u.

cp_drv delays CKA and CKB by about 0.5 ns (four inverters loaded with 40 fF) before the plate buffers. The gate clocks of the incoming phase are gated by a plate of that phase (GA waits for PLB2 to rise, GB for PLA2), so no switch turns on before the plates have moved. The dead time that the switches see is therefore longer than clkgen's 0.3 to 0.5 ns, and the reverse charge stays under 0.3% of the forward charge. A 100 pF cap_cmim on VDD inside cp_drv holds the rail while the switches stop drawing in the dead time. Without it, the 1 nH supply lead lifted VDD by about 0.27 V at ff_hot and the stage-2 nodes reached 3.46 V.

The flying capacitors are 4 pF cap_cmim units repeated as separate instances, three for each stage-1 branch (12 pF) and four for each stage-2 branch (16 pF). The bottom plate sits on the plate drive. The schematic carries plain capacitors as estimates of the bottom plates (5% of the MIM), the top plates and the wiring until the layout is extracted.

## Results

The testbench `openloop` runs clkgen, cp_drv and cp_core free at 50 MHz with VOUT held at 2.0 V and then at 2.7 V through 1 Ohm. CLK comes from a 50 MHz source through 50 Ohm with 150 ps edges, and EN is tied to VDD through 1 kOhm, so the supply current and efficiency include clkgen. Thresholds are taken at 100 nA times W/L from replica devices at the switches' source-body voltage (NMOS source on VDD, body on VSS, PMOS well on the source). Overdrive is the gate-source voltage 50 ps before the PH edge that ends each transfer minus that threshold, taken as the worst of the two branches at VOUT 2.0 V. Figures are from the schematic, produced with `signoff sim signoff/taiga_pump.toml openloop --corner tt,ss_cold,ff_hot -j 2`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iout at 2.0 V (uA) | 855 | 569 | 1152 |
| iout at 2.7 V (uA) | 504 | 221 | 800 |
| R_CP (kOhm) | 2.03 | 2.03 | 1.99 |
| supply current at 2.0 V (uA) | 3027 | 2134 | 4001 |
| efficiency at 2.7 V (%) | 56.5 | 48.1 | 54.9 |
| overdrive, stage-1 input (V) | 0.72 | 0.51 | 0.86 |
| overdrive, stage-1 output (V) | 0.99 | 0.81 | 1.17 |
| overdrive, stage-2 input (V) | 0.90 | 0.69 | 1.07 |
| overdrive, stage-2 output (V) | 1.44 | 1.31 | 1.59 |
| highest node (V) | 3.13 | 3.08 | 3.23 |
| lowest flying node (V) | 0.41 | 0.49 | 0.37 |
| largest forward well bias (V) | 0.20 | 0.28 | 0.23 |
| reverse charge at VOUT, worst edge (%) | 0.24 | 0 | 0.33 |
| plate edge, 16 pF branch (ns) | 0.20 | 0.22 | 0.17 |

The R_CP and forward well bias rows are from the 12u bulk selectors; the other rows are from the 6u selectors, and the overdrives moved by less than 0.02 V with 12u. The highest node at VOUT 2.7 V is a stage-2 node. Against the pulse sources that stood in for clkgen before, the efficiency at 2.7 V is 0.7 to 1.8 points lower, mostly the clkgen supply (36 uA at tt, 52 uA at ff_hot) and the slower plate-clock inputs. With VOUT held at 2.5 V (the deck with pulse sources, run once outside signoff) the highest node was 3.12 V at ff_hot, on the stage-1 input gate pair.

## Precharge and start-up

While PRE is high, cp_drv forces the rest state (GA and the CKA plates low, GB and the CKB plates high). Two sg13_hv_pmos switches, each with its own bulk selector, charge the pump from VDD: MPO (200u) charges VOUT and MPV (20u) charges V1. Each has its own level shifter. PG swings between VSS and VOUT, PV between VSS and V1. When PRE falls, PG follows VOUT and PV follows V1, so both switches stay off, also when V1 runs ahead of VOUT at the start of pumping.

A transient deck outside signoff (clkgen, cp_drv and cp_core from 0 V, 500 pF of cap_cmim and 0.3 pF at VOUT, 200 uA load, PRE high and EN low until 652 ns, then pumping until 1 us, schematic) gave these figures. The precharge draw is the average supply current from 20 to 640 ns.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VOUT at 640 ns (V) | 1.183 | 1.021 | 1.308 |
| V1 at 640 ns (V) | 1.200 | 1.080 | 1.320 |
| precharge draw (uA) | 1093 | 937 | 1224 |
| lowest flying node after the pump starts (V) | -0.0003 | -0.041 | 0.006 |

The precharge must act only while VOUT and V1 are below VDD, because a reset while regulating would otherwise turn MPO and MPV on with VOUT at 2.5 V and V1 near 1.8 V, and discharge them into a rail that can't sink current. Two small detectors, one on VOUT and one on V1, enable the level shifters' pull-downs (MLN5 in series with MLN1, MLN6 with MLN3). Each detector is a diode-connected sg13_hv_pmos on the node (MAO, MAV, 2u/1u) that mirrors into a 1u/1u sg13_hv_pmos on VDD (MBO, MBV), with 0.6u/8u sinks gated by PRE. Its output (ALO, ALV) rises only while VDD is above the node by about 0.1 V, set by the 2:1 width ratio, and is held low by MRO and MRV while PRE is low. The sinks draw 0.3 to 1 uA each, only while PRE is high. A DC sweep of the VOUT detector alone (tt, 1.2 V) gave ALO at 1.11 V with VOUT at 1.0 V, 0.25 V with VOUT 60 mV below VDD and 0.13 V at VDD. The level shifters latch, so a precharge that has started runs to VDD even as the detector output falls near the end. While PRE is low, MHO and MHV (0.5u) hold the detectors' diode nodes NGO and NGV on VOUT and V1, gated by PGN and PVN. Without them those nodes floated, and closed-loop runs stopped on a time step too small far more often: startup at tt needed three and more attempts and passed signoff's time-out, while with them startup and reset at tt each finished on the first attempt (`signoff sim`, one run each, so this is one observation, not a rate). During a long reset the hold keeps the detector off until VOUT or V1 is a threshold below VDD, after which the precharge still runs to VDD.

The bench `reset` regulates at 200 uA, holds RSTN low for 1 us and releases it. It prints the charge returned into the supply, as the largest fall of the charge drawn from the bench source over any interval, and the time from the release until VOUT is back within 2% of its valley before the reset.

| Figure (schematic) | Without detectors, tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| charge returned into the supply (pC) | 614 | 0.14 | 0.09 | 0.19 |
| back in regulation after the release (us) | 1.66 | 1.23 | 1.74 | 1.04 |

These come from `signoff sim signoff/taiga_pump.toml reset --corner CORNER`, one corner at a time. The log of the ss_cold run in the CI run of 6a4b818, which started V1 at the level that the stage capacitances set rather than halfway between VDD and VOUT, read 6.8 pC; with the start that the benches use now it reads 0.09 pC. Where those 6.8 pC flowed was not traced. The 0.64 us after the release is the controller's precharge count, during which the pump stays in its rest phase.

MPV was first fed from VOUT. V1 then reached only 0.86 V at 640 ns at ss_cold (VOUT 1.015 V), because MPV saw little more than a threshold of gate drive while VOUT was low, and Y2 fell to -0.21 V once pumping started. Feeding MPV from VDD with a gate shifted to V1 brings V1 to VDD at every corner. The precharge draw rises from 920 to 937 uA at ss_cold (the same deck with the earlier cp_core), which is the charge of the stage capacitors on V1. Most of the draw is the 200 uA load and the charge of the 500 pF at VOUT.

## Known limits

- The openloop deck needs `.option rshunt=1e10`, because the flying, pair and well nodes have no DC path at -40 C and the operating point fails without it. Every closed-loop deck will need the same.
- cp_drv draws about 470 uW at tt and 50 MHz into estimated loads (schematic, outside signoff). About 250 uW of that charges the estimated bottom plates and 65 uW the gate clock loads. Its own loss, about 150 uW, is 5.4% of the input power at VOUT 2.5 V (2.79 mW), just above the 5% budget, and with the plates the total is about 17%.
- Own loss of cp_drv is not yet reduced. By estimate (eight 40 fF delay stages at 1.2 V and 50 MHz, about 30 uW), its share would come down to about 4.3% if the plate delay lines were removed, which clkgen's dead times of 0.35 to 0.46 ns may allow because the gate clocks already wait for the plates. That has not been tried, and it needs a reverse-charge check at ff_hot.
- The precharge figures above the detectors come from a scratch deck, not from a signoff bench. The startup bench covers the same sequence in closed loop.

## Highest node

The bench `vmax` starts the macro from 0 V at code 31, the highest VOUT (2.77 V), with no load and steps to 200 uA at 2.4 us. It watches every node of cp_core and cp_drv, which `taiga.deck --highest` lists from the netlist that the run simulates, so an extracted netlist brings its own nodes. At ff_hot (schematic, `signoff sim signoff/taiga_pump.toml vmax --corner ff_hot`, cp_core without the precharge detectors, which are off in this run) the highest node is WOX2, the well of the stage-2 output switch of branch A, at 3.278 V. With the detectors, the CI run of 6a4b818 gave 3.279 V at ff_hot, 3.239 V at tt and 3.109 V at ss_cold. The row node_maximum (3.3 V) is met, but the aim of 3.2 V is not.

Rebalancing the stage capacitors to lower V1 was tried (10 pF and 18 pF a branch as 2 pF units, in place of 12 pF and 16 pF). The highest node moved by only 7 mV, to 3.271 V, while R_CP rose from 2.03 to 2.16 kOhm at ss_cold and the stage-1 input overdrive fell from 0.51 to 0.46 V, so the change was not kept. A run of the same start-up with every pump node saved (scratch deck, that capacitor trial) showed why: WOX2 peaks 1.72 us into the run, just as VOUT reaches its target, while X2 itself peaks at 3.157 V at the same instant and V1 at 2.07 V. The well overshoots its selector's higher terminal by 0.11 V. The stage-1 input gate pair (GIX1) peaks at 3.18 V. The well overshoot is the part to remove next, for example with decoupling of the stage-2 output wells to VOUT, which must be checked against the 0.3 V forward well bias row.

## Schematics

Both cells are drawn and edited in xschem (xschem/cp_core.sch, xschem/cp_drv.sch). Each branch of cp_core reads left to right from VDD through the four switches to VOUT, with each switch's gate driver above it and its well selector below it.

The estimated plate and wire capacitors (0.6 to 0.8 pF on each plate, 0.15 to 0.19 pF on each top plate) are gone from cp_core's sheet, because both cells are drawn (layout/cp_core.tcl, layout/cp_drv.tcl) and every configuration simulates them from their extracted layouts. The design note "Drawn core" has the floor plan, the matching and the extracted figures.
