* zq_iqbuf, behavioural stand-in: a smooth buffer with a 10 ps lag
* (Norton form: the smooth inverter's target over 100 ohm into 100 ohm and
* 100 fF, as the delay-cell stand-in); the trims are not modelled.  The
* first version drove the same 100 ohm, 100 fF from an ideal behavioural
* voltage source, whose node stopped a loop run once with "trouble with
* node xbi.rp" (docs/notes/behav-ring-outputs.md).
.subckt zq_iqbuf vdd vss inp inn outp outn dt0 dt1 dt2 dt3 dt4 dt5 sk0 sk1 sk2 sk3 sk4
Bp vss outp I=v(vdd)*0.5*(1+tanh(10*(v(inp)-v(vdd)/2)/v(vdd)))/100
Rp outp vss 100
Cp outp vss 100f
Bn vss outn I=v(vdd)*0.5*(1+tanh(10*(v(inn)-v(vdd)/2)/v(vdd)))/100
Rn outn vss 100
Cn outn vss 100f
.ends
