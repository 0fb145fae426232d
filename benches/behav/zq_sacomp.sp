* zq_sacomp, behavioural stand-in: a continuous comparator, q = vdd when
* (inp - inn) x (1 - 2 swap) > 0, a gain of 1000 (1 mV transition, smooth
* enough for the time step); the clock is not modelled.
.subckt zq_sacomp vdd vss inp inn clk swap q
Bq q vss V=v(vdd)*0.5*(1+tanh(1e3*(v(inp)-v(inn))*(1-2*zqs(v(swap),vdd))))
.ends
