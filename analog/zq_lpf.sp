* zq_lpf: second-order passive loop filter of the charge-pump PLL, the replica's
* filtered control, and the band-search hold switches.
*   vctrl    charge-pump output node: C2 to vss, R1 in series with C1 to vss
*   vctrl_f  vctrl through Rf, Cf (pole at most 1 MHz at every corner), to the replica cells
*   hold = vdd: vctrl and C1's top plate tied to vmid (band search); hold = 0: open
* R1 = 6.7 kohm, C1 = 19 pF, C2 = 1.19 pF (each x rfac or cfac), with the
* architecture's loop equations, N = 16, Icp = 40.8 uA at tt (36.1 / 49.7 uA
* at ss / ff: zq_cp's header, benches/unit/cp_match.sp) and Kvco at vmid in
* the band for 4.0 GHz 2.55 GHz/V at tt (band 4; 1.78 at ss, band 2; 2.815
* at ff, band 9: the osc bench in the CI run of ce1e9b1):
*   fc ~ Icp Kvco R1 / (2 pi N)
*      = 40.8e-6 x 2.55e9 x 6.7e3 / (2 pi x 16) = 6.97e8 / 100.5 = 6.9 MHz at tt
*      = 36.1e-6 x 1.78e9 x 8.04e3 / (2 pi x 16) = 5.1 MHz at ss (R1 x 1.2)
*      = 49.7e-6 x 2.815e9 x 5.36e3 / (2 pi x 16) = 7.5 MHz at ff (R1 x 0.8)
*   with C1 and C2 in the impedance, |Icp Kvco Z(j 2 pi fc) / (j 2 pi fc N)| = 1
*   gives 6.4 / 4.7 / 7.0 MHz and a phase margin of 62 degrees at each corner
*   (arithmetic, not a run);
*   zero fz = 1 / (2 pi R1 C1) = 1.25 MHz at tt (0.95 ss, 1.74 ff): fc / 5;
*   C2's pole (C1 + C2) / (2 pi R1 C1 C2) = 17 fz = 21 MHz at tt: 3.3 fc.
* fc moves with Icp x Kvco x R1; the pump's current comes from zq_bias's
* resistor and falls as R rises (about R^-0.55, docs/notes/loop-fc-spread.md),
* so Icp x R1 grows only as about R^0.45.  Over the control window (Kvco -10
* to +8 % of its vmid value at tt, -13 to +3 % at ss, -19 to +1 % at ff:
* the model bench's kvco_dev figures), N = 14, 16, 18 (each in its band) and
* R, C at both ends of their spread (rfac 0.8 / 1.2, cfac 0.9 / 1.1) the model bench
* reads fc 4.76 to 6.65 MHz at tt, 3.11 to 5.09 at ss, 4.87 to 6.92 at ff,
* and a phase margin of at least 61.0 / 56.1 / 61.0 degrees (rows
* loop_fc_low, loop_fc_high, loop_pm; the CI run of ce1e9b1): 3.11 to
* 6.92 MHz inside the 3 to 7.5 MHz of review R2.
* How R1 and C1 were chosen: for fc = 5 MHz with the first pump's 29.6 uA
* and Kvco 2.534 GHz/V (tt, band 4, after review R2's linearisation):
*   R1 = 2 pi fc N / (Icp Kvco) = 5.027e8 / 7.501e4 = 6.70 kohm
*   C1 = 4 / (2 pi fc R1) = 19.0 pF (fz = fc / 4), C2 = C1 / 16 = 1.19 pF
* fc at ss was then 2.38 to 3.77 MHz over the window and the spread; the pump
* was made 11/8 as wide (41 uA) and the filter kept, rather than R1 made
* larger (R1's noise and each pulse's ripple on vctrl stay as they were:
* docs/notes/loop-fc-spread.md).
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
