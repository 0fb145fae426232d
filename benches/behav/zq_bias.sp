* zq_bias, behavioural stand-in: an ideal 10 uA into one diode-connected
* bias unit of each polarity, so nb/pb carry the unit's gate voltages.
.subckt zq_bias vdd vss en nb pb
Binb vdd nb I=10u*zqs(v(en),vdd)
Nn nb nb vss vss nmos_lvt L=40n nfin=2
Bipb pb vss I=10u*zqs(v(en),vdd)
Np pb pb vdd vdd pmos_lvt L=40n nfin=2
Rn nb vss 1e9
Rp pb vdd 1e9
.ends
