# zq_oscan: the DC path was as noisy as the mixer

**What failed.** benches/unit/tia_noise.sp at tt: 2.04 mV rms at the TIA
output from 1 to 125 MHz, about 1.4 ps of accumulated timing error at the
conversion of mixer_tia (1.43 mV/ps). The per-device summary put the ladder
resistor next to m (0.65 mV), the integrator OTA (0.51 mV per input device),
the degeneration resistor and devices of the DC pair (0.4 mV each) level
with the mixer's own resistors (0.6 mV each).

**Cause.** The DC pair's reference gate sat on the unfiltered ladder
midpoint m, the Miller integrator passes its OTA's input noise to c at unity
gain above its corner, and the pair (30 uA tails, 2.5 k degeneration)
converts all of it, plus its own noise, into current at full bandwidth.

**Fix.** The DC current now flows through one resistor (Rbp, 6 k) from c;
c is filtered (5 pF); the ladder is 125 k instead of 500 k. Total 1.45 /
1.50 / 1.54 mV at tt / ss / ff (tia_noise, final design), about 1.02 / 1.58
/ 0.71 ps with mixer_tia's conversion at each corner. Still over the 0.8 ps
path budget: the mixer's resistors and switches alone give about 1.06 mV
(0.74 ps at tt); halving R would bring that to about 0.5 ps at twice the
RF drive current.
