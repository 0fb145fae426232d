# Ten cycles of the whole core: the start is not quite in lock

**Failed:** the loop bench's last run, ten reference cycles of the whole
transistor zq_core "started in lock" with fb about 15 ps behind the
reference, counts 16 ring cycles in every reference cycle at tt, ss and ff,
but fb does not stay near its start (benches/loop.py by hand, 2026-12-20,
fb's lag behind each reference edge in ps):

| corner | first | last | vctrl's mean against its precharge |
|---|---|---|---|
| tt | 17.0 | 0.2 | -535 uV |
| ss | 10.2 | -65.8 | -2323 uV |
| ff | 17.5 | 23.5 | +148 uV |

At ss the ring runs about 0.2 % fast through the run; at tt fb moves 17 ps
earlier while vctrl's mean stays half a millivolt below its precharge,
i.e. the phase moves through something other than the pump.

**Cause, as far as it was traced (not proven by a run):** the precharge
comes from pre-runs of the core with the pump off, which read the ring's
frequency from 3.5 to 7 ns after power-up (around the divider's release at
5 ns), while the ten cycles run from 7 to 47 ns. Over them vmid, the
1 kohm / 1 kohm divider of vdd that is vcan0 of every ring stage, moves by
1 to 2 mV (0.351 to 0.349 V in one tt run, 0.351 to 0.352 V in the next),
and the ring's strongest leg sits on it: finding R3 of the review of the
first landing. No run has yet held vmid fixed to show that this is the
drift. Besides, the settling run, whose ring is the stand-in, locks with fb
ahead of the reference (-9.6 ps mean over the 200 ns after lock at tt,
-6.9 ps at ss, -3.1 ps at ff): the pump's static offset, which a start with
fb 15 ps behind does not meet.

**Fix:** not made here. The run's figures (ring cycles per reference cycle,
fb's lag at the start and the end, vctrl's mean against its precharge,
power) are printed as measured, and no figure judges the correction's sign
yet. R3 (vcan0 of the ring from a filtered level) and the project's own rows
for this run come with the issue "Logic, fitted models, and lock from a
phase error at every corner"; the start should then take the settling run's
locked phase offset, and the pre-runs should read the ring where the ten
cycles run.

## Traced further (2026-12-20, third session): the pump's up current is off in the whole core
With the re-tuned cells the ten cycles showed it plainly: at tt the pump's
net charge went down while fb lagged, by the same amount with fb 20 ps or
200 ps behind, and further down with fb 100 ps ahead (core runs by hand in
runs/lead, not committed): the up pulses did nothing. A short core run that
wrote the pump's nodes showed that zq_cp's gate node g (the pmos source's
gate, behind 200 fF to vdd, set by the pump's replica loop) sat at 0.80 to
0.94 V, above the 0.7 V rail, so the up source was off, and the dummy branch
dum sat at 0.08 V instead of following vctrl.
**Tried, none of which moved g below the rail within the ten cycles:**
precharging the pump's and its amplifier's nodes from their operating point
at vctrl (a .op deck); the quiet rail present from t = 0 instead of ramped;
bias and pump enabled at 0.1 ns instead of at the divider's release.
**Not found:** why the same zq_cp, zq_cpamp and zq_bias work in the
settling run (it locks from fb 0.5 ns late, which needs the up current) and
not in zq_core. The whole-core runs are back as they were (supplies ramped,
pump on at the divider's release); the project rows core_correction and
core_count_min stand on signoff/pending with this note as their reason.

## Cause found after the CI run (2026-12-20, by hand, runs/lead/core4, not committed)
With uic, ngspice takes every capacitor's initial charge from the `.ic`
values, with all other nodes at 0 V. zq_cp's Cc (200 fF from g to vdd)
therefore starts with g's `.ic` across it, or 0 V without one. Once vdd is
there, g sits about 0.7 V higher than meant: 1.068 V at t = 0+, with g's
`.ic` at its 0.369 V operating point and vdd present from the start. The
pmos source stays off until the replica loop pulls g down, about 100 ns
later. The settling run starts the same way; it only has time to recover.

Shown at tt: g's `.ic` set to its operating point less vdd (-0.330 V) and
the pump's other nodes from their .op. C1 then moved -12 uV over the ten
cycles (-452 uV before), and fb's lag stopped growing after about six
cycles. The run still starts about 1100 ppm off (the pre-runs' prediction)
and ends with corr_sign -1.

**Next:** carry this into core_body and the settling deck, and rerun all
three corners; take core_* off signoff/pending only if every row passes.
