# Behavioural divider: a whole fb period of phase error at release

**What failed.** With the flip-flops fixed, the stand-in loop
(runs/behav_dbg/loop_x.py, every block behavioural, tt, 400 ns; run
runs/tt/loopx_behav_all, first version) locked, but vctrl jumped from the
precharged 0.301 V to 0.55 V after release at 12 ns, the output frequency
overshot by more than 3 %, and the tail was still -0.4 % at 200 ns:
freq_err_ppm = 1908 over the last 200 ns.

**Cause.** The PFD's up flag is set by the reference edges at 4 and 8 ns
while fb has no edge, so when the pump is enabled at 12 ns it pumps up until
fb's first rising edge. The stand-ins made that edge late: zq_div2's stand-in
held q = 0 in reset and zq_div789's held out high for counts 0 .. N/2 - 1, so
out was high in reset and its first rising edge came a whole fb period (4 ns,
one full cycle of phase error) after release. The transistor cells do
otherwise (analog/zq_div2.sp: q = 1 in reset; analog/zq_div789.sp: out = 0 in
reset, first rising edge one clk-to-q after the first clk rise), so the
stand-ins were wrong, not the bench.

**Fix.** zq_div2's stand-in stores x = not q and clears x (q = 1 in reset,
first clk rise after release takes q low); zq_div789's out is high for counts
1 .. floor(N/2) (duty 3/7, 4/8, 4/9, as the cell), low in reset, rising at
the first clk rise. fb now rises about 0.5 ns after release: vctrl peaks at
0.34 V, the frequency at +1.2 %, and freq_err_ppm is 229 over the last 200 ns
of 400 ns (runs/tt/loopx_behav_all, docs/swaps.md).
