# Logic: a synchronous reset in the ref domain did not shorten the flow

**What was tried.** The flow bench took 40.8 CPU minutes against its line of
15 (docs/notes/flow-route-cpu.md). The detailed router takes most of it, and
the logic mapped to 422 DFFASRHQNx1, the kit's only flop with an asynchronous
set and reset, each with a TIEHI cell on its unused pin. So rtl/ was changed
to need fewer of them:
- Every ref-domain flop now takes the synchronised reset rst_ref_n at ref's
  edges, as a plain flop. Ref runs in reset, and rst_ref_n stays low for at
  least two ref edges after rst_n rises, so each flop is cleared and released
  at the same edge as before.
- The asynchronous reset stays where a flop must clear with no edge of its
  clock: the two zq_rstsync synchronisers, the whole fb domain (fb's Gray
  counter and the watchdog's fb side), and the watchdog's acknowledgement
  (l1, lost_r), which the fb side reads.
- zq_lockdet has a parameter ASYNC_RST (1 by default). zq_logic sets it to 0.
  The loop bench's co-simulation wrapper (tb/zq_lockdet_cosim.sv) keeps 1,
  because its deck releases rst_n before ref's first edge
  (docs/notes/loop-lockdet-cosim-reset.md).
- Every output of zq_logic is forced to its reset value by gates from the
  asynchronously asserted rst_ref_n. That covers bias_en, kick, div_rstb,
  hold, hold_trk, cp_en, cancel_en, band, div_sel, vga_gain, dt_i, sk_i,
  dt_q, sk_q, det_sel, det_swap, cmp_clk, lock, ready and reg_rdata;
  cmp_swap is a constant. So the pins still take their reset state at once
  when rst_n falls, with no ref edge.

**What the runs show (tt; the flow has no corners).**
- The logic bench passes its 15 cases with failures = 0, and prints the same
  lines as the RTL before, word for word, apart from CPU. Its cpu_min was 3.01
  after and 1.62 before, on a busy machine; the simulations are the same.
- The reset test passes: 11998 checks at ref edges over 6000 cycles, the same
  count as before.
- The model bench at tt (--raw with the recorded block results, so that only
  the RTL differs) prints every figure identically: lock_us 2.36, lock14 to
  lock18 2.36, 2.34 and 2.356 us, dr1 46 of 46, dr2 and case3 the same to the
  last digit.
- With tests/faults/bandsearch_farther.patch applied, the logic bench gives
  failures = 6 (lock14, band_lo, band_hi, trk_hi, trk_lo).
- pytest: 270 passed.
- make gl, on this flow's 6_final.v: the reset test passes (11998 checks),
  and all 15 cases pass with failures = 0 (cpu_min 4.54). The lines it
  prints differ from RTL only where tb/zq_logic_gl.sv's header says they
  do. The wrapper now reads the flops at Q, under their new
  $_SDFF_ and $_SDFFE_ names.
- A scratch trace of all 21 outputs was run on the old and the new RTL. It
  used the reset test's stimulus, and once more with an added rst_n pulse
  while ref is stopped. At the end of every time step both RTLs give the
  same values, in both runs (1164 and 1131 changes). The only differences
  are glitches of zero width within one time step.

The flow, with the deck, on the changed RTL (2026-12-21 12:48 to 13:44 UTC),
against the CI run of fbb1334:

| figure | fbb1334 (CI) | this change |
|---|---|---|
| cells after synthesis (synth_stat) | 2772 | 2948 |
| DFFASRHQNx1 | 422 | 48 |
| plain flops | 0 | 350 DFFHQx4 + 25 DFFLQx4 (falling edge) |
| tie cells (floorplan's repair) | 425 TIEHI + 1 TIELO | 50 TIEHI + 1 TIELO |
| cell area after synthesis (um2) | 377.3 | 391.3 |
| cells in 6_final.v | 3346 | 3035 |
| router's passes 0 / 1 / 2 / 3 (CPU min) | 5.95 / 7.05 / 2.65 / 0.53 | 6.18 / 7.22 / 3.12 / 0.55 |
| violations after passes 0 / 1 / 2 / 3 | 742 / 73 / 40 / 0 | 653 / 58 / 45 / 6 |
| router's pass 5 ("stubborn tiles") | not needed | 10.9 CPU min, 6 to 0 violations, 3.2 GB |
| detailed router, 5_2_route.log (CPU min, user + sys) | 16.6 | 28.4 |
| global router, 5_1_grt.log (CPU min) | 2.5 | 3.8 |
| deck, 6_drc.log (CPU min; elapsed) | 17.8; 15.6 | 19.1; 17.2 |
| flow bench cpu_min / wall_min | 40.8 / 38.8 | 55.7 / 54.5 |
| setup slack slow / fast (ns) | 0.1493 / 0.2526 | 0.1575 / 0.2566 |
| hold slack slow / fast (ns) | 0.0287 / 0.0099 | 0.0311 / 0.0095 |
| route_drc_violations | 0 | 0 |
| deck markers | 119 | 115 |

The deck's markers by rule, fbb1334 then this change:
- M4.S.5: 38, then 18.
- M1.S.2, written under a blank category name: 35, then 47.
- M1.S.6: 12, then 7.
- LIG.LISD.S.7: 12, then 12.
- V1.S.4: 8, then 14.
- V0.S.1: 5, then 5.
- Others: 9, then 14 (LIG.S.4-5 2, LIG.SDT.S.8 2, M4.S.3 2, V4.M5.AUX.2 2,
  V5.M6.AUX.2 2, GATE.ACTIVE.S.4 1, V2.M3.AUX.2 1).

**Result: the flow is not shorter. It is longer: 55.7 CPU minutes against
40.8.** The router's first four passes cost about what they cost before
(17.1 against 16.2 CPU minutes). The layout's own difference is one extra
pass: the earlier passes left 6 violations (M2 end-of-line and keep-out, M3
spacing), and the fifth pass took 10.9 CPU minutes to clear them. The runs
also differ by the machine's spread of about 50 % in CPU time between two
runs of the same work (signoff/pending, row bench-cpu-spread). The global
router's 3.8 against 2.5 minutes, and the deck's 19.1 against 17.8, fall
within that spread.

**Cause, as far as these runs show.** The tie cells cost the router little:
each is a short net on a single pin. The cost of one pass follows the whole
routed design, about 3,000 instances either way. A flop with no reset pin
needs a gate in front of its D for the synchronous reset. Synthesis added
176 cells and wire length grew 2 % (8427 against 8259 um). Yosys mapped the
plain flops to DFFHQx4 and DFFLQx4 (0.3645 um2, nearly the 0.379 of
DFFASRHQNx1), not to DFFHQNx1 (0.2916 um2). So the flop area hardly fell
(154.9 against 160.0 um2 after synthesis) while the logic around it grew.
Whether the fifth pass comes from this layout or from chance in the router
has not been settled: there is one run of each.

**What is left.**
- The flop cell is chosen in flow/ (for example a DONT_USE of DFFHQx4 and
  DFFLQx4, so that the mapping takes DFFHQNx1 and DFFLQNx1): not tried here.
  If that is done, tb/zq_logic_gl.sv reads QN again.
- The router's line itself.
- Not merged: the RTL on main keeps its asynchronous resets, since the change
  lengthened the flow in this run and shortened nothing else (the branch's
  RTL, with every check above passing, was not kept on main).
