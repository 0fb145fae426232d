* zq_xorpd, behavioural stand-in: sel = 0: XOR against XNOR of I and Q;
* sel = 1: I and not Q against not I and Q; each averaged by 20 kohm, 1 pF.
* swap = 1 exchanges the two halves' functions (the output changes sign).
* The inputs are read through the shared sigmoid of their difference (a
* hard comparison of two 4 GHz clocks is a jump the time step cannot pass).
.subckt zq_xorpd vdd vss ip in qp qn sel swap outp outn
Bi di vss V=zqs(v(ip)-v(in)+0.5*v(vdd),v(vdd))
Bq dq vss V=zqs(v(qp)-v(qn)+0.5*v(vdd),v(vdd))
Bs ds vss V=zqs(v(sel),vdd)
Bw dw vss V=zqs(v(swap),vdd)
Bxa xa vss V=v(vdd)*((1-v(ds))*(v(di)+v(dq)-2*v(di)*v(dq)) + v(ds)*v(di)*(1-v(dq)))
Bxb xb vss V=v(vdd)*((1-v(ds))*(1-v(di)-v(dq)+2*v(di)*v(dq)) + v(ds)*(1-v(di))*v(dq))
Bxp xp vss V=(1-v(dw))*v(xa)+v(dw)*v(xb)
Bxn xn vss V=(1-v(dw))*v(xb)+v(dw)*v(xa)
Rp xp outp 20k
Cp outp vss 1p
Rn xn outn 20k
Cn outn vss 1p
.ends
