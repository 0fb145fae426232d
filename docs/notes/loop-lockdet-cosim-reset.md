# Loop bench: the logic's lock detector in d_cosim never locked

**Failed:** the first settling run with the logic's lock detector
(tb/zq_lockdet_cosim.sv and rtl/zq_lockdet.sv, Icarus through ngspice's
d_cosim) ran its 300 reference cycles at tt with inwin high for 186 falling
edges in a row, and lock never rose (run of 2026-12-20, runs/lead, not
committed).
**Cause:** the deck held rst_n low from t = 0 and released it with the pump,
before the reference's first edge. The detector's flip-flops have an
asynchronous reset (`always_ff @(posedge refclk or negedge rst_n)`); an
input that is 0 from the start gives Icarus no negedge, so nothing reset
them, and the first reference edge came after the release, so the reset
branch never ran either. Shown on the same deck with the transistors taken
out and inwin tied high: no lock in 200 ns; with rst_n released after the
first reference edge, or with rst_n high at 0 and falling at 2 ns, lock rose
at 133.5 ns, the 32nd falling edge after the release. (The logic bench and
the reset test drive rst_n with an edge, so they never met this.)
**Fix (bench):** rstn starts high and falls at 0.5 ns, a power-on reset
pulse, and is released with the pump at T_REL.
