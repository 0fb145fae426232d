* zq_vga, behavioural stand-in: vcan = vcan0 + en x (16 code/63) (inp - inn)
* for small signals, smoothly limited to the rails (vcan0 = vdd/2, so the
* tanh spans 0 .. vdd), through a 1 GHz pole (1 mS on 160 fF: 6 degrees at
* 100 MHz; without it the 8 GHz mixer ripple swung vcan rail to rail,
* benches/unit/behav_cancel.sp); en = 0 holds vcan at vcan0.  The code and
* en are static bits, read through the shared sigmoid.
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb
Bc code vss V=zqs(v(g0),vdd)+2*zqs(v(g1),vdd)+4*zqs(v(g2),vdd)+8*zqs(v(g3),vdd)+16*zqs(v(g4),vdd)+32*zqs(v(g5),vdd)
Bv vss vcan I=1m*(v(vcan0)+0.5*v(vdd)*tanh(zqs(v(en),vdd)*16*v(code)/63*(v(inp)-v(inn))/(0.5*max(v(vdd),0.05)))-v(vcan))
Cv vcan vss 160f
.ends
