# I/Q paths with two delay cells: the reach was met, the one gain table was not

**What was tried.** DR-7 (the pending row path_vcan_reach): two zq_dcell in
series in each of the I and Q paths, both vcan legs on vcan, the second
behind the first (the ring still drives one cell input a stage); zq_vga's
gain halved by a resistive attenuator at its pair's gates (6 k per side,
12 k across, so half of inp - inn reaches the pair and its linear range in
the TIA's output doubles); the path bench's RING deck, its VGA decks and
benches/unit/vga_ac.sp with the second cells (commit 6a3d6df, reverted by
the next). `python3 benches/path.py --corner tt|ss|ff` on that tree.

**Result.** The reach row passes at every corner: vcan_ratio 25.6 / 1.23 /
2.68 at tt / ss / ff (reach fast 6.26 / 5.58 / 5.66 ps, slow 8.31 / 10.21 /
6.65 ps, against 1.5 x the tap excursion 0.16 / 3.02 / 1.41 ps; vcan keeps
51 / 70 / 45 mV). dc_use_max 0.16 / 0.11 / 0.32, en_step_max_ps 0.017 /
0.015 / 0.014, phase_max_deg 4.0 / 9.1 / 0.8: met. The gain rows fail:
gain 1.47-1.78 / 1.12-1.34 / 1.48-1.85 (0.8 to 1.2 wanted).

**Cause.** The path's ps/V does not double: it grows 2.8 to 3.4 times at tt
(band 15 to band 0), 2.4 to 3.2 at ss, 3.0 to 3.7 at ff (kd of the path
against the single cell's in the baseline runs: tt band 0 -91.9 against
-27.0 ps/V, band 15 -256.5 against -91.9; ss band 2 -113.6 against -39.4;
ff band 10 -139.7 against -44.1). The second cell is driven by a starved
cell, not by a ring stage: the first cell's vcan also sets the slope of the
second cell's input edge, so the two legs compound, and more so in the fast
bands and at ff. A factor that changes by 20 % over the bands and by corner
is not a gain that the one table (rtl/zq_regs.sv) can absorb: no single
scale of the VGA's gain puts every corner inside 0.8 to 1.2 (the spread is
1.85 / 1.12 = 1.65 against 1.5).

Two variants, ring runs only (the path bench's RING deck at bands 0, 5, 10,
15; the path's kd in ps/V, tt / ss / ff): with the first cell's leg at
vcan0 and only the second cell's on vcan the path's kd is the single
cell's within 1 to 6 % at tt and ss and 4 to 17 % at ff (tt 25.3 / 46.6 /
68.7 / 90.3, ss 25.4 / 58.4 / 90.6 / 121.6, ff 16.9 / 29.1 / 41.8 / 54.2):
one leg's authority again; with both legs on vcan and no band capacitors
on the second cell the band law flattens (tt 90.9 / 121.1 / 151.8 / 181.4,
2.0 times over the bands against the single cell's 3.4).

**Fix.** Open. What the reach needs is there (ss's fast side gains from
the second cell's leg); what breaks is the path's ps/V law. Candidates: a
second cell whose input edge does not follow vcan (only its own leg on
vcan, or the first cell at vcan0), a second cell with a band law that keeps
the path's ps/V in proportion to one ring cell's, or a new table written
for the two-cell path (the table is fixed by this issue).
