# Swap pfd: the run stopped at 252 ns, trouble with node nb (open)

**What failed.** With zq_pfd from analog/ (bias, lpf, cp, cpamp too; every
other block a stand-in; runs/tt/loopx_swap_zq_pfd, tt, 500 ns) the run stopped
at 251.956 ns: "Timestep too small; timestep = 6.25e-24: trouble with node
xcore.nb". The loop was in lock (vctrl 0.301 V); the stop falls on fb's
rising edge (0.08 V and rising, 44 ps before the reference edge), as it
reaches the transistor PFD's fb input.

**Cause: not found.** nb is the bias line (zq_bias to cp, cpamp and the
rest); the PFD does not use it. This is the fourth stop of the same form
(6.25e-24 s, Newton failing at every step size in an ordinary cycle) at
a node that differs each time: the ring stand-in's p3, the I buffer
stand-in's rp, now nb (docs/notes/behav-ring-outputs.md, swap-lpf.md). So the
node named is not the culprit, and converting the two stand-ins' outputs to
Norton form did not remove it. Candidates not yet tried: a floor on the
stand-ins' exponentially saturating logic nodes (fb sat at 5e-7 V here,
1e-53 V before the lpf stop: denormal-range values in the matrix), the
remaining stand-ins with ideal behavioural voltage outputs on fast clocks
(zq_div789's out drives the PFD's fb input), and ngspice's options
(`.option gmin`, `rshunt`) in benches/behav/common.inc, which only decks
with stand-ins include.

**Next step.** Rerun this deck from runs/tt/loopx_swap_zq_pfd to 260 ns with
the div789 stand-in's out in Norton form, and separately with
`.option rshunt=1e12` in common.inc; keep whichever passes, and check that
the earlier rows do not move.
