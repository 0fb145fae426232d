# Model fit: the tracking hold transient stopped ngspice at ss

**What failed.** benches/model/trk_fit.sp, first version: hold rose with a
20 ps edge at 1 ns and the transient started from zero (`uic`, only vtrk
precharged). benches/model.py's fit at ss exited with "block trk: ... Timestep
too small; time = 1.84 ns ... trouble with node nb" (runs/model/ss/model_trk,
ss). With a 1 ns edge it stopped again at 3.96 ns.

**Cause.** `uic` starts every node without an initial condition at 0 V, nb
included: the bias diode and the OTA's tail stack came up from zero while hold
switched, the state zq_trk-tail-cut.md describes (every tail device through
vds = 0 at once). The edge rate was not the cause.

**Fix.** No `uic`: the transient starts from the operating point with vtrk held
at vmid - 0.1 V by `.ic`, as benches/unit/trk_ugf.sp does; the 1 ns hold edge
is kept and the hold time constant is read from the edge's end (2 ns).

**Shown by.** benches/model.py's trk fit at ss and tt (runs/model/ss/model_trk,
runs/model/tt/model_trk): hold time constant 29 ns at ss, 18 ns at tt.
