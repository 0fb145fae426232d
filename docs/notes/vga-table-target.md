# The VGA table aimed at unity left its window off centre

**What happened.** model/vga_table.py chose each band's code as the one
whose tail units times the band's path gain per unit came nearest to 1 at
the typical corner. The corners move the whole table together (ss 0.87 to
0.93 of tt in the same band, ff 0.91 to 1.04) and the VGA's mismatch moves
each copy's gain (at ff's 4.0 GHz pick the twenty copies read 0.76 to 1.33
of the nominal copy), and both lean low. The path bench of 2026-12-23 on
branch h/u4 read that table at 0.855 to 1.080 (tt), 0.797 to 0.983 (ss)
and 0.884 to 1.056 (ff), and the worst copy at 0.843 / 0.807 / 0.792: rows
path_gain_low (ss, band 0) and path_copy_gain (ff) missed 0.8 by under 1 %
while the highest gain had 10 % of room under 1.2. Two more things made
the aim at 1 miss: the per-unit gains (P_U) were from a run of 2026-12-21
that predates the I/Q buffer cells and the bench's settled VGA start, and
at tt band 0's I cell reads -21.8 ps/V at the ring run's 3.75 ps rerun
(docs/notes/path-vga-start-state.md), so the old P_U put band 0 at 0.998
where the bench read 0.855.

**Fix.** P_U from the bench's own tt run of 2026-12-23 (each band's path
gain over its code's tail units), and a target above 1 written in the
generator with its reason: the lowest gain of a corner or copy over tt's
in the same band (REL_LO 0.747, ff's worst copy) and the highest (REL_HI
1.035, ff's band 0), centred in ratio inside 0.8..1.2: TARGET = sqrt(0.96 /
(REL_LO x REL_HI)) = 1.114. The codes go from 25, 22, 20, 18, 16, 15, 14,
14, 13, 12, 11, 11, 10, 10, 10, 9 to 35, 28, 24, 22, 20, 18, 16, 15, 14,
14, 13, 12, 12, 11, 11, 11 (band 0 first; band 0's 35 is the first code
with the extended tail, 63 units). No analog cell changed.

A target that centres only the corners' band spread (0.870 to 1.035,
TARGET 1.032) was worked out from the same runs and not run: it puts ss's
lowest band at about 0.89 but leaves ff's worst copy at about 0.77.

**Runs.** Path bench by hand on 2026-12-23, branch h/table (tt and ss side
by side, then ff):

| figure | tt | ss | ff |
|---|---|---|---|
| gain_min (row path_gain_low, min 0.8) | 1.093 | 0.961 | 1.010 |
| gain_max (row path_gain_high, max 1.2) | 1.126 | 1.032 | 1.136 |
| phase_max_deg (max 15) | 6.69 | 12.69 | 1.43 |
| mm_path_gain_min (row path_copy_gain, min 0.8) | 0.941 | 0.873 | 0.843 |
| copies' VGA gain over nominal | 0.85..1.26 | 0.89..1.16 | 0.77..1.36 |

The model's prediction from the h/u4 runs was 1.099..1.128 / 0.968..1.040 /
1.011..1.137 with copies at 0.908 / 0.880 / 0.837; the copies came out
better at tt (more tail units, less relative mismatch), and ss's band 0,
the 4.5 GHz pick there and so measured at its own code, read 1.002 against
1.025: the extended tail gives 2.3 % less than the code law's 7/3 at that
code (G 19.26 against 15.33 x 63 / 49 = 19.71). At tt and ff band 0 is
scaled from a pick by the code law, so their band 0 may sit about 2 % lower
than printed.

**Left.** Band 0 at tt rests on the ring run's rerun at 3.75 ps (kd
-21.8 ps/V); the run at 5 ps read -25.2, with which band 0 would print
1.26 at tt on this table (1.093 x 25.2 / 21.8). The 3.75 ps reading is the
one that fits the other corners: ss's band 0, measured at its own code,
reads 0.92 of tt's printed figure (0.933 on the old table), as the other
bands do (0.87 to 0.93); the row on the design review stays open. The
copies' highest path gain at ff is 1.49 (1.39 before); no row
bounds a copy's gain from above. path_noise (0.964 ps at ss) and
path_vcan_reach (0.61 at ss) stay on signoff/pending, unmoved by the table.
