# replica_loop_start: the power-up run stopped at 59 ns

**What failed.** benches/unit/replica_loop_start.sp (zq_bias, zq_tia,
zq_oscan, a static zq_mixer and the replica as a table, every node at 0 V,
tt) with vdd an ideal source ramped from 0 V: ngspice stopped with
"Timestep too small; time = 5.90e-08 ... trouble with node vdd" (10 ns ramp
and 1 ns first step, then 100 ns ramp and 0.1 ns first step alike), so no
figure was measured.

**Cause.** Not settled by a run. The stop came at vdd near 0.41 V of the
ramp, where the bias's start-up and the TIA's outputs move fast, and the
ideal source leaves the solver no impedance on the rail node it names.

**Fix.** The ramp through 10 ohm onto 10 pF (a rail with its decoupling):
the run reaches 20 us (1.18 ms a time point at tt) and vrep settles at the
table's null (zq_oscan's header).
