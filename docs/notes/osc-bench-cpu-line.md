# osc bench: within its 8 CPU minutes only on a quieter machine; three figures move by more than 1 %

**Task.** Issue 13 (CI's time) asks for the osc bench within its CPU line
of 8 CPU minutes a corner, aiming at 6, with every printed figure within
1 % of before.

**What was done** (benches/osc.py):
- Every run except eight is short. It stops READ_FROM (0.25 ns) plus two
  periods of the frequency it is expected to have. Each short run is read
  on all eight edges of the four stage outputs.
- Eight runs stay at 4 ns, read as before: the supply pairs of ksup, kvdd,
  kvdd_dc and the hold comment.
- Runs are reused: the tune's vmid runs serve the corner's own temperature
  end, and two kvco runs serve vctrl +-50 mV at vdd = 0.7 V.
- Each temperature end runs only the pair of bands around each target, not
  all 16.
- The power-up runs are 2.5 ns instead of 6 ns.
- Each run is its own ngspice process, all side by side
  (docs/notes/osc-op-start-path.md).

**Measured** (this machine on 2026-12-21, shared with four other helpers'
runs: 7 to 8 ngspice processes on 8 cores; ngspice's own analysis times,
summed over the runs):

| | runs | time points | analysis s | of it operating points s | ms a point | cpu_min printed |
|---|---|---|---|---|---|---|
| tt before (one session a part) | 155 | 133712 | 1600.7 | 194.3 | 10.52 | (not printed) |
| tt after | 137 | 33414 | 489.1 | 155.8 | 9.97 | 8.137 |
| ss after | 128 | 34396 | 461.0 | 111.2 | 10.17 | 7.417 |

Where the time goes at tt after:
- the tune (76 runs, not counting the 4 anchors): 248 s, 91 s of it
  operating points;
- the eight 4 ns runs: 69 s;
- the reach and kvco runs: 40 s and 41 s;
- the power-up runs: 24 s;
- the rest: 67 s.

The time points fell by a factor of 4.0 but the CPU time only by 3.3,
because every run still takes its own operating point (about 1.1 s at tt:
gmin stepping from the metastable ring). The CI run of ce1e9b1 took 21.3
minutes for the old bench at tt. In the same ratio the new bench would take
about 6.5 CPU minutes there. On this machine today it took 8.1 at tt and
7.4 at ss. So the line is met only when the machine runs near CI's speed,
and the aim of 6 is not met.

**Why not 6.** Two parts of the cost do not shrink:
- the operating points, about 1.1 s for each of 137 runs;
- the eight 4 ns runs, whose figures are differences of 6.7e-4 (ksup at tt)
  that only the same 4 ns reading gives again.

Together they come to 225 s, 3.7 minutes, at tt today. Every other run
needs a fresh start from its own operating point, for two reasons. A run
that steps vctrl after the ring is running keeps vcan0 at the first
point's level: vcan0 is 370.54 mV at vctrl 0.20 V and 369.27 mV at 0.35 V,
through gate leakage behind zq_vcref's 400 kohm. So after a step from 0.20
to 0.35 V it read 0.1 to 0.4 % fast (runs/probe/probe_step). And a
different path to the same operating point moves the figures
(osc-op-start-path.md).

**What moved.** A short run reads the ring in its first nanosecond. There
the fast bands still run faster than at 4 ns (the end of the old runs'
readings). Short reading against the old one, in 1e-4, at tt:

| band | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| over vctrl 0.20 to 0.50 V | +12 to +21 | +16 to +17 | +15 to +20 | +12 to +13 | +10 to +13 | +7 to +11 | +4 to +7 | +3 to +4 | +1 to +2 | 0 to +1 | -1 to 0 |

(the final tt run's tune runs against the old tune session's.) Within a band the offset changes by up to 9e-4 from one vctrl point to
another (band 0). That is what moves the row figures, which are differences:

| figure | tt before | tt after | | ss (CI run, README) | ss after | |
|---|---|---|---|---|---|---|
| overlap_min_pct | 148.2 | 149.8 | +1.08 % | 31.82 | 32.34 | +1.63 % |
| kvco_all_max_ratio | 1.09 | 1.105 | +1.38 % | 1.035 | 1.052 | +1.64 % |
| hold_margin_pct | 22.53 | 22.38 | -0.67 % | 19.02 | 18.78 | -1.26 % |
| start_ns_max | 0.4175 | 0.4125 | one 5 ps sample | 0.3875 | 0.3875 | 0 |

Every other figure is within 0.52 % at tt and 0.66 % at ss (the report's
tables). start_ns_max differs by one 5 ps sample because the 2.5 ns
power-up run's last-nanosecond amplitude is not the 6 ns run's (the ring is
still drifting there).

Reading later costs about as much as it saves. The noise of the first
nanosecond's reading against a reference read over 1.4 to 4 ns on the old
tune waveforms, rms over the 80 runs: 5.3e-4 when read from 0.25 ns (0.94
ns runs), 1.7e-4 from 0.8 ns (1.49 ns runs), 0.9e-4 from 1.0 ns with two
periods (2.0 ns runs). The old reading itself was 0.74e-4 from the
reference.

**Options for the lead** (not done here):
- Accept the three figures above as moved by the reading (rows
  band_overlap, kvco_linear_high and temp_hold keep wide margins:
  149.8 / 32.34 against 25, 1.105 / 1.052 against 1.3, 22.38 / 18.78
  against 0).
- Or read the tune later, for about 1.5 to 2 CPU minutes more a corner.

The operating points would shrink only with fewer runs.

**Shown by.** `python3 benches/osc.py --corner tt` and `--corner ss` before
and after (runs/tt, runs/ss), and the per-run tables from the old bench's
waveforms (runs/tt/osc_tune and the rest, kept from the before run).
