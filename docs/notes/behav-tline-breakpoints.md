# Behavioural delays: lossless lines aborted the loop at 496 ns

**What failed.** With the flip-flops and the divider's release fixed, the
stand-in loop at tt ran 400 ns (runs/tt/loopx_behav_all), but the same deck
to 500 ns aborted at 496.2 ns: "Timestep too small; time = 4.96208e-07,
timestep = 6.25e-24: trouble with node xcore.p3" (runs/tt/loopx_behav_all500,
first version). Every waveform was normal up to the abort: 0.2 ns after a
reference edge, the loop in lock. The lead's earlier aborts ("trouble with
node p0/n0" a few ns after the divider started) had the same signature.

**Cause.** Three stand-ins made their delays with lossless lines (T): the
PFD's 25 ps reset delay, lockwin's 60 ps window, the replica's 62.5 ps. A
line re-issues each breakpoint of its input TD later. The PFD's reset delay
sits inside a loop (up, dn -> AND -> line -> reset -> up, dn), so its
breakpoints circulate, and with the reference's edges and the other two
lines they pile up until two fall within rounding of each other; the time
step is then cut to reach both (1e-24 s) and the run stops. The node ngspice
names is only the one it last failed to converge, which is why it pointed at
the ring's outputs, whose stand-in was blameless. It starts once fb edges
start the PFD's reset loop, hence "a few ns after the divider starts".

**Fix.** No lines: zqb_lag in common.inc is one restoring delay stage (the
input through the shared sigmoid into a 1 mS, tau x 1 mS lag; delay
tau x ln 2) and the three delays are chains of it: PFD 2 x 24 ps (reset pulse
41 ps), lockwin 4 x 24 ps (master closes at 60 ps = reset pulse + 20 ps),
replica 4 x 22.5 ps (62.6 ps). benches/unit/behav_blocks.sp checks them:
rdelay_ps 62.6, fb_period_ns 4.0, fb_first_ns 0.48, pfd_reset_ps 41.1,
up10_ps 50.6, inwin10 0.70 (in window), inwin200 0 (runs/tt/behav_blocks).
The first lockwin chain (4 x 21.6 ps) closed its master at 54 ps, inside
the 50 ps pulse it had to pass; the 0.35 vdd closing threshold is now
counted in.
