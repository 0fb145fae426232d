# Whole-core runs: a start from the core's own operating point did not place the ring better

**Aim (issue 13, "CI's time"):** the loop bench's whole-core part took
three pre-runs, a 3x3 solve and four core transients (5 to 8 CPU minutes
a corner; 2.5 ps steps at ff). The lever named in the issue: start the
runs from the core's own operating point, so that vcan0's power-up charge
onto zq_vcref's 1 pF (and vctrl's onto C2) goes away and one pre-run may
do.

**Tried (benches/loop_core.py by hand, runs/ in the core worktree, not
committed; band 4, vctrl 0.3026 V, tt unless named):**

1. The transient's own operating point (no uic; the filter's nodes held
   by `.ic`). ngspice stopped at t = 0: "Transient op failed, timestep too
   small", every node NaN. The same with `.nodeset` of every node from the
   .op below.
2. An .op of zq_core's own netlist (read from analog/zq_core.sp) with vctrl
   a source. It converged in 10 s (2293 iterations) without the lock
   window, dividers, I/Q buffers, receivers, detectors and comparators.
   Adding them one group at a time: the lock window, the dividers and the
   comparators converged in 12 to 20 s; the receivers took 51 s and the
   detectors 94 s. With zq_iqbuf the .op did not end within 200 s.
3. uic with every node of that .op in `.ic`, with the ring at its DC
   point. The offsets were the same as from the old start, where the
   ring's nodes start at 0 V: vctrl +1361 uV (old +1327), vcan0 +3689 uV
   over the pre-run's window (old about +3.6 mV). At t = 0 vctrl already
   read 0.30414 V against its `.ic` of 0.30260 V, and nb read 0.412 V
   against 0.369 V.
4. The same start with the divider released at 3.5 ns instead of 5 ns
   (shorter pre-runs and ten cycles' run). The ten cycles then started
   162 to 181 ppm slow (old start: 21 ppm). vcan0 sat 82 to 105 uV below
   nb (old start: 42 uV). The TIA's output moved by 0.3 V and the power
   fell 3.4 %, to 8.036 mW, over the ten cycles. The mixer had started at
   the ring's DC point, with the k=4 cells' outputs at the rails (rdp
   0.044 V, rdn 0.665 V). The offset canceller's integrator started
   against an RF difference that the running ring does not give.
5. ff at 5 ps from that start: every run stopped. Three pre-runs stopped at
   0.36, 0.60 and 1.04 ns, and the ten cycles' run at 1.41 ns ("Timestep
   too small", trouble node "ref", which has no edge there). The offsets
   run stopped at the same time, 0.3602 ns, with a pacing source that
   held its steps near 4 ps. It ran through with 4 ps and with 3.33 ps
   steps. At ff the ring starts by itself at power-up (ringd at +-0.7 V by
   0.05 ns), so these stops come with the ring's own edges, not a supply
   ramp. The old start (the ring's nodes at 0 V) also starts the ring at
   t = 0 at every corner (its first rising edge at 0.05 ns at tt).

**Cause:** the kit's BSIM-CMG devices have internal nodes (`n.<device>#di`
and `#t`; 820 in the .op above). ngspice does not take them in `.ic`: it
warns "IC on non-existent node" and ignores them. So with uic they start
at 0 V whatever the other nodes start at, and so do the devices' charges.
The charge that flows in the first time step lands on the high-impedance
nodes. That is most of what the earlier note put down to the ring's
nodes starting at 0 V (core-ten-cycles-start.md, item 2). A consistent
start needs the transient's own operating point (item 1), and for the
whole core that .op does not converge.

**Kept:**
- The three pre-runs and the 3x3 solve, as before.
- One .op (start_op) of the pump's and the cancellation path's cells as
  zq_core wires them. It replaces the two decks (pump_op, cancel_op) that
  each ran zq_bias and zq_vcref. The mixer's RF inputs come from a source
  of their own at vdd / 2: on vmid they moved vmid by 0.37 mV. Each .op
  after the first takes the one before as `.nodeset`.
- The divider released at 3.5 ns in the core runs (CORE_REL; the settling
  run keeps T_REL = 5 ns). The ring runs from t = 0 anyway. This takes
  1.5 ns off each of the two timed pre-runs and the ten cycles' run. The
  offsets run's window is 1 ns (was 1.5 ns). That is 1000 fewer time
  points at tt and ss (12 438 -> 11 438 at tt). Items 3 and 4 above used
  the .op start; with start_op the ten cycles started within 54 ppm at
  tt and 28 ppm at ss (table in core-ten-cycles-start.md).
- 2.5 ps steps at ff, as before. With 5 ps every ff run stopped (item 5).
  With 4 ps the pre-runs and the ten cycles' run went through with no
  rerun (runs/after8_ff, released at 5 ns). But the figures moved against
  the same code at 2.5 ps: C1's step over the ten cycles 226.3 against
  138.3 uV, fb's last lag -10.6 against -25.3 ps, mean lag 5.6 against
  0.4 ps. The power and the rows stayed: 11.83 against 11.85 mW, 16 / 16,
  corr_sign +1. At tt, 2.5 ps against 5 ps (runs/step25_tt) moved the
  same figures as well: core_vctrl0_v 0.3099 against 0.3126 V, C1's step
  192.1 against 213.8 uV, fb's last lag -12.0 against -7.3 ps, power
  8.344 against 8.320 mW (+0.3 %). So the step is part of these figures
  at every corner, not only at ff.

**Not reached:** about 5 CPU minutes at every corner. The ten cycles' run
alone is 44.4 ns: 8 900 time points at 5 ps and 17 800 at 2.5 ps. With
the pre-runs the part takes 11 400 points at tt and ss and about 22 600
at ff. At the 24 to 27 ms a point of the CI run of ce1e9b1, that is about
4.6 minutes at tt and ss and 10 minutes at ff. Fewer pre-runs need a
start whose slow nodes already sit where they rest. vcan0 moves the ring
7 times as much as vctrl does (Kc 16 to 17 GHz/V), so vcan0 has to start
within about 10 uV of its rest (items 1 to 3).

**Later (loop-bench-cpu.md, 2026-12-21):** the ff stops at 5 ps are not
the start's: with 2.5 ps up to 2 ns and 5 ps after, three of four core runs
stopped 0.1 to 1.8 ns after the switch. The whole-core runs at ff now take
4 ps steps throughout (no stop in the runs there); the figures above at
4 ps moved as this note's item on 4 ps says, the rows held.
