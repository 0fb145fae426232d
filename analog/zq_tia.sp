* zq_tia: fully differential integrator of the mixer current.
* Two-stage pseudo-differential amplifier (NMOS common source, PMOS loads)
* with Miller compensation and feedback capacitors Cf from each output to the
* opposite input: outp - outn = +(2/(s Cf)) x (i(inp) - i(inn)) for the
* differential part of the input current.
* Common mode: each stage's PMOS loads take their gates from the mean of the
* stage's two outputs (R1/R2, R3/R4, kept broadband by Cs1-Cs4): diode-like for
* common mode, a current source for the difference.  NMOS and PMOS carry
* equal currents at |Vgs| = vdd/2, so with the input common mode near vdd/2
* (set by the mixer's resistors to the RF mean) both stages' outputs sit near
* vdd/2 (0.345 V at tt, tia_ac).  The cross-coupled Cf are positive feedback
* for common mode; Rt degenerates stage 1 for common mode only, which keeps
* that loop's gain below one (output common-mode peaking 0.8-1.6 dB,
* benches/unit/tia_cm.sp).
* Figures (tt / ss / ff): DC gain 51.6 / 47.7 / 51.0 dB, GBW (DC gain x -3 dB
* frequency, Cf as load) 4.1 / 2.4 / 6.6 GHz (benches/unit/tia_ac.sp);
* supply current 1.00 / 0.78 / 1.56 mA.
* nb is not used: both stages are biased by the vdd/2 common mode.
* Ports: vdd vss inp inn outp outn nb
.subckt zq_tia vdd vss inp inn outp outn nb
* stage 1: L=40n for gain (gm/gds about 50 against about 35 at L=20n,
* benches/unit/tia_dev.sp)
N1 x1 inp tl vss nmos_lvt L=40n nfin=56 delvtrand={mmsig*sqrt(2/56)*agauss(0,1,1)} $ input: 86 uA, gm1 1.8 mS at tt (GBW = gm1/Cc); 56 fins so that Vgs fits above Rt's 50 mV
N2 x2 inn tl vss nmos_lvt L=40n nfin=56 delvtrand={mmsig*sqrt(2/56)*agauss(0,1,1)} $ input, twin of N1
N3 x1 pg1 vdd vdd pmos_lvt L=40n nfin=38 delvtrand={mmsig*sqrt(2/38)*agauss(0,1,1)} $ load: 38 fins carry N1's 86 uA with x1 near vdd/2
N4 x2 pg1 vdd vdd pmos_lvt L=40n nfin=38 delvtrand={mmsig*sqrt(2/38)*agauss(0,1,1)} $ load, twin of N3
* common-mode degeneration: carries 2 x 86 uA (50 mV); no difference current
Rt tl vss {300*rfac}
R1 x1 pg1 {150k*rfac}
R2 x2 pg1 {150k*rfac}
* the common-mode sense must stay broadband: without these the load gates
* lose their diode action above about 60 MHz and the common-mode loop peaks
Cs1 x1 pg1 {10f*cfac}
Cs2 x2 pg1 {10f*cfac}
* stage 2: L=20n for speed (its pole must sit above the loop's unity gain)
N5 outp x1 vss vss nmos_lvt L=20n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ output: 410 uA, gm2 5 mS at tt against about 0.15 pF (Cf in series with the IF capacitor, plus the VGA)
N6 outn x2 vss vss nmos_lvt L=20n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ output, twin of N5
N7 outp pg2 vdd vdd pmos_lvt L=20n nfin=90 delvtrand={mmsig*sqrt(2/90)*agauss(0,1,1)} $ load: 90/64 fins match N5 at |Vgs| = vdd/2 (NMOS carries 1.4x the PMOS current per fin)
N8 outn pg2 vdd vdd pmos_lvt L=20n nfin=90 delvtrand={mmsig*sqrt(2/90)*agauss(0,1,1)} $ load, twin of N7
R3 outp pg2 {100k*rfac}
R4 outn pg2 {100k*rfac}
Cs3 outp pg2 {40f*cfac}
Cs4 outn pg2 {40f*cfac}
* Miller compensation; Rz (5 x 1/gm2) puts the zero in the left half plane,
* which keeps the response to vcan free of peaking (canc_ac hf_peak_db)
Cc1 x1 z1 {60f*cfac}
Rz1 z1 outp {1000*rfac}
Cc2 x2 z2 {60f*cfac}
Rz2 z2 outn {1000*rfac}
* integrating capacitors: conversion 2 I0eff/Cf; the mixer delivers about 0.55
* of its ideal I0 = 350 uA (switch resistance, edges), so 263 fF gives
* 1.43 mV/ps at tt (benches/unit/mixer_tia.sp)
Cf1 outp inn {263f*cfac}
Cf2 outn inp {263f*cfac}
Cw_tl tl vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_pg1 pg1 vss {cwire}
Cw_pg2 pg2 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_z2 z2 vss {cwire}
.ends zq_tia
