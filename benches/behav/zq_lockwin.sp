* zq_lockwin, behavioural stand-in: OR of up and dn on a 60 ps line (reset
* pulse + 20 ps) clocks a track-and-hold flip-flop that stores whether a
* pulse is still high; inwin is its inverse and holds until the next
* comparison.
.subckt zq_lockwin vdd vss up dn inwin
Ba a vss V=v(vdd)*(1-(1-zqs(v(up),v(vdd)))*(1-zqs(v(dn),v(vdd))))
Rs a al 50
Tl al vss ad vss Z0=50 TD=60p
Rl ad vss 50
Ed d vss ad vss 2
Xf a d vss ovr vdd zqb_dff
Bw inwin vss V=v(vdd)-v(ovr)
.ends
