# Mismatch draws changed from run to run

**What failed.** The first deck for the mismatch test (two identical 2-fin
nmos_lvt devices, `mmsig=15m`, run through benches/zq.py as runs/tt/probe_mm)
drew delvtrand = 12.6 mV and 12.4 mV in one run and 5.9 mV and -20.4 mV in the
next, with the deck unchanged. A seed loop built on that would not repeat, and
a figure from it could not be reproduced.

**Cause.** ngspice seeds its random generator (agauss) from the time unless the
deck or the start-up file gives a seed. The runner's .spiceinit (written by
benches/zq.py) sets no seed.

**Fix.** A deck that sets `mmsig` also sets `.options seed=N` (N being the
bench's fixed seed). With `.options seed=7` two runs drew the same values
(-14.15 mV and -13.98 mV, runs/tt/probe_mm, both runs). The test
`tests/test_netlist.py::test_two_instances_draw_their_own_delvtrand` (runs
runs/tt/test_mismatch_a, _b, _zero) now shows three things: two instances differ at
`mmsig=15m`, the same seed gives the same draws, and `mmsig=0` gives zero. The
runner itself is not changed here (benches/zq.py is the lead's); every seed
loop must pass its seed.
