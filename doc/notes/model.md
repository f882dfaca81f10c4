# Equivalent model of the pump

The equivalent model reduces the pump (clkgen, cp_drv and cp_core) to four numbers at each corner, after the equivalent model of Section II of "Charge Pumps for Ultra-Low-Power Applications: Analysis, Design and New Solutions" (Fig. 4, equations 1 to 6). The real-number model of the macro takes its pump from these numbers. taiga/equivalent.py holds the model and its fit, and the `model_check` bench (taiga/model_check.py) fits it at the corner that signoff gives it and compares it with the transistors.

## Equations

The pump has two stages, two branches in antiphase and an ideal gain of three. Its charge-transfer switches have no threshold drop, so V_T is taken as zero, and the input and the plate clocks both swing VDD (V_IN = V_CK = VDD). Equation 5 of the paper then reads

    VOUT = (1 + N_eff) VDD - R_CP(f) IOUT

and equation 3 gives the output resistance as the root-sum-square of its slow- and fast-switching limits:

    R_CP(f) = sqrt(R_SSL(f)^2 + R_FSL^2),   R_SSL(f) = N_eff / (f C_CP)

Equation 6 puts every loss that does not scale with the load into the input conductance G_IN of equation 1, which is proportional to f. In regulation the pump runs in bursts, so the model applies that loss as a charge Q_loss for each cycle that the pump runs, not as a conductance that draws all the time:

    I_IN = (1 + N_eff) IOUT + Q_loss f_active

A continuous G_IN would also draw the loss through every skipped cycle, which overstates the no-load power many times over. G_IN is still reported, as the conductance that draws the same current with the pump running at 50 MHz, G_IN = Q_loss f / VDD.

| Parameter | Figure | Meaning |
|---|---|---|
| N_eff | n_eff | effective number of stages, 2 for an ideal pump; the top-plate parasitics lower it, and the curvature of the transistors' VOUT-IOUT line moves it |
| C_CP | c_cp_pf | pumping capacitance that sets R_SSL, C in R_SSL = N_eff/(fC) of equation 3 (not the self-capacitance of equation 2b, which is negligible beside the 500 pF load) |
| R_FSL | r_fsl_kohm | fast-switching limit of R_CP, set by the switches' on-resistance |
| R_CP | r_cp_kohm | output resistance at 50 MHz |
| Q_loss | q_loss_pc | input charge lost per active cycle (plate parasitics, gate drives, clock buffers and clkgen) |
| G_IN | g_in_us | Q_loss as a conductance at 50 MHz, for comparison with equation 1 only |

The real-number model uses Q_loss, not G_IN.

## Fit

The bench runs clkgen, cp_drv and cp_core free, as the `openloop` bench does (1 Ohm and 1 nH supply, clock through 50 Ohm with 150 ps edges, VOUT held through 1 Ohm, estimated wires between the cells, start near the operating point from .ic). One run at 50 MHz and one at 25 MHz each hold VOUT at 2.0, 2.25, 2.5 and 2.7 V in turn. At 50 MHz the first point settles for 8 cycles and each later one for 5, and at 25 MHz for 4 and 3, because the slower clock completes more of each transfer. Each point is then averaged over 4 whole cycles. A point whose output current moves by more than 1% between the two halves of its window is refused. VOUT is never held at 3.0 V, which would take a stage-2 node to 3.41 V at ff_hot.

At each point the bench measures the output current, the supply current with the pump running, the supply voltage at the pins and the highest voltage on any node of cp_core. The fit uses the 2.0, 2.25 and 2.7 V points at both frequencies:

1. VOUT = (1 + N_eff) VDD - R_CP(f) IOUT is linear in 1 + N_eff and in one R_CP for each frequency, and is solved by least squares over the six points.
2. R_CP(f)^2 = R_SSL(f)^2 + R_FSL^2 is linear in (N_eff/C_CP)^2 against 1/f^2, so two frequencies give C_CP and R_FSL. One frequency fixes R_CP only.
3. Q_loss is the mean of (I_IN - (1 + N_eff) IOUT)/f over the six points.

The 2.5 V point at 50 MHz is held out. `error_pct` is the magnitude of the model's error on its output current, and `error_signed_pct` gives its sign (positive when the model predicts more current than the transistors deliver). The specification's agreement row (model_agreement) holds the magnitude within 10%.

A point that is missing, not a number, has output current into the pump or a supply current below its output current stops the bench with the point named, as does a fit that leaves C_CP or R_FSL without a physical value.

## Drawn capacitance

The row model_c_cp compares the C_CP that the transistors show with the C_CP of the capacitors drawn in cp_core. Each branch pair (X1 with X2, Y1 with Y2) pumps through its stage-1 and stage-2 capacitors in series once a cycle, so its slow-switching resistance is (1/C1 + 1/C2)/f, and the two pairs work in parallel. With equal pairs this is the R_SSL = (1/C1 + 1/C2)/(2f) of the architecture. Written as R_SSL = N_eff/(f C_CP), the drawn value is

    C_CP,drawn = N_eff (C1A C2A/(C1A + C2A) + C1B C2B/(C1B + C2B))

C1A to C2B are measured by an AC run of the cap_cmim devices of the simulated netlist, grouped by the plate drive (PLA1, PLB1, PLA2, PLB2) that their bottom plate sits on. The plate drives are ports, so the grouping holds in an extraction that fails LVS, and a unit whose top plate reaches no pumped node still counts as drawn. Such a unit pumps nothing, so the C_CP that the transistors show falls below the drawn one.

The pump runs where its two limits are alike (R_SSL 1.3 to 1.5 kOhm against R_FSL 1.1 to 1.4 kOhm at 50 MHz), and there the root-sum-square of equation 3 reads up to 7% above the exact output resistance of equation 2a. Taken from the root-sum-square, C_CP came out 10.2% above the drawn value at ss_cold, 2.0% above at tt and 1.4% below at ff_hot. The row therefore takes C_CP from the same two fitted resistances through equation 2a with N = 2:

    R_CP(f) = (R/delta) x (N coth x + csch x),   x = 1/(f tau),   tau = R C (1 + alpha_T)/delta

The ratio R_CP(25 MHz)/R_CP(50 MHz) fixes x, R_CP(50 MHz) then fixes R/delta, and C_CP = (N_eff/N) tau/(R/delta). This is c_cp_exact_pf, and c_cp_error_pct is its difference from C_CP,drawn. The model itself keeps the root-sum-square C_CP (c_cp_pf), which reproduces both fitted resistances exactly. Note that equation 2a is derived for a Dickson pump with equal stage capacitors, and this pump has 12 and 16 pF stages, so a few percent of difference remain.

## Results

Each column comes from `signoff sim signoff/taiga_pump.toml model_check --corner CORNER -j 2 --out build/sim_model_CORNER` on commit 4d13c0b, with cp_core, cp_drv and clkgen extracted. Currents are in uA with VOUT held at 2.5 V at 50 MHz.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| n_eff | 2.0041 | 1.9260 | 2.0649 |
| c_cp_pf (root-sum-square, used by the model) | 28.17 | 26.31 | 30.86 |
| r_fsl_kohm | 1.261 | 1.416 | 1.148 |
| r_ssl_kohm at 50 MHz | 1.423 | 1.464 | 1.338 |
| r_cp_kohm at 50 MHz | 1.901 | 2.037 | 1.763 |
| q_loss_pc | 8.52 | 8.61 | 8.43 |
| g_in_us at 50 MHz | 355.7 | 399.4 | 320.1 |
| c_cp_exact_pf | 26.73 | 24.83 | 29.33 |
| c_cp_drawn_pf | 27.60 | 23.88 | 31.27 |
| c_cp_error_pct (row model_c_cp, within 10%) | -3.14 | +3.99 | -6.21 |
| IOUT, transistors | 601.56 | 333.93 | 897.27 |
| IOUT, model | 577.76 | 322.00 | 870.97 |
| error_pct (row model_agreement, within 10%) | 3.96 | 3.57 | 2.93 |
| error_signed_pct | -3.96 | -3.57 | -2.93 |
| iin_error_pct | -3.87 | -2.83 | -3.37 |
| vnode_max_v (at 2.7 V) | 3.150 | 3.111 | 3.205 |
| wall time, two ngspice runs side by side | 96 s | 90 s | 107 s |

The model predicts less current than the transistors at 2.5 V because their VOUT-IOUT line is curved: at tt and 50 MHz the slope is 2.8 kOhm between 2.0 and 2.25 V and 1.8 kOhm between 2.5 and 2.7 V, as the gate drives grow with VOUT. The supply current follows from the output current, so its error is about the same. The 2.0 V point is the model's worst (+2.9% at tt, 50 MHz), and the 25 MHz points lie within 4%. The highest node is the well of a stage-2 output switch (WOX2) at 2.7 V.

## Planted fault

tests/faults/cp_core_stage1_unit_open.patch leaves out the via stack that joins one plate gap's TopMetal2 strap to the X1 riser, so four stage-1 sub-devices of branch A (one 4 pF unit) keep their bottom plates on PLA1 and their top plates off X1. The patched cell still extracts, but LVS fails (15 cap_cmim groups against 14, and a floating top-plate net). signoff then simulates the extraction with the layout's own net names, so cp_core labels every inner net on its track, and the bench's .ic still reaches the pump's nodes.

`signoff sim signoff/taiga_pump.toml model_check --corner tt -j 2` on a copy of commit 4d13c0b with the patch applied gives c_cp_exact_pf 23.71 against 27.30 drawn, so c_cp_error_pct is -13.15% and model_c_cp fails. The model still fits the faulted pump (error_pct 3.77), so model_agreement holds, and the highest node stays at 3.149 V. At ff_hot the same copy gives -15.73% (26.02 against 30.88 pF drawn, error_pct 2.86). At ss_cold, where the clean error is +4.0%, the fault is not expected to cross 10% and was not run. A row is missed when any corner misses it, so the fault is caught at tt and ff_hot.
