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
