# zq_tia: a lower mixer resistance leaked the integrator past 10 MHz at ff

**What failed.** To lower the cancellation path's noise, zq_mixer's
resistors went from 1 k to 500 ohm with switches of twice the fins (the
conversion about 1.9 x at every corner, benches/unit/mixer_tia.sp) and
zq_tia's first stage to twice its fins and current. benches/unit/canc_ac.sp
then put the path's high-pass corner at 10.82 MHz at ff (9.48 before; the
canceller's target is 5 to 10 MHz at every corner) and 8.07 MHz at tt.

**Cause.** The TIA's finite DC gain A leaves a part of the input voltage,
vout/A, across the mixer's resistance R + Ron to the RF driver, so the
integrator leaks with a pole near 1/(2 pi A (R + Ron) Cf) beside the
canceller's proportional pole (by hand). Halving R + Ron doubles that
leak; scaling the first stage at the same current density keeps its
gm/gds, so A stayed at 51.6 / 47.7 / 51.0 dB (benches/unit/tia_ac.sp).
Longer devices would not have bought it back: gm/gds of a PMOS at
|Vgs| = |Vds| = vdd/2 reads 43 / 57 / 60 at L = 40 / 80 / 160 nm at tt
(benches/unit/tia_dev.sp).

**Fix.** A cross-coupled PMOS pair (N9/N10, 12 fins at L = 160 nm) on the
first stage's outputs: its negative conductance cancels 47 / 33 / 52 % of
that stage's output conductance (tia_ac's cancel1_pct), so the DC gain is
57.2 / 51.1 / 57.3 dB and the high-pass corner 7.17 / 5.64 / 9.29 MHz at
tt / ss / ff with the final sizes (canc_ac; the same design without N9/N10
reads 8.0 / 6.3 / 10.7 MHz). For common mode each device is a diode (its
gate at the other output, the same level), which lowers the common-mode
gain; the common-mode peaking is 0.83 / 0.59 / 1.23 dB (benches/unit/tia_cm.sp).
