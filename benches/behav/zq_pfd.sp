* zq_pfd, behavioural stand-in: two track-and-hold flip-flops with D = 1,
* cleared by a smooth AND of up and dn delayed by two lag stages of 24 ps
* (about 33 ps), a reset pulse of about 40 ps (benches/unit/behav_blocks.sp).
.subckt zq_pfd vdd vss ref fb up upb dn dnb
Xu vdd ref rst up vdd zqb_dff
Xd vdd fb rst dn vdd zqb_dff
Ba a vss V=v(vdd)*zqs(v(up),v(vdd))*zqs(v(dn),v(vdd))
Xl1 a a1 vdd zqb_lag tau=24p
Xl2 a1 rst vdd zqb_lag tau=24p
Bub upb vss V=v(vdd)-v(up)
Bdb dnb vss V=v(vdd)-v(dn)
.ends
