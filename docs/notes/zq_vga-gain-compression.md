# zq_vga: gain compressed 38 % at full code

**What failed.** First cut: 1.6 uA code units (L=160n), a 64-fin pair and a
five-transistor output OTA with Rf = 12.8 k. benches/unit/vga_gain.sp at tt:
G = 0.30 at code 1 but 10.05 at code 63 (63 x 0.30 = 19); code 32 lay 8.2
steps above the straight line; en = 0 left vcan 2.2 mV from vcan0.

**Cause.** Three parts. The single-stage OTA's loop gain through Rf was only
about 3 at full code (its output is loaded by Rf, and s by the pair's and
mirror's output conductance, 65 uS), so G lost 26 % at full code and 7 % at
code 1. The pair's gm/Id fell from 38 to 32 V^-1 between codes 1 and 63, and
the tail node fell from 0.29 to 0.11 V, pushing the unit sources towards
triode (-6 %).

**Fix.** A two-stage output amplifier (loop gain no longer depends on the
code), 0.42 uA units (L=640n, 0.14 uA/fin at full code in a 96-fin pair),
Rf = 34 k, the mirror sized so that d1 sits near s; later a 192-fin L=40n
pair for matching. Now G = 0.28 / 8.1 / 15.2 at codes 1 / 32 / 63 at tt;
code 32 lies 1.6 / 2.6 / 1.2 steps above the line from 0 to 63 at tt / ss /
ff (vga_gain). Still open: equal steps
within 1 LSB would need a pair segmented with the code (30 devices or more).
