* zq_vga, behavioural stand-in: vcan = vcan0 + en x G (inp - inn) for small
* signals, G = 0.267 (6 + m)(1 + 5.5 g5), m = g4..g0: the transistor
* cell's floating-point code (G(32) = 10.4, G(34) = 13.9 here, 10.4 and
* 13.7 in the cell at tt, benches/unit/vga_gain.sp; the cell's top codes
* compress, to 53 at code 63 against 64 here),
* smoothly limited to vcan0 +- vdd/2, through a 1 GHz pole (1 mS on 160 fF: 6 degrees at
* 100 MHz; without it the 8 GHz mixer ripple swung vcan rail to rail,
* benches/unit/behav_cancel.sp); en = 0 holds vcan at vcan0.  The code and
* en are static bits, read through the shared sigmoid.
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb
Bc gain vss V=0.267*(6+zqs(v(g0),vdd)+2*zqs(v(g1),vdd)+4*zqs(v(g2),vdd)+8*zqs(v(g3),vdd)+16*zqs(v(g4),vdd))*(1+5.5*zqs(v(g5),vdd))
Bv vss vcan I=1m*(v(vcan0)+0.5*v(vdd)*tanh(zqs(v(en),vdd)*v(gain)*(v(inp)-v(inn))/(0.5*max(v(vdd),0.05)))-v(vcan))
Cv vcan vss 160f
.ends
