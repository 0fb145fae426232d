* zq_trk: slow tracking integrator. vtrk = vmid + (1/(s Ct)) Gm (vctrl - vmid):
* vctrl above vmid drives vtrk up (the ring speeds up as vc and vtrk rise).
* A symmetrical OTA: weak-inversion nmos pair (gm/I near 1/(n kT/q), the most
* gain and the least offset for its current), pmos loads mirrored 8:1 to the
* output, the vmid side turned round through an nmos mirror, so the output
* swings from rail to rail (0.05 V to vdd - 0.05 V) when the pair steers fully.
*   Gm = gm1 / 8, UGF = Gm / (2 pi Ct), target <= 20 kHz at every corner
*   DC gain = Gm Rout, Rout = two output devices at I/8, source-degenerated
* All mirror devices carry source resistors dropping about 80 mV: that sets
* the mirror ratios by resistor ratios and divides their threshold mismatch by
* about (1 + I R / (n kT/q)) = 3 to 4.
* hold = vdd: vtrk is tied to vmid by a switch that swamps the integrator's
* output (cutting the tail instead stopped ngspice,
* docs/notes/zq_trk-tail-cut.md; shorting the inputs pulled vctrl,
* docs/notes/zq_trk-hold-shorted-vctrl.md). Bias: nb (10 uA unit, nmos L=40n nfin=2).
* Bench: benches/unit/trk_ugf.sp (UGF, output range, hold). 13 devices.
.subckt zq_trk vdd vss vctrl vmid hold vtrk nb
* tail: four unit-length devices in series at nb, about 1.1 uA (a quarter of one fin's 4.6 uA)
Nt4 t3 nb vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ tail stack, like one L=160n device: 1.1 uA with little headroom lost
Nt3 t2 nb t3 vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ tail stack
Nt2 t1 nb t2 vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ tail stack
Nt1 ts nb t1 vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ tail stack, top
* input pair, weak inversion at about 0.55 uA each
N1 d1 vctrl ts vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ 8 fins: deep weak inversion (largest gm/I) and a pair offset of 15 mV / 2 (sigma)
N2 d2 vmid ts vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ as its partner
* pmos loads (diodes) with 140 kohm sources, and their 8:1 copies (one fin, 8 x R)
Rd1 vdd s1 {140k*rfac}
Np1 d1 d1 s1 vdd pmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ 8 fins against the copy's 1: output current I/8
Rd2 vdd s2 {140k*rfac}
Np2 d2 d2 s2 vdd pmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ as Np1
Rpo vdd spo {1.12meg*rfac}
Npo vtrk d1 spo vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ sources I1/8 into vtrk; 8 x R keeps the ratio exact
Rpm vdd spm {1.12meg*rfac}
Npm dn d2 spm vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ I2/8 to the nmos mirror
* nmos mirror 1:1 at I/8, the same degeneration
Rnd dn_s vss {1.12meg*rfac}
Nnd dn dn dn_s vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ diode of the 1:1 turn-round mirror
Rno no_s vss {1.12meg*rfac}
Nno vtrk dn no_s vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ sinks I2/8 from vtrk
* integrating capacitor
Ct vtrk vss {40p*cfac}
* hold: vtrk to vmid.  The input is left alone: zq_core holds tracking on its
* own hold_trk while the loop locks (second plan review, case 5), so a short of
* vctrl here would fight the pump (docs/notes/zq_trk-hold-shorted-vctrl.md).
* The switch swamps the integrator's output current (about 0.1 uA).
Nsw vtrk hold vmid vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ about 0.8 kohm at ss with vgs = vdd/2: Ct settles in about 5 x 36 ns from a rail
Cw_t3 t3 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_ts ts vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_spo spo vss {cwire}
Cw_spm spm vss {cwire}
Cw_dn dn vss {cwire}
Cw_dn_s dn_s vss {cwire}
Cw_no_s no_s vss {cwire}
.ends zq_trk
