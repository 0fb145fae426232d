# osc bench: a quarter of the time points, within 8 CPU minutes at the machine's usual speed, not at 6

**Task.** Issue 13 (CI's time) asks for the osc bench within its CPU line
of 8 CPU minutes a corner, aiming at 6, with every printed figure within
1 % of before.

**What the bench runs now** (benches/osc.py's docstring has the whole list):
- Every run except eight is short. It stops after READ_FROM (0.25 ns) plus
  a window of two periods at the frequency it is expected to have, and the
  window is at least READ_MIN (0.6 ns). It is read on all eight edges of
  the four stage outputs.
- Eight runs stay at 4 ns and are read as before: the supply pairs of
  ksup, kvdd, kvdd_dc and the hold comment.
- Runs are reused: the tune's vmid runs are the corner's own temperature
  end, and two kvco runs are vctrl +-50 mV at vdd = 0.7 V.
- Each temperature end runs only the pair of bands around each target,
  not all 16.
- The power-up runs are 2.5 ns instead of 6 ns.
- Each run is its own ngspice process, side by side in threads
  (docs/notes/osc-op-start-path.md).

**Measured.** This machine on 2026-12-21 was shared with the other helpers'
runs: 4 to 8 ngspice processes on 8 cores, so a time point cost 8 to 11 ms.
The times are ngspice's own analysis times, summed over the runs.

| corner | runs | time points | operating points (s) | analysis (s) | ms a point | cpu_min printed |
|---|---|---|---|---|---|---|
| tt before (one session a part) | 155 | 133712 | 194 | 1601 | 10.52 | not printed (26.7 by the analysis times) |
| tt after | 137 | 35305 | 179 | 574 | 11.17 | 9.41 |
| ss after | 128 | 35625 | 95 | 385 | 8.16 | 6.36 |
| ff before (run here) | 155 | 142438 | 110 | 1754 | 11.54 | not printed (29.2 by the analysis times) |
| ff after | 143 | 36006 | 96 | 515 | 11.64 | 8.47 |

The time points fell by a factor of 3.8. The CPU time fell by a factor of
2.8 at tt, under about the same load as the before run (10.5 and 11.2 ms a
point). The reason is that every
run still takes its own operating point: 1.0 to 1.3 s at tt, by gmin
stepping from the metastable ring. The CI run of ce1e9b1 took 21.3 minutes
for the old bench at tt (9.58 ms a point, the largest of its sessions).
At a factor of 2.8 that would be 7.6 CPU minutes in CI. The ss run here, at
8.16 ms a point, took 6.36. So the line is met at this machine's usual
speed, by a margin of 0.4 to 1.6 minutes. It is missed when the machine is
as loaded as for the tt and ff runs (11.2 and 11.6 ms a point: 9.41 and
8.47). The aim of 6 is not met.

Where the time went, tt after:
- the tune: 275 s for its 76 runs, 99 s of it operating points;
- the eight 4 ns runs: 85 s;
- reach 56 s, kvco 49 s, temperature ends 47 s;
- the power-up runs: 24 s;
- the rest: 38 s (the 4 anchors 19 s, vcan 11 s, k 8 s).

**Why not 6.** Two parts of the cost do not shrink:
- the operating points, about 1.3 s for each of the 133 runs that have one
  (the power-up runs start from zero);
- the eight 4 ns runs, whose figures are differences that only the same
  4 ns reading gives again (ksup at tt is 6.7e-4 of the frequency).

Together they come to about 250 s, 4.2 minutes, at tt today. Every other
run needs a fresh start from its own operating point, for two reasons. A
run that steps vctrl while the ring runs keeps vcan0 at the first point's
level: vcan0 is 370.54 mV at vctrl 0.20 V and 369.27 mV at 0.35 V (gate
leakage behind zq_vcref's 400 kohm). After a step from 0.20 to 0.35 V the
ring read 0.1 to 0.4 % fast (runs/probe/probe_step, not committed). And a
different path to the same operating point moves the figures
(osc-op-start-path.md).

**Design failure: the first short reading moved three row figures by more
than 1 %.** The first version read from 0.25 ns with a window of two
expected periods and nothing longer. A short run reads the ring in its first
nanosecond, where the fast bands still run faster than at 4 ns (the end of
the old runs' readings). Short reading against the old one, in 1e-4, at tt
(that run's tune runs against the old tune session's):

| band | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| over vctrl 0.20 to 0.50 V | +12 to +21 | +16 to +17 | +15 to +20 | +12 to +13 | +10 to +13 | +7 to +11 | +4 to +7 | +3 to +4 | +1 to +2 | 0 to +1 | -1 to 0 |

In band 0 the offset changes by up to 9e-4 from one vctrl point to
another. The row figures are differences, so:

| figure | tt before | tt, first version | ss (CI run, README) | ss, first version |
|---|---|---|---|---|
| overlap_min_pct | 148.2 | 149.8 (+1.08 %) | 31.82 | 32.34 (+1.63 %) |
| kvco_all_max_ratio | 1.09 | 1.105 (+1.38 %) | 1.035 | 1.052 (+1.64 %) |
| hold_margin_pct | 22.53 | 22.38 (-0.67 %) | 19.02 | 18.78 (-1.26 %) |

The fix came from the old tt waveforms. At tt every short run starts
exactly as the old 4 ns run did (osc-op-start-path.md), so cutting an old
waveform at a new run's length gives that new run. The new windows were
tried that way before they were run:

- A window of at least 0.6 ns (READ_MIN) lengthens only the fast bands'
  runs: +0.05 ns on average over the tune. It brought the emulated tune
  figures to overlap -0.20 %, kvco_all_min +0.15 % and kvco_all_max
  +0.51 %.
- A window of at least 1.2 ns for the reach runs' low ends, which set
  hold_margin_pct, brought it from -0.64 % to -0.42 % on the old reach
  waveforms.

The final runs: every figure within 1 % of before at tt, of the CI run at
ss, and of an old-bench run at ff made here (the same numbers as the CI
run's), with three exceptions.
- overlap_min_pct at ff: 310.4 against 314.8 (-1.40 %), 4.4 points of a
  row whose limit is 25. At ff one band step is about 3.5 % of the
  frequency, so 1e-4 on one frequency moves the overlap by about 0.3
  points. The minimum is bands 0 and 1, the fastest (5.2 to 6.7 GHz). An
  old-bench run at ff (runs/ff/osc_tune) shows the cause is the reading,
  not the start: all 80 tune runs start exactly as the old ones did. The
  emulation on those waveforms gives the real runs' numbers (312.70 without
  READ_MIN, 310.39 with it). No window tried brings both corners within 1 %.
  Without READ_MIN, ff reads -0.67 %, but tt's figures then move by up to
  1.38 % (above). READ_MIN 0.8 or 1.0 ns gives -1.69 % and -1.58 % at ff. A later start of the
  reading for the fast bands alone (0.8 to 1.4 ns from 4.5 or 5 GHz up)
  gives -2.5 to -3.2 % at ff, and -1.1 to -3.0 % on overlap or
  kvco_all_min at tt. A band then mixes two readings.
- kvco_min_ratio at ff (printed, no row): 0.7548 against 0.7462 (+1.15 %),
  from the same fast-band reading in the kvco runs.
- start_ns_max at tt: 0.4125 against 0.4175 ns, one 5 ps sample. The 2.5 ns power-up run's last-nanosecond
amplitude is not the 6 ns run's, because the ring is still drifting there.
The report has the tables.

**Left for the lead.** The operating points would shrink only with fewer
runs. The eight 4 ns runs would shrink only if ksup and the kvdd figures
were read differently (osc-op-start-path.md, "Open").

**Shown by.** `python3 benches/osc.py --corner tt` (before and after), and
the same with `--corner ss` and `--corner ff` (after), in runs/tt, runs/ss
and runs/ff. The emulation used the old bench's tt waveforms
(runs/tt/osc_tune, osc_reach).
