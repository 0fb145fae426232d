# zapquadclock datasheet (first cut)

Quadrature clock generator for a wide stacked-memory PHY, ASAP7 LVT FinFETs,
pre-layout on the kit's predictive models. This sheet describes the
transistor core as built by the first issue; the logic (sequencer, band
search, lock detection, registers, I/Q correction) is not built yet, so
every logic-to-core signal below is driven by the benches.

## Operating conditions
| quantity | value |
|---|---|
| supplies | vdd (quiet analog rail) and vddring (ring rail), 0.7 V +- 5 % |
| temperature | 0 to 105 C |
| corners (locked) | tt 0.70 V 25 C; ss 0.665 V 105 C, R x 1.2, C x 1.1; ff 0.735 V 0 C, R x 0.8, C x 0.9 |
| reference | 250 MHz CMOS |
| outputs | I, Ib, Q, Qb at 3.5 / 4.0 / 4.5 GHz (x 14, 16, 18), each into one INVx8_ASAP7_75t_L through 20 fF |

## Ports of zq_core (analog/zq_core.sp)
| port | direction | meaning |
|---|---|---|
| vdd, vddring, vss | supply | quiet rail, ring rail, ground |
| ref | in | 250 MHz reference |
| bias_en | in | constant-gm bias on |
| kick | in | start-up kick of ring stage 0 (pulsed at bias-on) |
| b0..b3 | in | band code (capacitor code: band 0 fastest, band 15 slowest) |
| s0, s1 | in | divider ratio: s1 s0 = 00, 01, 10 for 14, 16, 18 |
| hold | in | ties vctrl (and C1) to vmid for band search |
| hold_trk | in | holds the slow tracking vtrk at vmid; released only after lock |
| cp_en | in | charge pump on |
| div_rstb | in | divider reset, active low |
| cancel_en | in | cancellation on (0: vcan held at vcan0) |
| g0..g5 | in | cancellation gain code (the per-band table) |
| dti0..5, ski0..4, dtq0..5, skq0..4 | in | duty (code 32 nominal) and skew (code 16 nominal) trims of I and Q |
| det_sel | in | zq_xorpd: 0 mean skew (XOR/XNOR), 1 edge mismatch (I.Qb against Ib.Q) |
| cmp_clk, cmp_swap | in | comparator clock and input swap |
| ck_i, ck_ib, ck_q, ck_qb | out | the clocks, at the receivers |
| fb | out | divider output (about 250 MHz) |
| inwin | out | zq_lockwin's held comparison: both PFD pulses within the window |
| cmp_quad, cmp_duty | out | comparator decisions of the quadrature and duty detectors |

## Results
The figures are those of the signoff run recorded in README.md's results
table (benches osc and loop at the three locked corners); block-level
figures are from the decks in benches/unit/, each named in the cell's
header or its note in docs/notes/.

### Block figures (block-level decks, benches/unit/; tt / ss / ff)
| block | figure | value | deck |
|---|---|---|---|
| zq_bias | unit current at 25 C; gm spread over 0 to 105 C | 9.99 / 7.78 / 13.26 uA; 8.3 / 9.2 / 7.1 % | bias_temp.sp |
| zq_pfd | reset pulse, edges aligned (30 to 50 ps wanted) | 37.8 / 49.8 / 30.9 ps | pfd_reset.sp |
| zq_cp | Icp; up/dn mismatch over 0.20 V to vdd - 0.20 V | 29.6 / 26.1 / 36.1 uA; 0.25 / 0.56 / 0.20 % | cp_match.sp |
| zq_cpamp | worst offset over the control window (5 mV wanted) | 3.9 / 4.6 / 2.8 mV (6.3 mV at ss at 0.50 V, above its window) | cpamp_track.sp |
| zq_lockwin | flag at 0 and +-10 ps: 1; at +-40 and +-500 ps: 0, at every sample 2 ns after ref | no wrong sample at any corner | lockwin_hold.sp |
| zq_lpf | vctrl_f pole (1 MHz at most) | 0.50 / 0.38 / 0.69 MHz | lpf_ac.sp (with the first cut's R1, C1, C2) |
| zq_trk | unity-gain frequency (20 kHz at most) | 9.6 / 6.8 / 11.9 kHz | trk_ugf.sp |
| zq_div2 | divides 5.0 GHz | yes at every corner | div2_max.sp |
| zq_div789 | ratios 7, 8, 9 at 2.25 and 2.5 GHz | exact at every corner | div789.sp |
| zq_mixer + zq_tia | conversion | -1.43 / -0.95 / -2.18 mV per ps | mixer_tia.sp |
| zq_tia, zq_oscan, zq_vga | high-pass corner (5 to 10 MHz); peaking | 7.2 / 5.4 / 9.5 MHz; 0 dB | canc_ac.sp |
| zq_vga | gain at codes 1, 32, 63 (tt) | 0.28, 8.1, 15.2 | vga_gain.sp |
| zq_rdelay | tap to out against T/4 in the 4.0 GHz band (+-5 % wanted) | 0.998 / 1.061 / 0.954 | rdelay_quarter.sp |
| zq_iqbuf | duty at codes 0, 32, 63 at 4.5 GHz | 45.1, 49.7, 55.6 / 39.5, 49.3, 61.2 / 47.3, 50.0, 53.5 % | iqbuf_trim.sp |
| zq_iqbuf | skew range about code 16 | -9.7 to +9.8 / -15.0 to +14.5 / -6.5 to +6.3 ps | iqbuf_trim.sp |
| zq_xorpd | Q 3 ps late, sel = 0 | +39.1 / +37.3 / +40.8 mV | xorpd_lin.sp |
| zq_dutydet | 48 / 52 % duty | -28.3 / +28.3 mV at tt | dutydet_lin.sp |
| zq_sacomp | +-0.5 mV decisions, swap 0 and 1 | all right at every corner | sacomp_res.sp |

The whole-IP figures (range, overlap, temperature hold, supply sensitivity,
lock, power) are in README.md's results table, from the signoff run.

### Known gaps of this first cut
- Kvco is 2.9 to 3.4 GHz/V against the 1 to 2 GHz/V target (the vc leg sits
  near threshold); the loop filter is sized from the measured value.
- zq_iqbuf's duty trim range falls short of +-8 % at tt and ff, and its steps
  exceed 0.25 % at ss (a load-delay trim scales with the corner).
- zq_rdelay sits 6 % off a quarter period at ss.
- The cancellation path's noise (about 1.0 ps at tt, 1.6 ps at ss by
  tia_noise.sp with mixer_tia.sp, an estimate) is over its 0.8 ps budget.
- The loop locks with fb ahead of the reference: -9.6 ps at tt, -6.9 ps at
  ss, -3.1 ps at ff, mean over the 200 ns after lock in the loop bench's
  settling run (by hand, 2026-12-20): the charge pump's static offset, which
  the spur bench will have to weigh.
- The whole core "started in lock" does not stay there over ten reference
  cycles (fb moves by 6 to 76 ps from its start; docs/notes/core-ten-cycles-start.md).
- ngspice stops at fast logic edges with this kit's model unless the time
  step is about 2 ps (docs/notes/pfd-step-size.md): the settling run takes
  2 ps steps, the whole-core runs 5 ps (2.5 ps at ff).
