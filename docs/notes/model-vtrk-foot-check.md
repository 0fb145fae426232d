# Model fit: the check on vtrk refused a good ring after the osc deck's change

**Failed:** with stage 1's load as in zq_core (docs/notes/osc-deck-core-loads.md)
the model bench at tt stopped with "block ring: frequency does not rise with
vtrk": the ring's relative frequency at vtrk = 0.05 / 0.20 / vmid / 0.50 /
0.65 V was 0.802 / 0.799 / 1 / 1.294 / 1.386 (runs/int, 2026-12-21, by hand).
The first fix, which let the foot move by at most 1 % either way, then
refused ss, where the foot rises 1.3 % (0.840 / 0.853).

**Cause:** below about 0.2 V (past trk_lo's flag at 0.11 V) the tracking leg
is nearly cut off, and zq_rdelay's cells, which take vtrk as well, change
the ring's load: the frequency there is flat to within a per cent, falling
slightly at tt and still rising at ss. The check asked for a strict rise
over the whole range.

**Fix:** benches/model.py fit_ring asks for a rise from 0.20 V up, and lets
the foot (0.05 to 0.20 V) fall by at most 1 % or rise. Shown by the model
and loop benches at tt, ss and ff in the CI run of ce1e9b1.
