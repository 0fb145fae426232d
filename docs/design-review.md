# Design review: the project's table

Each finding of the plan's design review (the shared document "zapquadclock:
design review of the plan"), and each case of the second review of the plan
(issue "Cases from a second review of the plan"), with the test or run that
shows it and its state. "Shown" means the named run was made and printed the
figure given; "pending" names the part that will show it.

## Findings of the first review

| finding | what shows it | state |
|---|---|---|
| DR-1 band search lands a step off; rule | rtl/zq_bandsearch.sv: successive approximation (two coarse steps over 32 reference cycles, two over 64, each after 16 cycles' settling), then the nearer of the two bracketing bands by their counts; the logic bench's cases band_lo and band_hi land in the nearer band at both ends of the band range (the planted fault "farther band" fails them). The model bench sweeps the target over two bands in 0.25 % steps from reset with the RTL at every corner and prints the points locked and the worst vctrl margin (dr1_locked, dr1_total, dr1_margin_v in README.md's results); the osc bench's hold_margin_pct uses the same rule | shown (CI run in README.md) |
| DR-2 temperature drift beyond the window | zq_trk and the vtrk leg (benches/unit/trk_ugf.sp: unity gain 9.6 / 6.8 / 11.9 kHz); the osc bench's hold_margin_pct (row temp_hold); the model bench's 0 to 105 C ramp at x18 from a band searched at 0 C keeps lock at every corner (dr2_lock_held). The model's fit also shows that the re-tuned ring is now 3 to 4 % faster hot at tt and ss, so the drift runs the other way from the review's case | shown (CI run in README.md) |
| DR-3 lock judged by ref-clocked logic | zq_lockwin (benches/unit/lockwin_hold.sp); rtl/zq_lockdet.sv samples inwin on ref's falling edge, lock after 32 in a row, loss of lock only on a cycle slip or more than 2 counts (977 ppm) off over 2048 cycles; rtl/zq_fbcount.sv (Gray counter clocked by fb); rtl/zq_watchdog.sv (fb-clocked). Logic bench cases: fb_jitter (fb +-10 ps for 100 us, no loss of lock), step_lol (0.2 % step with the loop open: loss of lock, relock), ref_stop (lock and ready low within 100 ns, relock through band search), vddring_step (a 20 mV step in lock keeps the band). The loop bench's settling run detects lock with this RTL in d_cosim | shown (logic bench failures = 0, CI run) |
| DR-4 TIA and a pure gm-C canceller peak | benches/unit/canc_ac.sp with the slow delay loop closed (the replica and mixer as a measured controlled source): with the slow delay loop of review T1 (its integrator on the ladder taps, vrep's filter at 160 kHz, every reference on the buffered vcan0): high-pass pole 7.34 / 5.71 / 9.63 MHz, the delay loop's unity gain 17.1 / 8.5 / 25.6 kHz (more than 300 times under it), peaking 0.66 / 0.46 / 0.70 dB at tt / ss / ff (runs of 2026-12-22 on the cells of b033fbe; 6.96 / 5.51 / 9.04 MHz and 0.55 / 0.34 / 0.60 dB with the loop before). The enable step: zq_vga keeps running whatever cancel_en is, and cancel_en closes a switch from its coupling capacitor's far plate (precharged while off) onto vcan; the path bench's twenty mismatch copies step vcan by at most 0.14 mV 100 ns after cancel_en rises, 0.006 ps at the I cell (row path_enable_step, CI run of 1f5ed4e). The copies run with the VGA's clock held (its tail off; the step comes from the switches and the precharge network), not in a deck of ring, path and I cell: that deck's 110 ns cost more than the bench's CPU line | shown (CI run of 1f5ed4e); the ring-path-I-cell deck not run |
| DR-5 XOR detector sees only the mean skew | tests/test_measure.py::test_quad_dr5_duty_mismatch_splits_the_edges; zq_xorpd sel = 1; rtl/zq_iqcal.sv matches Q's edges (sel = 1) before the skew (sel = 0). The iq bench printing both edges per seed comes with the issue "I/Q correction with mismatch at every corner" | measurement and logic shown; iq bench pending |
| DR-6 comparator offset with per-decision swap | zq_xorpd and zq_dutydet have a swap port (review R7). The logic's swapped pass sets det_swap only and inverts the decision: with det_swap and cmp_swap both set the two inversions cancel and the comparator's offset stays in the mean (docs/notes/iqcal-swap-both.md; the model's equations agree). This departs from the architecture's wording ("both det_swap and cmp_swap set"), which does not remove the comparator's offset. Logic bench case cmp_offset: +-40 mV on both comparators, codes within 0.001 % of duty of each other | shown in the logic bench; the iq bench with mismatch seeds is pending |
| DR-7 one delay cell cannot reach the excursion | the path bench's vcan_ratio (row path_vcan_reach): the I cell's reach over vcan0 +- the swing vcan keeps (the VGA's linear range, where its gain is within 10 % of small-signal, less the copies' worst vo offset) over 1.5 x the tap excursion from the ring's supply sensitivity at the 4.0 GHz pick. An RC at the VGA's input (2 k, 45 fF a gate) takes the TIA's 2f ripple off its pair: at ff vo's range -87 / +108 mV, 25.6 / 0.61 / 1.05 at tt / ss / ff in the CI run of 1f5ed4e (16.6 / 0.61 / 0.85 in that of b38ebde). At ss one cell's vcan leg saturates on its fast side (2.81 ps over +142 mV against 1.5 x 3.08 ps): two cells on vcan in each I/Q path (6a3d6df, reverted) met the reach but the path's ps/V grew 2.4 to 3.7 times with band and corner, so the one table's gain failed (docs/notes/dcell-two-cell-path-gain.md); the I/Q cells resting below vcan0 reach at best 0.89 to 0.97 at ss by ring runs (docs/notes/zq_vga-input-rc-reach.md) | met at tt and ff; open at ss (signoff/pending path_vcan_reach) |
| DR-8 quarter-period replica noisier than the ring | zq_rdelay with k = 4 cells, now held at the mixer's null by the slow delay loop (its vcan legs on vrep), so its distance from T/4 no longer matters. New: below the high-pass pole the replica's delay noise reaches the output amplified about 300 times, not 4 (docs/notes/path-noise-replica-loop.md). With the delay loop's references on vcan0 (review T1) the bias and zq_vcref reach ring and replica alike and drop out of the path's noise; the delay loop's own parts are 0.21 + 0.21 ps at tt (CI run of 1f5ed4e). budget.py and the replica-to-ring ratio come with the budget | the delay loop's part shown; budget pending |
| DR-9 ring latched in common mode | the osc bench starts the ring from power-up in bands 0 and 15 at both window ends (start_ns_max); benches/unit/ring_latch.sp with vcan0 from the bias: the ring leaves the latched state 0.17 / 0.23 / 0.27 ns after release | shown |
| DR-10 benches too slow for CI | every bench prints its ms a time point, CPU minutes and largest number of processes at once; README.md's "Run times" gives them from the CI run, with each bench's wall minutes. In the CI run of fbb1334 (osc at 6.69 ms a time point at tt): osc, model and logic within their CPU lines, the loop bench at tt and ss within 25 CPU minutes, at ff 30.2; the flow bench 40.8 against 15; make test 49.6 minutes. In the CI run of ccc1cd1, on the machine at 11.85 ms a time point for the same osc decks: only the logic bench within its line; make test 46.2 minutes. In the CI run of 04753a0 (9.34 ms): osc, model and logic within their lines, loop 25.0 / 25.0 / 26.9, flow 46.1; make test 42.4 minutes (review S5 below). In the CI run of 1f5ed4e (3.85 ms a time point at tt): every bench but the flow within its CPU line (osc 2.8 to 3.4, model 4.9 to 5.3, loop 9.3 to 9.7, path 3.5 to 4.7, logic 1.2; the flow 16.4 against 15); make test 14.9 minutes | open (the flow, and the benches' CPU against the machine's speed; signoff/pending flow-bench-time, bench-cpu-spread) |

## Cases of the second review (issue 4)

| case | what shows it | state |
|---|---|---|
| 1 div_sel written after reset leaves the old band | rtl/zq_regs.sv and rtl/zq_seq.sv: a write that changes div_sel (or the manual band) clears lock and ready and restarts from band search, also during a search; CTRL.start = 0 holds the sequence before band search. Logic bench cases divsel_search and start_hold. A write of the same value does not restart (docs/datasheet.md, registers) | shown (logic bench) |
| 2 inwin returns to 1 before it is sampled | zq_lockwin holds each comparison until the next: benches/unit/lockwin_hold.sp (tt, ss, ff) | fixed |
| 3 no signal for vtrk's range end | zq_trk has hi and lo (benches/unit/trk_flags.sp: hi at 0.590 / 0.560 / 0.619 V, lo at 0.110 / 0.105 / 0.116 V, 10 % of the range from each end); zq_core passes them as trk_hi and trk_lo; the logic reruns band search on either (logic bench cases trk_hi, trk_lo); the model bench's case 3 (warming 0 to 105 C while vddring falls 0.735 to 0.665 V) keeps lock at every corner, so its rerun path was not needed there | shown |
| 4 recovery when the reference returns | rtl/zq_watchdog.sv: ref_lost clears lock and ready at once and asserts hold and hold_trk, pump off; 64 cycles after ref is back the sequence restarts from band search (logic bench case ref_stop) | shown (logic bench) |
| 5 tracking on before lock | the logic releases hold_trk only after lock (checked in every logic bench case); lock_us at x14, x16, x18 with the worst band-search residual in the model bench (row lock_time) | shown (CI run in README.md) |

## Findings of the review of the first landing

| finding | what shows it | state |
|---|---|---|
| R1 the loop bench showed a precharged hold, not lock | benches/loop.py: the settling run starts where band search leaves the loop (filter and vtrk at vmid, tracking held, the band's own frequency at vmid) with the reference 0.5 ns ahead of fb, and the logic's lock detector (rtl/zq_lockdet.sv in d_cosim) decides lock: 596 / 597 / 468 ns after release, 22.9 / 62.9 / 4.5 ppm over the next 200 ns at tt / ss / ff; the 100 ps reference step, in a run of its own from a lock state the bench finds (fb's lag flat within 1 ps over 100 ns before it), agrees with the fitted model within 3.9 / 3.4 / 8.4 % of the step over 200 ns (row step_agreement; the same figures as over 400 ns in the CI run of fbb1334). The whole core's ten cycles (benches/loop_core.py) start from the core's own operating point with the reference 20 ps ahead of fb: the pump's correction with the phase error (corr_sign +1) and 16 ring cycles between consecutive fb edges in each of the ten at every corner. All from the CI runs of fbb1334 and ccc1cd1 (the same figures) | shown |
| R2 the oscillator gain changes 4.5 times across the window | zq_dcell's loop leg: a longer nmos (L = 80 nm) beside a pmos that sources into vsn at the window's foot (docs/notes/dcell-kvco-weak-inversion-foot.md, dcell-kvco-short-leg-top.md, ring-kvco-ss-overlap.md); the osc bench prints kvco_min, kvco_max and their ratios to the vmid value: 0.75 to 1.03 at every corner and band; zq_lpf resized from the new gain (R1 6.7 kohm, C1 19 pF, C2 1.19 pF). The model bench prints fc and phase margin over the window for N = 14, 16, 18 and the R, C spread: in the CI run of 7c6f1f9 fc fell to 2.1 MHz and the margin to 48 degrees at ss. The bench then took the pump current at the same end of rfac as R1 (zq_bias's unit follows its resistor), and zq_cp's current went from 30 to 41 uA at tt; with the osc deck's stage-1 load as zq_core has it, the model bench by hand (runs/int, 2026-12-21) gives fc 4.76 to 6.65 / 3.11 to 5.09 / 4.87 to 6.92 MHz, margin at least 61.0 / 56.1 / 61.0 degrees at tt / ss / ff; osc bench by hand the same day: Kvco 0.90 to 1.09 / 0.86 to 1.04 / 0.80 to 1.02 of its vmid value (docs/notes/loop-fc-spread.md) | Kvco within +-30 % met; fc and margin met at every corner (model bench in the CI run of ce1e9b1: the same figures); Kvco's magnitude (2.5 GHz/V at tt) over the 1 to 2 target |
| R3 the ring's strongest leg follows the quiet rail | new leaf cell zq_vcref: vcan0 = the bias unit's nb through 400 kohm / 1 pF (pole 0.29 to 0.54 MHz), shorted in hold (benches/unit/bias_vcref.sp); the osc bench prints the ring's sensitivity to vdd beside vddring's: -4.3 / -3.3 / -4.3 %/V within 4 ns of a step, 36.7 / 56.8 / 23.9 %/V settled (nb itself moves with vdd) | fast path met; settled sensitivity over 30 %/V at tt and ss (open) |
| R4 dividers checked only to 5 GHz | benches/unit/div2_max.sp: zq_div2 at 7.9 GHz into zq_div789 at 3.95 GHz divides by 2 and by 18 at tt, ss, ff; benches/unit/div789.sp: 7, 8, 9 exact at 2.25 and 3.95 GHz; no circuit change was needed. The ring's top (band 0, window top) is 5.72 / 4.79 / 6.62 GHz | shown |
| R5 zq_pfd's header describes a reset delay that is not there | zq_pfd has an inverter pair with gate-capacitor loads between the NAND and the reset driver (12.2 / 16.3 / 9.7 ps); reset pulse 37.6 / 48.6 / 31.1 ps (benches/unit/pfd_reset.sp); without it 25.4 / 32.3 / 21.4 ps. The header says what is there | shown |
| R6 the cancellation gain cannot reach unity at ss | zq_vga's code law (24 + m)(1 + 4/3 e) tail units, 4.2 % steps at most, 5.3 x from code 0 to 63, on a reference switched at the ring's rate (S2); the path bench's gain rows: 0.827 to 1.097 in every band at every corner with the one table (CI run of 1f5ed4e; 0.834 to 1.061 in that of b38ebde, before the VGA's input RC) | met (CI run of 1f5ed4e) |
| R7 the detectors have no input swap | zq_xorpd (a mux ahead of each gate input) and zq_dutydet (a mux on each inverter input) have swap; benches/unit/xorpd_swap.sp and dutydet_swap.sp with mismatch (15 mV, seed 11): the straight-and-swapped mean leaves at most 0.7 mV of up to 3.9 mV (xorpd, sel 0), 0.11 mV (sel 1) and 0.33 mV (dutydet) | shown |
| R8 the cancellation path and R1 eat the jitter budget | the path's part: the mixer at 540 ohm and a quieter TIA bring the path without the delay loop to 0.68 / 1.00 / 0.48 ps (benches/unit/path_noise.sp, noise helper's runs of 2026-12-21; docs/notes/path-noise-ss-floor.md); with the slow delay loop closed the path bench's .noise read 4.15 / 4.33 / 2.63 ps at tt / ss / ff (CI run of b38ebde), and after review T1's fix 0.71 / 0.97 / 0.46 ps with the VGA's share in it (row path_noise, CI run of 1f5ed4e; by source in docs/datasheet.md): the mixer's 0.81 ps at ss is over the line alone. R1's part comes with the budget bench | met at tt and ff; open at ss (signoff/pending path_noise); budget open |

## Findings of the review of the second landing

| finding | what shows it | state |
|---|---|---|
| S1 the cancellation path sits at its rail | the DC removed at its source: zq_oscan's slow integrator drives the replica's vcan legs (vrep), so the replica sits at the mixer's null whatever the corner, band, quiet rail or mismatch (Rbp's current injection is gone). The path bench: the mixer's mean current from short RF runs of the ring, replica and mixer with its outputs held at the TIA's input level, the TIA, canceller and VGA by .op through a Norton source closed by a secant; in the CI run of 1f5ed4e vrep sits -14 to +9 mV from vcan0 at tt and ss and -21 to -28 mV at ff (picks and the quiet rail +-5 %), the worst case with the twenty copies' mean and 3 sigma takes 8 / 18 / 12 % of vrep's range (row path_dc_3sigma); every node's largest share of its range is 0.25 / 0.15 / 0.42 (row path_dc_use: vo, which the DC servo holds within 37 mV of vcan0 against a linear range of -87 / +108 mV at ff with the VGA's input RC). The loop bench's whole core starts the path at that point (benches/path.py core_path_op) | met (CI run of 1f5ed4e) |
| S2 one gain table cannot hold the path gain across corners | zq_vga's unit current from a capacitor switched at the ring's rate (the divider buffer's outputs), so G follows Csc x Rf x f and the path gain is a ratio of like quantities (R, C and the band's frequency cancel); one table for every corner from model/vga_table.py (per band: the delay cell's relative sensitivity grows in the slow bands; each band aimed at 1.114 at tt, the middle in ratio of 0.8..1.2 over the corners' and the copies' spread about tt: docs/notes/vga-table-target.md; codes 35 to 11), the logic's reset values; the path bench checks all 16 bands at every corner at the band's frequency there: path gain 1.093-1.126 / 0.961-1.032 / 1.010-1.136 and phase within 6.7 / 12.7 / 1.4 degrees at tt / ss / ff (rows path_gain_low, path_gain_high, path_phase, path bench by hand on 2026-12-23, branch h/table; 1.034-1.097 / 0.827-0.986 / 0.957-1.092 with the table aimed at 1 in the CI run of 1f5ed4e, and 0.797 at ss's band 0 in runs of 2026-12-23 on branch h/u4; the VGA's input RC adds 3 to 5 degrees); the planted VGA-polarity fault reads 171.7 degrees (benches/path.py --phase-check at tt on a patched copy, 2026-12-22; the faults check of the CI run of 1f5ed4e caught it) | met (path bench by hand on 2026-12-23, branch h/table; a CI run to follow) |
| S3 the I/Q trims cannot hold the error plus the comparator's offset at ff | the issue "I/Q correction with mismatch at every corner" | open |
| S4 acquisition can hang with no flag | the logic's half: ACQ times out after 1024 ref cycles (about 6 times the slowest acquisition of the fitted models) and restarts from band search; the 4th time-out in a row sets ACQ_STAT.acq_fail (sticky, write 1 to clear), the retries go on (rtl/zq_seq.sv, rtl/zq_regs.sv; docs/notes/acq-timeout.md). The logic bench's case acq_timeout (fb +-100 ps from reset, so lock never comes): five time-outs of 1024 cycles each, six band searches, acq_fail 0 after 3 and 1 after 4, cleared during the 5th try and set again at its end, then with fb clean lock and ready, the count 0 and the flag kept until written 1, no model assertion. The pump's offset over mismatch seeds at every corner comes with the spur bench | logic's half shown (case acq_timeout); the pump's offset open |
| S5 CI has no room for the benches to come | README.md's run-time table from the CI run of 04753a0: every ngspice and Icarus process of every bench draws from one machine-wide limit of as many processes as cores (benches/zq.py, tests/test_slots.py; the flow's routers hold four, one a thread); each bench prints its CPU minutes and largest number of processes at once. CI run of fbb1334 (osc 6.69 ms a time point at tt): osc 5.4 to 5.8 CPU minutes a corner (8 wanted: short runs read on every stage's edges, docs/notes/osc-bench-cpu-line.md), model 6.9 to 7.3 (12: docs/notes/model-fit-cpu.md), loop 20.4 / 19.7 / 30.2 at tt / ss / ff (25: docs/notes/pfd-step-size.md), logic 1.9 (5), flow 40.8 (15: docs/notes/flow-route-cpu.md), make test 49.6 minutes (45). Since then the loop bench's step is compared over 200 ns and the core at ff runs in 4 ps steps (19.1 / 18.6 / 23.3 at fbb1334's ms a time point, docs/notes/loop-bench-cpu.md) and the flow's routers run on four threads. CI run of ccc1cd1, the machine at 11.85 ms a time point for the same osc decks: osc 8.6 to 9.9, model 11.8 to 12.9, loop 29.1 to 30.9, logic 2.7, flow 42.9 CPU and 29.8 wall minutes; the faults 1.3 minutes; make test 46.2 minutes, the DRC deck's one-core tail last (docs/notes/make-test-time.md). CI run of 04753a0 (same code but comments; 9.34 ms a time point): osc 7.2 to 7.9, model 9.0 to 9.6, loop 25.0 / 25.0 / 26.9, logic 2.5, flow 46.1 CPU and 31.2 wall minutes, CPU sum 175.6; the faults 1.3 minutes; make test 42.4 minutes | open (the loop bench at every corner and the flow over their CPU lines; the lines and make test hold only on the machine's faster runs; signoff/pending) |
| the core run's ring-cycle count aliases | benches/loop_core.py counts the ring's own rising edges (stage 3, differential) between consecutive fb rising edges, and fails when fb's first edge lands more than a quarter ring cycle from where the start placed it; 16 ring cycles in each of the ten at tt, ss and ff in the CI run of fbb1334 (rows core_count_min, core_count_max) | fixed |
| the model's lock_frequency assertion keeps the old div_sel for a write just before hold rises | model/zq_core_m.sv clears the check's state (lock_m, closed_lock, its 64-cycle window and reference counts) on any change of div_sel. The logic bench's case divsel_hold: a write x16 -> x18 in ready timed so that the model's window closes at the negedge between the write and hold's rise (hold rose 1 ref cycle later), and a write at band search's end: one restart each, lock at x18, no assertion; on the model before the fix the first write fired lock_frequency (ring 4.0 GHz against 4.5 GHz, -111112 ppm) | fixed |
| VGA_TABLE resets to one code, right only at tt | the cancellation path's issue (one table for all corners, S2) | open |
| the VGA's own offset and G x the TIA's residual on vo; its enable transient overlaps the I/Q calibration | the cancellation path's issue | open |
| the release of hold_trk is a frequency step that drops inwin after lock | the model bench's cancel run (from reset to the I/Q correction, review T5) prints trk_release_pe_ps, fb's largest phase error from hold_trk's release to cancel_en, and trk_release_inwin_drops (README's results); a whole-core run of the release not run | shown in the model; the whole-core run open |
| zq_lpf's header derived R1 and C1 from a 29.6 uA pump | analog/zq_lpf.sp's header redone for 40.8 / 36.1 / 49.7 uA at tt / ss / ff with the netlist's R1, C1, C2 (fc by the simple formula 6.9 / 5.1 / 7.5 MHz; arithmetic) beside the model bench's crossover over the window, the ratios and the R, C spread (rows loop_fc_low, loop_fc_high, loop_pm in the CI run of fbb1334) | fixed |
| loop.py's copied C1/C2, two .ops for one start, the nearest-edge label | benches/loop_core.py: C1/C2 from the fitted model of the same run (P_C1 / P_C2), one .op of the pump's and the path's cells (start_op), the label "ck_i's rising edge nearest the reference's, signed" | fixed |

## Findings of the review of the third landing

| finding | what shows it | state |
|---|---|---|
| T1 most of the path's noise is the bias's, through Ci2 | zq_oscan's Ci2 and Cq return to vcan0, which zq_vcref now buffers (a follower, so vcan0 is stiff enough to carry them), and the integrator reads the ladder taps (the delay loop six times slower, Ci 30 pF, Rf 5 k, Cq 200 pF: kT/Cq lowered, the integral slowed without a larger resistor); the path bench's Norton source follows vrep - vcan0. The path bench prints the noise by source at every corner (README's results, rows path_noise; docs/datasheet.md's table): 0.71 / 0.97 / 0.46 ps at tt / ss / ff, the bias and zq_vcref under 0.01 ps, Rf and Cq 0.21 / 0.21 / 0.14, the integrator 0.21 / 0.22 / 0.13, the TIA 0.25 / 0.37 / 0.15, the mixer 0.58 / 0.81 / 0.38 (CI run of 1f5ed4e). Attempts and the start-up cost of a larger vcan0 filter: docs/notes/path-noise-delay-loop-references.md | fixed at tt and ff; ss open (the mixer's floor, signoff/pending path_noise) |
| T2 at tt the ripple row is decided by the path's operating point | benches/ripple.py: the path closed in the bench's own deck by check runs (U3), the main run checked steady before a figure is printed (the mixer's halves, vp - vn against a third of the VGA's linear input, vcan0's halves, fb's lag, the path's gain halves). CI run of bd75ff2: the path in range at every corner (vp - vn's mean +0.45 / +0.35 / -0.45 mV against 4.5 / 3.8 / 5.2 mV); ss prints suppression_db 6.03 dB; tt would read 7.93 dB (lag 1.03 ps) and ff 6.77 dB (gain halves +3.4 %), not shown; with two pre-runs (CI run of 1e8a976) tt prints 7.59 dB and ss 6.12 dB, ff would read 6.63 dB (gain halves +4.8 %), not shown; the CI run of 67f6d99 before: vp - vn -79..+20 mV at tt | open (row ripple pending at ff) |
| T3 the jitter row fails at tt and ss on the path alone | the path's part after T1 is in the path bench (above); the budget by source comes with the issue "The jitter budget by source" | open (budget not built) |
| T4 the ripple bench as planned does not fit | benches/ripple.py: the detectors and comparators and the Q buffer with its receivers cut to the loads they present (measured, printed), restarts from the deck's own runs in place of long settling, one 2 ps step, five whole ripple periods with the line and sine fitted jointly; make ripple-off at every corner (no row judges it). CI run of bd75ff2: 15.2 / 14.6 / 15.6 CPU minutes at tt / ss / ff against 20 (38.2 / 20.2 / 28.2 in that of 67f6d99); with the second pre-run 20.3 / 19.7 / 20.9 in the CI run of 1e8a976 and 21.0 / 20.1 / 21.9 in that of 1615977, 21.0 / 20.1 / 21.8 in that of d5bdb17 | open (ripple-bench-time pending) |
| T5 cancellation turns on before the delay loop has settled | rtl/zq_seq.sv and rtl/zq_regs.sv: CANC_WAIT (0x08, units of 256 ref cycles, reset CANC_WAIT_RESET = 100, 102.4 us): cancel_en rises only after lock and CANC_WAIT x 256 ref cycles from band search's end (the last band change), the I/Q correction 64 cycles after it; every restart restarts the wait. Logic bench case canc_wait (the reset value: 25600 cycles from band search's end; a div_sel write during the wait restarts it; a shorter value written during the wait honoured; cancel_off keeps cancel_en low and ready comes) and the same checks in every case (failures = 0). The model bench prints canc_tau_us (from canc_ac's f_u), canc_wait_us, canc_wait_tau and cancel_on_us per corner (README's results). The path bench's stage 7 runs the delay loop from the end of band search (from its power-up state, vrep at vcan0, and from the neighbour band's null) to that wait and 1 us more: vp - vn -0.95 / -2.98 / -0.56 mV at cancellation on from the power-up state, at most 0.14 of the VGA's input range (CI run of 1f5ed4e) (row path_settle_use). benches/unit/replica_loop_start.sp from power-up at every corner: within 0.1 mV of the null at 42.6 / 58.7 / 50.9 us (runs of 2026-12-22 on b033fbe's cells) | fixed |
| smaller: the architecture's port table misses vrep and ckp/ckn | the cells and tests/test_netlist.py carry them; this issue adds vcan0 to zq_oscan and vdd to zq_vcref (T1); the shared architecture is not the project's to edit | open (named in the closing note) |
| smaller: DR-8's amplification is about 300 below the pole | docs/notes/path-noise-replica-loop.md; the path bench's noise by source (T1) | shown |
| smaller: flow_drc out of reach with the platform's deck | the locked limits mark it out_of_reach (copied with this issue); signoff/pending says so with its best figure; the markers placed by the routing come with the issue "The logic's DRC, files that read as a chip team's, and a release-ready sign-off" | out of reach (locked); routing markers open |
| smaller: no fault moves a row of the model | not in this issue | open |
| smaller: the cells' headers have grown into notebooks | zq_oscan's and zq_vcref's headers are one line now; the rest with the issue "The logic's DRC, files that read as a chip team's, and a release-ready sign-off" | open |

## Findings of the review of the fourth landing

| finding | what shows it | state |
|---|---|---|
| U1 the ripple deck changes its time step where the window opens | benches/ripple.py: one 2 ps step (STEP) from t = 0 in every run, the band's ring runs included; check_run refuses a run whose largest step in any 1 ns block is not STEP (tests/test_ripple.py: a paced run and a step that changes mid-run exit 1 with that reason and no figure). CI run of bd75ff2 (clean clone): the mixer's means in the window's halves -6.3 / +2.0 / -6.1 nA apart at tt / ss / ff (within 20), vp - vn's mean +0.45 / +0.35 / -0.45 mV over the window, within +0.28..+0.54 / +0.32..+0.40 / -1.15..0.00 mV over each ripple period (within +-5); the floor at tt (the tap's residual after its line and sine, same run) 0.126 ps against pp_tap 3.27 ps | shown |
| U2 zq_vcref's filtered input starts below its steady state | the free and warm runs hold nf on nb; the first restart sets nf at nb's running mean with vcan0 moved as much; later restarts leave it (docs/notes/ripple-restart-start.md, attempts 2 and 3). CI run of bd75ff2: vcan0's means in the window's halves -4.0 / -2.9 / -5.5 uV apart at tt / ss / ff (within 10) | shown |
| U3 the closure nulls a transient; the reference away from the loop's equilibrium | check runs of two reference edges take out the ring's error, the pump's charge (the reference moved by it over the pump's slope) and vp - vn's equilibrium one by one, printing vctrl's, vcan0's and vp - vn's slopes a cycle beside the mixer's mean; a pre-run under the ripple (five reference cycles) sets the main run at the loop's equilibrium under it (attempts 4, 7 and 8). CI run of bd75ff2: fb's lag, the ripple's sine removed, flat within 1.03 / 0.42 / 1.00 ps over the window at tt / ss / ff (within 1: tt over by 0.03 ps; vctrl still rose 35 uV between the halves); with two pre-runs (CI run of 1e8a976) 0.57 / 0.12 / 0.75 ps; measured over the window, not from the closure's last cycle | shown (CI run of 1e8a976) |
| U5 the VGA's unit current starts from a stopped clock | the VGA's nodes from its own clocked run (benches/path.py vga_gain, the state kept), its servo and output network from an .op at the running levels, its switched reference as it ran (VGA_SWITCHED). CI run of bd75ff2: the path's gain from the two fitted sines in the window's halves -1.1 / +0.01 / +3.4 % apart at tt / ss / ff (within 2: ff over; vp - vn decays from -1.9 mV through the window at ff, the closure not closed there); CI run of 1e8a976: +0.25 / +0.42 / +4.8 % | open (ff; row ripple pending) |
| U6 vcan0's own noise reaches the ring through every cell's vcan leg, and nothing cancels it | not in this issue: the budget (the issue "The jitter budget by source") carries vcan0, vctrl, vtrk and nb as sources through the ring's measured gain from each; no run of this project has measured vcan0's share yet | open |
| U7 the TIA's reset kicks it when released | no reset on the TIA: every run restarts from an earlier run's last point (every node without '#' in .ic, no uic, the reference shifted by the elapsed time modulo its period); only the warm-up runs hold the TIA's inputs, and the first check run starts vp - vn at minus the jump they take when let go. CI run of bd75ff2: vp - vn and the mixer's mean over each ripple period from the start printed (at tt +0.17..+0.54 mV and -1.7..+8.1 nA; ss +0.32..+0.51 mV, -0.8..+4.7 nA; ff -1.94..+0.01 mV, -16.1..+3.0 nA) | shown |
| found with U1 to U7: the loop bench's whole-core runs started with uic | zq_oscan's and zq_vga's long gates on nb (review U4) kicked nb by 46 mV from uic, and the loop bench failed at every corner in the CI run of 482461f; the runs start from an operating point (docs/notes/loop-core-start-op.md), at 2 ps at ff (4 ps stopped three of its four runs there) ; CI run of 92b4cb0: every row of the loop bench met at every corner (lock 21.2 / 62.5 / 4.9 ppm, core counts 16 and 16, correction 1), 12.7 / 11.7 / 15.9 CPU minutes; at tt the ten cycles' run now starts 1231 ppm slow (core_start_ppm; -1.3 and -1.7 at ss and ff, +139 at tt before), after a third pre-run at +1340 ppm: the pre-runs' correction along vcan0 is to be looked at | fixed (rows met); the start at tt open |
| found with U1 to U7: the ripple deck's path gain reads about half the path bench's | the deck's fitted sines give 0.64 / 0.52 / 0.58 at tt / ss / ff (CI run of bd75ff2) against the path bench's 0.96 to 1.14 in the same run: the path bench takes the conversion from full-swing squares and the I cell's ps/V at its own output (docs/notes/ripple-restart-start.md) | open (later work on the path bench's gain rows) |
| U4 the delay loop leaves the VGA's input several times beyond its range under mismatch | zq_oscan's integrator reads the whole vp - vn (Rin 48.8 M keeps its rate: canc_ac's unity gain 17.0 / 8.5 / 25.6 kHz, peaking 0.66 / 0.47 / 0.71 dB, high-pass 7.35 / 5.71 / 9.64 MHz), its OTA a 2048-fin L=160n pair on a degenerated mirror with a second stage that copies it and a tail and sink at L=1280n (docs/notes/zq_oscan-dc-at-vga-input.md). The path bench's twenty copies now run with each VGA's tail at its running current and one .ac gives each copy's VGA gain and path gain at its own DC; that showed zq_vga's DC servo out of range (rebuilt: docs/notes/zq_vga-servo-range.md). Path bench, runs of 2026-12-23 on branch h/u4: vp - vn 0.55 / 0.55 / 0.54 mV sigma, 1.24 / 1.39 / 1.18 mV at most (26.0 / 25.7 / 26.4 and 52 to 53 before), mean +- 3 sigma 0.29 / 0.35 / 0.32 of a third of the VGA's linear input (-16.8..+18.2 / -19.9..+13.0 / -14.8..+17.4 mV; row path_dc_vin; the first design read 14.6 / 16.5 at tt / ss with the same bench); the DC takes at most 0.24 / 0.18 / 0.31 % of a copy's VGA gain; the worst copy's path gain 0.843 / 0.807 / 0.792 (row path_copy_gain; the first design 0.040 / 0.014 at tt / ss): at ff under 0.8 by the VGA's own gain mismatch, not the DC; the path's range in mixer current -75..+81 / -74..+48 / -88..+103 nA (95 / 86 / 79 ppm of ring against replica). With the VGA table aimed at 1.114 (docs/notes/vga-table-target.md; path bench by hand on 2026-12-23, branch h/table): the worst copy 0.941 / 0.873 / 0.843, the DC mean +- 3 sigma 0.29 / 0.38 / 0.32 of a third of the VGA's linear input (-16.9..+18.2 / -19.9..+11.9 / -14.9..+17.4 mV) | fixed (path_dc_vin and path_copy_gain met, path bench by hand on 2026-12-23, branch h/table) |
| found with U4: the path bench read the VGA's gain before it had settled | each pick's VGA transient starts from its own DC state (docs/notes/path-vga-start-state.md); path_gain_low at ss then reads 0.797 (0.798 for the first design's cells with the same bench), not 0.8035; with the VGA table aimed at 1.114 (docs/notes/vga-table-target.md) it reads 0.961 at ss (path bench by hand on 2026-12-23, branch h/table) | fixed (path_gain_low met, same run) |
| found with U4: the ring sweep's kd moves with the step of a rerun | at tt band 0's ring run stops at a fast edge after a 10 uV change of vcan0 and reruns at 3.75 ps: kd -21.8 against -25.2 ps/V, band 0's path gain 0.855 against 0.995 (docs/notes/path-vga-start-state.md); model/vga_table.py's P_U takes the 3.75 ps reading (with it band 0 at ss reads 0.933 of tt, as the other bands do, 0.87 to 0.93; with -25.2, 0.81), and on the table aimed at 1.114 band 0 at tt would read 1.26 with the 5 ps reading against 1.093 printed (docs/notes/vga-table-target.md) | open |
