# Behavioural ring: "trouble with node p3" now and then

**What failed.** With every delay line gone (behav-tline-breakpoints.md) the
stand-in loop at tt still stopped once in three 500 ns runs: the bias swap
(runs/tt/loopx_swap_zq_bias, first version) at 169.5 ns with "Timestep too
small; timestep = 6.25e-24: trouble with node xcore.p3", in the middle of an
ordinary cycle, while the same deck with two unrelated stand-ins changed
(the replica's output restore, Cf of the filter) ran past that point
(runs/behav_dbg/rep). 6.25e-24 is ngspice's minimum step (1e-11 of the
5 ps maximum) divided by eight: Newton failed at every step size, at one
node only, the ring's output.

**Cause (as far as the runs show).** The ring stand-in drove its eight
outputs with ideal behavioural voltage sources carrying the wire
capacitances of zq_core (0.15 fF). Such a node has no state of its own: its
convergence rests on the ring's x, y, whose own tolerance (1 mV on a 1 V
swing) is looser than the output's (0.35 mV at mid-rail through a slope of
about 2). Rarely, the solution hangs between the two and the step collapses.
This is an inference: the failure did not recur on demand.

**Fix.** Each ring output is now a Norton source: 1 mS towards the same
target on 2 fF, a 2 ps lag, so every output is a node with its own state.
The stand-in loop (runs/tt/loopx_behav_all500) and the bias swap
(runs/tt/loopx_swap_zq_bias) then ran 500 ns each.

**Recurred, elsewhere.** The lpf swap (runs/tt/loopx_swap_zq_lpf) stopped
at 184.07 ns the same way, 6.25e-24 s, "trouble with node xcore.xbi.rp":
the I buffer stand-in's ideal behavioural voltage source into 100 ohm and
100 fF, the same pattern. zq_iqbuf's stand-in is now Norton as well
(docs/notes/swap-lpf.md).

**Still open.** The cause is not pinned down; the pattern (a node set by an
ideal behavioural voltage source of a fast clock, failing at every step
size in an ordinary cycle, not on demand) is all the runs show. One more
observation for whoever takes it up: smooth stand-in logic saturates
exponentially, and nodes at a logic 0 decay towards denormal numbers
(fb reached 1.1e-53 V before the lpf abort and -1.1e-310 V in
runs/behav_dbg/d30.sp); a floor (e.g. a 1 Gohm to vdd/2, or gmin) would
rule that out. The stand-ins that still set a fast node with an ideal
behavioural voltage source: zq_div2 (q, qb), zq_div789 (count logic),
zq_pfd (upb, dnb, the AND), zq_lockwin, zq_rdelay (outputs), zq_xorpd,
zq_sacomp. If a later run stops the same way at one of them, convert it
as the ring and the buffer were.
