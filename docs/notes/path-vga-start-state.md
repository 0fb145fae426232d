# The path bench read the VGA's gain before the VGA had settled

**What happened.** Stage 4 of benches/path.py took G at 100 MHz at each pick
from a lock-in over two 10 ns windows: the 4.0 GHz pick from the .op's
stopped clock after 60 ns, the 3.5 and 4.5 GHz picks from the 4.0 GHz run's
last point (after its range ramp, which ends at -40 mV of input) after
15 ns. With zq_vga's new servo (docs/notes/zq_vga-servo-range.md) a start
from the stopped clock left the servo where the tail was off: vo up to
0.19 V from vcan0 through the windows. Runs of the VGA alone for 165 ns
(2026-12-23, scratch) showed the picks' starts themselves off: at ss, band 0
(code 25, 4.594 GHz), G settles at 15.34 to 15.35 with either servo (the
first design's and the new), from 20 ns after a start at the VGA's own DC
state and for the next 140 ns, where the bench had read 15.440 (0.6 % high:
the path gain 0.8035 in the CI run of 67f6d99). At tt the three picks' phase
read -7.8 / -10.2 / -7.1 degrees from such starts and -8.5 to -8.7 settled.

**Fix.** Each pick's VGA transient starts from its own DC state: an .op with
its switched capacitor as its mean resistance at the pick's clock and the
conversion deck's input level (servo at equilibrium, reference at its
running level), lock-in windows from 20 ns. It also costs less (three runs
of 40, 40 and 70 ns against 35, 35 and 110).

**Left.** With the settled reading, path_gain_low at ss is 0.797 (band 0):
the first design's cells with the same bench read 0.798 (G 15.331 at band
0), so the row's margin was this start's and not the circuit's; the row
stays on signoff/pending until the table or the VGA's gain moves (model/
vga_table.py). And the ring sweep's kd moves with its step: at tt band 0's
run stops at a fast edge after a 10 uV change of vcan0 (zq_oscan's gates on
nb) and reruns at 3.75 ps, where kd reads -21.8 ps/V against -25.2 at 5 ps
(path gain at band 0 0.855 against 0.995).
