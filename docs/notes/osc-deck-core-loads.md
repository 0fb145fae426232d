# The ring in zq_core ran 1 to 2.5 % faster than the osc bench's ring

**What failed.** The loop bench's whole-core pre-runs (pump off, vctrl
precharged) put the core's locked vctrl at 0.289 / 0.150 / 0.314 V at tt /
ss / ff, against 0.308 / 0.226 / 0.339 V for the settling run's stand-in,
which follows the osc bench's deck: the core's ring was faster by about
1 / 2.5 / 1.6 %. At ss that moves the core's lock point below the control
window's foot (0.20 V).

**Runs.** Each run is one transient of zq_ring at the band and vctrl of
the stand-in's lock point (bands 4 / 1 / 9). vctrl is the mean of the core
pre-run: 0.30877 / 0.22675 / 0.33990 V. vtrk is at vmid. Each run changes
one thing at a time against the osc deck. The runs are in runs/osc/CORNER/attr_*
(scripts in runs/osc/attr, not committed). The core runs are loop.pre_run's
deck (core_body, cancel_op) with vcan0, vctrl_f and nb saved as well.
Frequencies are in GHz, and each shift is against the osc deck.

| run | tt | ss | ff |
|---|---|---|---|
| zq_core pre-run, cancellation on | 4.04220 | 4.10269 | 4.06469 |
| its vcan0 (nb at rest: cancel_op) | 0.3724 (0.3693) | 0.3797 (0.3770) | 0.3683 (0.3643) |
| its vcan (the I/Q cells' leg, from zq_vga) | 0.665 | 0.049 | 0.702 |
| osc deck (vcan0 on zq_vcref, 0.3691 / 0.3764 / 0.3638) | 4.00057 | 4.00063 | 4.00210 |
| core against the osc deck | +1.04 % | +2.55 % | +1.56 % |
| osc deck, vcan0 raised to the core run's level | +1.30 % | +1.08 % | +1.56 % (0.4 mV short) |
| stage 0: I cell, zq_iqbuf, receivers, vcan as in the core | -0.24 % | +0.52 % | -0.21 % |
| the same, vcan at vcan0 | +0.01 % | | |
| stage 2: Q cell, the same, vcan as in the core | -0.24 % | +0.52 % | not run (op failed) |
| stage 1: zq_rdelay with zq_mixer, zq_tia, zq_oscan | +0.34 % | +0.47 % | +0.19 % |
| stage 3: divider buffer with zq_div2, zq_div789 (running; in reset) | +0.00 %; +0.00 % | not run (op failed) | not run (op failed) |
| all four of zq_core's loads, vcan as in the core | -0.16 % | not run (op failed) | not run (op failed) |
| the same, vctrl_f = vctrl (the core: vctrl_f 3 mV higher) | -0.15 % | | |
| all four, the I/Q cells' vcan at vcan0 | +0.35 % | | |
| all four, vcan as in the core, vcan0 at the core run's level | 4.04153 (core -0.02 %) | 4.10269 (core 0.00 %) | not run (op failed) |

**Cause.** Three causes add up. The first two are not the osc deck's loads.

1. **vcan0 in the whole-core runs is 3 to 4 mV above its rest level: +1.1
   to +1.6 %.** core_body precharges vcan0 to cancel_op's value, nb. While
   the supplies ramp (0 to 1.5 ns), the gates of every vcan0 leg inject
   charge onto zq_vcref's 1 pF: +3.1 / +2.7 / +3.9 mV. With hold low,
   that charge leaves only through 400 kohm, so it needs about 0.5 us, and
   it stays for the whole pre-run and the ten-cycle core run. The vcan leg
   is the strongest: 3.3 mV is worth 1.3 % at tt. A locked core, after band
   search (hold high shorts Rv) and microseconds of settling, has vcan0 at
   nb. So the pre-runs measure a faster ring than the locked core has.
   This is an artefact of the loop bench's start, not of the ring.
2. **The I/Q cells' vcan from zq_vga is far from vcan0: -0.48 / +1.04 /
   about -0.4 %.** vcan is near the rail at tt and ff and near ground at
   ss. cancel_op's operating point gives vcan = vcan0, but in the running
   core the TIA's output (top - ton = +0.15 / -0.16 / +0.56 V) drives it
   away within the first 1.5 ns. A load cell whose own leg current is
   higher or lower loads its ring stage differently, by 0.2 to 0.5 % a
   cell. This belongs to the cancellation path (the next issue). No cell
   was changed.
3. **Stage 1's load: +0.34 / +0.47 / +0.19 %.** The osc deck loaded every
   stage with a bare k=1 cell. In zq_core, stage 1 drives zq_rdelay's tap
   cell, and that cell drives a k=4 cell and the mixer's LO. Its slower
   output edge couples less charge back through its input devices'
   gate-drain capacitance, so the ring runs faster. The I/Q cells (with
   vcan at vcan0, each behind its zq_iqbuf) load the ring as a bare cell
   does, to 0.01 %. So does the divider buffer with its dividers. This part
   is the osc deck's.

With vcan0 and vcan set as in the core run, zq_ring with zq_core's four
loads reproduces the core pre-run to 0.02 % (tt) and 0.00 % (ss).

**Fix (the osc deck's part).** benches/osc.py: stage 1's load is now
zq_rdelay with zq_mixer, zq_tia and zq_oscan, as in zq_core. Stages 0, 2
and 3 stay bare k=1 cells. XL0 is still the cell that the vcan runs
measure.

Check: the osc deck (osc.session) at the core pre-run's band and vctrl,
vcan0 offset (dvcan) to the core run's level. It is compared with zq_core's
pre-run (loop.pre_run's deck) with cancel_en low. The I/Q cells' vcan then
sits at 0.39 V, 15 to 18 mV above vcan0, not at 0.665 / 0.049 / 0.702 V.

| | tt | ss | ff |
|---|---|---|---|
| zq_core pre-run, cancel_en low | 4.06043 | 4.05610 | 4.08131 |
| osc deck after the change, vcan0 as in the core run | 4.06734 (+0.17 %) | 4.06372 (+0.19 %) | 4.07840 (-0.07 %) |
| osc deck before, vcan0 as in the core run | 4.05262 (-0.19 %) | 4.04377 (-0.30 %) | not run at the same vcan0 |
| osc deck after, vcan0 at rest | 4.01487 | 4.02034 | 4.01063 |
| osc deck before, vcan0 at rest | 4.00057 | 4.00063 | 4.00210 |

Against the core pre-run with cancellation on, the deck after the change
differs by +0.62 / -0.95 / +0.34 %. That difference is cause 2, the VGA's
vcan.

**Not fixed here.**

- Cause 1 is in benches/loop.py (core_body). The loop bench's pre-runs and
  its ten-cycle core run see a ring that is 1.1 to 1.6 % faster than the
  settled core's. A fix is to precharge vcan0 below nb by the offset that
  the first pre-run measures, as the bench already does for vtrk
  (core-vmid-settling.md).
- Cause 2 is the cancellation path.
- The settled core (vcan0 at nb, vcan at vcan0) runs 0.36 / 0.49 / 0.21 %
  faster than the old deck said. At ss the stand-in's lock point then
  drops by about 11 mV, from 0.226 to about 0.215 V, near the window's
  foot. This is an estimate from Kvco; the loop bench was not run.

**The osc bench after the change** (tt only, and its tune session only:
the bench was stopped after it, for time; figures computed from that
session's waveforms with the bench's own formulas). The "before" column is
the CI run of 7c6f1f9 (README.md):

| figure | before | after |
|---|---|---|
| fmin_ghz (range_low) | 2.305 | 2.321 |
| fmax_ghz (range_high) | 5.722 | 5.754 |
| overlap_min_pct | 159.4 | 148.2 |
| Kvco by quarter of the window against vmid's, every band | 0.85-1.03 | 0.90-1.09 |
| 4.0 GHz band | 4 | 4 (4.118 GHz at vmid) |
| tune session, ms per step | 7.16 (whole bench) | 7.12 |

The Kvco shape moves as well. The tap cell's own legs follow vctrl, so its
load on stage 1 changes across the window. The kvco, temps, reach, k, vcan
and start sessions were not run, nor ss or ff.
