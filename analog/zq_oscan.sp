* zq_oscan: offset canceller and slow delay loop around zq_tia.
* Hazard: the integrator's offset is the DC left at vp - vn, the VGA's input, whose gain falls with it
* (review U4); anything that moves vrep against vcan0 from 100 kHz up is read as the ring's error,
* about 300 times over (review T1).
.subckt zq_oscan vdd vss vp vn ip in nb vrep vcan0
* ladder across the TIA outputs: taps t1/t1b at 10.25k/62.5k = 0.164 of the
* difference (the ratio sets the corner; rfac cancels); m, the midpoint, is
* not used further; 125 k in all, low enough that its noise at t1 stays small
Ra1 vp t1 {52.25k*rfac}
Rb1 t1 m {10.25k*rfac}
Rb2 m t1b {10.25k*rfac}
Ra2 t1b vn {52.25k*rfac}
* proportional pair: drains into the TIA input on the same side as its gate,
* which acts like a resistor from outp to inn (outp up: less sunk from inn)
Np1 ip t1 sp vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ 0.3 uA/fin: weak inversion, gm/Id about 30, source high enough for the tail
Np2 in t1b sp vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ twin of Np1
Npt sp nb vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ half a bias unit: 5 uA tail
* integral path: the slow delay loop (review S1, T1, U4).  A differential
* Miller integrator of the whole vp - vn: Rin and Ci on the inverting input
* x, a matched Rin2/Ci2 on y with Ci2 to vcan0, so
*   c = vcan0 - (vp - vn)/(s Rin Ci)
* and c through Rf onto Cq, also returned to vcan0, is vrep, the vcan input
* of zq_rdelay's two k=4 cells.  vrep - vcan0 is the integral alone, low-
* passed by Rf Cq: the bias's and zq_vcref's noise on vcan0 moves the
* replica's legs as it moves the ring's, so the discriminator does not see
* it (review T1).  Sign: vp - vn falls when the replica is longer than the
* mixer's null (a fast ring), c rises, the replica gets faster.  At DC the
* loop leaves vp - vn, the VGA's input, at the OTA's offset (on the ladder's
* taps, 0.164 of vp - vn, it left 6.1 times it: review U4), and the replica
* at the mixer's null.  The OTA: a weak-inversion pair on a degenerated
* mirror, and a second stage that is a scaled copy of that mirror, so that
* only mismatch, not the corner, sets its offset.  At power-up c and vrep
* start at vcan0.  vcan0 must be stiff (zq_vcref's follower): Cq and Ci2
* hang on it.
Rin vp x {48.8meg*rfac} $ the delay loop's rate: the first design's 8 M on the taps' 0.164 over 0.164, so the loop's unity gain stays at 8-26 kHz (canc_ac) and CANC_WAIT still covers it; its noise at c is lower by sqrt(6.1)
Ci x c {30p*cfac} $ 30 pF: the rate above; 20 pF took the loop's peaking to 0.9-1.0 dB (canc_ac)
Rin2 vn y {48.8meg*rfac} $ twin of Rin
Ci2 y vcan0 {30p*cfac} $ twin of Ci, to vcan0: c rests at vcan0 and follows it
Na1 da x sa vss nmos_lvt L=160n nfin=2048 delvtrand={mmsig*sqrt(2/2048)*agauss(0,1,1)} $ OTA input (-: two stages follow); 2048 fins: 0.66 mV sigma of pair offset, most of the DC left at vp - vn; 5 nA a fin, deep weak inversion; L=160n for the first stage's gain, which divides the second stage's mismatch
Na2 d y sa vss nmos_lvt L=160n nfin=2048 delvtrand={mmsig*sqrt(2/2048)*agauss(0,1,1)} $ OTA input (+), twin of Na1
Nat sa nb vss vss nmos_lvt L=1280n nfin=96 delvtrand={mmsig*sqrt(2/96)*agauss(0,1,1)} $ tail, about 20 uA; L=1280n x 96 fins: about 5 % current mismatch (13 % at L=40n x 4 fins), and Nc2's L, so the 2 : 3 ratio holds over corners
Nm1 da da sm1 vdd pmos_lvt L=160n nfin=256 delvtrand={mmsig*sqrt(2/256)*agauss(0,1,1)} $ mirror diode, 10 uA on Rs1; 256 fins: weak inversion, a low Vsg that leaves the pair 0.16 V at ss; its offset reaches the input divided by 1 + gm Rs
Nm2 d da sm2 vdd pmos_lvt L=160n nfin=256 delvtrand={mmsig*sqrt(2/256)*agauss(0,1,1)} $ mirror output d, twin of Nm1
Rs1 vdd sm1 {12k*rfac} $ degeneration, 0.12-0.13 V at 10 uA: the resistors match, the mirror's offset falls about four times; more would leave the pair under 0.15 V at ss
Rs2 vdd sm2 {12k*rfac} $ twin of Rs1
Nc1 c d sc vdd pmos_lvt L=160n nfin=768 delvtrand={mmsig*sqrt(2/768)*agauss(0,1,1)} $ second stage, common source: three mirror devices on Rs/3, so 30 uA exactly when d = da (no systematic offset at any corner)
Rsc vdd sc {4k*rfac} $ Rs/3: Nc1 a scaled copy of Nm2 with its degeneration
Nc2 c nb vss vss nmos_lvt L=1280n nfin=144 delvtrand={mmsig*sqrt(2/144)*agauss(0,1,1)} $ 30 uA sink, 3/2 of Nat at its L: its mismatch (about 4 %) moves d, which the first stage's gain divides
* vrep: c through a low-pass onto vcan0, so the OTA's noise above the loop's
* unity gain does not reach the replica's delay; the replica's gates carry no DC
Rf c vrep {5k*rfac} $ 5 k: its own noise, kT/Cq shaped by the 160 kHz pole, small against the mixer's
Cq vrep vcan0 {200p*cfac} $ 200 pF: pole near 160 kHz, five to ten times the loop's unity gain (peaking under 1 dB) and under most of the band
* DC return for the proportional pair's 2.5 uA per side
Rdcp vdd ip {140k*rfac}
Rdcn vdd in {140k*rfac}
Cw_t1 t1 vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_m m vss {cwire}
Cw_sp sp vss {cwire}
Cw_da da vss {cwire}
Cw_c c vss {cwire}
Cw_sa sa vss {cwire}
Cw_d d vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_sm1 sm1 vss {cwire}
Cw_sm2 sm2 vss {cwire}
Cw_sc sc vss {cwire}
.ends zq_oscan
