# zq_vga: the DC servo on vo that did not integrate

**What failed.** (1) The first servo put its gm-C integrator's node vint
straight onto a resistor Rc into the virtual ground s (Rc = Rf = 33 k).
A DC sweep of the input (benches/unit/vga_gain.sp's sweep, since removed)
showed vint moving 7.7 mV while vo moved 170 mV: no integrating servo at
all. (2) With the servo's output as a sink pair (below) and its OTA's tail
copied from the reference's tail diode nbl, the .op of
benches/unit/vga_mm.sp put vo 30 to 70 mV below vcan0 and vint at 0.52 to
0.69 V in the mismatch copies.

**Cause.** (1) A 50 to 100 nA OTA has an output resistance of many
megohms; 33 k to a virtual ground takes its gain to gm x Rc, about 0.06,
and Cint then only makes a pole with Rc. (2) The .op cannot run the
switched-capacitor reference (no clock), so nbl sat at 0.12 V and the
servo's OTA had no current: vint floated on the PMOS mirror.

**Fix.** (1) The servo's output is a pair of 1-fin L=1280n sinks with no
resistor on vint: Nca (gate vint) into the mirror's diode side d1, Ncb
(gate vcan0) into s, so vint sees only gates and Cint integrates. (2) The
OTA's tail from nb (zq_bias, always on): the .op then holds vo within
1 to 8 mV of vcan0 in five mismatch copies. Not shown by any run: that
the servo reaches its equilibrium with the reference running and the
larger offset currents that come with it (the servo's loop is about
100 kHz, microseconds of transient).
