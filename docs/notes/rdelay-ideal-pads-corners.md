# zq_rdelay: ideal padding holds T/4 at tt and ff, not at ss

**What failed.** The three-cell replica (tap buffer k=1, two k=4 stages,
Cp1 = 6.5 fF, Cp2 = 120 fF, both {C*cfac}), trimmed at tt, measured with
benches/unit/rdelay_quarter.sp (ring and loads, zq_mixer on the outputs,
tap-to-out over T/4 at the band the logic picks for 4.0 GHz):
tt 0.998 (band 4), ff 0.954 (band 11), ss 1.061 (band 0): ss misses the
+-5 % target. Per stage (of T/8): the first 0.995 / 0.995 / 0.984, the
second 1.001 / 1.126 / 0.924 at tt / ss / ff.

**Cause.** A transistor input and an ideal capacitor spread in opposite
directions over the corners: by delay matching (benches/unit/rdelay_pads.sp)
one k=1 input acts as 9.7 / 11.4 / 14.3 fF at ss / tt / ff, while {C*cfac}
is 1.1 / 1.0 / 0.9 times its tt value. The first stage's load is nearly all
transistor (Xd2's input), so it tracks the ring; the second stage's is
mostly ideal (Cp2, 120 fF beside the mixer's resistive RF port), so it is
about 1.3 times too heavy at ss and 0.72 times too light at ff. Retuning Cp2
cannot fix it: the ss and ff errors span 10.7 %, more than the 10 % window.

**Fix (not taken: it needs the lead's decision).** Make most of the second
stage's padding a transistor input: a fourth zq_dcell with k=4 whose inputs
sit on outp/outn (outputs left with their own load) and Cp2 = 73 fF
(benches/unit/rdelay_padcell.sp, bands 0, 1, 4, 11): tap-to-out / T/4 =
0.997 at tt (band 4), 1.036 at ss (band 0), 0.969 at ff (band 11), within
+-5 %. Cost: 21 devices (84 in the replica instead of 63; about 40 s of a
250 ns core run at the brief's 10 us a device per iteration) and replica power
4.62 / 2.96 / 7.71 mW against 3.58 / 2.41 / 5.74 mW (tt / ss / ff), a cell
count of 4 against the brief's 3. An idle pad cell (its vc, vtrk and vcan
legs at vss, so it barely switches; Cp2 = 91 fF; benches/unit/rdelay_padoff.sp)
gives 0.996 / 1.048 / 0.958 at about a quarter of the power increase
(3.94 / 2.61 / 6.32 mW): inside the window, but with 0.2 % to spare at ss.
Not run: FinFET gate capacitors inside zq_dcell, switched on by a parameter,
as the padding.
