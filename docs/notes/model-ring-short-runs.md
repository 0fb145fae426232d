# Model fit: 3 ns ring runs were too short at ss

**What failed.** To bring the fit under its 4 minutes, benches/model.py's
second ring session (tuning curves of the x14 and x18 bands, and vtrk,
temperature, vddring and vcan in the x16 band) ran 3 ns instead of the osc
bench's 4 ns. At ss the fit stopped: "block ring: run failed: ring run
{'band': 1, 'vcan': 0.1825}: fewer than three cycles after 1.4 ns"
(runs/model/final_ss, ss).

**Cause.** vcan at vcan0 - 0.15 V starves every ring stage's strongest leg:
the ring runs far below its band's frequency (the leg that gives one delay
cell about -94 ps/V), so 1.6 ns after the settling time held fewer than three
settled cycles. The bands were chosen for 3.5 to 4.5 GHz at vcan0; the vcan
runs are not.

**Fix.** Both sessions run the osc bench's 4 ns (osc.TUNE_STOP). The time
saved elsewhere: the divider chain runs 13 ns (two whole periods of the
divide-by-18 output after the first), the detector deck 36 ns (four of
zq_xorpd's slowest time constants), the I/Q trims at 5 codes instead of 10,
and the comparator's resolution run left to benches/unit/sacomp_res.sp.

**Shown by.** benches/model.py at ss and tt (runs/model/final_ss,
runs/model/final_tt): fits complete; their times are in the report.
