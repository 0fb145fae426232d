* zq_lpf: second-order passive loop filter of the charge-pump PLL, the replica's
* filtered control, and the band-search hold switches.
*   vctrl    charge-pump output node: C2 to vss, R1 in series with C1 to vss
*   vctrl_f  vctrl through Rf, Cf (pole at most 1 MHz at every corner), to the replica cells
*   hold = vdd: vctrl and C1's top plate tied to vmid (band search); hold = 0: open
* Values from the architecture's loop equations with N = 16, Icp = 30 uA
* (zq_cp, benches/unit/cp_match.sp: 29.6 uA at tt) and the measured oscillator
* gain Kvco = 3.3 GHz/V (benches/osc.py at tt, band for 4.0 GHz: 3.38; 3.12 at
* ss, 2.94 at ff), fc = 5 MHz:
*   R1 = 2 pi fc N / (Icp Kvco) = 5.1 kohm
*   C1 = 4 / (2 pi fc R1)       = 25 pF   (zero fz = 1/(2 pi R1 C1) = 1.25 MHz = fc/4)
*   C2 = C1 / 16                = 1.56 pF (pole about 4 fc = 20 MHz)
* fc moves with Icp x Kvco x R1: about 5.0 MHz at ss and 4.3 MHz at ff.
* The first cut used Kvco = 1.5 GHz/V (R1 11.2 kohm, C1 11.4 pF, C2 0.71 pF).
* Rf = 200 kohm, Cf = 1.6 pF: pole 1/(2 pi Rf Cf) = 0.50 MHz, 0.69 MHz at ff
* (rfac 0.8, cfac 0.9); Rf is 39 times R1, so it loads the filter by about 2.5 %
* at fc. Bench: benches/unit/lpf_ac.sp (impedance, vctrl_f pole, hold pull-in).
* 2 devices.
.subckt zq_lpf vctrl vctrl_f vmid hold vss
R1 vctrl nc1 {5.1k*rfac}
C1 nc1 vss {25p*cfac}
C2 vctrl vss {1.56p*cfac}
Rf vctrl vctrl_f {200k*rfac}
Cf vctrl_f vss {1.6p*cfac}
Nsw1 vctrl hold vmid vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ ties vctrl to vmid: about 5 kohm at ss with vgs = vdd/2, C2 settles in ns; its share of C1's error is Ron/(R1+Ron)
Nsw2 nc1 hold vmid vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ ties C1's plate to vmid directly: about 2.5 kohm at ss, so C1 settles in about 30 ns instead of R1*C1 = 130 ns (and vctrl does not jump when hold opens)
Cw_nc1 nc1 vss {cwire}
.ends zq_lpf
