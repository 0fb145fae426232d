* zq_oscan: offset canceller around zq_tia (feeds current back into the TIA's
* inputs from its outputs).
* Two paths (DR-4 of the design review):
*  - proportional: a weak-inversion NMOS pair on 0.164 of the TIA's output
*    difference (ladder taps t1/t1b) acts like a resistor across each
*    feedback capacitor: with Cf it sets the high-pass pole, 5-10 MHz
*    (7.2 / 5.4 / 9.5 MHz at tt / ss / ff, benches/unit/canc_ac.sp; part of
*    it is the TIA's own leak, by hand 1/(2 pi A R Cf) = 1.6 MHz at tt).
*  - integral: a Miller integrator (Rin, Ci, two-stage amplifier) of the
*    TIA's output difference; its output c drives DC current into ip through
*    Rbp (mixer quadrature error, offsets).  Its poles sit at Q about 0.13
*    against the proportional pole: the DC path is about 60 times slower
*    (ratio_fast_slow in canc_ac) and the response from mixer current to vcan
*    stays first-order (no peaking).  DC range, with the TIA output
*    difference within 30 mV: +20 / -40 uA at tt, +-20 uA at ss, +20 / -50 uA
*    at ff (differential, canc_ac).  With mismatch (5 seeds) the TIA's
*    residual output difference stays within 6.6 mV (benches/unit/oscan_mm.sp).
* Noise: a resistor (Rbp), not a transistor pair, carries the DC current, and
* c is filtered (benches/unit/tia_noise.sp; see docs/notes/zq_oscan-noise.md).
* Targets: high-pass 5-10 MHz at every corner, peaking < 1 dB, DC path >= 10x
* slower (benches/unit/canc_ac.sp).
* Ports: vdd vss vp vn ip in nb
.subckt zq_oscan vdd vss vp vn ip in nb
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
* integral path: differential Miller integrator of vp - vn: Rin and Ci on
* the inverting input x, a matched Rin2/Ci2 low-pass of vn on the other
* input y (an ideal resistor sets the rate, so no small device current
* does); a two-stage amplifier (five-transistor OTA, then a PMOS common
* source) drives Rbp: c = -(vp - vn)/(s Rin Ci).  At DC it leaves
* vp - vn = the OTA's offset (not twice it, as against the common mode m)
Rin vp x {4meg*rfac}
Ci x c {4p*cfac}
Rin2 vn y {4meg*rfac}
Ci2 y vss {4p*cfac}
Na1 da x sa vss nmos_lvt L=40n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ OTA input (-: two stages follow), 10 uA on 128 fins at L=40n: deep weak inversion; this large because its offset is the TIA's residual DC output, which the VGA multiplies by G
Na2 d y sa vss nmos_lvt L=40n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ OTA input (+), twin of Na1
Nat sa nb vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ two bias units: 20 uA
Nm1 da da vdd vdd pmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ mirror diode, 10 uA; L=160n x 16 fins: its mismatch also sets the residual
Nm2 d da vdd vdd pmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ mirror output d
Nc1 c d vdd vdd pmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ second stage, common source: 3 x the mirror, so 30 uA when d = da (no systematic offset)
Nc2 c nb vss vss nmos_lvt L=40n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ three bias units: 30 uA sink, so c can sink up to 30 uA from Rbp (the DC range)
* integral path, output: one resistor from c into ip, (c - v(ip))/Rbp; low
* noise (no device in the current path); c falls when vp - vn > 0, so it
* feeds ip (the mirror image of Np1).  Half of that current is common mode,
* a few mV at the TIA input (the mixer's resistors hold it).
Rbp c ip {6k*rfac}
* quiet node c: the OTA's input noise would reach Rbp at unity noise gain
* above the integrator's corner
Ccq c vss {5p*cfac}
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
