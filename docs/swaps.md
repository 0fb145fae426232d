# Swap sequence: the loop on stand-ins, then transistor cells one at a time

**Status (lead's note).** The rows below were made with a working copy of an
earlier benches/loop.py kept under runs/, which is not committed, so that
exact command cannot be rerun from the repository. benches/loop.py took
both of that copy's precharges (vmid is a 1k/1k divider, vtrk is precharged)
and ran the same sequence with `--behav` until the loop bench became the
settling run and the ten cycles of the core in lock (the review's finding
R1; benches/loop.py's header); the option went with that change, and the
stand-ins stay in benches/behav/ with their decks. The swaps stopped after row 3 (the
stand-ins of pfd and later blocks stopped ngspice, docs/notes/swap-pfd.md);
the rest of the sequence was not run: the loop was then closed on all
transistor cells at once (README.md, bench loop), and each failure of that
closing has its note in docs/notes/ (zq_trk-hold-shorted-vctrl.md,
core-vmid-settling.md, loop-release-convergence.md, swap-cp.md).

Each row is one run of the loop bench at tt with the blocks not yet swapped
taken from benches/behav/ (`--behav`), in the order bias, lpf, cp and cpamp,
pfd, div789, div2, trk, ring (zq_ring with zq_dcell), rdelay, mixer, tia,
oscan, vga, iqbuf, xorpd, dutydet, sacomp, lockwin. Each run starts from
power-up (band search and gain on the ring-only deck, then zq_core with the
filter precharged), so a swap is never judged on a settled loop.

Command. Until the lead takes the two changes of
docs/notes/behav-vmid-settling.md into benches/loop.py and analog/zq_core.sp,
every row comes from a copy of loop.py, `runs/behav_dbg/loop_x.py`, that
differs only in (1) also precharging v(xcore.vmid) and v(xcore.vtrk) to
vdd/2 with the filter, (2) writing one more waveform file and (3) naming its
run folder runs/tt/loopx_TAG:

    python3 runs/behav_dbg/loop_x.py --behav BLOCKS --tstop 500e-9 --tag TAG --plot runs/behav_dbg/TAG.png

with BLOCKS every block of the first row minus those swapped so far
(runs/behav_dbg/swaps.sh builds the list; its output is runs/behav_dbg/swaps.out).

tstop is 500 ns, not 400 ns: after the release at 12 ns the output phase
settles with the filter zero (about 75 ns), and with the stand-ins the mean
frequency over 200 to 400 ns is still -300 ppm (the phase drifts 46 ps in that
window), 92 ppm over 300 to 500 ns (runs/tt/loopx_behav_all500). The row's
limit, 100 ppm over the last 200 ns, needs 500 ns from power-up.

freq_err_ppm is over the last 200 ns; vctrl is its mean there; band is the
logic's choice; ms/step and run time are those of the zq_core run only (run
time: the whole command, band search included). power_mw is printed by the
bench but means nothing while stand-ins draw no supply current, so it is not
listed.

| # | swapped to transistors (cumulative) | tstop | band | kvco GHz/V | freq_err_ppm | vctrl V | inwin | ms/step | run time | run | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | none (all stand-ins) | 400 ns | 7 | 1.519 | 229 | 0.3009 | 0.48 | 3.77 | 5 min 50 s | runs/tt/loopx_behav_all (stand-ins as of behav-divider-release.md, before the T-line and ring-output fixes) | locks; 400 ns is not enough |
| 0 | none (all stand-ins) | 500 ns | 7 | 1.525 | 92.4 | 0.3011 | 0.78 | 3.98 | 6 min 50 s | runs/tt/loopx_behav_all500 | **locks, ≤ 100 ppm** |
| 1 | bias | 500 ns | 7 | 1.525 | 95.5 | 0.3011 | 0.80 | 4.43 | 7 min 36 s | runs/tt/loopx_swap_zq_bias | locks, ≤ 100 ppm |
| 2 | + lpf | 500 ns | 7 | 1.525 | — | — | — | — | 3 min 11 s (stopped) | runs/tt/loopx_swap_zq_lpf | **stopped at 184 ns** in the I buffer's stand-in, in lock until then (docs/notes/swap-lpf.md); the filter is covered by row 3 |
| 3 | + cp, cpamp | 500 ns | 7 | 1.525 | 116 | 0.3010 | 0.72 | 5.84 | 10 min 0 s | runs/tt/loopx_swap_zq_cp_zq_cpamp | locks; still settling: -178 ppm over 300-400 ns, -56 over 400-500 (stand-ins: -146, -41) |
| 4 | + pfd | 500 ns | 7 | 1.525 | — | — | — | — | 5 min 11 s (stopped) | runs/tt/loopx_swap_zq_pfd | **stopped at 252 ns**, "trouble with node xcore.nb", in lock until then; cause open (docs/notes/swap-pfd.md) |

Reading the rows. Swapping bias, lpf, cp and cpamp moves neither the band,
nor the gain (both come from the ring-only deck), nor vctrl in lock
(0.3011 → 0.3010 V). The lock transient's tail is the only thing that
moves, and only a little: with the transistor pump the first vctrl peak
is 0.330 V (0.346 V on stand-ins), and the tail over 400 to 500 ns is
-56 ppm against -41. At 500 ns the rows sit near the 100 ppm limit only because
the phase is still settling; 600 ns, or a divider release whose first fb
edge falls on a reference edge, leaves a margin (see the report).

Not yet run (time): div789 (started, stopped by me when time ran out), div2,
trk, ring with dcell, rdelay, mixer, tia, oscan, vga, iqbuf, xorpd,
dutydet, sacomp, lockwin. Every cell of the sequence now exists in
analog/ (xorpd, dutydet and sacomp appeared during this work). Expected
cost: about 6 ms/step after pfd and div789, and 10 to 15 ms/step once
the ring, replica and buffers are transistors (100,000 steps at 500 ns:
17 to 25 min a row).
