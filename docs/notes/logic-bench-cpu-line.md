# Logic bench: three times its CPU line at a 50 ps model step

**What happened.** The logic bench (benches/logic.py, 15 cases and the reset
test) took 12.8 CPU minutes (7.3 wall minutes with 2 jobs, the machine
shared with other runs) against the architecture's line of 5 for the logic,
measured by the bench itself (zq.cpu_figures()) on commit 0fffd1a.  Every case passed (failures = 0).

**Cause.** The real-number model's time step.  Every block of zq_core_m
(ring phase, divider, filter, tracking, cancellation) wakes on each tick of
DT_PS, so a case costs in proportion to its simulated time over DT_PS:
476 us over the 15 cases is 9.5 million ticks at 50 ps.  The three long
cases (trk_hi, trk_lo and fb_jitter, about 100 us each) are long because
their scenarios need it (the tracking ramp reaches its end after about
21000 ref cycles; DR-3 asks for 100 us of jitter), not because of idle waits.

**Fix.** DT_PS = 200 ps (20 steps a ref cycle; the loop's crossover, about
4 MHz, still spans over 1000 steps; fb's edges are placed inside a step by
the model's interpolation, as before).  Same cases, same checks: every case
passes, and the printed figures moved by at most 0.4 % (x18: lock 1.855 us
against 1.863 us, 464 against 466 ref cycles; x16: 498 against 497; the
ring's frequency in lock in the fourth decimal; trk_hi after 21402 ref
cycles against 21400).  The bench took 4.2 CPU minutes.  The planted fault
tests/faults/bandsearch_farther.patch, applied to a copy and run at 200 ps,
still fails the bench: failing cases lock14, band_lo, band_hi, trk_hi,
trk_lo.  The longest cases now start
first, so that the two jobs end together; the results print in the bench's
order.
