# Loop bench: its CPU minutes a corner (loop-bench-time, bench-cpu-spread)

**Aim (issue 13):** the loop bench within its line of 25 CPU minutes a
corner with margin: about 17 at every corner at the speed of the CI run of
fbb1334, which printed cpu_min 20.4 / 19.7 / 30.2 at tt / ss / ff (a second
CI run of the same commit took about 50 % more at tt and ss).

## Where the time went (CI run of fbb1334)
Each run's own ngspice time from its log ("Total elapsed time"), in CPU
minutes, and its accepted time points:

| part | tt | ss | ff | points at ff |
|---|---|---|---|---|
| the model bench's fits (benches/model.py, model.fit) | 4.26 | 4.28 | 5.01 | 126 823 |
| the ring's table (fit_ring, 7 runs) | 0.69 | 0.72 | 0.84 | 5 784 |
| settling run | 5.63 | 5.31 | 5.74 | 70 466 |
| step run (200 ns before the step, 400 ns after) | 3.50 | 3.18 | 4.05 | 55 309 |
| whole core: start_op, three pre-runs, ten cycles | 6.18 | 6.08 | 14.25 | 22 576 |
| sum (cpu_min printed) | 20.3 (20.4) | 19.6 (19.7) | 29.9 (30.2) | |

The whole core at ff is 2.5 ps steps (39.7 ms a point, 4.0 Newton
iterations a point, 88 % of the time in the devices' load); at tt and ss
5 ps (34 ms a point, 4.5 iterations a point).

## Attempt 1: 2.5 ps only over the core's start at ff, 5 ps after (failed)
The earlier notes put the ff stops at 5 ps into the first 1.5 ns of every
core run (core-start-own-op.md, item 5), so the steps were held at 2.5 ps
up to 2 ns (past the kick's end at 1.52 ns and where the pre-runs' window
starts) by the pacing of the settling deck (a step target of 2.38 ps, then
rising by half a ps a ps; loop.pace_lines' capacitors), with 5 ps as the
largest step. core_in_lock alone at ff with the CI run's fitted set and
band (runs/core_ff_a, not committed): the paced part gave steps of 2.45 ps
on average (2.81 ps the longest), and the offsets pre-run (3 ns) ran
through; then ngspice stopped the other three runs at 5 ps, "Timestep too
small", at 3.781 ns (pre-run a, trouble node ref), 3.090 ns (pre-run set,
xcore.nb) and 2.085 ns (the ten cycles' run, ref): 0.1 to 1.8 ns after the
switch to 5 ps, with the ring running, the divider still in reset and no
reference edge. **Cause:** the stops are not the start's. At ff 5 ps
meets a stop about once a ns anywhere in a core run (three stops in about
4 ns of 5 ps steps here, two more in the first 1.7 ns of the decks of
attempt 2, four in the first 1.5 ns in the earlier note): the
kit model's Newton failure on a step too long for a fast logic edge, after
which every shorter retry starts from the failed iterate
(pfd-step-size.md); the core's ring-rate logic (dividers, I/Q buffers,
detectors, receivers) has such edges all the time.

## Attempt 2: options against the stop (failed)
The CI run's ff decks of pre-runs a and set at 5 ps by hand (runs/exp, not
committed): with `itl4=40`, `itl4=100` and `method=gear` ngspice stopped
at the same time as without (1.6975 ns and 0.2089 ns) after the same
number of Newton iterations (3227 and 1695): none of them reaches the
failure. (The last time point took 1414 iterations over its retries.)

## Kept: 4 ps steps at ff, and the step run watched 200 ns after the step
**Whole core at ff, 4 ps** (62 steps a 4 GHz cycle; tt and ss keep 5 ps,
50 a cycle). Runs with no stop: the CI run's decks of pre-runs a and set at
4 ps and at 3.33 ps (4.2 ns each), the CI run's ten cycles' deck (44.7 ns,
the CI run's precharges) at 4 ps and at 3.33 ps, and the loop bench at ff
(four core runs, 56 ns, no rerun, core_retries 0). The earlier note's run
at 4 ps (runs/after8_ff, about 60 ns) had none either. A stop still reruns
the run at half the step, and signoff voids that run: a stop is seen, not
hidden. The ten cycles' deck of the CI run with only its step changed
(same precharges): power 11.8536 mW at 4 ps, 11.8544 at 3.33 ps, 11.8567
at 2.5 ps; 16 / 16 and corr_sign +1 at all three. The ring there runs a
little fast against 2.5 ps (fb's first edge 15.7 ps behind the reference
instead of 19.9): with the bench's own pre-runs at 4 ps the start places
it again (20.2 ps below).

**The step run's watch: 400 to 200 ns** (STEP_POST 100 to 50). The CI
run's step waveforms against the fitted model (runs/step_window.py, not
committed), the difference in % of the step:

| corner | largest (step_err_pct) | where | largest past 100 ns | past 200 ns | fb's lag left at 200 ns |
|---|---|---|---|---|---|
| tt | 3.888 | 36 ns | 0.33 | 0.33 | 7.2 ps |
| ss | 3.439 | at the step | 1.86 | 1.86 | 12.5 ps |
| ff | 8.381 | 36 ns | 2.08 | 0.40 | 4.0 ps |

The largest difference falls in the first 40 ns at every corner, and past
200 ns the difference stays under it (a twelfth of it at tt, a twentieth at
ff, a little over half at ss), so the
figure is the same over 200 ns as over 400 ns: to the last digit at ff in
the run below. step_err_late_pct is now the largest over 100 to 200 ns.
The 200 ns before the step stay (fb's lag flat over the last 100 ns and
its mean over the last 80 ns is the base: a shorter lead-in moves the base
and with it step_err_pct).

Not cut, because a figure hangs on them: the settling run (its step
control sets freq_err_ppm, 4.49 ppm at ff, to 0.2 ps of phase over
200 ns), the ring's table (the stand-in's frequencies), the step run's
lead-in, and the core's three pre-runs (the 3x3 solve needs each;
core-start-own-op.md).

## Figures and CPU, before (CI run of fbb1334) and after (loop bench by hand, `make sim BENCH=loop CORNER=<c>`)

ff:

| figure | before | after |
|---|---|---|
| freq_err_ppm | 4.48528 | 4.48528 |
| step_err_pct | 8.38135 | 8.38135 |
| ring_cycles_min / max | 16 / 16 | 16 / 16 |
| corr_sign | 1 | 1 |
| power_mw | 11.8567 | 11.8422 (-0.12 %) |
| lock_ns, settle_lag_ps, step_base_lag_ps | 468.497, -12.6308, -11.7564 | the same |
| core_start_ppm, core_offset0_ps | -25.2, 19.93 | 19.9, 20.21 |
| fb_lag_end_ps, c1_step_uv, core_mean_lag_ps | -26.68, 140.5, 0.37 | -9.79, 234.7, 6.05 |
| step_err_late_pct (last 100 ns compared) | 0.40 (300 to 400 ns) | 2.08 (100 to 200 ns) |
| settle / step / core points | 70 466 / 55 309 / 22 576 | 70 466 / 37 146 / 14 222 |
| ms a point: settle, step, core | 4.88, 4.33, 39.7 | 6.27, 5.52, 46.4 |
| cpu_min | 30.2 | 29.9 |

The machine ran slower that day: the fits, the same runs, took 7.45 CPU
minutes against 5.01. At the CI run's ms a point of each part the after
run is 23.3 CPU minutes (fits 5.01, ring table 0.84, settling 5.74, step
2.72, whole core 8.98; the core's points at the CI run's 2.5 ps ms a
point).

tt and ss (the whole core unchanged there: 5 ps):

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| freq_err_ppm | 22.8924 | 22.8924 | 62.9343 | 62.9343 |
| step_err_pct | 3.88829 | 3.88829 | 3.43859 | 3.43859 |
| ring_cycles_min / max | 16 / 16 | 16 / 16 | 16 / 16 | 16 / 16 |
| corr_sign | 1 | 1 | 1 | 1 |
| power_mw | 8.32064 | 8.32064 | 5.51741 | 5.51741 |
| lock_ns, settle_lag_ps, c1_step_uv | 596.49, -15.195, 236.14 | the same | 596.549, -8.488, 215.44 | the same |
| step_err_late_pct (last 100 ns compared) | 0.168 | 0.288 | 1.848 | 1.777 |
| step points | 55 484 | 37 331 | 55 788 | 37 691 |
| ms a point: settle, step, core | 3.88, 3.74, 33.9 | 5.28, 5.90, 45.2 | 3.59, 3.37, 32.7 | 4.92, 4.27, 39.0 |
| cpu_min | 20.39 | 26.14 | 19.73 | 25.20 |
| at the CI run's ms a point | | 19.12 | | 18.55 |

The after runs are of the same day as ff's, with the machine slower by 30
to 60 % (the fits, the same runs: 6.31 against 4.26 CPU minutes at tt,
6.99 against 4.28 at ss), so cpu_min rose although every run but the step
run is the same run. At the CI run's speed the bench saves 1.2 / 1.0 /
6.6 CPU minutes at tt / ss / ff.

## Not reached: 17 CPU minutes at ff
Nor at tt and ss (19.1 and 18.6). What no cut in the loop bench's own
runs reaches, at the CI run's speed: at ff the fits 5.0, the ring's table
0.8, the settling run 5.7 and the step run 2.7 minutes are 14.3 before
the whole core; the core's 56 ns at 4 ps are about 9 minutes (the ten
cycles alone 40 ns). A core at 5 ps would be about 7.5 and stops ngspice
(attempt 1). At tt the same parts are 12.9 and the core 6.2. Left open
(a file that is not the loop bench's): the fits the loop bench runs
(model.fit, every block). The loop bench reads the band, P_C1 / P_C2 and
the model's step response from them; the I/Q buffer's and the
detectors' runs took 1.26 / 1.12 / 1.47 CPU minutes at tt / ss / ff in
the CI run, and whether the model's step scenario reads their
parameters was not traced (zq_core_m instantiates zq_cancel_m, zq_iqbuf_m
and zq_det_m).
