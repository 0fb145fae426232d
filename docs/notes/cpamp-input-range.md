# zq_cpamp: offset at the window's ends and an unreliable GBW figure

What failed: the first cut (NMOS pair on a one-unit tail, PMOS mirror) tracked within
6.0 mV at tt, 10.5 mV at ss and 4.5 mV at ff, and its bandwidth fell to 45-59 MHz at
ss at inp = 0.20 and 0.50 V (old benches/unit/cpamp_track.sp); at mid-window the same
deck read 14-28 GHz.

Cause: at inp = 0.20 V an NMOS pair has about 0.15 V of gate drive once its tail
has any drop, so it runs on tens of nA; at 0.50 V (0.165 V under vdd at ss) its PMOS
mirror output is nearly out of saturation. The old bandwidth read the inp -> dum
transfer, in which the input devices' gate capacitance couples inp onto the
few-fF dum node, and the low-frequency gain was 0.93, not 1.

Fix: complementary input (NMOS and PMOS five-transistor OTAs sharing out, L=80n
mirrors), PMOS tail biased from nb. The deck now measures GBW from the closed-loop
output impedance with inp held: |Zout| = 1/|gm + sC| is 3 dB down at gm/(2 pi C).
cpamp_track.sp with the matched pump (cp-headroom-gain.md): offset 3.88 / 6.31 / 2.80
mV (tt / ss / ff); GBW min 26 / 22 / 31 GHz into the 0.95 fF that dum carries in the
deck (gm of 137 uS at worst would still give 200 MHz into 109 fF).
Still open: at ss the offset passes 5 mV above inp = 0.475 V (-4.58 mV at 0.465 V, the
top of the ss control window; -6.31 mV at 0.50 V). With the old, mismatched pump the
same buffer read 3.05 mV at ss only because the pump's excess up current into dum
(3.7 % at 0.5 V) pulled dum up: the buffer's own offset there is the PMOS mirror of
the NMOS half (0.165 V across it at ss). Next: a longer or wider PMOS mirror, or a
second tail unit on the NMOS half.
