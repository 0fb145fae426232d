* zq_iqbuf, behavioural stand-in: a smooth buffer with a 10 ps lag; the
* trims are not modelled.
.subckt zq_iqbuf vdd vss inp inn outp outn dt0 dt1 dt2 dt3 dt4 dt5 sk0 sk1 sk2 sk3 sk4
Brp rp vss V=v(vdd)*0.5*(1+tanh(10*(v(inp)-v(vdd)/2)/v(vdd)))
Brn rn vss V=v(vdd)*0.5*(1+tanh(10*(v(inn)-v(vdd)/2)/v(vdd)))
Rp rp outp 100
Cp outp vss 100f
Rn rn outn 100
Cn outn vss 100f
.ends
