# The I and Q cells on vcan moved the ring: a loop back through the discriminator

**What failed.** In the ripple bench's whole core (benches/ripple.py) the
path's TIA ran to a rail within 20 ns from every start tried
(ripple-path-start-saturates.md). Closing the path in the deck itself
(the mixer's mean current within 0.01 uA over one reference cycle, by
hand, 2026-12-22) did not hold it: vp - vn still left +-14 mV after 25 ns
and vcan reached a rail by 45 ns.

**Cause.** zq_core hung the I cell on ring stage 0 and the Q cell on stage 2
directly, and both take vcan. A delay cell's input capacitance moves with
its vcan leg's current, so vcan moved the ring. Runs of benches/path.py's
ring deck at tt (band 4, by hand): the I cell's vcan at vcan0 -20 mV and
+20 mV moved the ring from 4.003194 to 3.999910 GHz, -82 kHz/mV, and the
mixer's mean current by +1.06 uA (26 nA/mV); the Q cell does the same in
the core. The ring slowing makes the discriminator's output rise, vp - vn
rises, the VGA takes vcan up: positive feedback. By hand, through the
canceller's 86 kohm (the 7 MHz high-pass with Cf) and the VGA's gain of
about 12, the loop gain is about 27 at DC; with the TIA as integrator it
crosses unity near 190 MHz. For the ripple itself the cells' back-action
was 70 % of the ripple's own frequency error at 100 MHz (a 36 mV vcan swing
to cancel 1.67 ps at the tap moves the ring 2.95 MHz against the ripple's
4.2 MHz). The path bench never saw it: its ring deck held the Q cell at
vcan0, and its operating point comes from a Norton source.

**Fix.** A unit buffer cell (zq_dcell at vcan0, like the divider buffer and
the discriminator's tap buffer) between stage 0 and the I cell and between
stage 2 and the Q cell: every stage still drives one k=1 cell input at fixed
controls. The same ring runs with the buffer: 4.004984 and 4.004975 GHz
for vcan0 -20 and +20 mV (0.2 kHz/mV, 360 times less), the mixer's current
moved 3 nA. The path bench by hand at tt / ss / ff after the change: path
gain 0.995-1.071 / 0.803-0.974 / 0.883-1.054 (1.034-1.097 / 0.827-0.986 /
0.957-1.092 in the CI run of 1f5ed4e), the I path's reach 18.99 / 0.600 /
1.777 (25.56 / 0.609 / 1.053), phase, noise and the rest as before. The
buffer's delay moves against the I cell's (its load moves with vcan): the
I path's delay over +-20 mV of vcan at tt fell from 1.86 to 1.72 ps.
benches/path.py, osc.py and canc_gain.py have the buffer in their decks.
