# Ripple bench: the path's TIA runs to a rail from the whole core's start

**What failed.** The first run of benches/ripple.py at tt (by hand,
2026-12-22: band 4 by the logic's rule, the path closed to 11 nA by its own
RF runs, the pre-runs' rings at 4.0290, 4.0051 and
3.9975 GHz; the bench stopped on its own window, 0.2 ns short of five
whole ripple periods, since lengthened by two ring cycles; its analyse()
run by hand on the waveforms from 59.7 ns) read a suppression of 0.67 dB (pp_tap 9.42 ps, pp_i 8.72 ps), and the
floor run with no ripple 8.00 / 7.32 ps: the floor is larger than the
ripple's own jitter (the fitted sine at the tap is 1.16 ps). vp - vn, the
TIA's output and the VGA's input, ran from -1 mV at t = 0 to +158 mV at
0.2 ns, +338 mV at 5 ns and +647 mV at 20 ns, and stayed there; vcan sat
279 mV above vcan0 in the window (a rail), vrep did not move (the delay
loop is slow). The path was not cancelling at all.

**Cause, as far as it was traced.** Not the ripple: the floor run does the
same, and so does the loop bench's whole-core run (the CI run of 1f5ed4e,
its tt core run's waveform: vp - vn +158 mV at 0.2 ns, +643 mV at 20 ns).
The core starts from .ic values with the ring still starting by itself
(its swing builds over the first 0.1 ns); the mixer's output in that
transient pushes the TIA's outputs apart by 158 mV within 0.2 ns, and the
TIA does not come back: its outputs run on to the rails over 20 ns while the
replica loop (vrep) stays where it started. The path bench never sees this:
it solves the path's operating point by .op and starts its transients there
with a running ring's Norton source. Whether the TIA with zq_oscan has a
second stable state, or only recovers too slowly, is not yet known.

**Fix.** Not found yet. The ripple bench prints vp - vn over the window
and gives no suppression_db while it is beyond VPN_MAX_MV or the fitted
sine's amplitude differs between the window's halves; row ripple stays on
signoff/pending. A likely cause, not yet run: the mixer's mean current moves by about
2.5 uA for 1 mV of vrep (the secant's two runs at tt: +0.247 uA at 0.3594 V,
-0.003 uA at 0.3593 V), and the canceller's proportional pair (the
high-pass) has a 5 uA tail: a null in the core a few mV-equivalent away
from the path bench's ring deck (vctrl_f, vtrk, vcan0 and the stage loads
differ slightly) is more than the pair can take, and the TIA integrates the
rest to a rail while the delay loop (tau about 9 us) has not moved.
Next: close the path in the core deck itself, as the review's T2 asks ("from
the core's own RF runs"): short pre-runs of the cut deck with the TIA's
inputs held at their level, the mixer's mean current read there, and vrep
(with Cq's plate and the integrator's output) moved by a secant until it is
within 20 nA.

## Second attempt: the path closed in the deck itself (runs by hand, 2026-12-22)

The note's next step, run. Runs of the cut deck with the mixer's outputs on
sources at the TIA's input level (as the path bench's RF runs hold them)
put the null 1.3 mV below the path bench's (2.3 uA/mV). But the same deck
with the TIA in the loop and zero-volt sources reading the mixer's current
read +11 to +14 uA at that vrep: the mixer's mean current is not the same
with the TIA's input as a virtual ground (31 mV of LO ripple on it) as with
the input on a source. So the closure runs are now the deck itself in lock
(benches/ripple.py close_run: vrep only moved in the .ic, the TIA's reset
until the ring runs) and the secant closes within 20 nA in four runs. A
variant that held the replica's vcan input on a source from vss read 4.4 uA
apart from the deck (the source kept vcan0's ripple off the replica); one
from vcan0 pulled vcan0 4 mV down at the start. Even closed, vp - vn still
ran away: the cause was the I and Q cells' loading of the ring,
docs/notes/iq-cells-load-the-ring.md (fixed by buffer cells).

## Third attempt: the deck's own slow start (runs by hand, 2026-12-22)

With the buffers and the closure, the ring in the closure's window ran at
3.9965 GHz, not 4.0: vcan0 jumps at the ring's start and its follower pulls
it back over about 8 ns (at tt 0.26 mV, 1200 ppm of the ring through the
vcan0 legs), which the pre-runs, 2 ns long, do not see; the loop pulls the
ring back over the window through vctrl, and the replica, on vctrl_f behind
a 1 MHz filter, lags: the mixer's mean current moved -1 uA over 50 ns and
vp - vn left the VGA's range. The bench's fast null (a bench-only delay
loop sped up to 3 ns, from the mixer's probes onto vrep and the
integrator) pulled vcan0 17 mV down when its current returned to vcan0,
and still 1.5 mV from ground; dropped. What is kept (settle_start): vcan0's
final level from a geometric fit of its means over the closure run's three
reference cycles, its .ic (not zq_vcref's nf, which sets the level it is
pulled to: moving nf with it moved the target too) lowered by the excess,
vctrl's precharge moved for 4.0 GHz at that level, and the path closed
again. At tt the ring then runs within 110 ppm of 4.0 GHz over 100 ns
(down to -1000 ppm before) and vctrl moves 0.2 mV (2.1 mV before), but the
mixer's mean current still moves from +0.24 to -0.6 uA over 90 ns (cause
not found: not vcan0, vctrl, vrep or vcan, which the run prints), so vp - vn
goes from +31 to -40 mV and vcan to -300 mV: still beyond the VGA's range.

**State.** Row ripple stays on signoff/pending with this bench's figures;
three attempts recorded (this note and iq-cells-load-the-ring.md). A
steady start to 20 nA over 100 ns asks the deck's slow nodes to sit within
tens of microvolts of where they settle; what is left to try: a closure
whose criterion is vp - vn steady over a longer run, and the slow drift's
cause traced node by node.
