# Cancellation path: 0.8 ps of added jitter not reached at ss

**What failed.** The architecture's jitter budget gives the cancellation
path 0.8 ps rms (100 kHz to 125 MHz at 4.0 GHz, at the I/Q cells).
benches/unit/path_noise.sp (.noise at vcan, referred through the conversion
and the VGA's gain at unity path gain) read 1.061 / 1.684 / 0.730 ps at
tt / ss / ff for the cells of commit 5d00a66, and 0.970 / 1.531 / 0.669 ps
with a scratch copy of zq_oscan without Rbp (the resistor that the
canceller's integrator is losing). The block figures before (1.0 / 1.6 ps)
came from tia_noise.sp from 1 MHz over mixer_tia's conversion, which leaves
out 100 kHz to 1 MHz (about 5 %) and the VGA.

**Attempts** (path_noise_ps at tt / ss / ff, with Rbp):
1. zq_mixer's resistors 1 k -> 500 ohm with switches of 24 + 32 fins (12 + 16
   before): conversion 1.8 x at tt, 0.785 ps at tt; with zq_tia's first
   stage at twice its fins and current, 0.677 ps at tt, but the high-pass
   corner reached 10.8 MHz at ff (docs/notes/zq_tia-leak-high-pass.md).
2. The same with the cross-coupled gain pair in zq_tia: 0.735 / 1.12 /
   0.515 ps (conversion 1.89 / 1.90 / 1.88 x).
3. zq_tia's first stage at four times its fins and current: 1.031 ps at ss,
   0.681 at tt; then 450 fF IF capacitors, Cc = 120 fF, Rz = 500 ohm for the
   2f ripple (docs/notes/zq_tia-output-ripple.md) and 540 ohm resistors to
   keep the conversion under 2 x at ss: 0.677 / 1.001 / 0.477 ps
   (0.641 / 0.945 / 0.452 ps without Rbp).

**Cause.** At ss the mixer alone gives 0.84 ps (resistors 0.65, switches
0.53 ps) at a conversion 1.98 x the earlier one, the most the VGA keeps room
for. Its thermal noise current 4kT/(R + Ron) against the signal current
vdd/2/(R + Ron) makes its timing noise go as sqrt(kT (R + Ron))/(vdd/2):
for the same edges its square falls only as 1/conversion, and ss has the
lowest conversion (R x 1.2, C x 1.1, vdd 0.665 V, slow switches) and the
highest kT (105 C). The rest at ss (no Rbp) is 0.44 ps: the TIA 0.38, the
canceller's proportional pair 0.22, the VGA 0.08 ps; the TIA's part does not
follow the conversion (its noise voltage enters as en/(R + Ron)).

**What would reach it.** With the rest at 0.44 ps, the mixer must fall to
0.67 ps at ss: a conversion about 3 x the first one at ss (R + Ron about a
third), a VGA with that much less gain, and about 4 dB more TIA DC gain to
keep the high-pass corner under 10 MHz at ff (the leak grows with the
conversion). Not done here: outside the VGA's room, for the lead to decide.
