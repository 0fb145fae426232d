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

DATASHEET_RESULTS
