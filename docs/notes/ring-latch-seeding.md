# zq_ring: .nodeset does not hold the common-mode latched state

**What failed.** benches/unit/ring_latch.sp first seeded the ring into its
common-mode latched state (p = n in every stage, stages alternating) with
.nodeset only. The operating point landed on the symmetric mid point instead
(p0 = n0 = p1 = 0.358 V at tt) and the ring was already running at full
swing before the kick, so the deck showed nothing about the latched state.
A `.ic` given from .control (`ic` command) had no effect either.

**Cause.** With the latch ratio of zq_dcell the latched state is an unstable
equilibrium; .nodeset is only Newton's starting guess, and Newton went to
another equilibrium.

**Fix.** The deck clamps the eight ring nodes to the latched state through
ideal switches (bench elements) until 1 ns and releases them, kick low; a
kick pulse follows at 2 ns. At tt (final cell, band 15) the clamped state
reads p0 = n0 = 0.694 V, p1 = 0.025 V; after release the ring reaches 90 %
swing in 0.34 ns without the kick (p0 - n0 swing 1.41 V before the kick,
2.47 GHz at the end), so the latched state is unstable, as DR-9 asks. The
kick is then the second line of defence; the deck cannot show it restarting
a state that does not survive its own release.
