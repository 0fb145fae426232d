* zq_div789, behavioural stand-in: a 4-bit synchronous binary counter of
* track-and-hold flip-flops, counting 0 .. N-1 with N = 7 + s0 + 2 s1 and
* reloading 0 after N-1 (smooth logic: AND = product, XOR = a + b - 2ab);
* out is high for counts 1 .. floor(N/2) (duty 3/7, 4/8, 4/9, as the
* transistor cell), so that, as in the transistor cell, out is low in reset
* and rises on the first clk rise after rstb rises: the pump then sees about
* one divide-by-2 period of phase error at release, not a whole fb period
* (docs/notes/behav-divider-release.md).  rstb = 0 clears the count.
.subckt zq_div789 vdd vss clk rstb s0 s1 out
Ba0 a0 vss V=zqs(v(q0),v(vdd))
Ba1 a1 vss V=zqs(v(q1),v(vdd))
Ba2 a2 vss V=zqs(v(q2),v(vdd))
Ba3 a3 vss V=zqs(v(q3),v(vdd))
Bc c vss V=v(a0)+2*v(a1)+4*v(a2)+8*v(a3)
Bn n vss V=7+zqs(v(s0),v(vdd))+2*zqs(v(s1),v(vdd))
Bw w vss V=0.5*(1+tanh(20*(v(c)-v(n)+1.5)))
Bd0 d0 vss V=v(vdd)*(1-v(w))*(1-v(a0))
Bd1 d1 vss V=v(vdd)*(1-v(w))*(v(a1)+v(a0)-2*v(a1)*v(a0))
Bd2 d2 vss V=v(vdd)*(1-v(w))*(v(a2)+v(a1)*v(a0)-2*v(a2)*v(a1)*v(a0))
Bd3 d3 vss V=v(vdd)*(1-v(w))*(v(a3)+v(a2)*v(a1)*v(a0)-2*v(a3)*v(a2)*v(a1)*v(a0))
Br rst vss V=v(vdd)-v(rstb)
X0 d0 clk rst q0 vdd zqb_dff
X1 d1 clk rst q1 vdd zqb_dff
X2 d2 clk rst q2 vdd zqb_dff
X3 d3 clk rst q3 vdd zqb_dff
Bo o vss V=v(vdd)*0.5*(1+tanh(20*(v(c)-0.5)))*0.5*(1+tanh(20*(v(n)/2+0.25-v(c))))
Ro o out 1k
Co out vss 10f
.ends
