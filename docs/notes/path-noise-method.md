# The cancellation path's noise: band, referral and breakdown by source

Method of benches/unit/path_noise.sp, for the path bench that prints the
path's added jitter from .noise.

**Band and referral.** The budget's line is the path's added jitter at the
I/Q cells, rms from 100 kHz to 125 MHz at 4.0 GHz. At unity path gain
(conversion x VGA gain at 100 MHz x the cell's ps/V = 1) the cell's ps/V
is 1/(|conv| x g100), so the noise at vcan integrated over the band and
divided by |conv| x g100 is the path's timing noise; the VGA's own noise
is then included. Signal and noise both enter as currents into the TIA and
pass the canceller's band-pass alike, so the referral needs no other
weighting. The earlier block figure (tia_noise.sp, TIA output from 1 MHz,
over mixer_tia's conversion) left out 100 kHz to 1 MHz, where the band-pass
is flat between its slow and fast poles (4.6 % of the figure at tt for the
cells of 5d00a66: 1.011 against 1.058 ps), and the VGA (0.08 ps at tt).

**Operating point.** .noise runs at the DC point with the mixer static (LO
at one state, RF at vdd/2): each resistor and its on switches sit on one IF
node, as in operation, and a white source commutated by +-1 keeps its
density. The switching itself (the edges, when both gates conduct) is not
in it.

**Breakdown.** `noise v(vcan) Iacp dec 20 1e5 125e6 1` (pts_per_summary =
1) with `set sqrnoise` gives, in the integrated plot, one vector a device
and noise generator, in V^2: onoise_total_r.xm.rp for a resistor,
onoise_total_n.xt.n1_id, _1overf, _igd, _igs, _rd, _rs (and zeros: corl,
igb, igbd, igbs, rg) for a BSIM-CMG device through OSDI. Found in these
runs (ngspice 45):
- the device-level total of an OSDI device is listed, but its name cannot
  be used in an expression (`let` answers "RHS invalid"); sum the
  generators instead (foreach over devices and generator names works:
  `onoise_total_{$d}_{$g}`);
- id, igd and igs appear twice; the name picks the non-zero one (checked:
  the sum of every listed generator of every device equals onoise_total
  within 1e-5);
- plot names count over all analyses (after two tran and one ac run the
  noise plots were noise2 and noise3), so read onoise_total from the plot
  that the noise command leaves current, not from a fixed noiseN;
- a device missing from the lists is caught by taking the last group (the
  VGA) as the rest of the total and stopping on a negative rest; a renamed
  device stops the deck with "RHS invalid".

**Rbp.** The other breakdown, with a scratch copy of zq_oscan without Rbp,
opens the slow loop in this deck (the integrator drives nothing); the
replica's delay noise from the integrator, once it drives the replica, is
not in this deck (it is the discriminator's noise, with the replica).
