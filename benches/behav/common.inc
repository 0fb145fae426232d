* Shared pieces of the behavioural stand-ins (benches/behav/).  Every logic
* level is read through a smooth sigmoid, never a comparison: ngspice's time
* step collapses on the jumps of behavioural comparisons (docs/notes/).
* zqs(x, vref): 0 .. 1 as x crosses vref/2 (slope 10/vref at the threshold).
* zqt(x, vref, th): the same sigmoid at th x vref.  vref is floored at 50 mV
* so that a rail at 0 V (power-up) never divides by zero.
.func zqs(x,vref) {0.5*(1+tanh(20*(x/max(vref,0.05)-0.5)))}
.func zqt(x,vref,th) {0.5*(1+tanh(20*(x/max(vref,0.05)-th)))}
* zqb_dff: a rising-edge flip-flop from two track-and-hold stages
* (behavioural current sources on 10 fF, 10 ps time constant).
* - Each stage tracks the *restored* level of its input, vdd x zqs(input),
*   not the input itself: a chain of linear track-and-holds loses a little
*   swing on every clock edge and, with D = not Q, decays to vdd/2, where
*   the flip-flops turn transparent and the counter rings (the abort of
*   docs/notes/behav-flipflop-swing.md).
* - Non-overlapping thresholds: the master tracks only while clk < 0.35 vdd,
*   the slave only while clk > 0.65 vdd, so the two are never open together.
* rst high clears both stages.
.subckt zqb_dff d clk rst q vdd
Bm 0 m I=1m*(1-zqt(v(clk),v(vdd),0.35))*(v(vdd)*zqs(v(d),v(vdd))-v(m))*(1-zqs(v(rst),v(vdd))) - 1m*zqs(v(rst),v(vdd))*v(m)
Cm m 0 10f
Bs 0 q I=1m*zqt(v(clk),v(vdd),0.65)*(v(vdd)*zqs(v(m),v(vdd))-v(q))*(1-zqs(v(rst),v(vdd))) - 1m*zqs(v(rst),v(vdd))*v(q)
Cq q 0 10f
.ends
.model zqb_sw sw(vt={vdd/2} vh=0.05 ron=200 roff=1e12)
* zqb_lag: one delay stage, the restored input vdd x zqs(in) into a first-order
* lag (1 mS on tau x 1 mS): the output crosses vdd/2 tau x ln 2 after the input.
* Chains of these replace the lossless lines (T) the stand-ins used for delay:
* a line re-issues every breakpoint of its input TD later, and in the PFD's
* reset loop (and the lockwin and replica lines beside it) the breakpoints
* circulated and piled up until two fell within rounding of each other
* ("Timestep too small", 6e-24 s, at 496 ns; docs/notes/behav-tline-breakpoints.md).
.subckt zqb_lag in out vdd tau=20p
Bl 0 out I=1m*(v(vdd)*zqs(v(in),v(vdd))-v(out))
Cl out 0 {tau*1m}
.ends
