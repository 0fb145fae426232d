# osc bench: the ring's start path moves its figures (noopiter, and the run before)

**What failed.** Issue 13 asked to bring the osc bench within its CPU line.
Two changes to how runs were grouped and started moved figures that were
meant to stay the same.

1. The first shorter bench took each operating point with `option
   noopiter`, so that gmin stepping starts at once. The op-only test was
   about 0.3 s faster a run. At tt, the figures that are differences of two
   runs moved far more than 1 %:

   | figure | before (4 ns runs, default op) | after (same runs, noopiter) |
   |---|---|---|
   | ksup_pct_per_v | -3.338 | -6.022 |
   | kvdd_dc_pct_per_v | 57.89 | 35.22 |
   | kvdd in hold (comment) | 190.6 | 167.8 |
   | overlap_min_pct | 148.2 | 155.1 |

2. The next version kept the default operating point. It split each round
   into eight sessions of several runs, so a run often had a different run
   before it than in the old bench. At ss, band 13 at vctrl 0.3988 V (a
   1.245 ns run) read these frequencies:
   - 2.129742 GHz as run 7 of its session;
   - 2.125236 GHz alone;
   - 2.123591 GHz after only run 6 of that session.

   The first crossing of v(p0) - v(n0) came at 72.585, 72.505 and 72.263 ps.
   Every case reran to the same digits. So the same run gives three
   frequencies 0.3 % apart, depending on what ngspice ran before it in the
   same process. One such run put kvco_all_min_ratio at 0.7719 against
   0.8601 in the CI run (the quarter 0.33 to 0.40 V of band 13 read 1.07
   GHz/V against 0.94 around it).

**Cause.** The ring starts from its metastable operating point (no .ic, a
kick at 10 ps). Where it goes from there depends on states that differ by
nanovolts:

- With noopiter, the vddring +10 mV run of band 4 at tt had the same
  operating point to 1e-9 V (vcan0 0.36927034 V). Its first crossing came at
  44.625 ps against 44.596 ps. At 4 ns (the last three periods) it read
  4.114694 GHz against 4.116909 GHz, 5.4e-4 apart.
- The -10 mV run was the same with both settings (4.119658 GHz). So ksup,
  a difference of 6.7e-4 between the two runs, moved because one run took a
  different path.
- Within one ngspice process, a run's operating point also starts from the
  run before it. At tt this changed no run: all 130 runs of the second
  version started exactly as in the old bench (first three crossings to the
  last digit) with other runs before them. At ss it changed the run above.

The slow nodes keep what the start put on them. vcan0 sits on zq_vcref's
1 pF behind 400 kohm; it rises 1.7 mV within 0.5 ns of the kick. The TIA and
offset canceller behind stage 1's load are slow as well. So the ring's
frequency at 4 ns still depends on its start.

**Fix.**
- The default operating point: every run starts as in the old bench, and
  the 4 ns runs give the old numbers at tt (ksup -3.333 against -3.338; the
  small rest is the 4.0 GHz band's frequency it is divided by, now read
  from a short run).
- One run per ngspice process (benches/osc.py, run_round). A run is then
  the same whatever runs beside it or before it. That was always true at
  tt and now holds at every corner. It costs one ngspice start a run, which
  is small beside the run's operating point (about 1 s).

**Shown by.** benches/osc.py at tt and ss before and after (the report's
tables; runs/tt, runs/ss). Probe decks in runs/probe, not committed:
- probe_hist_X and probe_hist_Y: the same run alone and after another run,
  default op;
- probe_hist_X2 and probe_hist_Y2: the same with noopiter;
- probe_op3_*: the operating points under both settings;
- probe_ss2 and probe_ss3: band 13 alone and after one run.
The replay of the whole ss session (its deck as written, and the same deck
cut to its last two and last three runs) is in /tmp, not kept.

**Open.** At tt, ksup (6.7e-4 of the frequency between its two runs) and
kvdd (1.3e-4) are the same size as the start path's 5e-4. So are kvdd_dc
and the hold comment to a few percent, and tap_excursion_ps and vcan_ratio
through ksup. Their numbers hold only for the same start. A reading that
does not depend on the start would need the slow nodes settled: longer
runs, or one run stepping the supply after the ring has settled. That
changes what these figures read, so it is not done here.
