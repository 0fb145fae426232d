* zq_oscan, behavioural stand-in: a proportional transconductance from the
* TIA outputs back into its inputs, 8.8 uS, a 7 MHz high-pass with 200 fF.
.subckt zq_oscan vdd vss vp vn ip in nb
Bp vss ip I=4.4u*(v(vp)-v(vn))
Bn vss in I=-4.4u*(v(vp)-v(vn))
.ends
