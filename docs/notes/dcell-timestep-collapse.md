# zq_dcell: "Timestep too small" in the fastest ring runs

**What failed.** Twice the ring's fastest runs stopped with "Timestep too
small ... trouble with node n0" (time step 6.25e-24 s):
1. At tt, band 0 at vctrl = vmid and 0.5 V, with the signal inverters and
   latch written at L=20n (the sizing had been done at L=40n), from the
   kick edge on (osc bench session, tt).
2. At ff with the final L=40n cell, band 0 at vctrl = vdd - 0.20 V (7.4 GHz)
   and at the vtrk top end (8.4 GHz): the osc bench's tune session stopped
   with exit status 1 (benches/osc.py --corner ff).

**Cause.** A numerical collapse of the step in the fastest, sharpest
transients, not a circuit fault: the same runs complete with a tighter charge
tolerance (chgtol 1e-16 instead of 1e-14), and gear failed as trap did.
Neither itl4=100, xmu=0.2, gmin, abstol, vntol, a slower kick edge, a 1 MOhm
bleed on the band capacitors' switch nodes nor removing the kick dummy
helped.

**Fix.** (1) Signal inverters and latch at L=40n, as sized: the ring has
speed to spare at twice the minimum length and flicker noise falls with
length. (2) benches/osc.py never reads a run that stopped early (its
waveform ends before the stop time); it reruns those runs once in a second
session with chgtol=1e-16 (about three times the steps) and raises if they
stop again. At ff the two runs above then give 7.36 and 8.37 GHz.
