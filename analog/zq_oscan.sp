* zq_oscan: offset canceller around zq_tia, and the slow delay loop that
* holds the replica at the mixer's null (design review S1, DR-4).
*  - proportional: a weak-inversion NMOS pair on 0.164 of the TIA's output
*    difference (ladder taps t1/t1b) feeds current back into the TIA's
*    inputs like a resistor across each feedback capacitor: with Cf it sets
*    the high-pass pole, 6.96 / 5.51 / 9.04 MHz at tt / ss / ff
*    (benches/unit/canc_ac.sp, f_hp_mhz), 81 / 91 / 70 kohm from
*    differential current to vp - vn below it (rt_kohm).
*  - integral: a Miller integrator of vp - vn whose output c, through Rf/Cq,
*    is vrep, the vcan input of zq_rdelay's two k=4 cells (no current into
*    the TIA: the DC is removed at its source, and no resistor's noise
*    reaches the TIA's input).  At DC it leaves vp - vn at the OTA's offset
*    and the replica where the mixer's mean current is what the TIA's
*    inputs need.  Sign: a replica longer than the null (a fast ring) pulls
*    current out of ip, vp - vn falls, c rises, the replica's vcan legs
*    speed it up.
* Measured with zq_mixer of 540 ohm and Rin = 8 M, the replica and mixer
* linearised at the null of benches/unit/replica_loop_rf.sp (2.10 / 1.21 /
* 2.67 uA per mV of vrep, 4.0 GHz band) in canc_ac: the delay loop's unity
* gain 0.332 / 0.163 / 0.502 MHz (f_u_mhz), 21.0 / 33.8 / 18.0 times under
* the high-pass pole (ratio_hp_u), phase margin 79.3 / 83.4 / 78.3 deg; the
* response from mixer current to vp - vn peaks 0.55 / 0.34 / 0.60 dB over
* the one without the delay loop (peak_db), the one to vrep 0.54 / 0.31 /
* 0.69 dB over its DC value (vrep_peak_db).  Settling: 1 / (2 pi f_u) =
* 0.48 / 0.98 / 0.32 us.  (With the 1 k mixer and Rin = 4 M: 0.354 / 0.183 /
* 0.528 MHz; the 540 ohm mixer nearly doubled the loop's gain.)
* Range of vrep (canc_ac, a DC current stepped each way: vrep while vp - vn
* stays within 1 mV of its null): 0.038-0.637 / 0.111-0.541 / 0.019-0.693 V
* (within 3 mV: 0.004-0.662 / 0.031-0.582 / 0.002-0.712 V).
* The mixer's null with the 540 ohm mixer (replica_loop_rf, vrep - vcan0,
* every band that 3.5 / 4.0 / 4.5 GHz selects): tt -11.3 to -12.7 mV, ss
* +0.5 to +3.4 mV, ff -22.6 to -27.8 mV.  With the 1 k mixer (the figures
* below, and the quiet rail and mismatch, are that mixer's; the path bench,
* benches/path.py, prints them for the cells as they are):
* Need (replica_loop_rf, the mixer's null at vrep - vcan0, every band that
* 3.5 / 4.0 / 4.5 GHz selects): tt -10.0 to -11.5 mV, ss +2.2 to +4.2 mV,
* ff -21.0 to -26.6 mV; the quiet rail 5 % low: tt -6.7 / -9.3 mV (bands 7 /
* 3), ss +12.7 / +12.6 / +13.9 mV (3 / 2 / 0), ff -19.6 / -27.3 mV (14 / 6);
* 5 % high: tt -10.3 / -10.4 mV, ss -3.9 / -1.0 mV (3 / 0), ff -21.2 / -23.1 mV
* (10 / 6; band 14 about -19.5 mV, between two points on one side of it).
* Mismatch (benches/unit/replica_loop_mm.sp, 20 seeds, mmsig = 15 mV, the
* 4.0 GHz band, the loop closed by a secant over RF runs): vrep - vcan0
* mean / sigma / extremes -9.5 / 3.6 / -16.8 to -2.2 mV at tt, +3.9 / 4.8 /
* -5.8 to +14.6 mV at ss, -22.3 / 3.7 / -29.5 to -15.1 mV at ff (the same
* band's null without mismatch -10.8 / +2.4 / -23.7 mV); the TIA's output
* difference (the OTA's offset) sigma 3.7 / 3.5 / 4.0 mV, extremes -9.2 and
* +8.3 mV; the mixer current the TIA's inputs ask sigma 4.0 / 3.0 / 5.3 uA;
* the secant's residual current under 0.2 uA.  Worst need, the extreme
* null plus the seeds' mean shift plus 3 sigma, against vrep's range from
* vcan0 (1 mV criterion, quiet rail at that end): tt -21 mV of 0.32 V
* down (7 %), ss +30 mV of 0.124 V up (24 %), ff -37 mV of 0.35 V down
* (11 %; the range at ff measured at the nominal and the 5 % high rail):
* within two thirds at every corner.
* Start, with the 1 k mixer and Rin = 4 M (benches/unit/replica_loop_start.sp, tt, all nodes at 0 V, vdd
* ramped over 100 ns, the replica and mixer as a table of replica_loop_rf):
* at power-up y follows nb through Ci2 and x follows c through Ci, so c
* rises with nb instead of waiting on Rin Ci: vrep 0.112 V at 0.1 us, 0.334 at 0.3 us, 0.365 at 1 us, 0.3586 V (the null) from 3 us,
* within 5 mV of it after 1.10 us, never above 0.370 V after 50 ns; the
* replica at vrep = 0 V is 1.2-1.5 T/4 long, short of the mixer's next null
* (3 T/4): no alias (zq_rdelay's header).
* Noise over 5-125 MHz (canc_ac, .noise, loop closed): vrep 20.6 / 19.6 /
* 24.2 uV rms, 3.6 / 2.7 / 3.8 fs of replica delay at 173 / 140 / 156 ps/V;
* the integrator's output c before Rf/Cq 135 / 175 / 121 uV, 23 / 24 / 19 fs.
* Ports: vdd vss vp vn ip in nb vrep
.subckt zq_oscan vdd vss vp vn ip in nb vrep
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
* integral path: the slow delay loop (design review S1).  A differential
* Miller integrator of vp - vn: Rin and Ci on the inverting input x, a
* matched Rin2/Ci2 on the other input y with Ci2 to nb instead of vss, so
*   c = nb - (vp - vn)/(s Rin Ci)
* (nb: the bias unit's gate, at DC equal to vcan0 within 5 uV).  c, filtered
* by Rf/Cq, is vrep, the vcan input of zq_rdelay's two k=4 cells: vp - vn
* falls when the replica is longer than the mixer's null (a fast ring), c
* rises, the replica gets faster.  At DC the loop leaves vp - vn at the
* OTA's own offset and the replica at the mixer's null, whatever the corner,
* band, quiet rail or mismatch.  At power-up y follows nb through Ci2 and
* x follows c through Ci, so the OTA brings c to about nb (mid-range) before
* the slow loop moves it.
Rin vp x {8meg*rfac} $ with Ci: the loop's rate (the delay loop's unity gain, a tenth of the high-pass pole or less); 8 M since the mixer of 540 ohm doubled the loop's gain (4 M gave 9.4 x at ff)
Ci x c {10p*cfac}
Rin2 vn y {8meg*rfac} $ twin of Rin
Ci2 y nb {10p*cfac} $ twin of Ci, to nb: c rests at nb, not at vss
Na1 da x sa vss nmos_lvt L=40n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ OTA input (-: two stages follow), 10 uA on 128 fins at L=40n: deep weak inversion; its offset is the TIA's residual DC output, which the VGA multiplies by G
Na2 d y sa vss nmos_lvt L=40n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ OTA input (+), twin of Na1
Nat sa nb vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ two bias units: 20 uA
Nm1 da da vdd vdd pmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ mirror diode, 10 uA; L=160n x 16 fins: its mismatch also sets the residual
Nm2 d da vdd vdd pmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ mirror output d
Nc1 c d vdd vdd pmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ second stage, common source: 3 x the mirror, so 30 uA when d = da (no systematic offset); by hand its gm (about 0.9 mS) puts the right-half-plane zero gm/Ci near 14 MHz, above the first stage's gm/Ci near 5 MHz
Nc2 c nb vss vss nmos_lvt L=40n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ three bias units: 30 uA sink
* vrep: c through a low-pass, so the OTA's noise above the loop's unity gain
* does not reach the replica's delay; the replica's gates carry no DC
Rf c vrep {50k*rfac}
Cq vrep vss {2p*cfac}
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
