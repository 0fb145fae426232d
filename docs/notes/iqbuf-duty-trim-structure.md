# zq_iqbuf: three duty-trim structures before the one kept

Each attempt was measured with the deck of benches/unit/iqbuf_trim.sp
(edge delays of outp and outn at several codes, 4.5 GHz, receivers loaded).

1. **NMOS-switched capacitors on the signal side, balanced inverters**
   (capacitors on p2 and n1 of two 3-inverter chains). The duty range was only
   7.5 % for 0.3 fF units. From code 0 to code 63, the rising-edge delay moved by
   +15.6 ps and the falling-edge delay by +32.3 ps. So a balanced node reads such
   a load on both edges: its selectivity was only 2:1, and in a separate run on one node
   only 1.2:1. The mean delay moved 24 ps over the range. That is more than the
   ±10 ps skew trim can take back, once the logic has trimmed I and Q to different
   duty codes.
   Cause: an inverter's delay depends on the whole swing of its input, not only on
   the charge that arrives before vdd/2.
2. **Complementary NMOS/PMOS switch per bit on the signal side** (one cap per
   bit, always one switch on). The duty range was 13 %, but the mean still moved
   ±5 ps. The skew capacitors also changed the duty (52.4 to 54.3 %) because the
   pull-up and pull-down strengths were unequal.
3. **Weak-pull-up nodes with trim and fixed centering capacitors at different
   stages of two chains.** At tt the selectivity was 5:1. At ss the range was 34
   to 72 %, and at code 63 at ss the output stopped toggling. At ff the range was
   11.7 %. A weak-pull-up node loaded by a fixed capacitor is slow at every
   corner, and its delay is read by a skewed inverter at a threshold that moves
   with the corner.

**Kept.** A single trunk from inp with two weak-pull-up nodes. On a1, which rises
when inp rises, a capacitor is switched in when the bit is 0. On a2, which rises
when inp falls, a capacitor is switched in when the bit is 1. Each code step
moves the two edges in opposite directions. The mean delay moves less than
3 ps over all 64 codes, and code 31.5 is 50 % by symmetry, with no fixed
centering capacitor. A phase splitter and a weak cross-coupled pair give
outn. outn's crossing stays within -0.2 ps and +0.7 ps of outp's at every code
(iqbuf_trim, xoff at tt).
