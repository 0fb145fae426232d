# zq_trk: the range-end flags stopped ngspice at their switching

**What failed.** The first flag circuit (each flag a comparator, a second
gain stage and a CMOS inverter driving the port) stopped ngspice with
"Timestep too small ... trouble with node nb":
- benches/unit/trk_ugf.sp, hold transient (vtrk pulled from 0 V to vmid at
  about 10 mV/ns, steps up to 4 ns): at 14.2 ns at tt, just as the lo flag
  switched (vtrk near 0.1 V). With steps up to 1 ns and 0.5 ns it stopped
  at 15.6 and 16.4 ns; at 0.2 ns it ran at tt but still stopped at ff
  (14.9 ns).
- benches/unit/trk_flags.sp (vtrk ramped over the whole range at a few
  mV/us, steps up to 20 ns): at ff at the lo flag's rise, and at tt 6 ns
  after the input stepped by 0.3 V in 10 ns.
Caps of 2 fF on the stage nodes, a 20 fF cap on the local pmos bias, the
flags' bias taken off nb and a mirrored (opposite-polarity) first stage all
stopped at the same instant.

**Cause.** Not the bias line (nb is only where ngspice reports it): removing
the output inverters (the flag taken at the gain stage's drain) made the
same deck run. The inverter turns the gain stage's slow swing into a
picosecond edge, and a step of ns across that edge is the OSDI / BSIM-CMG
stop of docs/notes/pfd-step-size.md. A first stage whose mirror diode sat on
the vtrk side also starved (tail node at 0 V, vds = 0 on every device, as in
docs/notes/zq_trk-tail-cut.md) whenever vtrk was at the far end.

**Fix.** In the cell: each flag is the drain of a common-source stage with a
current-source load (hi: pmos stage on the nmos pair's output; lo: an nmos
and then a pmos stage after the pmos pair), no inverter; every mirror diode
sits on the threshold side, so no branch ever starves. The flags are CMOS
levels with edges of some ns into 1 fF. In the benches: trk_ugf's transient
takes at most 0.2 ns a step, trk_flags at most 4 ns and moves its input in
1 us ramps (with 20 ns steps it stopped at ff).

**Shown by.** `python3 benches/unit.py trk_ugf --corner tt|ss|ff` and
`trk_flags` at tt, ss, ff: all run; UGF 9.6 / 6.8 / 11.9 kHz as before.
Decks that hold zq_trk with long time steps and move vtrk through a flag
threshold fast may still stop there.
