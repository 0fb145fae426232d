# The whole core's start with a buffered vcan0

**What failed.** In the CI run of b9675a9 (a clean clone, 2026-12-22) the
loop bench's ten cycles of zq_core at ss gave core_correction = -1 (row
core_correction): the ring started 491 ppm fast (core_start_ppm), fb went
from 18 ps behind the reference to 28 ps ahead, and the pump's correction
over the ten cycles came out of the wrong sign against the mean lag. At
tt the ring started 1253 ppm fast.

**Cause.** zq_vcref is now a follower (review T1): vcan0 follows its
filtered input nf within nanoseconds, and nf settles through 400 kohm.
benches/loop_core.py's pre-runs moved only vcan0's starting level, so the
follower pulled vcan0 back to where nf started and the correction did not
take; and the three pre-runs' frequencies were then fitted against vctrl
and vcan0's offset together, which moved little between the runs: the
fit gave 0.76 GHz/V for the ring's gain at ss against the fitted ring's
1.68 (the pre-runs printed f, vctrl and vcan0 - nb: 4.0114 / 4.0010 /
3.9986 GHz at 0.3963 / 0.3956 / 0.3950 V and +1.25 / +0.54 / +0.39 mV).

**Fix.** The pre-runs move nf with vcan0 (and the next operating point
keeps it), and the frequency is fitted against vcan0's offset only, with
the ring's gain in vctrl the fitted ring's (k_fit). A local run of the loop
bench at each corner then gave core_start_ppm 18.7 / 29.8 / -71.2 at tt /
ss / ff and the correction's sign +1 at every corner; the CI run's figures
are in README.md.
