# zq_iqbuf: duty step grows with the code

**What failed.** The kept duty trim was first sized for a 16 % range. Its
steps were 0.21 %/code below code 32 and 0.28 %/code above. The MSB step
(31 to 32) was 1.0 %, and the step grew about 35 % within each half.
Measured by benches/unit/iqbuf_dnl.sp (every code) at tt.

**Cause.** The effect of one more capacitor on a2 grows as a2 gets more
loaded. As a2's rising edge slows, the next inverter turns later, and it also
switches more slowly on that slower input. This growth depends on where the code
sits, not on which bit changes. Binary weights cannot remove it.

**Fix (partial).** The weight of each bit was set from the steps measured at the
carries (codes 2^k - 1 to 2^k). The small capacitors lose part of their effect
to the switch and wire capacitance left when the switch is off, so they were
made relatively larger. The whole range was then scaled down until no step is
above 0.25 % at tt. iqbuf_dnl at tt: codes 0 to 63 give 45.1 to 55.6 %, with
steps of 0.12 to 0.24 % and no step reversed. iqbuf_trim: ss 39.5 to 61.2 %
(steps near code 32 are 0.33 to 0.36 %), ff 47.3 to 53.5 %. Still open: ±8 %
with steps of at most 0.25 % at every corner is not met. A linear ±8 % with
0.25 % steps at every corner needs a trim whose effect is a fixed fraction of the
period, not a load delay.
