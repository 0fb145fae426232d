* zq_vga, behavioural stand-in: vcan = vcan0 + en x G (inp - inn) for small
* signals, G = 0.0525 (24 + m)(1 + 4/3 g5) fck/1 GHz, m = g4..g0: the
* transistor cell's code law with its gain in proportion to the clock on
* ckp / ckn (the cell's switched-capacitor reference; G(32) = 11.77 at
* 4 GHz in the cell at tt, benches/unit/vga_gain.sp, 11.76 here).  The
* stand-in does not read the clock: it takes the clock's frequency as the
* parameter fck (4 GHz unless the instance sets it), and leaves ckp / ckn
* unconnected inside.  Smoothly limited to vcan0 +- vdd/2, through a 1 GHz
* pole (1 mS on 160 fF: 6 degrees at 100 MHz; without it the 8 GHz mixer
* ripple swung vcan rail to rail, benches/unit/behav_cancel.sp); en = 0
* holds vcan at vcan0.  The code and en are static bits, read through the
* shared sigmoid.
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn fck=4e9
Bc gain vss V=0.0525*{fck}/1e9*(24+zqs(v(g0),vdd)+2*zqs(v(g1),vdd)+4*zqs(v(g2),vdd)+8*zqs(v(g3),vdd)+16*zqs(v(g4),vdd))*(1+4/3*zqs(v(g5),vdd))
Bv vss vcan I=1m*(v(vcan0)+0.5*v(vdd)*tanh(zqs(v(en),vdd)*v(gain)*(v(inp)-v(inn))/(0.5*max(v(vdd),0.05)))-v(vcan))
Cv vcan vss 160f
.ends
