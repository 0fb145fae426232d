* zq_lpf: second-order passive loop filter of the charge-pump PLL, the replica's
* filtered control, and the band-search hold switches.
*   vctrl    charge-pump output node: C2 to vss, R1 in series with C1 to vss
*   vctrl_f  vctrl through Rf, Cf (pole at most 1 MHz at every corner), to the replica cells
*   hold = vdd: vctrl and C1's top plate tied to vmid (band search); hold = 0: open
* Values from the architecture's loop equations with N = 16, Icp = 29.6 uA
* (zq_cp, benches/unit/cp_match.sp at tt) and the oscillator gain measured
* after the control was linearised (review R2): Kvco = 2.534 GHz/V in the
* band for 4.0 GHz at vmid (`python3 benches/osc.py --corner tt`, band 4;
* 1.855 at ss, band 1; 2.818 at ff, band 9; over the window within -17 / +2
* % of each band's vmid value at tt, -16 / +3 % at ss, -25 / +1 % at ff),
* fc = 5 MHz:
*   R1 = 2 pi fc N / (Icp Kvco)
*      = 2 pi x 5e6 x 16 / (29.6e-6 x 2.534e9) = 5.027e8 / 7.501e4 = 6.70 kohm
*   C1 = 4 / (2 pi fc R1) = 4 / (2 pi x 5e6 x 6.70e3) = 19.0 pF
*        (zero fz = 1/(2 pi R1 C1) = 1.25 MHz = fc/4)
*   C2 = C1 / 16 = 1.19 pF (pole about 4 fc = 20 MHz)
* fc moves with Icp x Kvco x R1 (R1 with rfac): 29.6e-6 x 1.855e9 x 8.04e3 /
* (2 pi 16) = 4.4 MHz at ss.
* Before R2: Kvco 3.3 GHz/V, R1 5.1 kohm, C1 25 pF, C2 1.56 pF; the first cut
* used 1.5 GHz/V (R1 11.2 kohm, C1 11.4 pF, C2 0.71 pF).
* Rf = 300 kohm, Cf = 1.0 pF: pole 1/(2 pi Rf Cf) = 0.53 MHz at tt, 0.40 at
* ss, 0.74 at ff (rfac 0.8, cfac 0.9); Rf is 45 times R1, so it loads the
* filter by about 2 % at fc.  Bench: benches/unit/lpf_ac.sp (impedance,
* vctrl_f pole, hold pull-in), tt / ss / ff: |Z| at 5 MHz 6.20 / 7.22 /
* 5.16 kohm; the impedance's phase peaks at -26.9 degrees (63 degrees of
* lead) at 5.17 / 3.92 / 7.18 MHz; vctrl_f pole 0.531 / 0.402 / 0.737 MHz;
* hold pulls vctrl to within 2 mV of vmid in 60 / 108 / 33 ns from 0.5 V,
* C1's plate in 73 / 121 / 42 ns.
* fc at ff: 29.6e-6 x 2.818e9 x 5.36e3 / (2 pi 16) = 4.4 MHz (Icp at tt;
* Kvco of the ff 4.0 GHz band, band 9).
* 2 devices.
.subckt zq_lpf vctrl vctrl_f vmid hold vss
R1 vctrl nc1 {6.7k*rfac}
C1 nc1 vss {19p*cfac}
C2 vctrl vss {1.19p*cfac}
Rf vctrl vctrl_f {300k*rfac}
Cf vctrl_f vss {1.0p*cfac}
Nsw1 vctrl hold vmid vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ ties vctrl to vmid: about 5 kohm at ss with vgs = vdd/2, C2 settles in ns; its share of C1's error is Ron/(R1+Ron)
Nsw2 nc1 hold vmid vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ ties C1's plate to vmid directly: about 2.5 kohm at ss, so C1 settles in tens of ns instead of R1*C1 = 127 ns (and vctrl does not jump when hold opens)
Cw_nc1 nc1 vss {cwire}
.ends zq_lpf
