# The I cell's reach: an RC at the VGA's input, and the rest level at ss

**What failed.** The path bench's vcan_ratio (row path_vcan_reach: the I
cell's reach over the swing vcan keeps, against 1.5 x the tap's excursion
for 5 mV at 100 MHz) read 0.61 at ss and 0.85 at ff (CI run of b38ebde).
At ff the swing was short: the TIA's 2f ripple (about 110 mV differential
at 8 GHz) compresses zq_vga's pair, and its linear range on the low side
was -64 mV, of which the copies' worst vo offset (36 mV) takes most. At ss
the cell itself is short on its fast side.

**Attempt 1: less ripple at the VGA's input (kept).** A first-order RC on
each gate of the VGA's pair (2 k, 45 fF: pole 1.8 GHz at tt, 1.3 at ss,
2.5 at ff). The path bench (runs of 2026-12-22 on the cells of 76586fd
with the RC): at ff vo's range -87 / +108 mV, the swing 51 mV, vcan_ratio
1.05 (met), gain 0.956 to 1.092, phase within 1.7 degrees; at ss the phase
at 100 MHz grew from 7.7 to 12.3 degrees (the RC's lag; 15 allowed), gain
0.827 to 0.986, vcan_ratio 0.61 (unchanged: at ss the swing is not what is
short).

**Attempt 2: two cells on vcan** (docs/notes/dcell-two-cell-path-gain.md):
the reach met at every corner, the one gain table's path gain not.

**Attempt 3: the I/Q cells resting below vcan0 (analysis, not built).**
The I cell's delay against its vcan in the 4.0 GHz band at ss (band 2,
ring runs of benches/path.py's deck at fixed vcan, 2026-12-22), ps at
vcan - vcan0 = -0.25, -0.15, -0.10, -0.06, -0.04, -0.02, 0, +0.02, +0.05,
+0.10, +0.15, +0.20 V: 29.69, 28.88, 27.41, 25.64, 24.68, 23.74, 22.88,
22.16, 21.37, 20.55, 20.08, 19.78. The fast side saturates near 19.8 ps;
1.5 x the excursion at ss is 4.65 ps. Over the symmetric swing of 0.14 V,
the best rest (about -0.04 V) reaches 4.1 ps (0.89); with each side's own
range of vo (-0.25 / +0.14 V) the best rest (about -0.05 V) reaches about
4.5 ps (0.97). Not enough, and a rest below vcan0 changes the path's ps/V
by corner (the one table would move with it): not built.

**Cause at ss.** One zq_dcell's vcan leg adds little delay above vcan0 at
ss (its leg current saturates the cell's speed-up), while the ring at ss
moves 39 %/V of vddring. The cell is the ring's own (the specification's
"the replica and delay cells are one cell"), so its leg cannot be made
stronger for the I/Q paths alone.

**Left.** path_vcan_reach stays pending at ss with these three attempts.
