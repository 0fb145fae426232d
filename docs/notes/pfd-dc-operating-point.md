# zq_pfd: no DC operating point by gmin stepping

What failed: benches/unit/pfd_reset.sp at tt stopped at t = 0 ("Transient solution
failed", no data rows) with the first cut, whose y nodes (the dynamic node of each
flip-flop) have no DC path while ref and fb are low.

Cause: y floats (its pull-up is off while x is high, its stack is off while the clock
is low), and the reset loop through the NAND makes the DC problem bistable.

Fix: a weak keeper (pmos L=40n nfin=1, gate q) holds y high while q is low, which
gives y a DC path. gmin stepping still fails (source stepping then succeeds, but
benches/zq.py rightly reads "failed" as an error), so pfd_reset.sp starts its
transient from zero with `uic`; the PFD settles in the first cycle and the widths
are measured in the second. Any deck that includes zq_pfd and computes an operating
point will meet the same message: use `uic` or `.nodeset` the PFD's y, q and rst nodes.
Run that showed it: benches/unit/pfd_reset.sp at tt.
