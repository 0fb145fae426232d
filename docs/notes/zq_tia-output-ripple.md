# zq_tia: twice the mixer current doubled the 2f ripple at the VGA's inputs

**What failed.** With zq_mixer at 540 ohm and 24 + 32-fin switches, 225 fF
IF capacitors, and zq_tia's first stage at four times its first fins and
current (Cc = 120 fF, Rz = 500 ohm), the ripple at twice the LO frequency at
the TIA's outputs, which drive the VGA's input pair directly, read 198 /
113 / 356 mV peak to peak at tt / ss / ff (benches/unit/mixer_tia.sp's
out_ripple_mv; 96 / 65 / 149 mV before the change), and the TIA output's
response over the ideal integrator rose 5.2 / 4.5 / 5.7 dB near 8 GHz
(benches/unit/canc_ac.sp's hf_peak_tia_db; 2.8 / 2.1 / 2.9 dB before).
Earlier in the same sizing, with the first stage at twice its fins and
Cc = 60 to 100 fF, Rz = 1 k, the bump was 5.3 to 5.7 dB at tt and ff and
larger Cc did not lower it.

**Cause.** The ripple current is I0 at 2f, and I0 doubled with the
conversion. At 8 GHz the TIA has no loop gain left: the current divides
between the IF capacitor and Cf, and what goes through Cf meets the output
impedance of the second stage, which Rz (in series with Cc, from the output
to the first stage's output) raises; the left-half-plane zero
1/(2 pi Cc (Rz - 1/gm2)), 2.0 GHz with Cc = 100 fF and Rz = 1 k (by hand),
also left a lightly damped pair near 8 GHz: the TIA output's phase passed
-180 degrees at about 6.5 GHz (an AC run of canc_ac's circuit).

**Fix.** IF capacitors of 450 fF (twice) and Rz = 500 ohm with Cc = 120 fF:
out_ripple_mv 111 / 63 / 219 mV, hf_peak_tia_db 2.6 / 2.4 / 2.8 dB, the
path's phase at 100 MHz -10.4 / -14.2 / -8.2 degrees against the ideal
band-pass (-10.9 / -14.8 / -8.5 before; the 450 fF cost 0.6 / 1.0 / 0.4
degrees against 225 fF, which the faster first stage paid for). The ripple
at ff is still 1.5 x the earlier one and the VGA's pair sees it: a
phase-modulation run of mixer, TIA, canceller and VGA (RF delay modulated
0.1 ps at 100 MHz, 60 ns, near the mixer's null, a scratch deck) gave the
VGA's gain at 100 MHz 9.05 / 7.57 against its AC 10.37 / 10.59 at tt / ff,
and 8.59 / 7.84 with the earlier cells: the ripple already cost about a
quarter of the AC gain at ff before this change, about 3 % more after.
