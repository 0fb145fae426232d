* zq_div2, behavioural stand-in: a track-and-hold flip-flop with D = not q;
* rstb = 0 clears it.
.subckt zq_div2 vdd vss clk rstb q qb
Bnq nq vss V=v(vdd)-v(q)
Br rst vss V=v(vdd)-v(rstb)
Xf nq clk rst q vdd zqb_dff
Bqb qb vss V=v(vdd)-v(q)
.ends
