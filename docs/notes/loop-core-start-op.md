# Loop bench: the whole-core runs start from an operating point, not uic

**What failed.** The CI run of 482461f (the change of review U4 in
zq_oscan and zq_vga, and the ripple bench's restarts) stopped the loop bench
at every corner: "loop_core: 10 fb edges from the reference's first, need
11". The path bench, which has its own decks, had been run by hand after
the U4 change; the loop bench had not.

**Cause.** loop_core.core_body started zq_core with uic: every node in .ic
at its operating point, every other node (the devices' own internal nodes
among them) at 0 V. zq_oscan's new tail and sink (L = 1280n) and zq_vga's
long gates hang on nb; their internal nodes' charge at t = 0 pushed nb up
by about 46 mV at tt (0.369 V at the operating point, 0.4165 V 1 ns in, the
CI run's pre-runs), and the bias took tens of nanoseconds to pull it back.
The pre-runs then read the ring at 4.23 to 4.58 GHz, the ten cycles' run
slowed from 4.01 to 3.64 GHz as nb fell, the path's TIA ran to its rail
(vp - vn -650 mV), and fb fell a whole cycle behind. The ripple bench had
met the same kick in its free run (docs/notes/ripple-restart-start.md,
attempt 3) and dropped uic there only.

**Fix.** core_body's .tran has no uic: ngspice solves the operating point
with the .ic nodes held and releases them at t = 0, so every node left out
starts where it rests. zq_cp's Cc, which once needed uic's .ic to start
right (docs/notes/core-ten-cycles-start.md), is solved by the operating
point as well. The pre-runs still measure the slow nodes' offsets and
correct them as before.

**Runs.** The loop bench by hand at tt on the fix (2026-12-23,
`signoff sim signoff/zapquadclock.toml loop --corner tt`): the pre-runs read
4.0031 / 4.0029 / 4.0054 GHz with vcan0 - nb +0.61 / +0.58 / +0.91 mV;
every row of the bench met (lock 21.2 ppm, core counts 16 and 16,
correction 1, power 9.40 mW), 12.7 CPU minutes; at ss every row met, 13.3
CPU minutes.

**Then at ff.** From the operating point at 4 ps (STEP_FF, which had run
through from uic) ngspice stopped three of the four core runs at ff: at
28.6 ps (node trk_hi, just after the .ic nodes are let go), at 0.52 ns (n0,
the ring's kick) and at 6.01 ns (xcore.din, the comparators' first clock),
by hand and in the CI run of bd75ff2. Each reran at 2 ps and ran through,
but a bench that prints a stop is voided by signoff, so the rows went
unmeasured at ff. Fix: STEP_FF = 2 ps, the ripple bench's step, from the
start of every core run at ff.
The loop bench by hand at ff with 2 ps (2026-12-23): no stop; the pre-runs
read 4.0094 / 4.0105 / 4.0000 GHz, every row of the bench met (lock 4.9 ppm,
step agreement 8.1 %, core counts 16 and 16, correction 1, power 13.8 mW),
14.9 CPU minutes against 25.

**CI run of 92b4cb0** (clean clone): every row of the loop bench met at tt,
ss and ff, 12.7 / 11.7 / 15.9 CPU minutes. Open: at tt the ten cycles' run
starts 1231 ppm slow over the pre-runs' window (core_start_ppm, +139 in the
CI run of 67f6d99 from uic), after the third pre-run read +1340 ppm; ss and
ff start within 2 ppm. The counts hold 16, but the final correction along
the three pre-runs' gains (Kc from vcan0's offsets, which the operating
point now leaves near +0.6 to +1.0 mV) is to be looked at.
