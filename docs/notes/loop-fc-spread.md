# Loop crossover under 3 MHz at ss (review R2: fc 3 to 7.5 MHz, margin 50 degrees)

The model bench prints the loop's crossover fc and phase margin over the
control window for N = 14, 16, 18 (each in its band) with R and C at both
ends of their spread (rfac 0.8 / 1.2, cfac 0.9 / 1.1); project rows
loop_fc_low, loop_fc_high and loop_pm hold them.

## First attempt: the filter sized from the gain at tt (2026-12-20)
**Failed:** with zq_lpf resized from the linearised ring's gain at tt
(R1 6.7 kohm, C1 19 pF, C2 1.19 pF) the CI run of 7c6f1f9 gave fc 3.11 to
5.59 / 2.07 to 3.77 / 4.05 to 7.17 MHz and a margin of at least 56.1 / 48.0 /
59.3 degrees at tt / ss / ff: low at ss.
**Cause:** Kvco is 1.4 GHz/V at the window's foot at ss (1.9 at tt), the pump
current 23 to 27 uA (30 at tt), and R1 at 0.8 of its value puts the zero
close to the crossover (docs/notes/ring-kvco-ss-overlap.md).

## Second attempt: the figure itself (2026-12-21)
**Failed:** the model bench held the pump current at the corner's value while
it moved R1 to the ends of its spread. zq_bias is a beta multiplier whose
unit current is set by its resistor, which spreads with R1, and the pump
mirrors that unit: at ss the pump gives 26.0 uA at rfac 1.2 (the corner's
own) and 32.6 uA at rfac 0.8 (benches/model/cp_iv.sp with `alterparam rfac`,
runs/lead/cpr, not committed); at tt 24.1 / 29.6 / 37.4 uA at rfac 1.2 /
1.0 / 0.8. The current falls with R less than as 1/R (about R^-0.55), so
Icp x R1 still grows with R, but the crossover at R's low end is not as low
as the bench had it.
**Fix (bench):** the pump's block run sweeps the window at rfac 0.8 and 1.2
as well, and loop_figures takes the current of the same end as R1. Model
bench at ss with that change (runs/model_icp, by hand): fc 2.38 to 3.77 MHz,
margin at least 51.0 degrees (lock_us 2.128 unchanged); with the same fitted
ring tables at tt and ff (the CI run's) fc 3.58 to 4.99 and 3.65 to 5.20 MHz,
margin 58.8 and 59.9 degrees. The margin is met at every corner; fc at ss is
still low. The whole spread, 2.38 to 5.20 MHz, is 2.2 to 1, inside the 2.5
to 1 that 3 to 7.5 MHz allows, so the loop's gain as a whole is low.

## Third attempt: a larger pump current (2026-12-21)
**Change:** zq_cp 11/8 as wide everywhere (source and its enable 22 fins,
sink and its enable 11, switches 11 and 6, the replica the same; the
amplifier's mirror unchanged, as the source's current density is):
Icp 40.8 / 36.1 / 49.7 uA at tt / ss / ff, up/dn mismatch 0.24 / 0.53 /
0.19 % (benches/unit/cp_match.sp), the replica loop settled as before
(cp_loop.sp). A larger current rather than a larger R1: R1's noise and the
ripple each pulse leaves on vctrl stay as they were (review R8 asks for a
larger Icp if anything).
**Shown by** the model bench at each corner with the stage-1 load of the osc
deck as zq_core has it (docs/notes/osc-deck-core-loads.md), by hand
(runs/int, 2026-12-21): fc 4.76 to 6.65 / 3.11 to 5.09 / 4.87 to 6.92 MHz
and a margin of at least 61.0 / 56.1 / 61.0 degrees; lock_us 2.06 / 2.14 /
1.90. Rows loop_fc_low, loop_fc_high and loop_pm met at every corner; the
margin to 3 MHz at ss is 4 %, to 7.5 MHz at ff 8 %: the spread is close to
what the band's gain leaves room for, and a loop filter whose zero and gain
follow the ring (a self-biased loop) is the way to more.
