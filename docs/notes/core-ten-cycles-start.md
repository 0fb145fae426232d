# Ten cycles of the whole core: the start is not quite in lock

**Failed:** the loop bench's last run, ten reference cycles of the whole
transistor zq_core "started in lock" with fb about 15 ps behind the
reference, counts 16 ring cycles in every reference cycle at tt, ss and ff,
but fb does not stay near its start (benches/loop.py by hand, 2026-12-20,
fb's lag behind each reference edge in ps):

| corner | first | last | vctrl's mean against its precharge |
|---|---|---|---|
| tt | 17.0 | 0.2 | -535 uV |
| ss | 10.2 | -65.8 | -2323 uV |
| ff | 17.5 | 23.5 | +148 uV |

At ss the ring runs about 0.2 % fast through the run; at tt fb moves 17 ps
earlier while vctrl's mean stays half a millivolt below its precharge,
i.e. the phase moves through something other than the pump.

**Cause, as far as it was traced (not proven by a run):** the precharge
comes from pre-runs of the core with the pump off, which read the ring's
frequency from 3.5 to 7 ns after power-up (around the divider's release at
5 ns), while the ten cycles run from 7 to 47 ns. Over them vmid, the
1 kohm / 1 kohm divider of vdd that is vcan0 of every ring stage, moves by
1 to 2 mV (0.351 to 0.349 V in one tt run, 0.351 to 0.352 V in the next),
and the ring's strongest leg sits on it: finding R3 of the review of the
first landing. No run has yet held vmid fixed to show that this is the
drift. Besides, the settling run, whose ring is the stand-in, locks with fb
ahead of the reference (-9.6 ps mean over the 200 ns after lock at tt,
-6.9 ps at ss, -3.1 ps at ff): the pump's static offset, which a start with
fb 15 ps behind does not meet.

**Fix:** not made here. The run's figures (ring cycles per reference cycle,
fb's lag at the start and the end, vctrl's mean against its precharge,
power) are printed as measured, and no figure judges the correction's sign
yet. R3 (vcan0 of the ring from a filtered level) and the project's own rows
for this run come with the issue "Logic, fitted models, and lock from a
phase error at every corner"; the start should then take the settling run's
locked phase offset, and the pre-runs should read the ring where the ten
cycles run.

## Traced further (2026-12-20, third session): the pump's up current is off in the whole core
With the re-tuned cells the ten cycles showed it plainly: at tt the pump's
net charge went down while fb lagged, by the same amount with fb 20 ps or
200 ps behind, and further down with fb 100 ps ahead (core runs by hand in
runs/lead, not committed): the up pulses did nothing. A short core run that
wrote the pump's nodes showed that zq_cp's gate node g (the pmos source's
gate, behind 200 fF to vdd, set by the pump's replica loop) sat at 0.80 to
0.94 V, above the 0.7 V rail, so the up source was off, and the dummy branch
dum sat at 0.08 V instead of following vctrl.
**Tried, none of which moved g below the rail within the ten cycles:**
precharging the pump's and its amplifier's nodes from their operating point
at vctrl (a .op deck); the quiet rail present from t = 0 instead of ramped;
bias and pump enabled at 0.1 ns instead of at the divider's release.
**Not found:** why the same zq_cp, zq_cpamp and zq_bias work in the
settling run (it locks from fb 0.5 ns late, which needs the up current) and
not in zq_core. The whole-core runs are back as they were (supplies ramped,
pump on at the divider's release); the project rows core_correction and
core_count_min stand on signoff/pending with this note as their reason.

## Cause found after the CI run (2026-12-20, by hand, runs/lead/core4, not committed)
With uic, ngspice takes every capacitor's initial charge from the `.ic`
values, with all other nodes at 0 V. zq_cp's Cc (200 fF from g to vdd)
therefore starts with g's `.ic` across it, or 0 V without one. Once vdd is
there, g sits about 0.7 V higher than meant: 1.068 V at t = 0+, with g's
`.ic` at its 0.369 V operating point and vdd present from the start. The
pmos source stays off until the replica loop pulls g down, about 100 ns
later. The settling run starts the same way; it only has time to recover.

Shown at tt: g's `.ic` set to its operating point less vdd (-0.330 V) and
the pump's other nodes from their .op. C1 then moved -12 uV over the ten
cycles (-452 uV before), and fb's lag stopped growing after about six
cycles. The run still starts about 1100 ppm off (the pre-runs' prediction)
and ends with corr_sign -1.

**Next:** carry this into core_body and the settling deck, and rerun all
three corners; take core_* off signoff/pending only if every row passes.

## A start in lock from the core's own operating point (2026-12-21, by hand, runs/core)
**What was tried, in this order** (benches/loop.py, core_in_lock at tt,
ss and ff with the CI run's settling figures as inputs: band 4 / 1 / 9,
vlock 0.3079 / 0.2256 / 0.3386 V, k_fit 2.48 / 1.81 / 2.79 GHz/V):

1. The core powered from t = 0: every source (supplies, enables, codes) at
   its level from the start and in `.ic`, so a capacitor to vdd starts with
   its operating point across it; zq_bias, zq_vcref, zq_pfd (in reset),
   zq_cp (enabled), zq_cpamp and zq_trk (held) precharged from an .op of
   those cells at the precharged vctrl (pump_op); the pump enabled from
   t = 0; the ring kicked at 1 ns; the pre-runs identical to the ten
   cycles' run up to the reference's first edge (no reference), reading
   the ring's own frequency (stage 3, differential) and vctrl's mean from
   2 ns to fb's first edge.  Result (runs/core/v1): counts 16 everywhere
   and corr_sign +1 at all three corners, but not honestly: fb's lag grew
   from 16 to 39 ps at tt (20 to 34 at ss, 16 to 36 at ff) while vctrl
   rose by 1.3 mV, i.e. the ring slowed under the loop by some 1000 ppm.
2. Two power-up offsets were found in the waveforms.  (a) vctrl jumps by
   +1.35 mV (tt; +1.1 ss, +1.5 ff) in the first time step: the ring's nodes
   start at 0 V and their gate capacitance to vctrl lifts C2, which then
   shares the charge with C1 through R1 (R1 C2 = 8 ns), so vctrl sagged
   through the ten cycles: the lead's "kicked +1 mV, then sags".  (b) vcan0
   jumps by +3.6 mV (tt, ss; +4.7 ff) the same way (the ring's vcan0 legs,
   behind zq_vcref's 400 kohm / 1 pF) and relaxes towards nb over 0.4 us.
   The ring's gain from vcan0 is 16.9 / 13.7 / 15.8 GHz/V at tt / ss / ff
   (against 2.4 / 1.45 / 3.0 GHz/V from vctrl, from the three pre-runs
   below): the jump alone makes the ring 1.4 to 1.5 % fast, which is most
   of the 1 to 2.5 % between the core's ring and the settling run's
   stand-in (finding 5 of the brief): with vcan0 at its rest the core runs
   at 3.9929 GHz at tt at the stand-in's locked vctrl (-0.18 %), 4.0035 at
   ff (+0.09 %), 4.0605 at ss (+1.5 %).  Its slow relaxation slowed the
   ring by about 35 ppm/ns through the ten cycles.
3. Compensating C2's jump alone with a secant in vctrl (runs/core/v2)
   started 500 ppm slow at tt: the jump was counted twice (a bookkeeping
   error, fixed), and vcan0's relaxation still slowed the ring.
4. Kept: a short first pre-run (to 3.5 ns) reads the offsets; the next
   runs start vcan0 lower by its offset from nb, vtrk by its offset from
   vmid, and C2 lower than C1 by vctrl's jump, so each sits at its rest
   level once the ring runs, as in lock.  The residuals change with vctrl
   (vcan0's by 0.4 mV over 30 mV of vctrl at ss), so a secant in vctrl
   alone was off by half; the ring's frequency is fitted against both slow
   inputs from the three pre-runs (f = f0 + Kv vctrl + Kc vcan0's offset)
   and the jumps are taken at the final vctrl along the line through the
   last two.  fb's first edge at the final precharge is taken along the
   line of the two timed runs' edges in their frequencies (within 0.6 ps of
   the run at tt and ss), and the reference's source leads by CORE_OFFSET
   plus its 4.9 ps delay through 1 kohm / 5 fF (measured, ref_delay), so
   ref itself leads fb's first edge by CORE_OFFSET: offset0 had read 14.0
   and 17.8 ps at tt and ss in the run before (runs/core/v3).

**Found with the kept code** (core_in_lock by hand with these inputs, one
run a corner, runs/core/<corner>; run time is the whole call, with another
session's ngspice runs on the machine, 27 to 29 ms a step):

| figure | tt | ss | ff |
|---|---|---|---|
| ring cycles per reference cycle | 16 x 10 | 16 16 17 16 16 16 16 16 16 16 | 16 x 10 |
| ring_cycles_min / max | 16 / 16 | 16 / 17 | 16 / 16 |
| fb's lag, first and last edge (ps) | 19.9, -3.4 | 19.6, 4.6 | 20.7, -21.4 |
| ck_i's nearest edge to the first reference edge (ps) | -29.5 | +2.5 | -45.5 |
| core_start_ppm (measured before the first edge) | -16.6 | -33.3 | -126.1 |
| core_pre_err_ppm (second pre-run) | -938 | 3369 | -1010 |
| C2 less C1 / vcan0 less its rest at the start (uV) | 37 / -42 | 30 / -4 | 50 / -24 |
| Kv / Kc from the pre-runs (GHz/V) | 2.38 / 16.9 | 1.45 / 13.7 | 3.04 / 15.8 |
| core_vctrl0_v | 0.3123 | 0.1842 | 0.3387 |
| c1_step_uv | +192.6 | +164.4 | +175.3 |
| mean lag (ps), corr_sign | 10.0, +1 | 13.8, +1 | 4.1, +1 |
| power_mw | 8.31 | 6.33 | 11.83 |
| run time (s) | 365 | 358 | 684 |

fb now starts 20 ps behind and the pump takes its lag out: C1 rises and fb's
lag falls by 2 to 4 ps a cycle (the loop's response; the settling run
locks with fb 3 to 10 ps ahead).  core_correction passes at every corner,
core_count_min and core_count_max at tt and ff.

**Still failing: core_count_max at ss (17 in the third cycle).** Not a
frequency error: the ring starts 33 ppm slow and fb's lag moves smoothly
from 19.6 to 4.6 ps.  At ss ck_i's rising edge sits 17.1 ps before fb's
(49.4 ps at tt, 66.2 ps at ff), so with fb 20 ps behind the reference it
falls 2.5 ps after the reference's edge, and as the loop pulls fb earlier
it crosses that edge between the third and fourth reference edges: one
reference cycle holds 17 ck_i edges.  Any start at ss with fb more than
about 17 ps behind and a loop that corrects it gives this count.  The
ck_i-to-fb offset is set by the I delay cell and zq_iqbuf against the
divider path; the I cell's vcan sits at the VGA's rail in every run
(0.665 V at tt, 0.05 V at ss, 0.705 V at ff: the discriminator's DC at the
mixer, the cancellation issue's matter), and the different rail at ss is
the likely cause of the different offset; not shown by a run.  The row
and its limits are unchanged.

**Time:** the core part now runs three pre-runs (3.5, 5.7 and 5.7 ns) and
the ten cycles (46 ns): 61 ns of transient against 60 ns before.  At ff,
with 2.5 ps steps, that is over the 6 minutes a corner (684 s here under
load; about 8 minutes at 20 ms a step).  Not shortened in this session:
the ring's phase and the slow nodes' offsets are read from 2 ns, 1 ns after
the kick, and the divider's release stays at T_REL.

**With the 41 uA pump and the osc deck's stage-1 load** (the whole loop
bench at each corner by hand, runs/int, 2026-12-21): ring cycles per
reference cycle 16 in all ten at tt and ff, 16 16 16 17 16 ... at ss; fb's
lag 20.0 -> -7.0 / 19.9 -> -2.1 / 20.2 -> -25.6 ps; start within 8 / -14 /
33 ppm; corr_sign +1 at every corner; power 8.32 mW at tt. At ss ck_i's
edge starts 5.3 ps after the reference's and crosses it in the fourth
cycle, as above. core_count_max stays on signoff/pending at ss with this
cause.

## Ring cycles counted between fb edges; the part's time (2026-12-21, issue 13)
**Failed before:** core_count_max at ss was 17 in one cycle. The count was
ck_i's rising edges between consecutive reference edges. At ss ck_i's
edge sits within 2.5 ps of the reference's and crosses it while the loop
pulls fb earlier, so one reference cycle held 17 edges. The count measured
where ck_i's edge sits, not the divider.
**Fix:** the count is the ring's own rising edges (stage 3, differential,
p3 - n3, which the deck already writes) between consecutive fb rising
edges, over the ten cycles (rows core_count_min, core_count_max). The
divider's delay from stage 3 to fb is fixed, so no ring edge comes near
an fb edge. The printed line "ck_i's rising edge nearest the reference's"
shows the nearest edge, signed (+ after it); its old label said "after".
The run also fails now if fb's first edge is more than a quarter ring
cycle from where the start placed it.
Other changes in the same work (docs/notes/core-start-own-op.md):
- C1 / C2 for vctrl's jump comes from the fitted model of the same run
  (P_C1 / P_C2: 16.7 at tt against the copied 16.0). The entry point is
  core_in_lock(band, vctrl_lock, k_fit, p).
- One .op (start_op) replaces pump_op and cancel_op.
- The core runs release the divider at 3.5 ns.

**Shown by** core_in_lock alone at each corner (runs/drive.py in the core
worktree, not committed). Inputs are the last CI run's settling figures
(band 4 / 2 / 9, vctrl 0.3026 / 0.4017 / 0.3357 V). k_fit is the
committed params' table slope there: 2.163 / 1.659 / 2.726 GHz/V. "Before"
is the code of 0fffd1a with the same inputs. The machine was shared with
other sessions' runs (40 to 48 ms a time point):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ring cycles per cycle | 16 x 10 | 16 x 10 | 16 16 17 16 ... | 16 x 10 | 16 x 10 | 16 x 10 |
| ring_cycles_min / max | 16 / 16 | 16 / 16 | 16 / 17 | 16 / 16 | 16 / 16 | 16 / 16 |
| corr_sign | 1 | 1 | 1 | 1 | 1 | 1 |
| power_mw | 8.322 | 8.319 (-0.04 %) | 5.513 | 5.518 (+0.09 %) | 11.846 | 11.857 (+0.09 %) |
| core_start_ppm | 21.5 | 54.1 | -15.0 | -27.7 | 31.8 | 14.4 |
| core_offset0_ps | 19.89 | 19.84 | 19.70 | 19.77 | 20.16 | 19.88 |
| fb_lag_end_ps | -7.35 | -8.15 | -2.04 | -3.56 | -25.33 | -26.31 |
| c1_step_uv | 212.0 | 206.5 | 226.6 | 220.7 | 138.3 | 136.8 |
| core_mean_lag_ps | 7.57 | 7.14 | 10.02 | 9.44 | 0.40 | 0.21 |
| time points | 12 438 | 11 438 | 12 448 | 11 448 | 24 576 | 22 576 |
| cpu_min (ms a point) | 9.05 (44.2) | 7.83 (48.3) | 8.25 (39.4) | 7.93 (48.0) | 16.36 (42.4) | 14.90 (40.5) |

At ss ck_i's nearest edge still crosses the reference's in the fourth
cycle (+5.2 ... -18.1 ps), but each fb cycle now holds 16 ring cycles.
ff keeps its 2.5 ps steps. At 24 to 27 ms a point (the CI run of
ce1e9b1) the part takes about 4.6 CPU minutes at tt and ss and 10 at ff.
