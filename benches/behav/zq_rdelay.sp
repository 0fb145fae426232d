* zq_rdelay, behavioural stand-in: the tap copied, and the tap delayed by a
* quarter period at 4.0 GHz (62.5 ps) in four lag stages of 22.5 ps on each
* side (each settles within a half period, so the delay holds from 3 to
* 5 GHz).  The delay does not track the band or vc: a frequency error leaves
* a DC at the mixer, which zq_oscan's integrator removes.  The outputs are
* restored through the shared sigmoid: a lag's exponential edge is not
* symmetric about its crossing, and against a square LO it gave the mixer
* 6 uA of DC at an exact quarter period (benches/unit/behav_cancel.sp).
.subckt zq_rdelay vdd vss inp inn tapp tapn outp outn vc vtrk vcan0 vrep b0 b1 b2 b3
Etp tapp vss inp vss 1
Etn tapn vss inn vss 1
Xp1 inp p1 vdd zqb_lag tau=22.5p
Xp2 p1 p2 vdd zqb_lag tau=22.5p
Xp3 p2 p3 vdd zqb_lag tau=22.5p
Xp4 p3 p4 vdd zqb_lag tau=22.5p
Bop outp vss V=v(vdd)*zqs(v(p4),v(vdd))
Xn1 inn n1 vdd zqb_lag tau=22.5p
Xn2 n1 n2 vdd zqb_lag tau=22.5p
Xn3 n2 n3 vdd zqb_lag tau=22.5p
Xn4 n3 n4 vdd zqb_lag tau=22.5p
Bon outn vss V=v(vdd)*zqs(v(n4),v(vdd))
.ends
