# The path bench over its CPU line

**What failed.** The path bench's first whole runs took 7.2 / 6.3 CPU
minutes at tt / ss (benches/path.py, 2026-12-21, three corners side by side,
the machine otherwise idle but for the loop bench at tt in the first),
against the architecture's 5 minutes a corner. Its parts: the sixteen ring
runs (about 1.5 to 2.4 minutes), the operating point at three picks and the
quiet rail +-5 % (14 to 16 RF runs of the ring, replica and mixer, about
1.3 minutes), the VGA's transients with its ring-rate clock (three, about
1.2 minutes: the switched reference needs 50 ns from an .op), the twenty
mismatch copies, the conversions and the reach runs.

**Attempts.**
1. Shorter ring windows (1.2 ns read windows, 1.0 ns settling; 3.7 ns a
   run): the slowest band at ss (1.9 GHz) then shows fewer than two whole
   periods in a window and the bench stops ("frequency: 1 whole cycle(s)");
   the windows are 1.8 ns again.
2. Fewer RF runs: the secant's first slope from vcan0 - 15 mV (the nulls
   sit 10 to 25 mV under vcan0) and a 0.5 uA agreement (0.25 mV of vrep)
   take two RF runs a case in place of three or four.
3. The VGA: one start of 60 ns at the 4.0 GHz pick, the other two picks
   started from its end (15 ns each); the twenty copies take vrep's range
   from the nominal circuit instead of a DC sweep each (the sweep of twenty
   copies cost about a minute).

**Still open.** The sixteen ring runs are the largest part: every band is
checked at every corner (the bench does not know which bands the other
corners pick). The row stays on signoff/pending (path-bench-time) with its
figures from the CI run.

**Later.** The same decks took 5.33 / 4.31 / 5.21 CPU minutes at tt / ss /
ff in the CI run of 1e8a976, 4.70 / 4.11 / 4.82 in that of 1615977 and
4.45 / 4.08 / 5.08 in that of d5bdb17: within the line in one of three
runs, so path-bench-time stays on signoff/pending beside bench-cpu-spread.
