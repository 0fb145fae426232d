# Model bench: the worst band-search case was not the one the logic took

**What failed.** The first lock runs placed the target (by a static ring
offset) where benches/model.py's copy of the band rule left vctrl nearest a
window end: at x16 it predicted band 3 with vctrl 0.218 V needed; the logic
took band 4 and locked at 0.392 V, an easy case (tt).

**Cause.** The worst placements sit on count ties (cF + cS = 128). The real
count of fb edges in 64 reference cycles is floor(64 f/f_target) or one more,
by fb's phase at the window's start, so at a tie the logic may take either
band; the rule's floor count took the worse one, the run the better one.

**Fix.** The bench places the target twice a rate: at the worst point where
the choice is the same for every count rounding (0 to 1 count in quarter
steps), and at the worst tie; lock_us is the worse of the two lock times.

**Shown by.** benches/model.py at tt: both placements printed per rate with
the band predicted and the band the logic took.
