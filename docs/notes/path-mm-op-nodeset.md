# The twenty mismatch copies' .op found no solution at ff

**What failed.** In a CI run of f6b17e1 (2026-12-22) the path bench at ff
stopped at stage 3: `path_mm: the .op does not converge`. ngspice's log:
dynamic gmin stepping, true gmin stepping and source stepping all failed, and
the last iterate was NaN on every node of copy 0 but the sources' (vcan0_0,
the TIA's, zq_oscan's and the VGA's nodes). The same deck's stage passed at
ff in the CI runs of fa5cd42 and def4a3f; in between, commit a6a3555 removed
from each copy a controlled source of zero value (a left-over of the
removed gain transient, `Gx tian tiap vsw 0 1` with `Vsw vsw 0 0`). It
carried no current, but it put entries into the matrix; it is the one change
to that deck between the runs, so its removal most likely changed the
solver's path from its first iterate at 0 V enough to miss the operating
point at ff (no run with the source put back was made). tt and ss still
converged.

**Cause.** The .op of twenty copies started every node at 0 V; the copies'
operating point (the TIA's and the VGA's servo loops, the canceller's
integrator, the switched reference's nodes) is far from there, and from 0 V
Newton reaches it or not depending on details such as the matrix's order. One copy alone (the same
lines, with or without mismatch) converged at ff in 0.7 s.

**Fix.** The bench first runs one copy's .op with no mismatch
(`path_mm_nominal`, `print all`), and starts every copy's nodes there by
`.nodeset` (benches/path.py, mm_copies). The mismatch draws are unchanged: a
nodeset draws no random numbers. With it, the failed deck of that CI run
(its Norton source, code 11 and nb at ff) converged in 2.2 s when run by
ngspice directly with the nodesets added, and benches/path.py's mm_copies itself, given
the same Norton source, code and nb at ff (a scratch script, not committed),
ran the nominal copy, the twenty copies' .op and their enable transient in
18 CPU seconds: vrep 0.336 to 0.345 V, enable steps -0.066 to -0.094 mV.
