# Loop bench: Newton failed at the divider's release

**Failed:** the second pre-run of benches/loop.py at tt (vctrl precharged to
vmid, divider released at 5 ns) stopped at 5.016 ns, in the middle of
div_rstb's 20 ps edge: "Timestep too small ... trouble with node
xcore.vmid", after 1414 Newton iterations on the last time point. Moving the
release to 5.0033 ns (off the 5 ps grid) did not help (stopped at 5.0158 ns);
the pre-run at vmid - 40 mV and the earlier runs released at 6 ns had passed.

**Cause:** not a breakpoint: Newton did not converge at that point. The
dividers' dynamic nodes are held only through off devices while they come
out of reset, and such nodes have no DC path but gmin. Runs of the same deck
(runs/tt/x_*) passed with the release at 5.5 ns, with gear, with a 100 ps
edge, with rshunt = 1e10, or with tighter vntol/abstol; only a larger itl4
or gmin did not help.

**Fix:** the loop bench's decks set `.option rshunt=1e10`: 100 pA per volt from
every node to ground, a DC path for every node, far below any current of the
circuit (the smallest, zq_trk's output, is about 0.1 uA). The release stays
off the grid at 5.0033 ns. Shown by the next loop run (benches/loop.py, tt).

**Second failure (ff).** In the signoff run the ff pre-run stopped the same
way at 1.42 ns, during the supply ramp, and a second attempt with the kick
moved by 13 ps stopped at the same point. The ff deck ran through with
`chgtol=1e-16` (runs/y_f, about twice the steps). The bench then reran a
stopped core run once with chgtol = 1e-16; the kick shift is gone.
(Superseded: the stops were traced to the kit model at fast logic edges,
docs/notes/pfd-step-size.md; the whole-core runs now take 2.5 ps steps at
ff, and a stopped run is rerun with half the step.)
