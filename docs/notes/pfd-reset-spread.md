# zq_pfd: reset pulse over 50 ps at ss

What failed: with a NAND and three inverters in the reset path the reset pulse
(ref and fb aligned) was 45.6 ps at tt, 60.8 ps at ss and 36.7 ps at ff
(benches/unit/pfd_reset.sp): ss over the 50 ps limit.

Cause: the window 30 to 50 ps allows an ss/ff ratio of 1.67; gate delays spread
1.64 to 1.66 between ss (0.665 V, 105 C) and ff (0.735 V, 0 C), so nearly all of the
ratio is used and the pulse must be centred within about 1 %.

Fix: one inverter after the NAND (no extra delay stages), the NAND's NMOS at 2 fins
(a strong series stack spreads less over corners: ratio 1.60 instead of 1.64), the
y pull-up at 1 fin and the q inverter's PMOS at 3 fins to place the pulse: 37.8 ps tt,
49.8 ps ss, 30.9 ps ff. The margin is about 0.2 ps at ss and 0.9 ps at ff;
a change of any device in the reset loop must be rerun at all three corners.
