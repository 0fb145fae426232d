# Behavioural cancellation path: vcan ran to 14 V

**What failed.** In the stand-in loop (runs/behav_dbg/d30.sp, tt) vcan rose
steadily from power-up: 0.39 V at 4 ns, 8.4 V at 12 ns, 14.2 V at 30 ns. The
lead's earlier sign flip of zq_oscan had already made the TIA-oscan loop
stable; this was a DC offset, not a growing instability.

**Cause.** The oscan stand-in was only the proportional transconductance
(8.8 uS on the TIA's 200 fF, the 7 MHz high-pass pole). The architecture's
second half of the block, the gm-C integrator that removes the DC, was
missing, so any DC current from the mixer left I/gp at the TIA output. The
mixer gives DC whenever the replica's delay is not a quarter period: the
stand-in replica is a fixed 62.5 ps, and the ring started at 3.3 GHz (0.2 of
a period, about 7 uA of DC, about 0.85 V at the TIA), which the VGA (gain
16·32/63 = 8.1 at mid code) made into volts. The VGA stand-in had no limit.

**Fix.** zq_oscan's stand-in has the integrator: z integrates the TIA output
(3.1 uS into 1 pF, 0.5 MHz) and adds to the proportional term, so the
characteristic is s² + (gp/C) s + (gp/C) wi with poles at 7.0 and 0.5 MHz and
no peaking; the TIA's DC output is driven to zero. zq_vga's stand-in keeps
its small-signal gain and is limited smoothly to the rails
(vcan0 + vdd/2 · tanh(...)). Shown by runs/tt/loopx_behav_all (vcan in the
last 200 ns, docs/swaps.md).

Still a stand-in limit: the behavioural ring and delay cells ignore vcan, so
the behavioural loop checks that the path is bounded, not that it cancels.
