# Divider benches: "timestep too small" where two clock sources meet

**What failed.** benches/unit/div2_max.sp (5.0 and 2.5 GHz clocks in one run)
stopped at 15.6 ns with "Timestep too small ... timestep = 2.5e-24" at every
corner, although every node was at a clean logic level; div789.sp ran, with
clocks of 444.4 ps and 400 ps, only by luck.

**Cause.** Each PULSE source sets a breakpoint at every edge; where two
sources' edges fall on the same instant (here multiples of 400 ps, computed as
78 x 200 ps and 39 x 400 ps) the two breakpoints differ by rounding only, and
ngspice tries a step of 1e-24 s between them. Shifting both clocks by the same
0.3 ps moved the failure to 15.6003 ns.

**Fix.** Each clock starts at a different small delay (0.3 ps and 0.7 ps), so
no two breakpoints coincide. The divider netlists were not involved.

**Shown by.** benches/unit/div2_max.sp at tt, ss and ff runs to 18 ns
(2.9 ms per step at tt).
