# Design review: the project's table

Each finding of the plan's design review (the shared document "zapquadclock:
design review of the plan"), and each case of the second review of the plan
(issue "Cases from a second review of the plan"), with the test or run that
shows it and its state. "Shown" means the named run was made and printed the
figure given; "pending" names the part that will show it.

## Findings of the first review

| finding | what shows it | state |
|---|---|---|
| DR-1 band search lands a step off; rule | the loop bench (benches/loop.py) picks the band by the logic's rule (SAR, then the nearer of the two bracketing bands by fb counts over 64 reference cycles); the osc bench's hold_margin_pct uses the same rule. The model run sweeping the target over two bands in 0.25 % steps at every corner comes with the fitted models. | rule built into both benches; the sweep is pending (model bench) |
| DR-2 temperature drift beyond the window | zq_trk and the vtrk port of zq_dcell exist (benches/unit/trk_ugf.sp: unity gain 9.6 / 6.8 / 11.9 kHz at tt / ss / ff, at most 20 kHz); the osc bench's hold_margin_pct (row temp_hold) uses vtrk's range. The 0 to 105 C ramp in the model comes with the fitted models. | see the results table in README.md for temp_hold; the model ramp is pending |
| DR-3 lock judged by ref-clocked logic | zq_lockwin is a held comparison: benches/unit/lockwin_hold.sp reads 1 at 0 and +-10 ps and 0 at +-40 and +-500 ps at every sample 2 ns after ref, at tt, ss, ff. The loop bench's settling run judges lock by the logic's rule on zq_lockwin's flag (1 at 32 reference falling edges in a row) and prints lock_ns and the flag's share over the 200 ns after lock (inwin_frac, README.md's results). The logic cases (fb +-10 ps for 100 us, a 0.2 % step, ref stopped, a 20 mV droop) come with the logic bench. | window detector and lock rule shown in the settling run; logic cases pending (logic bench) |
| DR-4 TIA and a pure gm-C canceller peak | benches/unit/canc_ac.sp: mixer current to vcan, no peaking (0 dB) at tt, ss, ff; high-pass corner 7.2 / 5.4 / 9.5 MHz; DC integrator 67 / 67 / 60 times slower. The cancel_en step in the loop comes with the ripple bench. | AC run shown; enable step pending (ripple bench) |
| DR-5 XOR detector sees only the mean skew | tests/test_measure.py::test_quad_dr5_duty_mismatch_splits_the_edges: I at 49 %, Q at 51 %, zero mean skew read -2.222 and +2.222 ps on the two edges at 4.5 GHz; zq_xorpd has sel = 1 (I.Qb against Ib.Q). The iq bench printing both edges per seed comes with the logic. | measurement half shown; bench half pending (iq bench) |
| DR-6 comparator offset with per-decision swap | zq_sacomp has the swap switches; the logic bench with a +-40 mV offset and the iq bench's both codes per seed come with the logic. | pending (logic and iq benches) |
| DR-7 one delay cell cannot reach the excursion | the osc bench prints ksup_pct_per_v, tap_excursion_ps and vcan_ratio (one zq_dcell's delay range over vcan0 +- 0.15 V against 1.5 x the excursion; at least 1 at every corner in README.md's results); benches/unit/dcell_vcan.sp gives the delay curve at tt. The ring's measured supply sensitivity is far below the 100 %/V the review assumed (README.md results). The ripple bench's pp_tap_ps with cancellation off and on comes next. | range against the excursion shown; ripple bench pending |
| DR-8 quarter-period replica noisier than the ring | zq_rdelay: unit tap buffer, then two zq_dcell with k = 4 (every fin and band capacitor four times: ngspice's m= does not scale the OSDI devices, docs/notes/dcell-mfactor-osdi.md); every ring stage drives one k = 1 zq_dcell input (zq_core); the osc bench prints the four stage delays d0_ps..d3_ps. benches/unit/rdelay_quarter.sp: tap to out 0.998, 1.061 and 0.954 of T/4 at tt, ss, ff in the 4.0 GHz band (ss is outside +-5 %: docs/notes/rdelay-ideal-pads-corners.md). budget.py's replica-to-ring ratio comes with the budget. | structure built, stage delays printed; replica at T/4 within 5 % at tt and ff, 6 % off at ss (open); budget pending |
| DR-9 ring latched in common mode | the osc bench starts the ring from power-up, no kick, in bands 0 and 15 at both window ends (start_ns_max, README.md results); benches/unit/ring_latch.sp clamps the ring in the common-mode latched state and releases it: it leaves that state in 0.34 ns without the kick (the latch makes the state unstable), so that deck cannot also show the kick restarting it | start-up and the latched state's instability shown; the kick's own restart not shown |
| DR-10 benches too slow for CI | every bench prints ms_per_step; README.md gives each bench's time at each corner and the whole signoff run's on this machine. The loop bench no longer runs the whole core for the row's window: the settling run (125 devices, 2 ps steps, docs/notes/pfd-step-size.md) reaches lock and the 200 ns after it, and the whole core runs ten reference cycles only; in the CI run of README.md it took 14.8, 15.9 and 16.9 min at tt, ss and ff, and the whole signoff run 16.9 min ("Run times") | met: every bench within 20 min a corner, the run within 60 min |

## Cases of the second review (issue 4)

| case | what was done | state |
|---|---|---|
| 1 div_sel written after reset leaves the old band | the rule for the logic: div_sel's reset value is 01 (divide by 8, 4.0 GHz); any write of div_sel clears lock and ready and restarts the sequence from band search, also during a search; CTRL.start gates the sequence (0 holds it before band search). Written here and on the pending list | not built yet (logic) |
| 2 inwin returns to 1 before it is sampled | zq_lockwin stores each comparison in a flip-flop clocked at the end of the window and holds it until the next one: benches/unit/lockwin_hold.sp with a constant 500 ps error reads 0 at every sample 2 ns after ref (tt, ss, ff) | fixed |
| 3 no signal for vtrk's range end | the rule: zq_trk's range ends are compared by two comparators that report vtrk_hi and vtrk_lo to the logic, which reruns band search on either; not in this issue's cells (their ports are the architecture's) | still open, listed |
| 4 recovery when the reference returns | the rule for the logic: ref_lost asserts hold and hold_trk asynchronously; after 64 ref cycles with ref back, the sequence restarts from band search | not built yet (logic) |
| 5 tracking on before lock | zq_core has its own hold_trk for zq_trk, apart from the filter's hold; the loop bench keeps it at 1 (tracking held) through lock. The rule for the logic: release hold_trk only after lock = 1; lock_us at all three rates with the worst band-search residual comes with the model | port built; logic and model pending |

## Findings of the review of the first landing

| finding | what shows it | state |
|---|---|---|
| R1 the loop bench showed a precharged hold, not lock | benches/loop.py: the settling run starts where band search leaves the loop (filter and vtrk at vmid, tracking held) with the reference 0.5 ns ahead of fb and a frequency error (the band's frequency at vmid is not 16 x 250 MHz), runs until zq_lockwin's flag has held for 32 reference cycles and measures the next 200 ns (lock_ns, freq_err_ppm); the whole transistor zq_core runs ten reference cycles started in lock with fb about 15 ps behind: ring cycles per reference cycle (16 at every cycle), the sign of vctrl's correction and the power (README.md's results). The ring and dividers of the settling run are a stand-in that follows the ring's measured tuning table at the corner; the fitted real-number model and its phase step (row step_agreement) come with the model bench | shown at tt, ss and ff (CI run in README.md: 13.7, 15.3, 84.5 ppm); the whole core's start is not quite in lock (docs/notes/core-ten-cycles-start.md), and no figure judges the correction's sign yet |
| R2 the oscillator gain changes 4.5 times across the window | the settling run's stand-in follows the measured table over the whole window (seven points), so the loop bench sees the real gain; the control is not linearised yet | open (issue "Logic, fitted models, and lock from a phase error at every corner") |
| R3 the ring's strongest leg follows the quiet rail | not changed yet: vmid is still a divider of vdd | open (same issue) |
| R4 dividers checked only to 5 GHz | not changed yet | open (same issue) |
| R5 zq_pfd's header describes a reset delay that is not there | not changed yet | open (same issue) |
| R6 the cancellation gain cannot reach unity at ss | not changed yet | open (same issue) |
| R7 the detectors have no input swap | not changed yet | open (same issue) |
| R8 the cancellation path and R1 eat the jitter budget | not changed yet | open (the budget's issue) |
