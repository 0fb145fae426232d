* zq_tia, behavioural stand-in: ideal virtual grounds at vdd/2 and an ideal
* integrator of the differential input current into 200 fF.
.subckt zq_tia vdd vss inp inn outp outn nb
Ecm cm vss vdd vss 0.5
Vip inp cm 0
Vin inn cm 0
Bint vss x I=i(Vip)-i(Vin)
Cint x vss 200f
Rleak x vss 1e9
Eop outp cm x vss -0.5
Eon outn cm x vss 0.5
.ends
