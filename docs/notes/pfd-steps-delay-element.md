# zq_pfd with its delay element: one ngspice stop at ss in the step-size run

**What failed.** benches/pfd_steps.py with the settling run's settings
(`--tmax 2p --rc 5f`, 130 offsets from -45 to +19.5 ps, five cycles each)
on the zq_pfd with the explicit reset delay element (review R5) stopped
ngspice ("Timestep too small") in this many runs:

| cell | tt | ss | ff |
|---|---|---|---|
| before R5 (docs/notes/pfd-step-size.md) | 0 | 0 | 5 |
| with the delay element | 0 | 1 (fb - ref = +15.0 ps) | 0 |

ss is one run worse, ff five runs better; 1 of 390 against 5 of 390.

**Cause.** The same as in docs/notes/pfd-step-size.md: the kit's BSIM-CMG
model through OSDI in ngspice at fast logic edges, where the stops depend on
where the edges fall against the time steps. The new cell moves its internal
edges (four more nodes in the reset loop, faster x and y edges), so the
offsets at which a step lands badly move with them.

**Fix.** None in the cell; the loop bench's rule stays (2 ps steps, inputs
through 1 kohm and 5 fF, one rerun at 1.5 ps counted and printed). The loop
bench at ss has to be rerun by the lead with this cell to see whether its
settling run meets a stop.

**Shown by.** `SIGNOFF_DIR=... python3 benches/pfd_steps.py --corner tt|ss|ff
--tmax 2p --rc 5f` (stopped = 0 / 1 / 0).
