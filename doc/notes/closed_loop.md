# Closed-loop benches

Every closed-loop bench runs every analog block as transistors: the leaf schematics and the top in spice/taiga_pump.spice. The controller runs as its synthesised sg13g2 standard cells in reg200 and noload, whose figures include its supply current, and in startup, and as its RTL in d_cosim, with kit cells at its pins, in the other closed-loop benches (design note "Burst controller", section "RTL in the closed loop"). The fixture in benches/closed_loop.inc feeds VDD through 1 Ohm and 1 nH, with 10 Ohm across the 1 nH, CLK through 50 Ohm with 150 ps edges, VREF through 10 kOhm, and the static pins through 1 kOhm. VOUT carries the 0.3 pF photodiode and the load current.

## Starting at the operating point

Steady-state runs (reg200, noload, pretrim, trim_range and the trim benches) start with RSTN high and every pump node at its regulated value, set by benches/operating_point.inc. VOUT starts at VREF divided by the ratio of the code under test, and V1 halfway between VDD and VOUT. The controller starts past its precharge count, so the precharge switches stay off.

The valley, ripple and efficiency are taken between the first burst after a settling time and the last burst of the run (benches/window.inc). Both ends of that window are burst starts, so the energy in the decap is nearly the same at each end and does not bias the efficiency. The one- and two-cycle bursts at 200 uA repeat only over several bursts, so a window must hold at least ten whole bursts, and the bench prints the count (`bursts_n`). reg200 runs 1.7 us with BURST2 low and 2.2 us with it high. A 2.4 us run gave 19 bursts at ss_cold and ff_hot with BURST2 low (about 110 ns apart) and 12 at ff_hot with BURST2 high (178 ns apart), which set those lengths; 1.5 us left exactly 10 at tt in the CI run of 6a4b818, so 0.2 us was added. A window of two or three bursts read the efficiency up to 3 points high. At no load and at 20 uA a burst comes only every one to several microseconds, so the trim benches (trim_mc at no load, pretrim and trim_range at 20 uA) take the valley at the first burst after a start just above the threshold (benches/first_valley.inc). The run stops 60 ns after that burst starts. A start whose burst comes within 50 ns lies below the threshold, and its run ends at that burst; a run with no burst ends above it. The next start moves up (15 mV for pretrim and trim_range), down 4 mV from the end of the last run, or bisects between the two. A bracket narrower than 2 mV is not bisected, because a start less than about a millivolt above the threshold bursts at once; the next start is then 1 mV above the end of the run that saw no burst. In steady state every burst at these loads follows such a decay, so the first valley stands for the regulated valley. pretrim and trim_range are therefore commands of taiga.trim_bench, not plain decks: a steady-state window at 20 uA needs 1.5 us and more for each run, the first valley about 0.3 us.

## Short windows that remain

trim_tt takes each 200 uA point from a 2.0 us run, because 1.5 us gave 8 to 9 bursts at code 24, where VOUT is highest. trim_mc keeps 0.4 us runs at 200 uA, because its 120 points at 200 uA would add about 60,000 s of CPU to CI at ten bursts each; its row trim_mc_bursts stands in signoff/pending. Such a window, from the first burst start after 0.1 us to the last before 0.4 us, holds one whole burst, or two in some points: `bursts_min` was 1 in 29 of the 30 samples of the review's CI run of bd3bb63 and 2 in the other (ff_hot, sample 9). `make trim-windows` compares the valley of that short run with the valley of a 2.0 us run of ten or more bursts on nominal devices: at tt at the trim point (1.2 V, 27 C), and at ss_cold and ff_hot at 1.08 V, the low-supply extremes of trim_mc. Each corner costs one 0.4 us and one 2.0 us run.

| trim_windows, nominal devices | short run | ten-burst run | short minus ten-burst |
|---|---|---|---|
| tt, 1.2 V, 27 C, code 16 | 2.48789 V, 2 bursts | 2.48793 V, 15 bursts | -0.04 mV (-0.002 points) |
| ss_cold, 1.08 V, -40 C, code 16 | 2.48286 V, 2 bursts | 2.48286 V, 16 bursts | 0.00 mV |
| ff_hot, 1.08 V, 85 C, code 16 | 2.48841 V, 2 bursts | 2.48653 V, 17 bursts | +1.88 mV (+0.075 points) |

These come from `signoff sim build/outside_ci.toml trim_windows --corner tt` and `--corner ss_cold,ff_hot --at vdd=1.08`. At tt the 2.0 us run stopped on a time step too small in all eight gear and trapezoidal attempts (at 500.4 and 440.3 ns) and finished with gear at reltol 2e-4, so the two valleys come from different tolerances; that bench took 2077 s of CPU. At ff_hot both runs finished under gear at the first attempt. There the short window reads the valley 1.9 mV high, so on nominal devices trim_mc's low-supply point at 85 C reads about 0.075 points higher than ten bursts would, more than the 0.05 points that a figure may move. At ss_cold the 2.0 us run stopped in its first four attempts (at 161.7 to 900.6 ns) and finished with gear at a 1.4 ns step limit; the lowest point of both windows lies in the first 0.4 us. The ss_cold and ff_hot runs together took 1834 s of CPU. At no load and 20 uA every burst follows the same decay, so one interval should stand for ten. `make long-windows` checks that at tt on one run each, 24 us at no load and 6 us at 20 uA (benches/valley_long.sp), and prints the valley and supply power of the first interval against those of the whole window.

| Figure (tt, schematic) | no load | 20 uA |
|---|---|---|
| whole bursts in the window | 10 (one cycle each, 2.08 us apart) | 11 (one cycle each, 0.50 us apart) |
| valley over the window (V) | 2.4995 | 2.49787 |
| valley of the first interval (V) | 2.4995 (+0.015 mV) | 2.49824 (+0.37 mV) |
| valley of the first three intervals (V) | 2.4995 (+0.015 mV) | 2.49806 (+0.18 mV) |
| supply power over the window (uW) | 57.67 | 147.06 |
| supply power of the first interval (uW) | 57.87 (+0.34%) | 146.88 (-0.12%) |

These figures come from `make long-windows` (valley_long at tt, 24 us at no load and 6 us at 20 uA; the no-load run finished with trapezoidal integration after a time-step stop). The first valley lies within 0.4 mV (0.015% of VOUT) of the valley over ten or more bursts, and the no-load power of one interval within 0.4% of that over ten, so one interval serves at no load and at 20 uA.

## Cost of trim_mc

Each trim_mc sample runs four 0.4 us points at 200 uA (the trim at codes 8 and 24 at 1.2 V and 27 C, then the trimmed code at 1.08 V, -40 and 85 C) and two no-load searches at 1.32 V, -40 and 85 C. In two samples at tt the 200 uA points took about two thirds of the time and the no-load searches the rest, and runs that ngspice stopped on a time step too small added a third to sample 1. The table gives the wall time of each ngspice run, from its files, with two runs side by side on a shared eight-core machine (`signoff sim signoff/taiga_pump.toml trim_mc --corner tt --samples 2 -j 2`, before on 5ad4814 and after on this change). The whole command took 1746 s of CPU before, without sample 1's last search, and 1503 s after, 92% and 97% of the summed wall times.

| Part, tt | sample 1 before | sample 1 after | sample 2 before | sample 2 after |
|---|---|---|---|---|
| trim at codes 8 and 24 (0.4 us each) | 347 s (code 24 stopped at 0.32 us, ran again) | 301 s (the same stop) | 245 s | 230 s |
| 1.08 V, -40 and 85 C, 200 uA (0.4 us each) | 503 s (85 C stopped at 0.36 us, ran again) | 396 s (the same stop) | 311 s | 242 s |
| no load, -40 C | 228 s (one start 5.5 mV above, stopped at 0.50 us, ran again) | 95 s (two starts) | 216 s (two starts) | 137 s (four starts) |
| no load, 85 C | no figure (the run ended before it) | 63 s (four starts) | 53 s (one start) | 80 s (two starts) |

The 200 uA points are the same simulations before and after and gave the same valleys to 0.01 mV, so their differences show the machine's load. The no-load searches now start from the sample's own figures. The first starts 9 mV above the predicted 200 uA valley and moves up 3 mV from a start below; the second starts 1 mV under the first no-load valley and moves up 2 mV. Each no-load run stops at 0.5 us, not 1.5 us, and a run whose burst comes within 50 ns ends there (about 20 ns and 10 s of CPU), since it only shows that the start lay below the threshold. A start above costs about 80 ns of decay a millivolt, and a start less than about 1.3 mV above still bursts within 50 ns, so a search ends 1.3 to 4.5 mV above the valley whatever the steps.

The no-load searches alone were run again on the trim results of the same two samples, with the earlier rule (a start 14 mV above the predicted valley, 5 mV steps up, 1.5 us runs) and the new one, two processes side by side, CPU time of ngspice as the parent saw it:

| No-load search, tt | earlier rule | new rule |
|---|---|---|
| sample 1, -40 C | 212.4 s, 2.51655 V (stopped at 0.50 us, ran again with trapezoidal integration) | 88.7 s, 2.51675 V |
| sample 1, 85 C | 31.0 s, 2.52053 V | 62.4 s, 2.52028 V |
| sample 2, -40 C | 138.8 s, 2.50829 V | 113.2 s, 2.50829 V |
| sample 2, 85 C | 40.3 s, 2.50595 V | 74.5 s, 2.50598 V |
| sum | 422.5 s | 338.8 s |

The new rule saves about 20% of the no-load time, or about 40 s of 700 to 850 s a sample, most of it by avoiding the long decays that ngspice stops. The earlier rule's start happened to land 1.5 to 2.5 mV above both 85 C valleys.

Figures against the review's CI run of bd3bb63, sample by sample (`signoff sim signoff/taiga_pump.toml trim_mc --corner CORNER --samples 2` on this change). Every err_low_pct is unchanged (at tt every 200 uA valley as well), and err_high_pct moves by at most 0.022 points. The three commands took 1503 s (tt), 1547 s (ss_cold) and 1278 s (ff_hot) of CPU, about 720 s a sample, of which the no-load searches took 130 to 220 s of wall time a sample. Across the six samples the first no-load valley lay 6.1 to 16.7 mV above the predicted 200 uA valley, and the second 3.0 mV under to 4.1 mV over the first.

| Sample | err_high_pct, bd3bb63 | after | err_low_pct, bd3bb63 | after |
|---|---|---|---|---|
| tt, 1 | 0.7896 | 0.8112 | 0.3356 | 0.3356 |
| tt, 2 | 0.3316 | 0.3316 | -0.3524 | -0.3524 |
| ss_cold, 1 | 0.7700 | 0.7796 | 0.0836 | 0.0836 |
| ss_cold, 2 | 0.9736 | 0.9772 | 0.5148 | 0.5148 |
| ff_hot, 1 | 0.1584 | 0.1580 | -0.4112 | -0.4112 |
| ff_hot, 2 | 0.3372 | 0.3416 | -0.1140 | -0.1140 |

The largest shift, tt sample 1, is its no-load point at 85 C: 2.52028 V against 2.51974 V in the CI run, where that point stopped at 61 ns under gear integration and its value came from trapezoidal integration. The same deck from the same start ran through under gear in the A/B runs above and gave 2.52053 V, so this valley moves by up to 0.8 mV (0.03 points) with the integration method that a retry falls back to.

Four 0.4 us points at 200 uA, about 1.6 us of simulation and 450 to 850 s a sample, stay in every sample, so trim_mc can't reach about 3,000 s for 30 samples by its structure alone. Taking each sample's 200 uA extremes from its no-load valley and a droop measured once does not hold either. Over two samples at tt the no-load valley lay 5.8 to 14.8 mV above the 200 uA valley at the same temperature, against the 1.25 mV (0.05 points) that the figures must keep, because a window of one or two bursts catches a different part of the burst pattern in each sample.

## Start-up

The bench `startup` ramps VDD from 0 V over 100 ns with every node discharged, releases RSTN at 200 ns and loads VOUT with 200 uA. The start-up time runs from the release to the last entry of VOUT into the band within 2% of the code's target (VREF divided by the ratio, 2.5 V at code 16), so 2.45 V. A bench monitor outside the macro (a smooth flag of VOUT above 2.45 V through a 100 ns RC) stops the run once VOUT has stayed in the band for about 230 ns, so a fast corner costs no more simulated time than it needs. The run ends at 6.7 us at the latest, and a VOUT that has not held in the band by then prints no start-up time, which fails the row.

## Reset while regulating

The bench `reset` starts in regulation at 200 uA, pulls RSTN low from 0.4 to 1.4 us and runs to 3.4 us. The charge returned into the supply is the largest fall, over any interval, of the charge drawn from the bench source, so the control blocks' own draw during the reset can't hide a return. The time back in regulation runs from the release to the last rising crossing of 2% below the valley before the reset.

## Time-step stops

When ngspice stops a closed-loop run with "Timestep too small ... trouble with node vdd_wire", a Newton iteration has diverged and left NaN in the solution. The named node says nothing about the cause. ngspice tests the nodes in matrix order and names the first one that fails, and vdd_wire is the first node after the supply source that is free to move, so it is named whatever diverged. With the bond wire left out, the on-chip rail came first and was named instead.

The stop of reg200 at ss_cold with BURST2 high (141.96 ns in the CI run of bd3bb63) was traced by running its deck under gdb and copying ngspice's solution vector at every Newton iteration from 141.955 ns on. At that point the controller's flip-flops xpumping and xfirst (sg13g2_dfrbpq_1) are switching, 1.8 ns after CLK's falling edge, with EN rising and the clock generator's enable latch following. The run then went as follows:

1. ngspice tried a step of 0.157 ns, to 142.112 ns.
2. The first iterate put the internal node net9 of xpumping at -3.6 V (0.30 V at the last accepted point) and net4 at 2.07 V.
3. Within seven iterates the divergence reached 347 V inside xpumping, then 1e5 V on the high-voltage devices of cp_core, then 6e19 V in the flip-flop xpre_count_0.
4. The eighth iterate was NaN on 5,357 of the 6,240 unknowns.
5. ngspice cut the step by 8 eleven times down to 2.5e-21 s. Every retry started from that NaN iterate, so none could converge.

The kit's PSP model runs as an OSDI device, which ngspice evaluates at the previous iterate with no voltage limiting and no predictor. Nothing therefore bounds a Newton step across a regenerating latch, as the limiting in ngspice's built-in MOS models would. Once PSP sees an absurd iterate, an exponential overflows or a logarithm gets a negative argument. With a math-library shim preloaded that reports every non-finite result, the stop of reg200 at tt (500.43 ns, gear) showed a logarithm of a negative argument in the transistor model just before the stop. ngspice does not restore the last accepted solution before it retries a smaller step, so a single divergent iterate ends the run.

A stop is therefore a divergent Newton step across a fast latch transition. In the traced runs that latch was a standard-cell flip-flop of the controller, and in the earlier comparator case the SR latch. Whether a particular step diverges depends on the exact time points, which is why each stop sits at a fixed instant on every machine, and why a femtofarad, a missing idle transistor or another integration method moves it. The pin capacitance, the bond wire and the clock edge only move the time points.

To trace another stop, save every node (`save all`, then `write run.raw`), run `NEWTON_FROM=<last accepted time> NEWTON_SIZE=<unknowns + 1> gdb --batch -x taiga/newton_trace.py --args ngspice -b deck.sp` in the deck's folder, and print the iterates with `python3 -m taiga.newton_trace newton.npz run.raw`. gdb tests the time condition at every transistor evaluation, so reaching 142 ns took about 25 minutes.

### Charge tolerance

The closed-loop fixture sets `chgtol=1e-15` (benches/closed_loop.inc). ngspice bounds each charge's truncation error by reltol times the larger of the charge and chgtol. With the default of 10 fC, every standard-cell node, which holds a few femtocoulombs, is integrated more loosely than reltol asks, so a flip-flop can flip within one step of 0.15 ns. At 1 fC those nodes get the relative accuracy of every other node, and the steps shorten while a latch regenerates, which is where the Newton iteration diverged.

Decks of the CI run of bd3bb63 that stopped, each cut just past its stop instant (same first step and step limit as the whole run, so the same time points up to the stop), run by hand with ngspice on one thread:

| Bench and run | Method | Stop in CI (ns) | Configured options | With chgtol 1e-15 |
|---|---|---|---|---|
| reg200, ss_cold, BURST2 high | gear | 141.96 | stopped at 141.955 ns (67.5 s) | through to 200 ns (119.2 s) |
| reg200, ss_cold | trapezoidal | 161.66 | stopped at 161.658 ns (46.9 s) | through to 200 ns (81.2 s) |
| reg200, tt | gear | 500.43 | stopped at 500.431 ns | through to 520 ns (207.4 s) |
| reg200, tt | trapezoidal | 440.33 | stopped at 440.326 ns | through to 460 ns (134.7 s) |
| reg200, tt, BURST2 high | gear | 500.43 | stopped at 500.431 ns | through to 520 ns (210.6 s) |
| vmax, ss_cold | gear | 57.02 | stopped at 57.023 ns (11.3 s) | through to 200 ns (31.7 s) |
| reg200, ss_cold, BURST2 high | trapezoidal | 420.39 | not rerun | through to 450 ns (158.4 s) |
| trim_mc, ss_cold sample 2, code 18, 1.08 V, 85 C, 200 uA | gear | 40.67 | stopped at 40.665 ns (21.0 s) | whole 0.4 us run (204.6 s) |
| trim_mc, ss_cold sample 2, code 24, 1.2 V, 27 C, 200 uA | gear | 201.08 | stopped at 201.08 ns (65.0 s) | whole 0.4 us run (160.6 s) |

The two trim points were written by `taiga.closed_loop` with the sample's model header from `signoff sim signoff/taiga_pump.toml trim_mc --corner ss_cold --samples 6`, and their first attempt with the default charge tolerance stopped where the CI run did. The stops at tt with the configured options come from `signoff sim signoff/taiga_pump.toml reg200 --corner tt -j 1` on the commit before the change, which stopped three times (reg200 at tt stopped under gear and trapezoidal integration and finished at reltol 5e-4, and with BURST2 high it stopped under gear and finished with trapezoidal integration). CPU times are user seconds from `/usr/bin/time`, with other simulations on the machine.

The smaller steps cost time points where small nodes switch. reg200 at tt, cut at 490 ns before its stop, took 8,408 time points, 27,122 Newton iterations and 160.1 s with chgtol 1e-15, against 5,378, 18,489 and 136.8 s with the default. On the deck of reg200 at ss_cold with BURST2 high, time points rose from 12.4 to 23.9 a simulated nanosecond and iterations from 62 to 82, and CPU time from 0.48 to 0.60 s a nanosecond. The CPU times were taken with other simulations on the machine, so the iteration counts are the firmer measure of the cost, 33 to 47% more.

A stop costs the run up to the stop and the run again, so 1 fC pays where runs are long. `signoff sim signoff/taiga_pump.toml reg200 --corner tt -j 1` took 1428.2 s of CPU before the change, with three stops in five simulations, and 1438.1 s after it, with none:

| reg200 at tt | Before: bursts, valley, ripple, efficiency | After |
|---|---|---|
| BURST2 low | 11, 2.48831 V, 34.340 mV, 52.5455% (third attempt, reltol 5e-4) | 11, 2.48837 V, 34.638 mV, 52.5369% |
| BURST2 high | 17, 2.48842 V, 36.152 mV, 52.3872% (second attempt, trapezoidal) | 17, 2.48837 V, 35.809 mV, 52.5783% |

The trim points of `taiga.closed_loop` last 0.1 to 0.4 us, so their first attempt keeps the default 10 fC and only a stopped point runs again at 1 fC, then with trapezoidal integration, then at reltol 2e-4 and 1e-4. Their former attempts at step limits of 1.7, 1.4 and 1.1 ns are gone, since the truncation error sets the steps. In the CI run of bd3bb63, ss_cold sample 4 stopped at the same instant under all four step limits of each method.

### Tolerances and step limit

Settings were compared on reg200 at tt with BURST2 low (1.7 us, ten or more bursts), each against a run of the same deck at reltol 1e-4:

| Setting | CPU (s) | Bursts | Valley (V) | Ripple (mV) | Efficiency (%) |
|---|---|---|---|---|---|
| reltol 1e-4 (reference) | 991.1 | 11 | 2.48833 | 34.442 | 52.6256 |
| reltol 1e-3, configured | stopped at 500.43 ns | | | | |
| reltol 5e-4 (third attempt of the configured bench) | not timed alone | 11 | 2.48831 | 34.340 | 52.5455 |
| reltol 2e-3 | stopped at 260.98 ns | | | | |
| reltol 1e-3 and chgtol 1e-15 | 647.6 | 11 | 2.48837 | 34.638 | 52.5369 |

With chgtol 1e-15 every figure lies within 0.04 mV (valley), 0.2 mV (ripple) and 0.09 points (efficiency) of the reference, with the same burst count. A looser reltol makes longer steps, so it stops sooner; no looser setting was kept. A larger step limit than 2 ns can't help, because the steps are set by the truncation error: on that ss_cold deck up to 142 ns the median step was 62 ps and 0.08% of the steps reached 2 ns.

reg200 at ss_cold with BURST2 high, the row that gave no figure in the CI run of bd3bb63, ran through on its first attempt with chgtol 1e-15 (1203.7 s): 19 bursts, valley 2.48275 V, ripple 27.181 mV, efficiency 52.55%. No reference run at reltol 1e-4 was made for it.

`signoff sim signoff/taiga_pump.toml startup --corner tt` also ran through on its first attempt with the fixture's 1 fC (878.8 s): start-up time 1.75524 us and lowest flying node -10.2 mV, against 1.75622 us and -6.2 mV in the CI run of bd3bb63. Reset, noload and vmax over their whole length were not run with it.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The operating point of the whole macro gave NaN. | The flying nodes, boosted gates and wells have no DC path. | Initial conditions on every pump node, and a 1 TOhm shunt on every node (`rshunt`, 3 pA at 3 V). |
| The divider ratio read 0.3572 at code 16, not 0.3600, and VOUT sat 0.8% high. | A 10 GOhm shunt on every node drew about 150 nA out of the inner nodes of the 425 string units, against 6 uA in the string. | The shunt was raised to 1 TOhm, which leaves the ratio at 0.35997. |
| The controller left its released state at the first clock edge. | An initial condition on a flop's output does not set its slave latch, which drives the output back. | The initial condition is set on the slave latch's own nodes. The netlist writer names each cell after the net it drives, so the path (`xctrl.xreleased.net5`) stays fixed. |
| The first closed loop took 650 s of CPU per simulated microsecond. | ngspice limits the time step to the print step, which was 20 ps. | A 2 ns print step and reltol 1e-3. The tt valley moved by under 0.5 mV. |
| "Timestep too small", reported at the supply node, a few nanoseconds after a CLK or CKC edge, in some runs. | Traced in one comparator mismatch run (tt, sample 10) that stops 0.07 ns into a rising CKC edge, while only the clock moves. No step limit, iteration limit (itl4 up to 1000), linear solver (KLU or Sparse), pivot setting, node shunt, gmin or bypass setting let ngspice past that point; trapezoidal integration, reltol 1e-4 or backward Euler did, on other time points. With the same time points up to the stop, leaving out any one of five idle transistors of the output SR latch, or adding 0.5 fF on the inner node of one of its stacked NOR gates, let the run through. A 0.1 fF capacitance on every node (`cshunt`) cleared that run, but 6 of 90 other mismatch runs still stopped, as many as without it. A comparator clock built from tanh(sin), which has no corners and so no breakpoints, left 8 of 93 runs stopping, and the same clock in a closed-loop run stopped it at 50 ns. The cause lies in the evaluation of the transistors at that state, not in the linear solution. A charge that is not smooth where a drain-source voltage passes zero was suspected, but an AC check of a 1u PMOS gave a drain capacitance smooth to 0.01% from -0.2 mV to +0.2 mV; the cause was not traced further. | Every closed-loop and comparator bench runs through `taiga.deck` or the trim benches, which run a stopped run again, first with trapezoidal integration, then with reltol 5e-4, then with both; each is at least as accurate as the first run. The retry is written in the bench's log. In 30 comparator mismatch samples at tt, the one run that stopped passed with trapezoidal integration. |
| In mismatch runs of the first-valley search, the burst was on from t = 0 at every start, up to 100 mV above the threshold. | CLK is low at t = 0, so the comparator latch evaluates at once, from the DC solution of its own regenerative nodes, which is arbitrary; in some samples it solved to "VOUT low" and set the SR latch. | benches/operating_point.inc sets the latch resolved to "VOUT high" at t = 0 (OP low, ON high, DEC low), the state that a start above the threshold would give. |
| With the bench clock started high instead, VOUT rose by 17 mV in the first 30 ns of a no-load run and then drifted up, so no start above the threshold ever saw a burst. | The clock generator's DC state follows CLK, so it started in phase A while the initial conditions set phase B; the first CLK edge moved every plate once. | The bench clock starts low again, so the clock generator starts in phase B, the rest phase that the initial conditions set. |
| trim_mc found no no-load valley in several samples. | The start 10 mV above the predicted valley lay below the threshold at -40 C and 1.32 V, and the restart 40 mV higher saw no burst within 1.5 us. | `closed_loop.first_valley` keeps the highest start known to lie below the threshold and the lowest VOUT known to lie above it, bisects between them once both are known, and gives up after eight starts. Each run stops 60 ns after its first burst. |
| In the CI run of 6a4b818 the reset bench failed at ss_cold. | It measured the valley after the first burst that followed the return to regulation, and at ss_cold VOUT came back only 0.25 us before the end of the 3.4 us run, with no burst after it. | The bench prints only the returned charge and the time back in regulation (1.75 us at ss_cold), which need nothing after that point. |
| In the same run two startup runs and the noload run passed signoff's 30-minute time-out, and one trim_mc sample and the reset bench at ff_hot ran out of attempts. | Each stop on a time step too small reruns the whole run; with nine simulations on eight cores a run took about twice its usual time, and 27 of 113 runs needed a second attempt against 19 before. | Closed-loop benches may take 75 minutes, a closed-loop point of the trim benches has two more attempts at a 1.1 ns step limit, and the initial V1 went back to halfway between VDD and VOUT, the start of every earlier passing CI run. The precharge detectors' floating diode nodes are held on their rail while PRE is low (pump design note), after which startup and reset at tt finished on their first attempt. Not yet run through a whole CI. |
| In the CI run of 6a4b818, 27 of 113 runs stopped on a time step too small at least once, and all 68 stops named the supply wire node (vdd_wire) at a clock edge. | Not found. The node between the 1 Ohm source resistance and the 1 nH bond wire had no capacitance, so that was tried first: four stopped trim points ran through with 1 pF there, but the noload run at tt still stopped (gear at 4.36 us, trapezoidal at 0.23 us), and so did reg200 at tt with BURST2 high (0.38 us). With 1 nF those two ran through, but with the drawn core the noload run at tt stopped again at 1.72 us (gear) and 1.78 us (trapezoidal), and the code-8 point of trim_tt at 1.70 us. With the bond wire and its damping left out (1 Ohm straight to the on-chip rail), the noload run at tt stopped at 4.03 us, and ngspice then named the on-chip rail (vdd). The supply node only collects every device's current, so the stops move with the supply model but do not go away, which points back to the transistor evaluation. | The pin keeps 1 nF of package decoupling (benches/closed_loop.inc), as a supply model, and the benches still run a stopped run again. Runs made by hand on the decks that signoff had written, with the kit's .spiceinit and one thread. |
| In the CI run of f358cae, the no-load point at 1.32 V and -40 C of trim_mc (ss_cold, sample 7) stopped in all eight attempts. | Every gear attempt stopped at 200.4 ns and every trapezoidal one at 140.4 ns, whatever the step limit, so changing the limit did not move the time points. | Two last attempts with gear at reltol 2e-4 and 1e-4. Run by hand on that deck, both ran through (VOUT 2.5205 V at its first burst, 501 ns, with 2e-4). |
| The start-up bench printed 1.76 us at ss_cold in the CI runs of 0cc6869 and f358cae. | It took its settled value as the lowest VOUT over the last microsecond of a 3 us run and timed 98% of that. At ss_cold VOUT was still rising through that microsecond, so the settled value was 1.90 to 1.93 V and the time was that of 1.86 V, not of the target. | The bench times the entry into 2% of the target itself (2.45 V at code 16) and stops once VOUT has held there. `signoff sim signoff/taiga_pump.toml startup --corner ss_cold` then gave 2.78 us, with the run stopped at 3.21 us (drawn cells extracted). |
| In the CI run of bd3bb63, 45 of 388 simulations stopped on a time step too small, all naming vdd_wire with a step of 2.5e-21 s, and reg200 at ss_cold with BURST2 high gave no figure after four stops and a fifth attempt past signoff's time limit. | A Newton step across a switching flip-flop of the controller diverged to 6e19 V and NaN, and ngspice retried every smaller step from that NaN solution (section "Time-step stops", traced under gdb). | chgtol 1e-15 in the closed-loop fixture, and at the second attempt of a trim point. Nine decks that stopped in that run ran through their stop instants, reg200 at tt finished on its first attempt within 0.2 mV and 0.09 points of a run at reltol 1e-4, and reg200 at ss_cold with BURST2 high gave its figures on the first attempt. Not yet run through a whole CI. |
