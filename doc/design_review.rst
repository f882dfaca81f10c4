Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan. A second review of the plan added three cases on the pump core. Each finding below has the fix that was taken and the bench or test that covers it. The figures come from ``signoff sim`` runs of the schematic (openloop, divider_lag, comparator and clkgen_timing at tt, ss_cold and ff_hot, the closed-loop benches at tt) and from the reg200 runs of an unfinished ``signoff run`` of commit 32a54e3. Findings 10 to 13 come from a later review of the landed schematic macro. Their figures come from ``signoff sim`` runs of single benches at single corners, named in each row, and from the CI run named in the README. Findings 19 to 34 come from the review of the whole landed macro at commit bd3bb63, with the project's CI run again on a clean clone. Findings 20 to 25, 31 and 32 are repaired in later steps (the pump-core repairs, then the drawn-core repairs); until then they stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain cross-coupled gates get only their own stage's step. At ss_cold in regulation the stage-1 switches end each transfer with 0.66 V of drive against a threshold near 1 V, so R_CP passes 3 kOhm and start-up slows.
     - breaks output_resistance, startup
     - Every switch has a gate drive that does not depend on the load. See case 3 of the second review for the stage-1 input. The PMOS switches have their gates pulled to VSS while they conduct and pulled up to their rail by boosted pull-ups while off.
     - ``openloop`` prints the end-of-transfer overdrive of each switch kind (``vov_in1``, ``vov_out1``, ``vov_in2``, ``vov_out2``); rows output_resistance and startup. At ss_cold the weakest end-of-transfer overdrive is 0.51 V (stage-1 input) and R_CP is 2.01 kOhm.
   * - 2
     - In the dead time both flying nodes of a stage sit low while the output switches stay on, so charge flows back from VOUT and V1 (4 to 14% of input at ff_hot).
     - breaks efficiency at ff_hot
     - Plates move only at the edges of CKA and CKB, inside the non-overlap of PHA and PHB. Each incoming gate clock also waits for a plate of its own phase to rise.
     - ``openloop`` prints the reverse charge per edge (``qrev_2v0_pct``, ``qrev_2v7_pct``); row efficiency. The worst reverse charge is 0.27% (ff_hot, VOUT 2.7 V), and the closed-loop efficiency is 48.5 to 55.3% (CI run of 48e2fbd).
   * - 3
     - A sample taken at the edge that starts a burst cycle sees none of that cycle's charge, and a retriggered minimum count makes a two-cycle burst three cycles long.
     - breaks ripple with BURST2 high
     - The comparator samples at the CLK falling edge, half a cycle before the first transfer that it starts. The controller's minimum count starts only from idle. Note that at 200 uA the sample in the first cycle of a burst sees only that cycle's first transfer, so ``reg200`` at tt shows two-cycle bursts with BURST2 low as well (ripple 34 mV in the CI run of 48e2fbd).
     - ``ctrl_reset`` checks exact one- and two-cycle bursts and no retrigger; ``ctrl_tb`` checks on the model that no cycle comes from a stale decision, that no burst is shorter than the minimum and that every BURST2-high burst is two cycles (a comparator moved to the rising edge and a retriggered minimum count, each tried on a scratch copy, fail it); ``reg200`` prints the burst lengths (``burst_longest``, ``burst_shortest``); row ripple at both BURST2 settings.
   * - 4
     - The controls draw 8 to 10% of the input at ff_hot, not 5%, which leaves about 47% efficiency before any other loss.
     - degrades efficiency margin
     - Controls are budgeted at 80 uW at ff_hot and the preamp current may rise by at most 30% from tt to ff_hot.
     - ``comparator`` prints the preamp and comparator currents (``ipre_ua``, ``icmp_ua``), ``clkgen_timing`` the clock generator's (``iclk_run_ua``), ``noload`` the whole macro's idle power; row efficiency. The closed loop does not yet split its supply current by block.
   * - 5
     - The divider string's distributed capacitance delays the tap by 9 to 35 ns, so the 200 uA valley sits 4 to 16 mV low.
     - degrades trimmed error
     - A cap_cmim across the upper string and a second one from VOUT to TAP cancel the ramp current of the string and of the tap's load.
     - ``divider_lag`` prints the tap lag (``tap_lag_ns``); rows trimmed_error_high and trimmed_error_low. The lag is 3.6 ns at ss_cold. The trimmed-error rows are still open.
   * - 6
     - Trimming at 20 uA leaves the 200 uA valley 15 to 20 mV low. Equal steps from 0.327 to 0.400 never give 0.360 at code 16.
     - breaks vout_trimmed
     - Trim measurements are taken at 200 uA. The string has 425 units with taps 138 to 169, and code k takes tap 169 - k.
     - tests/test_trim.py (known answers); ``divider_lag`` prints ``ratio16``, ``ratio0``, ``ratio31``; rows vout_trimmed, trim_range_up and trim_range_down. Code 16 gives 0.35996; trimmed VOUT is 2.5051 V at tt and the range +10.86% and -9.50% (CI run of 48e2fbd).
   * - 7
     - Ten samples at three corners, each trimmed and run over load, supply and temperature from a cold start, need 55 to 164 minutes of CI.
     - breaks the CI time
     - Steady-state runs start from initial conditions at their operating point. Time steps are limited to 2 ns. The cost per simulated microsecond was measured first.
     - the cost section of the README and the CI wall time that ``.ci/run`` prints. Still open: no whole CI run has finished, and the parts that ran point to 90 to 110 minutes.
   * - 8
     - With VOUT held at 3.0 V at ff_hot the stage-2 node peaks at 3.41 V, and no row watched it.
     - breaks the 3.3 V rule
     - Open-loop points stay at or below 2.7 V, and the highest node is printed.
     - ``openloop`` prints ``vnode_max_v``; ``vmax`` prints ``vmax_v``; row node_maximum. The highest node is 3.21 V with VOUT held at 2.7 V at ff_hot, and 2.96 V in regulation at tt.
   * - 9
     - Starting from VOUT = 0, flying nodes swing to -0.8 to -1.1 V, which forward-biases junctions into the substrate.
     - latch-up risk, slower start-up
     - PRE precharges VOUT and V1 from VDD for 32 cycles after reset release, and the PMOS wells come from bulk selectors.
     - ``startup`` prints the lowest flying-node voltage (``flying_min_v``); rows startup and flying_node_minimum. The lowest flying node is -0.004 V at tt (``signoff sim ... startup --corner tt``).
   * - R2.1
     - The output-switch wells are forward-biased every cycle when tied to VOUT or V1, and the four-terminal model returns the vertical PNP's current as useful charge.
     - latch-up risk, false efficiency
     - Each PMOS switch has its own well, held at the higher of its two terminals by a bulk selector of two 12u sg13_hv_pmos. With 6u selectors, V1 led the stage-1 output well by 0.31 V at ss_cold.
     - ``openloop`` prints the largest forward source-well voltage (``vfwd_max_v``), row well_forward_bias: 0.20 V at tt, 0.28 V at ss_cold and 0.23 V at ff_hot (schematic, ``signoff sim ... openloop`` one corner at a time).
   * - R2.2
     - Both input switches are still on when the plates move, because their gates move only with the plates.
     - degrades efficiency
     - The pull-ups of every switch gate are timed from PHA and PHB through boosted pairs, so each switch is off before CKA or CKB moves.
     - ``openloop`` prints the reverse charge per edge, at most 0.27%.
   * - R2.3
     - The stage-1 input NMOS cannot turn on at ss_cold with VOUT at 2.0 V when its gate is X2.
     - breaks output_resistance at 2.0 V
     - Its gate comes from a small unloaded pair on V1 that swings from V1 to V1 + VDD.
     - ``openloop`` prints ``vov_in1``, 0.51 V at ss_cold with VOUT held at 2.0 V.
   * - 10
     - The stage-1 input gate pair rests near V1 + VDD, and the highest-node bench watched five nodes only. At code 31 with the fast process at 1.32 V a node reached 3.38 V.
     - breaks node_maximum
     - ``vmax`` runs at code 31 (2.77 V) and watches every node of cp_core and cp_drv, listed from the netlist that the run simulates (``taiga.deck --highest``), 89 nodes on the schematic. Its highest node is the well of a stage-2 output switch (WOX2), 3.278 V at ff_hot, which overshoots X2 by 0.11 V at the end of start-up; GIX1 peaks at 3.18 V. Lowering V1 by rebalancing the stage capacitors (10 and 18 pF) moved it by 7 mV only and was not kept.
     - row node_maximum at every corner (met, 3.3 V). The 3.2 V aim is missed by 0.08 V and stands in signoff/pending with the well overshoot as its cause.
   * - 11
     - Regulated figures came from windows of two or three bursts, which read efficiency up to 3 points high at tt.
     - false stretch pass, wrong margins
     - ``reg200`` runs 1.7 us (2.2 us with BURST2 high) and takes every average and extreme between the first and the last burst start, with the count printed (``bursts_n``). ``trim_tt`` takes 2.0 us a point. ``trim_mc`` keeps 0.4 us points at 200 uA, and pretrim, trim_range and the no-load points of trim_mc keep the first valley after a decay, because ten bursts at each of them would add about 45 minutes (200 uA) and hours (20 uA) to CI.
     - rows regulated_bursts and regulated_bursts_burst2 (``reg200.bursts_n``, at least 10) and trim_bursts (``trim_tt.bursts_min``); row trim_mc_bursts stands in signoff/pending. ``make long-windows`` compares one interval with ten or more at no load and 20 uA (design note "Closed-loop benches").
   * - 12
     - A reset while regulating turned the precharge switch on with VOUT at 2.5 V, and about 0.6 nC flowed back into VDD.
     - hazard for a rail that can't sink current
     - Each precharge switch's level shifter is enabled by a detector that passes PRE only while VDD is about 0.1 V above VOUT (or V1). The shifters latch, so a precharge once started still runs to VDD.
     - ``reset``: rows reset_return (at most 10 pC) and reset_regain (at most 6 us). 614 pC returned before the fix, 0.14 pC (tt), 0.09 pC (ss_cold) and 0.19 pC (ff_hot) after, back in regulation 1.0 to 1.74 us after the release (``signoff sim`` at one corner each).
   * - 13
     - The leaf schematics were written by a script, as grids of label-connected devices.
     - field practice
     - The writer is retired. Every leaf cell is a wired xschem schematic, signal left to right and supplies top and bottom, with the reason for each size beside the device. The netlists of the redrawn cells matched the written ones device for device before cp_core gained its precharge detectors.
     - reading the sheets in xschem; the netlist comparison was run once, outside CI.
   * - 14
     - With ten-burst windows, the reset bench, the every-node watch and a second configuration, CI passes the 45 minutes aimed at.
     - breaks the CI time
     - The two configurations run side by side in ``.ci/run``. The ripple and burst-count rows are split by BURST2, so that reg200 runs six times (it ran nine times in the CI run of f358cae, before the burst-count row was split), and no-load figures keep one interval. Runs that ngspice stops on a time step too small still run again, which costs time; a capacitance on the supply pin moved the stops but did not remove them (design note "Closed-loop benches"). The cost of the extracted core was measured on reg200 at tt before the whole run (README, "Simulation cost").
     - CI wall time and the time of each bench in the README. The 45 minutes are not met after three recorded attempts and stand in signoff/pending (ci_time), with the profile of a closed-loop run in the README.
   * - 15
     - The open-loop bench of the drawn-core configuration runs clkgen, and in kind analog an undrawn cell fails the row.
     - the row can never pass
     - clkgen is drawn too (layout/clkgen.tcl), with its phase outputs as mirrored stages.
     - signoff/taiga_core.toml: DRC, LVS, core_output_resistance (2.10 kOhm at ss_cold in the CI run of f358cae, 2.14 kOhm after the later clkgen and selector changes, extracted) and branch_match.
   * - 16
     - At one clock frequency C_CP and the fast-switching resistance can't be separated, N_eff absorbs the curvature, a per-cycle loss taken as a continuous G_IN predicts 554 uW at no load against 57 uW, and a stage-2 unit dropped moves R_CP by 3 to 4% only.
     - model parameters wrong, model fault not caught
     - ``model_check`` holds VOUT at 2.0, 2.25, 2.5 and 2.7 V at 50 and at 25 MHz and fits on 2.0, 2.25 and 2.7 V, so the two frequencies split R_CP into N_eff/(f C_CP) and R_FSL. The input loss is a charge per active cycle (Q_loss). A project row compares the fitted C_CP, through the exact output resistance of the reference paper's equation 2a, with the C_CP of the capacitance drawn on the plate drives. The planted fault opens a whole stage-1 unit.
     - Row model_agreement (error at 2.5 V 2.9 to 4.0%) and project rows model_c_cp (-6.2 to +4.0%) and node_maximum_model_points (3.21 V at ff_hot), single runs of ``model_check`` on 4d13c0b at the three corners, extracted. Fault cp_core_stage1_unit_open: model_c_cp -13.1% at tt and -15.7% at ff_hot on a patched copy (design note "Equivalent model of the pump").
   * - 17
     - ctrl_tb must take its parameters from simulations of the same corner in the same run, but benches share no results and run in one pool.
     - breaks "the model takes its parameters from block simulations that CI makes"
     - ``ctrl_tb`` is a command bench with no corners that lists clkgen, cp_drv and cp_core, runs the open-loop points of ``model_check`` on them at tt through the run's own header and netlist, fits them, and only then runs the model in Verilator.
     - Row controller_bench: failures = 0 with N_eff 2.004, C_CP 28.17 pF, R_FSL 1.261 kOhm and Q_loss 8.52 pC fitted in the same run (``signoff sim signoff/taiga_pump.toml ctrl_tb`` on 687441a).
   * - 18
     - Magic's cap_cmim generator caps a side at 30 um and the maximal deck one MIM at 5625 um2, so a 51.6 um unit would be drawn at a third of its size and the 100 pF decoupling capacitor fails MIM.g.
     - breaks LVS and DRC
     - Each 4 pF unit is four 25.82 um devices in a common-centroid array, and the decoupling capacitor is a 9 by 9 array of 28.69 um devices. LVS adds parallel MIMs by area, so the schematics keep their units.
     - DRC and LVS of cp_core and cp_drv in signoff/taiga_core.toml, and branch_match (0.009% at worst).
   * - 19
     - One CI took about 40,000 s of simulation on the machine that landed it and about 60,700 s on another machine of the same kind (9064 s on 8 cores, past CI's 7200 s), a third to a half of it in trim_mc, and 45 of its 388 ngspice runs stopped on a time step too small and ran again from t = 0.
     - nothing could land on a slower or smaller machine
     - The stops' cause was found and removed at the first attempt: a Newton step across a switching standard-cell flip-flop diverged, because the kit's OSDI transistor models have no voltage limiting, and ngspice retried every smaller step from the NaN solution. The closed-loop fixture integrates charges to 1 fC (chgtol 1e-15). The controller's RTL runs in d_cosim, with kit cells at its pins, in vmax, reset, trim_range, pretrim and trim_tt. trim_mc's no-load searches start from the sample's own figures with shorter runs. Every limit in the project's own code is a count.
     - The CI run of 4e910fb on a clean clone (README, "Simulation cost"): 6419 s on 8 cores and about 44,200 s of bench runs against 63,300 s in the review's run, 24 of 376 closed-loop simulations stopped, every figure on its first to third attempt, and a before-and-after table of every figure. The 12,000 s and the 45 minutes are missed after three recorded attempts and stand in signoff/pending (ci_time, simulator_time_step).
   * - 20
     - During PRE nothing holds PGN, so after a long reset at 200 uA the precharge detector never fires, VOUT falls to about 1 V, and the restart from there takes n+ junctions of cp_core and cp_drv to -0.3 to -0.7 V.
     - latch-up trigger after a long reset
     - Repaired in the step that follows the simulation-cost work (the pump-core repairs): precharge from any VOUT below VDD, whatever the reset length.
     - Open: signoff/pending (review_long_reset). The repair adds a long-reset case to ``reset`` with rows on the lowest node of cp_core and cp_drv and on the time back in regulation.
   * - 21
     - The stage-1 input gate clamp MKX/MKY is an sg13_hv_nmos with its source on V1 and its body at VSS, against the specification's rule for a switch whose source lies above the core rail, and no row shows that it clamps at ss_cold.
     - breaks a device rule of the specification
     - Repaired in the pump-core step: a clamp that keeps the rule, with a row on the gate's low level against V1.
     - Open: signoff/pending (review_gate_clamp_rule).
   * - 22
     - The kit's Magic rules extract no n-well junction, so the floating wells of cp_core carry about half their real load, and well_forward_bias reads 0.27 V on that load.
     - optimistic well bias and efficiency
     - Repaired in the drawn-core step that follows the pump-core step: well junctions from the drawn area and perimeter in the netlist that the benches simulate.
     - Open: signoff/pending (review_well_junctions).
   * - 23
     - The comparator offset is read at an ideal 100 kOhm tap, not at the divider's own tap with its transmission gates and VOUT coupling, so a kick left at the next sample is missing; offset_mv is 9.5 mV against 10 mV.
     - margin of the offset row unknown
     - Repaired in the pump-core step: the offset from the divider instance at the trip point, with the kick left at the sample printed, and the preamplifier outputs loaded by a latch in divider_lag.
     - Open: signoff/pending (review_offset_at_real_tap).
   * - 24
     - At code 31 the top tap is 1.10 V, above VDD at ss_cold, on transmission gates whose PMOS wells sit on VDD; the divider note gives 0.82 to 1.07 V.
     - small forward bias, wrong note
     - Repaired in the pump-core step: the note corrected and the divider watched by the highest-node bench, or a row on the highest tap against VDD.
     - Open: signoff/pending (review_top_tap).
   * - 25
     - cp_core's gate tracks run beside antiphase plate and gate tracks 1 um apart, so at least 239 fF lie between antiphase nets, not the 163 fF of the layout note.
     - efficiency and gate timing loss, wrong note
     - Repaired in the drawn-core step: tracks ordered by phase with static nets between.
     - Open: signoff/pending (review_antiphase_tracks).
   * - 26
     - Nothing checked the real-number model's pump charge: twice the charge per transfer passed ctrl_tb and every unit test, and the model's ripple is 39.0 mV at ff_hot against 50.6 mV on the transistors.
     - the model's long ripple records can't be trusted
     - The model has a job with VOUT held that reports the mean output and input current over whole cycles. ctrl_tb holds VOUT at 2.5 V with its fitted pump and checks both currents against the equivalent model of the same fit within 1%, and checks two transfers a cycle. ``make ripple`` sets the model's 200 uA ripple beside reg200's at each corner and BURST2 mode.
     - ctrl_tb (row controller_bench); unit test ``test_held_output_gives_the_first_cut_pump_current`` (577.0 uA from the first-cut pump, which twice the charge would double); the ripple comparison, whose disagreement beyond 10% stands in signoff/pending (model_ripple).
   * - 27
     - The trim-yield study trimmed and judged each part on the same parameters, with offset and ratio error as a pure gain that trim removes, so it read 100% within 1% whatever the mismatch sigma.
     - the study could not report a loss
     - Parts are trimmed at tt, 27 C and 1.2 V and judged with each corner's fitted pump, each part's offset and ratio moved by a drift of its own, drawn from the mean and spread of the change from tt in the comparator and divider_lag mismatch samples (``make model-drift``). A part that the trim procedure refuses or fails counts as lost. ``--sigma-scale`` scales every mismatch and drift sigma.
     - ``make trim-yield`` at sigma scales 0.001, 1 and 3 (real-number model note, "Trim-yield study"); unit tests of the drift pairing, the drifted parts and the lost parts.
   * - 28
     - trim.trim accepted garbled measurements: 2.30 and 3.20 V gave code 12 with +0.31%, and 2.40 and 2.41 V code 31 with -3.4% and no error.
     - production code passes a bad part
     - The fit is refused when k lies more than 5% from the 0.9 V reference or d beyond 0.1 V, and a part whose best code leaves VOUT more than half a step from 2.5 V fails with TrimError.
     - tests/test_trim.py (both garbled pairs, the bounds, a part beyond the table).
   * - 29
     - taiga/trim_bench.py made the figures of five binding rows and had no test.
     - a swapped sign or worst would pass CI
     - Unit tests with the simulations replaced by stubs.
     - tests/test_trim_bench.py: known valleys give known range and error figures, the extremes in both orders, a missing SIGNOFF_VDD exits 1.
   * - 30
     - The model's parameter file had only order-only prerequisites, so the studies never refitted after a change, and their figures named no run.
     - stale figures
     - build/model/parameters.json depends on the layouts, netlists, benches, fitting code and configuration that it reads, records the commit that it was fitted on, and every study prints that commit and the run folder.
     - ``make model-parameters``; the figures of the real-number model note and the datasheet name their runs.
   * - 31
     - No fill-exclusion layers over cp_core's MIM arrays and plate channels, and no density check.
     - mismatch and coupling after integration
     - Repaired in the drawn-core step: fill-exclusion shapes, or fill drawn equally in the script.
     - Open: signoff/pending (review_fill_exclusion).
   * - 32
     - cp_core.tcl computes its positions (a dry pass, a slide search, a greedy track packer), so none appears in the script.
     - hard to review or change
     - Repaired in the drawn-core step: positions as tables in the script.
     - Open: signoff/pending (review_layout_positions).
   * - 33
     - The deck runner, model_check, the model's runner and the flow bench stopped a run after a fixed number of minutes, so on a slower machine two rows gave no value and CI failed where a faster machine had passed.
     - the verdict depends on the machine's speed
     - Every limit in the project's own code is a count (attempts, points, model time steps); signoff's per-bench ``minutes`` is the only guard, set with room for a machine half as fast. ``.ci/run`` prints the CPU time of everything that it ran.
     - The CI run of the simulation-cost work on a clean clone (README, "Results" and "Simulation cost"), and reading: no subprocess call of taiga/ carries a time-out, and the model reports a job that runs past its count of clock cycles as failed (tests/test_rnm.py).
   * - 34
     - signoff/pending and taiga/trim_bench.py said that trim_mc takes each 200 uA point from two to three bursts; the review's CI run read trim_mc.bursts_min = 1 in every sample.
     - an open item described falsely; trimmed-error rows on windows as short as one burst
     - The pending row and the comment in taiga/trim_bench.py say what the run shows: a 0.4 us window of one whole burst, two in some points. Ten-burst windows at the 120 points of trim_mc would add about 60,000 s of CPU, so they wait for the cost. ``make trim-windows`` compares the short window with ten bursts at 200 uA at each corner on nominal devices.
     - Row trim_mc_bursts stays in signoff/pending; ``make trim-windows``: the short window's valley lies 1.9 mV (0.075 points) above the ten-burst valley at ff_hot and 1.08 V, and within 0.04 mV at tt and ss_cold (design note "Closed-loop benches", "Cost of trim_mc").
