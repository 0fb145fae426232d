* zq_tia: fully differential integrator of the mixer current.
* Two-stage pseudo-differential amplifier (NMOS common source, PMOS loads)
* with Miller compensation and feedback capacitors Cf from each output to the
* opposite input: outp - outn = +(2/(s Cf)) x (i(inp) - i(inn)) for the
* differential part of the input current.
* Common mode: each stage's PMOS loads take their gates from the mean of the
* stage's two outputs through a resistor pair (resistive common-mode
* feedback): diode-like for common mode, a current source for the difference.
* NMOS and PMOS are sized to carry equal currents at |Vgs| = vdd/2, so with the
* input common mode at vdd/2 (set by the mixer's resistors to the RF mean) each
* stage's output common mode also sits near vdd/2.
* Targets: GBW >= 2 GHz; DC gain high enough that the integrator's own leak
* (1/(A x R x Cf)) stays well below the 5-10 MHz high-pass of zq_oscan
* (benches/unit/tia_ac.sp, benches/unit/mixer_tia.sp, benches/unit/canc_ac.sp).
* nb is not used: both stages are biased by the vdd/2 common mode.
* Ports: vdd vss inp inn outp outn nb
.subckt zq_tia vdd vss inp inn outp outn nb
* stage 1: L=40n for gain (gm/gds about 50 against about 35 at L=20n)
N1 x1 inp vss vss nmos_lvt L=40n nfin=28 delvtrand={mmsig*sqrt(2/28)*agauss(0,1,1)} $ input, gm1 about 0.9 mS at vdd/2 (GBW = gm1/Cc)
N2 x2 inn vss vss nmos_lvt L=40n nfin=28 delvtrand={mmsig*sqrt(2/28)*agauss(0,1,1)} $ input, twin of N1
N3 x1 pg1 vdd vdd pmos_lvt L=40n nfin=38 delvtrand={mmsig*sqrt(2/38)*agauss(0,1,1)} $ load: 22/16 fins carries N1's current at |Vgs| = vdd/2
N4 x2 pg1 vdd vdd pmos_lvt L=40n nfin=38 delvtrand={mmsig*sqrt(2/38)*agauss(0,1,1)} $ load, twin of N3
R1 x1 pg1 {500k*rfac}
R2 x2 pg1 {500k*rfac}
* stage 2: L=20n for speed (its pole must sit above the loop's unity gain)
N5 outp x1 vss vss nmos_lvt L=20n nfin=40 delvtrand={mmsig*sqrt(2/40)*agauss(0,1,1)} $ output, gm2 about 3 mS against about 0.3 pF
N6 outn x2 vss vss nmos_lvt L=20n nfin=40 delvtrand={mmsig*sqrt(2/40)*agauss(0,1,1)} $ output, twin of N5
N7 outp pg2 vdd vdd pmos_lvt L=20n nfin=56 delvtrand={mmsig*sqrt(2/56)*agauss(0,1,1)} $ load: 56/40 fins matches N5 at |Vgs| = vdd/2
N8 outn pg2 vdd vdd pmos_lvt L=20n nfin=56 delvtrand={mmsig*sqrt(2/56)*agauss(0,1,1)} $ load, twin of N7
R3 outp pg2 {100k*rfac}
R4 outn pg2 {100k*rfac}
* Miller compensation with a nulling resistor (about 1/gm2) against the RHP zero
Cc1 x1 z1 {50f*cfac}
Rz1 z1 outp {300*rfac}
Cc2 x2 z2 {50f*cfac}
Rz2 z2 outn {300*rfac}
* integrating capacitors: conversion = 2 I0/Cf = 1.5 mV/ps with I0 = 350 uA
Cf1 outp inn {467f*cfac}
Cf2 outn inp {467f*cfac}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_pg1 pg1 vss {cwire}
Cw_pg2 pg2 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_z2 z2 vss {cwire}
.ends zq_tia
