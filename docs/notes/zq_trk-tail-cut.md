# zq_trk: cutting the tail in hold stopped the transient

**What failed.** The first netlist disabled the integrator in hold with an
nmos (gate holdb, from an inverter on hold) under the four-device tail stack.
benches/unit/trk_ugf.sp stopped at ff when hold fell with a 20 ps edge
("Timestep too small ... trouble with node nb", 5e-21 s), and at tt, ss and ff
at 10.3 ns once hold rose with a 1 ns edge.

**Cause.** With the enable device off, the tail stack's inner nodes float
between devices whose gates sit at nb; every device of the stack passes
through vds = 0 together, the BSIM-CMG model swaps source and drain there, and
the time step collapses. (A 100 fF capacitor on nb, standing for the bias
line, did not help.)

**Fix.** The tail is never cut. In hold an nmos (gate hold) shorts the
integrator's input, vctrl to vmid, which zq_lpf also ties to vmid in hold, and
the hold switch holds vtrk at vmid against the OTA's residual current. The
hold inverter and the enable device went: 14 devices instead of 16.

**Shown by.** benches/unit/trk_ugf.sp at tt, ss and ff: hold_err_mv 0.014,
0.023, 0.009; UGF 9.6, 6.8, 11.9 kHz.
