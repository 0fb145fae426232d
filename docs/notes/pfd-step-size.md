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

## Fourth attempt on step control: a paced step target around each PFD input edge (2026-12-21)
**What the stops are** (read in ngspice's source, the OSDI device's load
routine and the transient analysis's handling of a step whose Newton
iteration fails): a step that does not converge is cut by 8 and tried
again.  ngspice's built-in devices then start from their own predicted
voltages, but the OSDI load evaluates every model at the solution vector of
the last Newton iteration, the failed one, and takes its limiting state
from the same place; nothing restores the last accepted point.  So one
Newton failure on a step too long for a fast edge leaves every smaller
retry starting from the diverged iterate, down to 5e-23 s: the "spoiled
state" above.  No tolerance option removes that; only steps short enough
that Newton never fails at an edge do.

**Tried:** the pacing of the fourth session, made narrow and followed
smoothly.  The first form drove three unconnected 1 pF capacitors from
sin(2 pi phi + k pi / 3), phi integrating a pacing frequency that is high
only in a window around each input edge of the PFD: the reference's rising
and falling edges (from its source's timing) and fb's (from the stand-in's
phase ph); ngspice's truncation error on those charges then holds the step
near 0.126 / f.  The windows are as wide as the activity that a run at 2 ps
showed (the settling deck at tt, 60 ns, every node of zq_pfd and
zq_lockwin): from the edge's start to the end of the PFD's reset and of
zq_lockwin's chain of nine inverters after a rising edge (about 190 ps at
tt), and to the end of the PFD's input stage after a falling edge (about
40 ps).  benches/pfd_steps.py's deck (zq_pfd alone or with zq_lockwin on
up and dn, 130 offsets, five cycles each, inputs through 1 kohm / 5 fF)
with these windows instead of a fixed step (runs/design, not committed; a
--pace option of pfd_steps.py would give the same), runs that ngspice
stopped:

| step control | deck | tt | ss | ff | time points a run (accepted / rejected) |
|---|---|---|---|---|---|
| 2 ps everywhere (pfd-steps-delay-element.md) | PFD | 0 | 1 | 0 | 10 000 |
| windows, about 5 ps in them | PFD | 44 | | | 1045 / 130 |
| windows, about 2 ps | PFD | 0 | 0 | 11 | 1566 / 286 |
| windows, about 1.25 ps | PFD | | | 0 | 2094 / 458 |
| windows, about 1.25 ps | PFD + lockwin | | | 0 | 2102 / 521 |
| rising windows only to 100 ps after the edge | PFD + lockwin | | | 128 | 1476 / 276 |
| 1.25 ps rising, 2.5 ps falling | PFD + lockwin | | | 0 | 1929 / 460 |
| the same with three phases (two before) | PFD + lockwin | | | 0 | 1926 / 39 |
| step target 1.5 ps rising, 2.4 ps falling, ramps | PFD + lockwin | 0 | 0 | 0 | 1920 / 135 |
| step target 1.8 ps rising | PFD + lockwin | | | 0 | 1869 / 223 |

The 128 stops came 134 to 174 ps after the rising edges, at the end of
zq_lockwin's chain (its sampling flip-flop): that activity needs the short
steps as much as the PFD's reset does.  With two phases (sin and cos) the
largest charge error changed by 12 % along a pacing cycle and ngspice
rejected a fifth of its steps; with three, 60 degrees apart, 2 %.

**Found on the settling deck:**
- From `uic` with 40 ps steps ngspice stopped at 28 ps: the power-up needs
  short steps too (a window from 0 to 0.4 ns, and one at the pump's enable).
- ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices ("Reducing
  trtol to 1 for xspice 'A' devices" in every settling run's log, the CI
  run's too): the lock detector's bridges and d_cosim made the paced steps
  2.7 times shorter (396 against 147 time points a ns over the first
  30 ns).  `set xtrtol=7` keeps ngspice's default, as in the step deck.
- Windows made by switching the pacing frequency with a smooth bump
  (exp(-x^8)) failed at fb's edges, whose windows come from ph and have no
  source breakpoint: a window opened within one or two steps, the pacing
  sources' cycles aliased between two time points, their charge error
  looked small, and 22 to 32 ps steps reached fb's edges (stops at 7.9 and
  11.8 ns in the deck without the lock detector).  The reference's windows
  survived only because its PULSE corners restart the step.  So the window
  became a step target s(t) (phi integrates 0.12 / s), falling into each
  window linearly from 40 ps: at 0.2 ps per ps steps of up to 34 ps still
  reached some edges (printed by the bench as step_edge_step_ps) and the
  settling run stopped at 52.9 ns at tt; at 0.1 ps per ps the longest step
  within 40 ps ahead of any input edge was 3.3 ps in the step run and
  4.3 ps in the settling run at tt (at most 3.6 and 4.6 ps over the
  corners; the ramps into the windows included).

**Kept (benches/loop.py, pace_lines):** a step target of 1.5 ps from 30 ps
before to 200 ps after the reference's rising edges and from 40 ps before
to 200 ps after fb's, 2.4 ps from 30 (40) ps before to 60 ps after the
falling edges, 40 ps elsewhere; into each window it falls by 0.1 ps per ps,
after it rises by 0.5 ps per ps; a window over the power-up from `uic` and
one at the pump's enable; `set xtrtol=7` in the settling deck.  The phase
step is a run of its own beside the settling run (step_body: the filter
precharged at the table's 4.0 GHz point, every other node at the operating
point ngspice finds with those held, fb's first edge about 15 ps ahead of
ref; the lag then moved by 0.14 / 0.28 / 0.51 ps at tt / ss / ff over the
100 ns before the step, against 1.06 ps at ss when fb's first edge sat on
the reference's, where the loop first pulled the lag 14 ps and then drifted
back).  It watches 400 ns after the step: the largest difference from the
model fell 36 ns after the step at tt and ff (at the step itself at ss),
and over the last 100 ns it was 0.16 / 1.86 / 0.40 % of the step.

The loop bench with these (`--step-only` with a finished fit folder by hand;
at ss and ff the committed parameter sets model/params/ and the bands of
the CI run of ce1e9b1; runs/design, not committed), no ngspice stop at any
corner:

| corner | settling run: time points (rejected) | ms a point | step run: points (rejected) | ms a point | Newton iterations, both | longest step at an input edge |
|---|---|---|---|---|---|---|
| tt | 87 050 (11 628) | 5.63 | 55 484 (6 544) | 5.54 | 511 000 | 4.3 ps |
| ss | 88 566 (12 248) | 5.70 | 55 788 (6 559) | 5.78 | 513 000 | 4.6 ps |
| ff | 70 466 (9 301) | 5.80 | 55 309 (6 547) | 5.37 | 455 000 | 4.0 ps |

against 920 666 points for the settling run with its step at 2 ps (the
CI run of ce1e9b1, 2.56 ms a point; the CI run of 3a653a0 took 2.1 Newton
iterations a point).  The two runs took 13.3 CPU minutes at tt on this
machine the day of these runs (1.56 ms a Newton iteration, the machine
shared with four other sessions' runs); at about 1.2 ms an iteration
(2.56 ms over 2.1 iterations a point) they would take about 10.4 minutes.  The whole loop bench at tt printed cpu_min = 14.3 without
the fits and the whole core's runs (the ring's table and Icarus included).

Figures at tt, before (the CI run of ce1e9b1) and after:

| figure | before | after |
|---|---|---|
| lock_ns | 600.5 | 596.5 |
| freq_err_ppm | 22.1 | 22.89 |
| inwin_frac | 1 | 1 |
| step_err_pct | 3.1 | 4.05 |
| step_peak_ps | -99.71 | -100.08 |
| step_end_ps | 1.507 (1 us after the step) | 0.77 (400 ns after) |

Lock came one reference cycle earlier (the figure's resolution): the
lock window's decision at the sample where the lag crosses its threshold
moved by one cycle; over the window from 600.5 ns the same run gives
21.87 ppm (1.0 % from 22.1), so freq_err_ppm's 3.6 % comes from the
window's start.  At ss lock_ns (596.5) and freq_err_ppm (62.93 against
62.89) match; at ff lock_ns matches and freq_err_ppm is 4.49 against 3.55
(0.2 ps of phase over the 200 ns).  step_err_pct changed with the step's
start: 3.66 / 3.82 / 4.05 % at tt with the step after 75 / 100 / 50 cycles
from the lock state; at ss 3.44 % against 7.21 %, whose step came while the
settling run was still drifting (step_end_ps -7.2 then, 3.7 now); at ff
8.37 % against 7.86 %.

**Later (2026-12-21, loop-bench-cpu.md):** the whole-core runs at ff take
4 ps steps now (2.5 ps before); 5 ps stopped them at any time of a run,
not only at the start. The step run compares 200 ns after the step (400 ns
before): the largest difference falls in the first 40 ns at every corner.
