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
* Range-end flags (second plan review, case 3): hi = 1 while vtrk is within 10 % of
* its top range end, lo = 1 within 10 % of its bottom end.  The range ends are
* those the osc bench tunes the ring over (0.05 V and vdd - 0.05 V; the output
* itself gets within 25 mV of either rail), so the thresholds are 0.05 + 0.1 (vdd - 0.1) = 0.04 + 0.1 vdd and
* vdd minus that: 0.110 / 0.107 / 0.114 V (and vdd minus those) at tt / ss / ff.
* A resistor ladder makes them as 0.157 vdd and 0.843 vdd (within 2.5 mV of the
* exact levels at the three corners); each flag is a comparator (an nmos pair
* for the top end, a pmos pair for the bottom end, each near its own rail) with
* common-source stages on current-source loads; the flags are those stages'
* drains (CMOS levels, edges of some ns with the 1 fF the bench puts on them;
* docs/notes/zq_trk-flag-time-step.md, docs/notes/zq_trk-flag-offset.md).
* Measured (benches/unit/trk_flags.sp): hi switches at vtrk = 0.590 / 0.560 / 0.619 V,
* lo at 0.110 / 0.105 / 0.116 V at tt / ss / ff (90.0 / 90.3 / 89.7 % and 10.0 /
* 9.7 / 10.3 % of the range), the same level on and off (no hysteresis; vtrk
* moves at most a few mV/us).  Cell power in hold: 10.0 / 9.3 / 10.8 uW.
* UGF 9.6 / 6.8 / 11.9 kHz, as without the flags (benches/unit/trk_ugf.sp).
* Benches: benches/unit/trk_ugf.sp (UGF, output range, hold), benches/unit/trk_flags.sp
* (flag thresholds). 31 devices.
.subckt zq_trk vdd vss vctrl vmid hold vtrk nb hi lo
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
* ---- range-end flags
* threshold ladder: 0.157 / 0.686 / 0.157 of 1 Mohm (0.7 uA); the ratios do not spread with rfac
Rl1 vdd vrh {157k*rfac} $ vrh = 0.843 vdd
Rl2 vrh vrl {686k*rfac}
Rl3 vrl vss {157k*rfac} $ vrl = 0.157 vdd
Cl1 vrh vss {100f*cfac} $ keeps the ladder's node quiet against the pairs' kickback
Cl2 vrl vss {100f*cfac} $ as Cl1
* top end: nmos pair (common mode near vdd - 0.11 V), pmos mirror, pmos common-source
* stage with a current-source load, whose drain is hi itself (no fast inverter after
* it: an inverter's edge with the bench's long time steps stopped ngspice,
* docs/notes/zq_trk-flag-time-step.md)
Nht th nb vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ tail, half a unit: about 5 uA
Nh1 oh vtrk th vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ vtrk side; output on this side: oh falls while vtrk > vrh
Nh2 dh2 vrh th vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ threshold side drives the mirror diode: never starved, vrh is fixed
Nhp2 dh2 dh2 vdd vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror diode; 4 fins keep its vsg low, so the pair stays out of triode near vdd
Nhp1 oh dh2 vdd vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror: pulls oh to vdd while vtrk < vrh
Nhs hi oh vdd vdd pmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ second stage; 8 fins = 2 x the diode's 4 at 2 x its current: at balance it just carries Nhl's 5 uA (no systematic offset)
Nhl hi nb vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ its load, 5 uA: hi = 0 while Nhs is off (oh at vdd)
* bottom end: pmos pair (common mode near 0.11 V), nmos mirror, nmos common-source stage
* and a pmos common-source stage, both with current-source loads (lo is the last drain)
Nbl pbl nb vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ 5 uA into the local pmos diode (the cell has no pb)
Nbp pbl pbl vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ local pmos bias diode
Nlt tl pbl vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ tail, half the diode: about 2.5 uA
Nl1 ol vtrk tl vdd pmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ vtrk side; output on this side: ol rises while vtrk < vrl
Nl2 dl2 vrl tl vdd pmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ threshold side drives the mirror diode: never starved
Nln2 dl2 dl2 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror diode; 4 fins keep its vgs low, so the pair stays out of triode near vss
Nln1 ol dl2 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror: pulls ol to vss while vtrk > vrl
Nls ls ol vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ second stage; 8 fins = 2 x the diode's 4 at 2 x its current: at balance it just carries Nlp's 2.5 uA (no systematic offset)
Nlp ls pbl vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ its load, about 2.5 uA: ls high while Nls is off (ol at vss)
Nlop lo ls vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ third stage: pulls lo up while ls is low (vtrk < vrl)
Nlon lo nb vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ its load, 5 uA: lo = 0 while ls is high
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
Cw_vrh vrh vss {cwire}
Cw_vrl vrl vss {cwire}
Cw_th th vss {cwire}
Cw_dh2 dh2 vss {cwire}
Cw_oh oh vss {cwire}
Cw_pbl pbl vss {cwire}
Cw_tl tl vss {cwire}
Cw_ol ol vss {cwire}
Cw_dl2 dl2 vss {cwire}
Cw_ls ls vss {cwire}
.ends zq_trk
