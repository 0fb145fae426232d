# Settling run: ngspice stopped at PFD edges ("Timestep too small")

**Failed:** the first settling decks of benches/loop.py (transistor zq_bias,
zq_pfd, zq_lockwin, zq_cp, zq_cpamp, zq_lpf, zq_trk with the ring and
dividers as a stand-in) stopped ngspice again and again, at tt, with
"Timestep too small ... timestep = 2.5e-23" and a trouble node that changed
from run to run (vmid, nb, fb, vref#branch) or "cause unrecorded": at the
start from `uic` (21 ps), at fb's first edge (6.0 ns), or after some tens of
reference cycles (41, 53, 57, 65 ns), depending on the largest time step
(5 to 20 ps), the integration method (trap or gear) and the tolerances.
No option made it go away: rshunt, gmin, pivrel, pivtol, itl4 = 100, vntol,
abstol, reltol = 1e-4, chgtol = 1e-13 to 1e-16, xmu, KLU all failed at
some point of the same decks.

**Cause, as far as it was traced:** not the loop and not one of its cells.
The stops come at the PFD's edges and depend on where the edges fall against
the time steps.  zq_pfd alone, with ref and fb as 250 MHz pulses at fixed
offsets from -45 to +19.5 ps (benches/pfd_steps.py, five cycles an offset,
130 runs), stops ngspice in this many runs:

| largest step | inputs | tt | ss | ff |
|---|---|---|---|---|
| 5 ps | ideal 20 ps pulses | 22 | | |
| 5 ps | through 1 kohm / 5 fF | 32 | | |
| 5 ps | through 1 kohm / 10 fF | | | 109 |
| 5 ps | through 1 kohm / 20 fF | 20 | | 69 |
| 3 ps | through 1 kohm / 5 fF | 8 | | |
| 2 ps | ideal 20 ps pulses | 25 | | |
| 2 ps | through 1 kohm / 5 fF | 0 | 0 | 5 |
| 2 ps | through 1 kohm / 10 fF | | | 1 |

A NAND and an inverter from the same devices (no zq cell at all) stopped at
one offset of 130 with 5 ps steps (a run in runs/proto, not committed).  So
it is the kit's BSIM-CMG model through OSDI in ngspice 45 at fast logic
edges: once Newton fails on a step, it fails again on every smaller step down
to 1e-23 s, as if the retried steps started from a spoiled state.  The stops
are rare enough in continuous logic that the old whole-core loop run got
through at tt with 5 ps steps; at ff (the power-up stop in the CI run of
2026-12-20) and in the PFD they are frequent.  The ideal pulses' corners
on the gates make it worse; so does the fast corner.

**Fix (bench, not cell):** the settling run drives the PFD's reference
through 1 kohm onto 5 fF (as an input buffer would; fb comes from its
stand-in through 5 fF), takes at most 2 ps a step (SETTLE_TMAX), and a run
that ngspice stops is run once more with 1.5 ps steps, which is counted
and printed (settle_retries); a second stop fails the bench.  The cost is
about 1.2 ms a step for the 125 devices of the settling deck.  zq_pfd
itself is unchanged: no circuit change was found that removes the stops
(without its keepers or its transmission gates it stopped more often).
The whole-core runs of the loop bench (5 ps steps, 50 a ring cycle) have
the reference through the same 1 kohm and 5 fF; at ff they take 2.5 ps
steps from the start, since every one of them stopped at 5 ps there. A run
that ngspice stops is run once more with half the step, but signoff voids a
bench's run whose output names an ngspice stop (the CI run of 2026-12-20
left row lock with no value at ff for that reason, with 84.5 ppm printed),
so the steps are chosen to need no rerun.
Shown by: benches/pfd_steps.py (the table) and the loop bench at each corner
by hand and in CI (2026-12-20): the settling runs got through at 2 ps with
no retry at tt, ss and ff; at ff every whole-core run stopped at 5 ps and
went through at 2.5 ps. Not fixed: the stops themselves (5 and 1 of 130 PFD
runs at ff even at 2 ps, above).

## Attempt on the bench's time: short steps only around the edges (2026-12-20, third session)
**Tried:** the phase-step run of the loop bench (1 us after the step) at 2 ps
steps would take about 15 minutes at tt, so the steps were to be short only
near the PFD's edges and long between them. ngspice has no per-interval
largest step; breakpoints (corners of unconnected zero-volt sources) make it
restart with a short step after each one. benches/pfd_steps.py --grid G puts
breakpoints every G seconds from 0.1 ns before to 0.3 ns after each input edge
with 50 ps steps between; zq_pfd alone, 130 offsets, 1 kohm / 5 fF inputs:

| grid | windows | tt | ss | ff |
|---|---|---|---|---|
| 10 ps | rising and falling | 45 | | |
| 4 ps | rising and falling | 0 | 0 | 1 |
| 4 ps | rising only | 0 | | 4 |
| 3 ps | rising and falling | | | 0 |
| 2 ps | rising and falling | | | 0 |
| 2 ps | rising only | | | 0 |

(50 ps steps without breakpoints: 130 of 130 stopped at tt, as did 20 ps.)
So the stops come from long steps arriving at an edge, and a step restarted
short at the edge avoids them, even at ff.
**Why it did not help:** after each breakpoint ngspice cuts the step to a
tenth of the interval and doubles it from there, so it takes 4 to 5.5 steps
per breakpoint interval. In the step deck (windows of 0.5 ns around the
reference's rising and falling edges, 3 ps grid) that was 1850 time points a
reference cycle against 2000 with 2 ps steps everywhere (a 20-cycle run at
tt, runs/lead, not committed); one long PWL list of breakpoints was slower
still (ngspice searches a PWL list from its start at every step).
**Kept:** 2 ps steps everywhere for the settling and phase-step runs; the
loop bench's time stays over the 20 minutes a corner (signoff/pending,
loop-bench-time).

## Attempt on the bench's time: steps held short by the truncation error near the edges (2026-12-20, fourth session)
**Tried:** breakpoints restart ngspice's step at a tenth of the interval, but
the step chosen from the truncation error does not. So the settling deck (as
the CI run of 3a653a0 wrote it at tt) got 40 ps as its largest step and a
pacing source: two unconnected 1 pF capacitors driven by
w(t)·sin(2π·25 GHz·t) and w(t)·cos(2π·25 GHz·t), where the window w is 1 from
0.25 ns before to 0.25 ns after the reference's rising and falling edges
(two pulse trains of the reference's period with 100 ps ramps) and near fb's
edges (a smooth function of the stand-in's phase, about ±0.25 ns), and 0
elsewhere. The capacitors' charge error then holds the step near 1.9 ps in
the windows; elsewhere it grows to 40 ps (runs/lead/pace, not committed).
**Found:**
- A window opened by a steep ramp (tanh over a few ps) or falling edges left
  out of the windows stopped ngspice ("Timestep too small") at 25.3 ns and
  at fb's first falling edge (7.9 ns).
- With smooth windows on both edges the first 100 ns ran through, but took
  27 763 accepted and 8 988 rejected time points and 106.7 s, against about
  50 000 points and 116 s with 2 ps steps everywhere (23.2 s for 20 ns).
  Before lock the reference's and fb's windows do not overlap and cover half
  of each cycle; the rejected points cost the rest.
- d_cosim costs nothing measurable: 20 ns took 23.2 s with the lock detector
  and 22.4 s without it. The matrix load is 88 % of the time: 153 BSIM-CMG
  devices (zq_pfd 40, zq_lockwin 36, zq_trk 31, zq_cp 21, zq_cpamp 12,
  zq_bias 11, zq_lpf 2) at about 2.2 ms a time point, 2.1 Newton iterations
  a point (the CI run of 3a653a0: 920 666 points, 1785 s at tt).
**Analysis:** the run cannot be shorter than lock (588 / 676 / 440 ns at
tt / ss / ff from the 0.5 ns phase error), the 210 ns to the step (the 200 ns
window inside it) and the 1 µs after the step: about 1.8 µs, 900 000 points at
2 ps, about 33 minutes at 2.2 ms a point, with the fits (5 min) and the whole
core's ten cycles (5 min) on top. 20 minutes a corner would need the model's
evaluation three times faster or steps three times longer at the edges, and
no attempt gave either.
**Kept:** 2 ps steps everywhere; loop-bench-time stays on signoff/pending
with this note's three attempts (step sizes and options, a breakpoint grid,
pacing by the truncation error).
