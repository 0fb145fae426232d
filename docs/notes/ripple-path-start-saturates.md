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
