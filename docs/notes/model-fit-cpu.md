# Model bench: the fits' CPU minutes, and what the figures allow

**What failed.** Issue 13 asks the model bench's fits for 4 CPU minutes or
less and the whole bench well within its 12-minute line. The bench as of
0fffd1a took 15.7 CPU minutes at tt (benches/model.py run on its own, outside a signoff run, on this
machine with other benches' ngspice runs beside it, load 7 to 8 on 8 cores):
the fits about 10 (605 s in sequence: ring 319 s, detectors 117, PFD and lock
window 85, dividers 37, I/Q trims 22, cancellation 15, the rest 7) and the
Icarus runs 5.7 (52 lock runs of about 3 s each, the DR-2 and case-3 ramps
84 s each). After this change the same bench at tt took 15.5 CPU minutes in
a run with the machine fuller (load 8), 7.2 wall minutes instead of 16.4:
the blocks and the Icarus runs now run side by side, but the CPU they need
is nearly the same. The fits are not within 4 CPU minutes and the bench is
not within 12.

**Cause.**

- The ring's 34 runs (the osc bench's deck, 4 ns at 5 ps steps, 28084 time
  points at 10 to 14 ms a point under load) are more than half of the fits.
  Their tuning-curve points cannot be shortened: the fit reads each run's
  frequency over its last three periods, and those three periods carry a
  numerical wobble of about 150 ppm (single periods up to 900 ppm) and a slow
  drift of 100 to 500 ppm that decays over the first 2 to 3 ns. Kvco's
  segments are differences of points a few per cent apart, so a read 1 ns
  earlier moves them by the wobble over the difference: from the tt run's
  own waveforms, read as 3.0 ns runs the largest Kvco segment moved 0.8 %
  and kvco_dev_max_pct from 8.48 to 8.70 % (+2.6 % of itself); as 2.6 ns
  runs read from 1.0 ns, 1.4 %. The runs at vmid, temperature, rail and vcan
  (not differences of near points) could be cut to about 3 ns with every
  parameter within 0.05 %, but that saves only about 10 % of the ring (the
  two tuning-curve bands' vmid points must then be run at 4 ns again), and it
  moves band search's worst-case scales by one or two 0.01 % steps, which
  moves the lock runs: not done.
- The PFD deck at a 10 ps largest step (instead of 2 ps) stopped ngspice at
  the first reference edge ("Timestep too small", trouble with node
  xp_p16.pxu), as docs/notes/pfd-step-size.md found for the settling runs:
  the step stays.
- The detector gains are read 2 % short of the RC's settled value (36 ns,
  docs/notes/model-fit-time.md): a shorter run, or the settled value, moves
  them by up to 2 %.
- The Icarus runs are the model's ticks (DT 50 ps; five blocks wake at every
  tick, about 6 thread events a tick, 55 us of CPU a tick in vvp). Splitting
  zq_iqbuf_m's block so that the ring's frequency no longer wakes the
  detectors cut vvp's thread events by 12 % (1.275 M to 1.124 M on a 9 us
  ramp) with the same figures; caching the filter's exponentials and the
  ring's temperature and rail factors did not measurably help. Neither is
  worth a change of model/ for this issue: not made.

**Fix (what was cut, every figure at tt within 1 % of before).**

- Every block's runs side by side (threads; zq's slots bound the processes):
  the ring's 34 runs as eight osc.session()s of four or five runs (the same
  frequencies to the last digit), the detectors' four cases, the three
  divider chains, the five I/Q code pairs and the three cancellation decks as
  processes of their own; then all 54 Icarus runs side by side.
- Detectors: one process a case with only its own sources (each case's
  clocks no longer set the others' time steps): 101k to 77k instance-points.
  P_XOR_K0 +0.60 %, P_XOR_K1 +0.46 %, P_DDET_K -0.76 %.
- PFD and lock window: the cases 0, +-16 and +-24 ps first, then only the
  cases that the window's edges need (none at tt): 11 to 5 PFD-and-window
  pairs, 85 s to 39 s. P_TRST_UP_S and P_TRST_DN_S +0.32 % (36.83 to 36.95
  ps); the window's thresholds are the same as from all eleven cases.
- Dividers: one chain a process, each 10.8 ns (0.5 ns after divide-by-9's
  third output edge) instead of 13 ns. Every divider parameter within
  0.0001 %.
- lock14_us 2.020 to 2.024 us (one reference cycle, with the PFD's reset
  pulse 0.12 ps longer); every other printed figure unchanged.

**Shown by.** benches/model.py run on its own on this machine (load 7 to 8 on 8
cores, other benches' runs beside it), before (0fffd1a) and after:

| corner | wall min | cpu_min | fit_cpu_min | procs_max | ring / det / PFD / div / I/Q ngspice s |
|---|---|---|---|---|---|
| tt before | 16.4 | 15.7 | about 10 | 1 | 319 / 117 / 85 / 37 / 22 |
| tt after | 7.1 | 15.5 | 9.8 | 4 | 384 / 93 / 39 / 34 / 23 |
| ss after | 8.3 | 14.7 | 7.9 | 4 | 268 / 87 / 62 / 34 / 20 |
| ff after | 7.1 | 13.6 | 9.0 | 4 | 346 / 89 / 37 / 31 / 21 |

The ring's 28084 time points are the same before and after; their CPU
seconds moved 20 % with the machine's load alone, so the CPU minutes of two
runs on a shared machine compare only roughly. ss and ff printed the CI run's
figures of ce1e9b1 (lock_us 2.136 and 1.9, fc_min_mhz 3.111 and 4.866,
fc_max_mhz 5.088 and 6.924, pm_min_deg 56.11 and 61.04). At ss the window's
edge lies between 32 and 40 ps and at ff between -8 and -16 ps, so the PFD
took its second run there (9 and 7 pairs instead of 11).

**Still open.** To bring the bench within 12 CPU minutes one of:

- The ring's frequencies read with less wobble, then shorter runs. Read
  offline from the tt run's own 4 ns waveforms (before this change): the
  mean over all eight edge sequences (the four stages' rising and falling
  zero crossings), each over its whole span after the settling time, gives
  from runs cut to 2.6 ns (read from 1.0 ns) the same P_F within 0.02 %, Kvco
  within 0.2 %, fc and pm within 0.01 % as from the whole 4 ns (read from
  2 ns): the ring's time points down by about a third. But that read differs
  from the present one (the last three periods of one stage) by the present
  read's own noise: P_F 0.03 %, Kvco segments up to 0.6 %, fc_min_mhz
  +0.17 %, fc_max_mhz +0.28 %, pm_min_deg -0.04 %, kvco_dev_min_pct -3.5 %
  and kvco_dev_max_pct +3.5 % of themselves (-10.04 to -10.40, 8.48 to 8.78
  percentage points); the lock runs were not rerun with it. A one-time move
  of the Kvco figures: not made without the project's decision.
- The model's tick made cheaper in Icarus: vvp spends 30 % of a lock run in
  loading real variables (every %load/real goes through vpi_get_value, with
  a dynamic_cast and a string compare, callgrind on a 0.8 us lock run: 2.1 G
  instructions, 641 M of them there); fewer real reads a tick, or another
  simulator, with every lock figure shown the same.

## Second attempt: a ring read with less numerical noise, and a cheaper model tick

**What was cut.**

- The ring's frequency is read by `ring_freq` (benches/model.py): the zero
  crossings of all four stages' differential outputs, rising and falling
  (eight edge sequences), each after 1.0 ns, each giving (crossings - 1) /
  (last - first), and their mean; the runs stop at 2.6 ns instead of 4 ns.
  The present read (the last three periods of stage 0's rising edges) sees
  a numerical wobble that is a beat between the period and the 5 ps time
  step: a tt band at 201.6 ps repeats 201.52 / 201.64 / 201.85 ps; a ff band
  at 200.1 ps (40.02 steps) drifts by 2000 ppm over 3 ns and jumps back when
  the step control shortens one step. Read from the 4 ns waveforms of the
  runs of 4dae357 (tt, ss, ff), the new read of 2.6 ns runs gives the new
  read of the whole 4 ns runs (from 2 ns) within P_F 0.02 / 0.04 / 0.07 %,
  Kvco segments 0.20 / 0.31 / 0.67 %, fc and pm within 0.3 %; the present
  read differs from both by its own noise (at tt P_F 0.03 %, Kvco segments
  0.6 %). Where the period is nearly a whole number of steps the eight
  sequences do not average the beat (their spacing, T/8 = 25 ps, is five
  steps): ff band 4 read from 2.6 ns lies 650 ppm from its 4 ns read from
  2.5 ns, where the present read lies 250 ppm from it. The ring's time points
  fall from 28084 to 18564 at tt, its ngspice CPU from 384 to 244 s.
- The models' tick in Icarus: vvp loads every real variable through
  vpi_get_value (a dynamic_cast and a string compare each: 31 % of a lock
  run's instructions under callgrind), and zq_vco_m searched the tuning
  table's segment at every tick (35 % of a lock run's instructions). Now
  zq_vco_m keeps the segment while vctrl stays in it and the slope while the
  band and the segment stay, and K_T and K_sup while temperature and vddring
  stay; zq_lpf_m keeps its two exponentials for the last interval length and
  skips the held filter at vmid and vctrl_f equal to vctrl; zq_trk_m skips
  the held integrator at vmid; zq_cancel_m computes its gain when the code
  moves and its outputs while cancel_en is 1; zq_iqbuf_m computes the duties
  and the skew when a code moves, the edge errors when the frequency moves.
  Each kept value is the number the old code computed anew, so the output
  is the same to the last printed digit: all 54 Icarus runs of the bench
  (six lock runs, DR-1's 46, the DR-2 and case-3 ramps) on the tt set of
  4dae357, old and new model, gave byte-identical logs; the logic bench
  (benches/logic.py, every case) printed the same lines and every case's log
  is identical. Measured with /usr/bin/time on each run, old model (load
  4 to 8) against new (two runs, load 4 to 8 and 10): the ramps 92.6 and
  91.1 s against 67.5 (77) s each, the six lock runs 15.9 s against 13.2
  (13.4) s, DR-1's 46 runs 120.4 s against 97 s (about 2.6 against 2.1 s a
  run); all 54: 320 s against 245 (263) s. The logic bench (its own
  cpu_min, one process at a time): 13.3 against 9.3 CPU minutes.
- Not changed: every run's length after lock. The lock runs hold 0.6 us
  after lock (two of zq_core_m's 64-cycle lock_frequency checks and 22
  cycles); stopping at the second check saves 3 %, at the first 13 % of a
  lock run but halves what it checks. The ramps' 2 us after the ramp hold
  vtrk's extremes (vtrk still moves after the ramp's end): cutting it may
  move dr2_vtrk_max_v.
- Tried, not made: the PFD a case a process (5 processes of 3637 to 3661
  time points instead of one of 3733: 29.7 instead of 37.4 CPU s at tt) moves
  P_TRST_UP_S and P_TRST_DN_S by +0.3 % (36.95 to 37.06 ps), which moved
  lock14_us by a reference cycle in the first attempt, for 8 CPU seconds.

**Shown by.** benches/model.py at tt on this machine (load 8, other helpers'
benches beside it; SIGNOFF_DIR runs/after_tt), before (4dae357, the first
attempt's run at tt) and after:

| figure | before | after | change |
|---|---|---|---|
| cpu_min | 15.48 | 10.98 | -29.1 % |
| fit_cpu_min | 9.82 | 7.47 | -23.9 % |
| Icarus (cpu_min - fit_cpu_min) | 5.67 | 3.51 | -38 % |
| ring / det / PFD / div / I/Q ngspice s | 384 / 93 / 39 / 34 / 23 | 244 / 93 / 37 / 34 / 24 | |
| ms_per_step | 12.78 | 11.94 | |
| kvco_min_ghz_per_v | 1.8513 | 1.8546 | +0.18 % |
| kvco_max_ghz_per_v | 2.8826 | 2.8909 | +0.29 % |
| kvco_dev_min_pct | -10.04 | -9.69 | -3.5 % (+0.35 points) |
| kvco_dev_max_pct | 8.48 | 8.82 | +3.9 % (+0.33 points) |
| fc_min_mhz | 4.7598 | 4.7674 | +0.16 % |
| fc_max_mhz | 6.6493 | 6.6682 | +0.28 % |
| pm_min_deg | 61.005 | 60.977 | -0.05 % |
| pm_max_deg | 63.248 | 63.248 | 0 |
| lock14_us | 2.024 | 2.020 | -1 reference cycle |
| lock16_us | 2.060 | 1.984 | -19 reference cycles |
| lock18_us | 1.980 | 1.980 | 0 |
| lock_us | 2.060 | 2.020 | -10 reference cycles |
| assert_fail14/16/18 | 0 / 0 / 0 | 0 / 0 / 0 | |
| dr1_locked / dr1_points | 46 / 46 | 46 / 46 | |
| dr1_vctrl_margin_v | 0.08435 | 0.08412 | -0.27 % |
| dr2_lock_held | 1 | 1 | |
| dr2_vtrk_min_v / max_v | 0.30642 / 0.34710 | 0.30631 / 0.34709 | -0.04 % / 0 |
| dr2_vtrk_margin_v | 0.191157 | 0.191047 | -0.06 % |
| case3_lock_kept / relocks / lock_final / assert_fail | 1 / 0 / 1 / 0 | 1 / 0 / 1 / 0 | |
| case3_vtrk_min_v / max_v | 0.30550 / 0.34777 | 0.30547 / 0.34777 | -0.01 % / 0 |

The after column is the run of ee106ef (load 8). The run of d991ff8 at tt
(runs/final_tt, the bench's own processes up to 6 at once, 197 s wall, ms a
time point 12.85) printed every figure above to the last digit and cpu_min
11.86, fit_cpu_min 7.71 (the Icarus share 4.15 CPU minutes against 3.51: the
same runs' CPU seconds move by 15 to 20 % with the machine's load, so one run
against the 11-minute aim is not a margin).

Every fitted parameter outside the ring is the same to the last digit; the
ring's: P_F within 0.042 %, P_KVCO within 0.49 %, P_KVT, P_KTC, P_KSUP within
0.017 %, P_DCELL_K -0.006 %, BAND_4G 4 and every band search pick the same.

Why the figures that moved more than 1 % moved:

- kvco_dev_min_pct and kvco_dev_max_pct: differences of Kvco segments from
  the vmid slope, so they carry the read's noise on differences of points
  3.7 % apart; their move (0.35 percentage points) is the present read's own
  noise: the new read of the 4 ns runs of 4dae357 (offline, from 2 ns)
  gives -9.69 and 8.78 (the first attempt's report above quotes -10.40 for
  the first: the sign of that move was misread).
- lock16_us and lock_us: the x16 run sits where band search's choice is
  worst, a scale of the ring found in 0.01 % steps from the fitted P_F; P_F's
  0.02 to 0.04 % moved it from 0.9409 to 0.9407. The lock time is not smooth
  in that scale: on the parameters of 4dae357 (the same model, x16 lock runs
  at 0.9403 to 0.9413), lock comes at 2.004 .. 1.984 us for 0.9403 .. 0.9408
  (one reference cycle earlier a step) and at 2.060 .. 2.052 us from 0.9409 on:
  one 0.01 % step crosses a jump of 19 reference cycles. lock_us is now
  lock14_us (2.02 us); the row lock_time (max 3 us) is met either way.

At ss and ff (ee106ef, both runs at once beside other helpers' benches,
load 8 to 10: ms a time point 14.2 and 15.5 against 10.7 and 13.0 before),
before (4dae357) and after:

| figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| cpu_min | 14.68 | 12.60 | 13.58 | 11.21 |
| fit_cpu_min | 7.86 | 8.14 | 9.00 | 7.97 |
| ring time points / ngspice s | 27258 / 268 | 18018 / 254 | 27358 / 345 | 18083 / 269 |
| fc_min_mhz | 3.1108 | 3.1096 (-0.04 %) | 4.8656 | 4.8665 (+0.02 %) |
| fc_max_mhz | 5.0876 | 5.0810 (-0.13 %) | 6.9240 | 6.9006 (-0.34 %) |
| pm_min_deg | 56.106 | 56.099 (-0.01 %) | 61.042 | 61.075 (+0.05 %) |
| kvco_dev_min_pct | -13.35 | -13.19 | -19.07 | -18.52 |
| kvco_dev_max_pct | 2.63 | 2.36 | 1.03 | 0.95 |
| lock14_us | 2.084 | 2.144 (+15 cycles) | 1.864 | 1.872 (+2) |
| lock16_us | 2.092 | 2.088 (-1) | 1.808 | 1.804 (-1) |
| lock18_us | 2.136 | 2.128 (-2) | 1.900 | 1.900 |
| lock_us | 2.136 | 2.144 (+2 cycles, +0.37 %) | 1.900 | 1.900 |
| dr1_locked / points | 62 / 62 | 62 / 62 | 29 / 29 | 29 / 29 |
| dr1_vctrl_margin_v | 0.03110 | 0.02498 (-20 %) | 0.12676 | 0.12674 |
| dr2_vtrk_margin_v | 0.21668 | 0.21620 (-0.22 %) | 0.24627 | 0.24632 |
| case3 kept / relocks / final / asserts | 1 / 0 / 1 / 0 | 1 / 0 / 1 / 0 | 1 / 0 / 1 / 0 | 1 / 0 / 1 / 0 |

The CPU seconds a time point rose 20 to 33 % with the load of the two runs
at once, so ss's fit_cpu_min rose while its ring's time points fell by a
third; ss's cpu_min (12.6) is above the bench's line of 12 in this run.
ss's lock14_us is the x14 count-tie run (scale 0.9444 to 0.9442: 2.064 to
2.144 us), the same kind of jump as tt's x16. ss's dr1_vctrl_margin_v: DR-1's
grid of 0.25 % steps starts from the fitted band frequencies, and P_F's move
shifted it by 0.06 %: near the count tie between bands 1 and 2 (x16) the
last point that locks in band 1 lies 0.19 % further in (scale 0.9945 instead
of 0.9926), 6 mV nearer the window's end. The figure is a sample of vctrl
along band 1 at DR-1's points and moves in steps of one point (about 6 mV
at ss); dr1_locked stays 62 of 62.

A second bit-exact step (d991ff8: one $realtime call a tick in zq_vco_m and
zq_lpf_m, band's X test by a reduction instead of $isunknown) cut a 1 us
lock run's instructions another 4.5 % under callgrind; the 54 runs on the
tt set of 4dae357 again gave byte-identical logs (215 CPU s at load 8), and
the logic bench printed the same lines with every case's log identical
(its cpu_min 8.5).

A run of d991ff8 at ss (runs/final_ss, the machine nearly idle otherwise,
the bench's own processes up to 8 at once, ms a time point 12.53) printed
every figure of the ss column above to the last digit, with cpu_min 12.44,
fit_cpu_min 7.75 (ring 234, detectors 90, PFD 36 + 29, dividers 35, I/Q 25
ngspice s; the Icarus share 4.68 CPU minutes: DR-1 has 62 points at ss).

**Still open.** ss's cpu_min is 12.4 to 12.6 in two runs, above the bench's
line of 12.
The fits take 7.5 CPU minutes at tt, not 6: the ring's 34
runs 244 s, the detectors 93 s (36 ns runs read 2 % short of settled: a
shorter run moves their gains), the PFD 37 s, the dividers 34 s, the I/Q
trims 24 s. A shorter ring (2.2 ns from 0.8 ns: another 15 % of the ring)
moves Kvco segments by up to 0.9 % against the 4 ns read at ff; not made.
In vvp the real reads are still 40 % of a lock run's instructions after
d991ff8 (callgrind, 1 us at x16): fewer real variables read a tick (the
cancellation path's state, the filter's task arguments) is the next lever
in the model, each change shown byte-identical on the 54 runs and the logic
bench's cases as above.
