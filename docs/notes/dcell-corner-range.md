# zq_dcell: ff missed 3.5 GHz and ss lacked vcan authority

**What failed.** With the first corner-checked cell (signal NMOS 108 fins,
legs 4/40/124/168 fins, 2.4 fF band unit) benches/osc.py gave:
- ff: fmin_ghz = 4.05 (band 15 at vctrl = 0.20 V): the range_low row
  (at most 3.5 GHz) failed;
- ss: vcan_ratio = 0.65 (one cell moves 3.4 ps for vcan0 -+0.15 V against
  5.2 ps needed at 44 %/V supply sensitivity);
- tt passed (2.89 to 6.07 GHz, vcan_ratio 1.07), ss reached 4.74 GHz.

**Cause.** (1) The near-threshold starving legs make the ring twice as fast
at ff (0 C, 0.735 V) as at ss (105 C, 0.665 V), so the band range must span
about 2.6 : 1 at every corner, not the 2.1 : 1 the 2.4 fF unit gave.
(2) One cell fed by the ring's own slow edges: while its input rises, the
input NMOS, not the legs, limits the current, so vcan reached less of the
delay than in the ring average (ring average 19 / 11 ps against 3.9 / 3.4 ps
for one cell at ss).

**Fix.** Signal NMOS 108 -> 162 fins (the legs set the current sooner on a
slow edge), legs +10 % (44 / 134 / 182 fins) to keep band 0 fast at ss, band
unit 2.4 -> 3.9 fF and switches 8/16/32/64 fins. Checked first with the
sizing run list (band 2 at ss: vcan ratio 1.29, supply 35.8 %/V; band 15 at
ff: 3.51 GHz at 0.20 V with a 3.5 fF unit, hence 3.9 fF), then with
benches/osc.py at every corner (figures in the report and the cell header).

**Result** (benches/osc.py, final cell, tt / ss / ff): fmin 2.32 / 1.63 /
3.35 GHz, fmax 5.87 / 4.63 / 7.15 GHz, overlap_min 204 / 102 / 268 %,
hold margin 22.9 / 23.0 / 21.2 %, vcan_ratio 2.57 / 1.31 / 2.48. Left open:
ss reaches 4.5 GHz with only 2.8 % to spare, the fast bands' half-span at ss
is 5.8 % against the 6.5 to 6.9 % target, and Kvco at 4 GHz is 2.9 to
3.4 GHz/V against the 1 to 2 target.
