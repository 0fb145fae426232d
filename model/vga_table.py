"""The logic's VGA gain table, one entry a band, from the model's path gain.

    python3 model/vga_table.py           # rewrite rtl/zq_regs.sv's generated block
    python3 model/vga_table.py --check   # exit 1 if the block differs

The model (model/zq_cancel_m.sv) writes the path gain as

    path gain = K_conv x G(code, f) x K_dc(f)
    G(code, f) = G_u (24 + m)(1 + 4/3 e) f / 1 GHz    (m = code[4:0], e = code[5])
    K_dc(f)   = k_dc / f

K_conv: the mixer and TIA, V at the TIA per s of the tap's accumulated
timing error; G: the VGA, whose unit current comes from a capacitor switched
at the ring's rate f, so its gain follows f; K_dc: one delay cell's s per V
of vcan, which follows the cell's delay, i.e. the ring's period.  f cancels
to first order: the path gain per tail unit,

    P_U = K_conv G_u k_dc / 1 GHz,

would be the same in every band if k_dc were.  R and C cancel too (G follows Csc x Rf, the
conversion 1 / (Rmixer x Cf)), so no corner enters the table: the chip does
not know its corner.  What is left at a corner (the supply, the mixer's
switch efficiency, the cell's relative sensitivity) is what the path bench
(benches/path.py) measures against the +-20 % of unity at every corner.

The band's share is not quite nothing: the delay cell's relative
sensitivity (its ps/V times the ring's frequency) grows from the fast bands
to the slow ones, and the fastest band's cell (band 0) has the least, so
the model's K_dc x f is a per-band design value, and so is P_U.  The
design point (typical process, nominal supply) is the path bench's run at
the typical corner by hand on 2026-12-23 on branch h/u4 (benches/path.py,
its "band N ... path gain" lines, with the previous table: codes 25, 22,
20, 18, 16, 15, 14, 14, 13, 12, 11, 11, 10, 10, 10, 9): P_U[b] below is
band b's path gain there over the code's tail units (the path bench scales
G with the code's units, so the gain per unit is the same at any code).
Band 0's figure takes the I cell's kd of the ring run's rerun at 3.75 ps
(-21.8 ps/V; the run at 5 ps stops at a fast edge and read -25.2:
docs/notes/path-vga-start-state.md); with it band 0 reads 0.933 of tt at
ss, in line with the other bands (0.87 to 0.93), where with -25.2 it would
read 0.81.

The target.  The corners move the whole table together and the VGA's
mismatch moves each copy's gain; neither can the table know.  Relative to
the typical corner's gain in the same band, the path bench of 2026-12-23
(branch h/u4, all three corners, twenty mismatch copies) read:

  REL_LO = 0.747  the lowest: ff's worst copy at its 4.0 GHz pick (band
                  10), 0.760 of the nominal copy, in a band where ff reads
                  0.984 of tt (row path_copy_gain); the lowest band of a
                  corner is ss's band 1, 0.870 of tt (row path_gain_low)
  REL_HI = 1.035  the highest: ff's band 0 (row path_gain_high)

The previous rule aimed each band at 1 (with P_U from an earlier run at
code 18 in every band, 2026-12-21); on that table the bench of 2026-12-23
read 0.855 to 1.080 at tt, ss's band 0 0.797 and ff's worst copy 0.792,
both under the rows' 0.8 with 10 % of room under 1.2: the window was not
centred.  So each band aims at TARGET,
the geometric middle of the rows' limits (0.8 and 1.2) over that of
REL_LO and REL_HI:

  TARGET = sqrt(0.8 x 1.2 / (REL_LO x REL_HI)) = 1.114,

which puts the lowest (REL_LO x TARGET = 0.832) as far in ratio above 0.8
as the highest (REL_HI x TARGET = 1.153) is under 1.2, 4 % each side,
about one code step at either end.  A target that centres only the
corners' band spread (0.870 to 1.035, TARGET 1.032) leaves ff's worst copy
at about 0.77.  Each band's entry is the code whose units x P_U[b] comes
nearest to TARGET (in ratio); a code step is at most about 4.2 %.  The
path bench checks every band and the copies at every corner against the
rows.  This script reads only the constants below: no corner's parameter
set and no run's files.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGS = ROOT / "rtl" / "zq_regs.sv"

# the path gain per tail unit in bands 0..15 at the design point (above):
# the band's path gain at tt over its code's tail units
P_U = [0.854836 / 49, 0.98395 / 46, 1.01462 / 44, 1.01898 / 42, 1.02113 / 40, 1.02881 / 39,
       1.04807 / 38, 1.07651 / 38, 1.07157 / 37, 1.06829 / 36, 1.05942 / 35, 1.07456 / 35,
       1.05281 / 34, 1.07503 / 34, 1.07952 / 34, 1.06267 / 33]

# the lowest and highest path gain of a corner or a mismatch copy over the
# typical corner's in the same band (above), the rows' limits, and the
# target they centre
REL_LO = 0.747
REL_HI = 1.035
GAIN_LO, GAIN_HI = 0.8, 1.2
TARGET = math.sqrt(GAIN_LO * GAIN_HI / (REL_LO * REL_HI))


def units(code):
    m, e = code & 31, (code >> 5) & 1
    return (24 + m) * (1 + 4.0 / 3.0 * e)


def path_gain(code, band):
    """The model's path gain at a code in a band."""
    return P_U[band] * units(code)


def table():
    """Sixteen codes, band 0 first: the code nearest TARGET (in ratio) in
    each band."""
    return [min(range(64), key=lambda c: abs(math.log(path_gain(c, b) / TARGET))) for b in range(16)]


def block(codes):
    """The generated block of rtl/zq_regs.sv (band 15 first in the
    concatenation, so band 0 sits in the low bits)."""
    vals = [f"6'd{c}" for c in reversed(codes)]
    return ("  // ---- generated by model/vga_table.py: the one gain table for every\n"
            "  // corner, band 0 in the low bits; do not edit by hand, rerun it ----\n"
            "  localparam logic [95:0] VGA_TABLE_RESET = {\n"
            f"    {', '.join(vals[:8])},\n"
            f"    {', '.join(vals[8:])}}};\n"
            "  // ---- end of the generated table ----\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    text = REGS.read_text()
    pat = re.compile(r"  // ---- generated by model/vga_table.py.*?// ---- end of the generated table ----\n",
                     re.S)
    if not pat.search(text):
        print(f"error: {REGS}: no generated block", file=sys.stderr)
        sys.exit(1)
    codes = table()
    new = pat.sub(lambda m: block(codes), text)
    print(f"target {TARGET:.4f} (REL_LO {REL_LO}, REL_HI {REL_HI})")
    for b, c in enumerate(codes):
        print(f"band {b:2d}: code {c:2d} ({units(c):.1f} units), model path gain {path_gain(c, b):.3f}")
    if a.check:
        if new != text:
            print("error: rtl/zq_regs.sv's table differs from the model's: rerun model/vga_table.py",
                  file=sys.stderr)
            sys.exit(1)
        return
    REGS.write_text(new)


if __name__ == "__main__":
    main()
