# zq_mixer: NMOS-only switches rectified a common-mode current

**What failed.** With four NMOS switches (16 fins) the mixer and TIA gave
-0.64 mV/ps instead of about 1.5 (benches/unit/mixer_tia.sp at tt), and
during the 1.3 ns run the TIA's input common mode fell from 0.357 V to
0.275-0.33 V (probe of the same deck, runs/tt/mixer_tia).

**Cause.** An NMOS switch with its gate at vdd and the IF node near vdd/2
has Vgs of only vdd/2; its resistance is lower when the current flows out to
the RF node at 0 V (the source moves down) than when it flows in from the RF
node at vdd. The two directions do not cancel, so the mixer pumps a net
common-mode current out of the IF nodes, and the TIA's common-mode loop
(positive through the cross-coupled feedback capacitors) enlarges the shift.
With ideal virtual grounds the same mixer delivered only 60 % of the ideal
mean current (switch resistance and edges), so the gain was also low.

**Fix.** Transmission gates (12 NMOS + 16 PMOS fins, PMOS body tied to its
RF-side terminal since the cell has no vdd port): the resistance no longer
depends on the direction. The conversion rose to -0.845 mV/ps with Cf =
467 fF; Cf = 263 fF and IF capacitors of 225 fF (same feedback factor) then
gave -1.43 / -0.95 / -2.19 mV/ps at tt / ss / ff (mixer_tia).
