* zq_oscan: offset canceller and slow delay loop around zq_tia; anything that moves vrep against vcan0 from 100 kHz up is read as the ring's error, about 300 times over (review T1).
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
* integral path: the slow delay loop (review S1, T1).  A differential
* Miller integrator of the ladder taps t1 - t1b (0.164 of vp - vn: the
* loop six times slower with no larger part): Rin and Ci on the inverting
* input x, a matched Rin2/Ci2 on y with Ci2 to vcan0, so
*   c = vcan0 - 0.164 (vp - vn)/(s Rin Ci)
* and c through Rf onto Cq, also returned to vcan0, is vrep, the vcan input
* of zq_rdelay's two k=4 cells.  vrep - vcan0 is the integral alone, low-
* passed by Rf Cq: the bias's and zq_vcref's noise on vcan0 moves the
* replica's legs as it moves the ring's, so the discriminator does not see
* it (with Ci2 on nb, nb's noise reached only the replica: review T1).  Sign:
* vp - vn falls when the replica is longer than the mixer's null (a fast
* ring), c rises, the replica gets faster.  At DC the loop leaves vp - vn at
* the OTA's offset and the replica at the mixer's null.  At power-up c and
* vrep start at vcan0.  vcan0 must be stiff (zq_vcref's follower): Cq and Ci2
* hang on it.
Rin t1 x {8meg*rfac} $ with Ci and the tap's 0.164: the delay loop's unity gain near 10-30 kHz, so Rf Cq can sit under the band; 8 M, not more: the rate comes from the tap, not from a larger resistor
Ci x c {30p*cfac} $ 30 pF: the rate above; 20 pF took the loop's peaking to 0.9-1.0 dB (canc_ac)
Rin2 t1b y {8meg*rfac} $ twin of Rin
Ci2 y vcan0 {30p*cfac} $ twin of Ci, to vcan0: c rests at vcan0 and follows it
Na1 da x sa vss nmos_lvt L=40n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ OTA input (-: two stages follow), 10 uA on 128 fins at L=40n: deep weak inversion; its offset is the TIA's residual DC output, which the VGA multiplies by G
Na2 d y sa vss nmos_lvt L=40n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ OTA input (+), twin of Na1
Nat sa nb vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ two bias units: 20 uA
Nm1 da da vdd vdd pmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ mirror diode, 10 uA; L=160n x 16 fins: its mismatch also sets the residual
Nm2 d da vdd vdd pmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ mirror output d
Nc1 c d vdd vdd pmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ second stage, common source: 3 x the mirror, so 30 uA when d = da (no systematic offset); by hand its gm (about 0.9 mS) puts the right-half-plane zero gm/Ci near 4.8 MHz, three times the first stage's gm/Ci (1.6 MHz)
Nc2 c nb vss vss nmos_lvt L=40n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ three bias units: 30 uA sink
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
.ends zq_oscan
