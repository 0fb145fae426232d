* Shared pieces of the behavioural stand-ins (benches/behav/).  Every logic
* level is read through a smooth sigmoid, never a comparison: ngspice's time
* step collapses on the jumps of behavioural comparisons (docs/notes/).
* zqb_dff: a rising-edge flip-flop from two track-and-hold stages
* (behavioural current sources on 10 fF): the master tracks d while clk is
* low, the slave tracks the master while clk is high; rst high clears both.
.func zqs(x,vref) {0.5*(1+tanh(20*(x/vref-0.5)))}
.subckt zqb_dff d clk rst q vdd
Bm 0 m I=1m*(1-zqs(v(clk),v(vdd)))*(v(d)-v(m))*(1-zqs(v(rst),v(vdd))) - 1m*zqs(v(rst),v(vdd))*v(m)
Cm m 0 10f
Bs 0 q I=1m*zqs(v(clk),v(vdd))*(v(m)-v(q))*(1-zqs(v(rst),v(vdd))) - 1m*zqs(v(rst),v(vdd))*v(q)
Cq q 0 10f
.ends
.model zqb_sw sw(vt={vdd/2} vh=0.05 ron=200 roff=1e12)
