# benches/zq.py: two first runs raced on the kit cell's copy

**Failed:** a helper's ring run died with FileNotFoundError in
zq.kit_cell when two runs started at once on a machine with no
runs/_kit/INVx8_ASAP7_75t_L.sp yet (2026-12-20, runs/osc, not committed).

**Cause:** both wrote the converted cell to the same temporary name
(INVx8_ASAP7_75t_L.tmp) and renamed it; the second rename found no file.

**Fix:** each process writes its own temporary copy (the name carries its
process id) and renames it over the target; the last rename wins with the
same content. In CI (ce1e9b1) the benches' first runs start side by side
and none failed.
