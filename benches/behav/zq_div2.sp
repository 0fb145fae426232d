* zq_div2, behavioural stand-in: a track-and-hold flip-flop storing x with
* D = not x; q = not x, qb = x.  rstb = 0 clears x, so q = 1 in reset (the
* level zq_div789's reset expects, as in the transistor cell), and q falls
* on the first clk rise after rstb rises.
.subckt zq_div2 vdd vss clk rstb q qb
Bnx nx vss V=v(vdd)-v(x)
Br rst vss V=v(vdd)-v(rstb)
Xf nx clk rst x vdd zqb_dff
Bq q vss V=v(vdd)-v(x)
Bqb qb vss V=v(x)
.ends
