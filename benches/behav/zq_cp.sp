* zq_cp, behavioural stand-in: ideal 30 uA up and down currents, switched by
* up and dn; en = 0 stops both.  dum only sees the unit current of the amp.
.subckt zq_cp vdd vss up upb dn dnb out dum en nb pb
Bcp vss out I=30u*zqs(v(en),vdd)*(zqs(v(up),vdd)-zqs(v(dn),vdd))
Rdum dum vss 1e9
.ends
