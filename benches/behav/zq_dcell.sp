* zq_dcell, behavioural stand-in: an inverting differential stage, a smooth
* inverter (Norton form) into a first-order lag of 15 ps (1.5 kohm, 10 fF).
.subckt zq_dcell vdd vss inp inn outp outn vc vtrk vcan kick b0 b1 b2 b3
Bop vss outp I=v(vdd)*0.5*(1-tanh(10*(v(inn)-v(vdd)/2)/v(vdd)))/1.5k
Bon vss outn I=v(vdd)*0.5*(1-tanh(10*(v(inp)-v(vdd)/2)/v(vdd)))/1.5k
Rop outp vss 1.5k
Ron outn vss 1.5k
Cop outp vss 10f
Con outn vss 10f
.ends
