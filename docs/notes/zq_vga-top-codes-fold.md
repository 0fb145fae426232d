# zq_vga: gain folded back at the top codes at ss

**What failed.** With the Delta-Vgs tail reference, Rf = 34 k and a
20-fin (later 32-fin) L=160n mirror, the DC gain at ss rose to 39.3 at code
57 and then fell to 24.6 at code 63 (runs of the code sweep at vo, vcan0 =
0.377 V, nb from zq_bias): not monotonic, the per-band table's upper room
unusable at ss. The amplifier output vo sat 230 mV above vcan0 at code 63.

**Cause.** At ss the reference gives about 1.3 x tt's current (VT is
1.27 x higher, so the same gm needs more current): 240 units came to about
125 uA. The mirror diode then sat at d1 = 0.24 V while its output (the
virtual ground s) is held at vcan0 = 0.377 V (nb level since review R3):
the two PMOS saw 0.43 and 0.29 V across them, and the mirror's output
conductance turned the difference into about 7 uA into Rf, which drove vo
into the output stage's limit.

**Fix.** All tail currents two thirds with Rf raised to match (now 44 k),
the mirror 48 fins: vo's offset at code 63, ss, is now +94 mV, every step
is positive (nonmono_codes = 0 at tt, ss, ff, benches/unit/vga_gain.sp),
smallest step 1.2 % at ss. Still open: at ss the
top codes compress (law_lo_pct -29 %), so the room above unity at ss is
2.2 x rather than the law's 4 x; a wider mirror raises its capacitance and
the phase lag at 100 MHz (docs/notes/zq_vga-phase-100mhz.md).
