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

**Second failure, same path.** With the integrator in, the path check
benches/unit/behav_cancel.sp (ring stand-in held at 4.0 GHz, replica,
mixer, TIA, oscan, VGA at mid code, 1.2 us) gave a mixer DC of 6.3 uA and
vcan 0.35 V below vcan0 at 150 to 200 ns (the 0.5 MHz integrator is not
done by then), then, after 1 us, a TIA DC of -0.7 mV but vcan swinging
658 mV peak to peak.
- The 6.3 uA: the replica's last lag stage was not restored; an exponential
  edge is not symmetric about its crossing, so against a square LO its
  product has DC even at an exact quarter period (the lag shifts the
  waveform's area by tau, not tau ln 2). The replica's outputs now pass
  through the shared sigmoid: 0.45 uA remains (61.5 ps against 62.5).
- The swing: a 30 MHz tone of 65 mV at the TIA output, numerical. The ring
  period was 250.037 ps against a 5 ps step, so the 2 to 8 ps edges walk
  across the step grid every 135 cycles (34 ns); the mixer's product
  switched between steps, and the TIA integrated the misplaced charge.
  The mixer stand-in now puts the same 10 ps lag on LO and RF (quadrature
  unchanged), and the VGA stand-in has a 1 GHz pole (6 degrees at 100 MHz)
  so that the 8 GHz product does not reach vcan. **Neither removed the
  swing**: rerun after both, mixer DC 0.45 uA, TIA DC -0.70 mV, vcan
  -13 mV from vcan0 but still 659 mV peak to peak (runs/tt/behav_cancel).
  Open: find the tone's real source (next: the same deck with a 1 ps step,
  and with the ring period set to exactly 50 steps). Until then the path
  is bounded and its DC settles, but the behavioural vcan is not a usable
  reference for the delay cells.
