* zq_tia: fully differential integrator of the mixer current.
* Two-stage pseudo-differential amplifier (NMOS common source, PMOS loads)
* with Miller compensation and feedback capacitors Cf from each output to the
* opposite input: outp - outn = (1/(s Cf)) x (i(inp) - i(inn)) for the
* differential part of the input current (ideal amplifier, by hand).
* Common mode: each stage's PMOS loads take their gates from the mean of the
* stage's two outputs (R1/R2, R3/R4, kept broadband by Cs1-Cs4): diode-like for
* common mode, a current source for the difference.  NMOS and PMOS carry
* equal currents at |Vgs| = vdd/2, so with the input common mode near vdd/2
* (set by the mixer's resistors to the RF mean) both stages' outputs sit near
* vdd/2 (0.344 V at tt, tia_ac).  The cross-coupled Cf are positive feedback
* for common mode; Rt degenerates stage 1 for common mode only, which keeps
* that loop's gain below one (output common-mode peaking 0.83 / 0.59 /
* 1.23 dB at tt / ss / ff, 1.06 / 0.82 / 1.58 dB before this sizing,
* benches/unit/tia_cm.sp).
* Figures (tt / ss / ff): DC gain 57.2 / 51.1 / 57.3 dB, GBW (DC gain x -3 dB
* frequency, Cf as load) 7.8 / 4.6 / 12.7 GHz, supply current 1.53 / 1.20 /
* 2.34 mA (benches/unit/tia_ac.sp; 51.6 / 47.7 / 51.0 dB, 4.1 / 2.4 /
* 6.6 GHz and 1.00 / 0.78 / 1.56 mA with the first stage at a quarter of
* this size and no N9/N10).  In the path (benches/unit/canc_ac.sp): high-pass
* corner 7.17 / 5.64 / 9.29 MHz, phase at 100 MHz against the ideal band-pass
* -10.4 / -14.2 / -8.2 degrees (-10.9 / -14.8 / -8.5 before), the TIA
* output's bump over the ideal integrator above 60 MHz 2.6 / 2.4 / 2.8 dB
* (2.8 / 2.1 / 2.9 dB before), at vcan 0.05 / 0.03 / 0.09 dB.
* Noise (benches/unit/path_noise.sp, 100 kHz-125 MHz at the I/Q cells at unity
* path gain): input pair 0.19 / 0.30 / 0.13 ps, stage 1's loads with N9/N10,
* R1, R2 and Rt 0.17 / 0.26 / 0.11 ps, stage 2 0.01 / 0.02 / 0.01 ps (0.41 /
* 0.68 / 0.27, 0.35 / 0.59 / 0.23 and 0.03 / 0.06 / 0.02 ps before).  Stage 1's
* noise voltage enters as a current en/(R + Ron) against a signal current
* vdd/2/(R + Ron): its timing noise does not follow the mixer's resistance,
* only en, hence four times the first stage's current.
* nb is not used: both stages are biased by the vdd/2 common mode.
* Ports: vdd vss inp inn outp outn nb
.subckt zq_tia vdd vss inp inn outp outn nb
* stage 1: L=40n for gain (gm/gds about 50 against about 35 at L=20n,
* benches/unit/tia_dev.sp); four times the first cut's fins and current at the
* same density (the same Vgs, so the same DC levels and the same gm/gds)
N1 x1 inp tl vss nmos_lvt L=40n nfin=224 delvtrand={mmsig*sqrt(2/224)*agauss(0,1,1)} $ input: 344 / 272 / 508 uA, gm1 7.3 / 5.0 / 10.7 mS (i1_ua, gm1_ms in tia_ac; GBW = gm1/Cc); 224 fins, 4 x 56: its noise voltage, the stage's largest source, enters the path as en/(R + Ron)
N2 x2 inn tl vss nmos_lvt L=40n nfin=224 delvtrand={mmsig*sqrt(2/224)*agauss(0,1,1)} $ input, twin of N1
N3 x1 pg1 vdd vdd pmos_lvt L=40n nfin=152 delvtrand={mmsig*sqrt(2/152)*agauss(0,1,1)} $ load: 152 fins carry N1's current with x1 near vdd/2 (0.358 V at tt, xcm in tia_ac)
N4 x2 pg1 vdd vdd pmos_lvt L=40n nfin=152 delvtrand={mmsig*sqrt(2/152)*agauss(0,1,1)} $ load, twin of N3
N9 x1 x2 vdd vdd pmos_lvt L=160n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ cross-coupled pair: a negative conductance (gm 0.11 mS at 8 uA, tt) that cancels 47 / 33 / 52 % of stage 1's output conductance (cancel1_pct in tia_ac), for 5.5 / 3.4 / 6.4 dB more DC gain; without it the halved mixer resistance leaks the integrator and the high-pass corner reaches 10.7 MHz at ff (canc_ac with N9/N10 removed: 8.0 / 6.3 / 10.7 MHz; tia_ac: DC gain 51.6 / 47.7 / 51.0 dB); L=160n for its own gm/gds; for common mode it is a diode (each gate at the other output)
N10 x2 x1 vdd vdd pmos_lvt L=160n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ twin of N9
* common-mode degeneration: carries 2 x 344 uA (52 mV at tt); no difference current
Rt tl vss {75*rfac}
* sense resistors a quarter of the first 150 k, against four times the load
* gate capacitance (the same time constant)
R1 x1 pg1 {37.5k*rfac}
R2 x2 pg1 {37.5k*rfac}
* the common-mode sense must stay broadband: without these the load gates
* lose their diode action above about 60 MHz and the common-mode loop peaks;
* 80 fF (8 x the first 10 fF): 40 fF gave 1.4 / 2.0 dB of common-mode peaking
* at tt / ff (tia_cm on an intermediate design: Cc = 150 fF, 225 fF IF
* capacitors, R = 500 ohm)
Cs1 x1 pg1 {80f*cfac}
Cs2 x2 pg1 {80f*cfac}
* stage 2: L=20n for speed (its pole must sit above the loop's unity gain)
N5 outp x1 vss vss nmos_lvt L=20n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ output: 419 uA, gm2 5.1 mS at tt against Cf in series with the IF capacitor (166 fF) plus the VGA's input
N6 outn x2 vss vss nmos_lvt L=20n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ output, twin of N5
N7 outp pg2 vdd vdd pmos_lvt L=20n nfin=90 delvtrand={mmsig*sqrt(2/90)*agauss(0,1,1)} $ load: 90/64 fins match N5 at |Vgs| = vdd/2 (NMOS carries 1.4x the PMOS current per fin)
N8 outn pg2 vdd vdd pmos_lvt L=20n nfin=90 delvtrand={mmsig*sqrt(2/90)*agauss(0,1,1)} $ load, twin of N7
R3 outp pg2 {100k*rfac}
R4 outn pg2 {100k*rfac}
Cs3 outp pg2 {40f*cfac}
Cs4 outn pg2 {40f*cfac}
* Miller compensation; Rz (2.5 x 1/gm2) puts the zero in the left half plane,
* which keeps the response to vcan free of peaking (canc_ac hf_peak_db).
* Cc = 120 fF for 4 x gm1: GBW 7.8 GHz at tt; with 150 fF the path's phase at
* 100 MHz read 0.4 / 0.2 degrees worse at tt / ff and the TIA output's bump
* 0.9 / 0.8 dB lower (canc_ac with R = 500 ohm in the mixer)
Cc1 x1 z1 {120f*cfac}
Rz1 z1 outp {500*rfac}
Cc2 x2 z2 {120f*cfac}
Rz2 z2 outn {500*rfac}
* integrating capacitors: with the canceller's proportional gm they set the
* 5-10 MHz high-pass; conversion -2.73 / -1.87 / -4.12 mV/ps with zq_mixer
* (benches/unit/mixer_tia.sp)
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
