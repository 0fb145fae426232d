* zq_lockwin, behavioural stand-in: OR of up and dn, delayed by four lag
* stages of 24 ps, clocks a track-and-hold flip-flop that stores whether a
* pulse is still high; inwin is its inverse and holds until the next
* comparison.  The flip-flop's master closes when the delayed copy passes
* 0.35 vdd, 3 x 0.69 + 0.43 = 2.5 lags = 60 ps after the pulse starts: the
* window is the stand-in PFD's 40 ps reset pulse + 20 ps.
.subckt zq_lockwin vdd vss up dn inwin
Ba a vss V=v(vdd)*(1-(1-zqs(v(up),v(vdd)))*(1-zqs(v(dn),v(vdd))))
Xl1 a a1 vdd zqb_lag tau=24p
Xl2 a1 a2 vdd zqb_lag tau=24p
Xl3 a2 a3 vdd zqb_lag tau=24p
Xl4 a3 d vdd zqb_lag tau=24p
Xf a d vss ovr vdd zqb_dff
Bw inwin vss V=v(vdd)-v(ovr)
.ends
