# zq_vga: offsets reached vcan (hot leakage, and offsets times G)

**What failed.** (1) en = 0 left vcan 7.5 mV below vcan0 at ss
(benches/unit/vga_gain.sp; 0.2 mV at tt), against 2 mV. (2) canc_ac at tt
showed vcan 29 mV below vcan0 at code 32 with the TIA's residual output
difference at -2.4 mV.

**Cause.** (1) At 105 C about 0.2 uA of leakage (switches, pair, mirror
junctions) reaches s unbalanced and flows through Rf. (2) Any DC at the VGA
input (the offset integrator's own offset, the VGA pair's and mirror's
offsets) is multiplied by G, up to 16; with mismatch this is tens of mV.

**Fix.** A switch across Rf driven by the inverted enable (en = 0 holds the
amplifier output at vcan0: 0.3 / -0.4 / 0.5 mV at tt / ss / ff), and vcan
coupled to the amplifier output through 2 pF with 2 M to vcan0 (40 kHz): vcan
carries no DC offset at all (en0_mv = 0, vcan_off_mv = 0 in canc_ac). The
path has nothing to pass below about 1 MHz, where zq_oscan removes the DC.
Remaining: the amplifier output itself still moves by G x offsets, which eats
its swing (about 0.15 to 0.55 V) under mismatch; not yet run with mmsig.

**Then, with mismatch.** benches/unit/oscan_mm.sp (five copies of the path,
mmsig = 15 mV, seed 7, code 32) put the VGA's internal output up to 193 mV
from vcan0 at tt, with the TIA's residual output difference up to 34 mV:
the offset integrator compared vp with the common mode (twice its offset
at the output difference) through a 16-fin pair and 4-fin mirror, and the
VGA's own 96-fin pair and 5-fin mirror added about 8 mV (sigma) at its
input. vo has only about +-0.2 V of room. Fix: a differential Miller
integrator (vp against a matched low-pass of vn), a 128-fin L=40n OTA pair
and L=160n mirrors in zq_oscan, a 192-fin L=40n pair and L=160n mirror in
zq_vga: worst of the five now 6.4 / 6.6 / 6.5 mV at the TIA output and
55 / 39 / 48 mV at vo (tt / ss / ff). Still open: at code 63 the vo offset
doubles, eating half of vo's room; the lasting cure is a DC servo around
the VGA, which the 30-device budget does not hold.
