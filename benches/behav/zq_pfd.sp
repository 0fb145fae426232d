* zq_pfd, behavioural stand-in: two track-and-hold flip-flops with D = 1,
* cleared by a smooth AND of up and dn delayed on a 25 ps line, a reset
* pulse of about 40 ps.
.subckt zq_pfd vdd vss ref fb up upb dn dnb
Xu vdd ref rst up vdd zqb_dff
Xd vdd fb rst dn vdd zqb_dff
Ba a vss V=v(vdd)*zqs(v(up),v(vdd))*zqs(v(dn),v(vdd))
Rs a al 50
Tl al vss rd vss Z0=50 TD=25p
Rl rd vss 50
Er rst vss rd vss 2
Bub upb vss V=v(vdd)-v(up)
Bdb dnb vss V=v(vdd)-v(dn)
.ends
