# zq_tia: class-AB output stage latched the common mode

**What failed.** To raise the output stage's gm without current, the PMOS
loads' gates were AC-coupled (100 fF) to the stage-1 outputs and DC-biased
from the common-mode sense through 500 k. In the first transient of
benches/unit/mixer_tia.sp at tt the input common mode fell from 0.357 V to
0.18 V and the output common mode to about 5 mV within 0.6 ns: the amplifier
latched.

**Cause.** Above the coupling corner (about 3 MHz) the loads were no longer
diode-connected for common mode, so stage 2's common-mode gain rose from about
1 to about 20. The feedback capacitors run from each output to the opposite
input: negative feedback for the difference, positive for the common mode.
With a loop gain well above one the common mode runs away.

**Fix.** The AC coupling was removed (loads back on the resistive
common-mode sense) and stage 2 widened instead (64 NMOS / 90 PMOS fins,
gm2 = 5 mS at tt). The same deck then ran cleanly; the common-mode loop is
now checked on its own by benches/unit/tia_cm.sp (see
zq_tia-common-mode-peaking.md).
