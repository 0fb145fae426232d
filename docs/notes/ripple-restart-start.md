# Ripple bench: a steady start by restarts from the deck's own runs

**What failed.** The ripple bench of the CI run of 67f6d99 printed no
suppression: over its window the mixer's mean current drifted by hundreds of
nA and vp - vn left the VGA's range at every corner. The review of the
fourth landing traced it to the deck's start (U1 a time step that changed
where the window opened, U2 zq_vcref's filtered input started below its
level, U3 a closure that nulled a transient with the reference away from
the loop's equilibrium, U5 the VGA's reference from a stopped clock, U7 the
TIA's reset kicking it when released).

**What the bench does now** (benches/ripple.py, its docstring has the
steps). Every run, the ring runs for the band included, takes one 2 ps step
from t = 0. A free run from an operating point (the pump off, no
reference) settles the ring and vcan0; a warm run restarts it with the pump
on, vctrl moved for 4.0 GHz and the reference on fb's next edge. Every later
run restarts from an earlier run's last point: every node without '#' in
.ic (without uic), the reference shifted by the elapsed time modulo its
period, and only the slow states moved or set. A closure triple gives the
mixer's current against vrep and the pump's charge against fb's lag; check
runs of one reference cycle then take out, one by one, the ring's error
(vctrl at the cycle's mean plus the error over the ring's gain), the
pump's charge (the reference moved by it over its slope) and vp - vn's
equilibrium (vrep, through the high-pass's transimpedance), each printing
vctrl's, vcan0's and vp - vn's slopes a cycle beside the mixer's mean.

## Attempts, each run by hand at tt unless named (2026-12-23)

1. **The warm run with no hold.** From power-up the TIA ran to +345 mV
   within 14 ns (the mixer at +8.8 uA at the path bench's vrep), and the
   restarts carried a saturated TIA. Fix: the warm runs hold the TIA's
   inputs together (a bench source, differential, in those runs only); no
   measured run has it. When the inputs are let go the TIA's outputs jump
   (the LO's ripple on the inputs, rectified): -41 / -23 / -30 mV at tt /
   ss / ff with the first cells, +13 / +32 / +65 mV with zq_oscan and zq_vga
   of review U4; the first check run sets vp - vn to minus that jump.
2. **Slow states set from instants.** Setting the integrator's output c on
   vrep's last value put the ring's kick-back on vrep (about 1.5 mV pp at
   tt) into Rf: 190 nA through Cq into vcan0, which then fell 40 to
   150 uV over 4 ns at every restart. Fix: DC conditions from means over
   the last 16 ring cycles, and only at the restarts from the warm run;
   later restarts move only what the closure moves (set again from each
   run's own means, vcan0 moved by tens of microvolts and the ring by
   hundreds of ppm from run to run).
3. **The power-up's kicks.** With uic, zq_vcref's nf rose 1.7 mV from the
   ring's start (through the follower's input pair) and held it for its
   0.4 us; with the U4 cells (large L=1280n gates on nb) nb itself rose
   46 mV and settled over tens of ns, the ring 5 % slow at the warm run's
   end. Fix: the free run starts from an operating point (no uic) and
   holds nf on nb (as its hold switch does in band search).
4. **The closure as one Newton step of three unknowns** (a Jacobian from
   the triple, Broyden's update): the ring's frequency after a restart
   moved 100 to 200 ppm more than vctrl's move predicted, the pump's pulse
   at the first edge moving it as well, and the steps oscillated (tt:
   -289, -138, -349, -8, -99 ppm). Fix: one-by-one steps, vctrl set at the
   cycle's mean plus the ring's error (the ring follows vctrl's mean, the
   pulses included), the lag by the pump's charge, vrep by vp - vn.

5. **vp - vn's start in the main run from the mixer's shift under the
   ripple.** The main runs (vp - vn started at zero, the delay loop's null)
   show vp - vn's mean over each ripple period walking away: -0.8, -2.2,
   -3.3, -4.3, -5.0 mV at tt, with the mixer's mean flat near -50 nA. A
   run of the ripple's first period alone read the mixer 22 nA lower than
   without ripple at tt (+24 / -168 nA at ss / ff), and the main run started
   vp - vn at the transimpedance times that (-1.6 / +2.1 / -10.8 mV):
   vp - vn still walked, from -2.1 to -5.0 mV at tt, and at ff from -10.1
   back to -4.5 (ripple bench by hand, commit of 2026-12-23 07:48 UTC). The
   shift is not the mixer's alone.
6. **vp - vn's start from its own slow part over the ripple's first
   period** (a line with the sine and its second harmonic): within that
   period vp - vn's slope is the sine's onset through the high-pass, not
   its walk: +0.12 / +0.11 / +0.59 mV/ns, +1.8 / +3.1 / +6.9 mV, against a
   walk toward about -7 mV at tt. Dropped: the main run starts vp - vn at
   zero.

7. **The loop's equilibrium under the ripple from a pre-run.** The main
   runs at tt showed fb's lag, its sine removed, drifting 1.1 to 1.3 ps
   over the window and vctrl rising 43 to 60 uV between its halves: the
   PLL settling to the ripple's rectified shift. A pre-run of the main
   run's start for five reference cycles (20 ns, two whole ripple periods)
   read the ring -43.2 ppm and the pump +23.5 aC a cycle under the ripple
   at tt; the main run started with the reference later by the charge
   over the pump's slope (+0.71 ps) and vctrl moved by the ring's error
   over Kv from where it was set. Then vp - vn's mean over each ripple
   period stayed within -0.04 .. +0.33 mV, the mixer's halves 17.7 nA and
   the path's gain halves -1.6 % (met), but the lag still moved 1.22 ps
   and vctrl 43 uV (ripple bench by hand at tt, 2026-12-23). vctrl's
   mean over the pre-run sat 29 uV above where it was set (the pump's
   pulses), so the move left the ring slow.
8. **vctrl from the pre-run's mean.** vctrl set at its mean over the
   pre-run plus the ring's error over Kv (as the check runs do): the lag
   1.02 ps, vctrl 30 uV, the mixer's halves 22.8 nA, the gain halves
   -2.4 % (by hand at tt). The mixer's mean over each ripple period read
   +4, +33, +31, +32, +27 nA: it takes its level under the ripple over the
   ripple's first period, and the window opened 5 ns in, inside it.
9. **The window one whole ripple period in** (T_SETTLE 10 ns), and the
   means taken right. The mixer's current carries spikes of up to 450 uA
   at the ring's edges; a mean from the first sample to the last within
   its bounds left up to a step of one out, which moved a 10 ns mean by
   tens of nA (the same run read +83 nA over one period and +23 nA over
   five). The means now run from bound to bound exactly, the ends
   interpolated, and the halves' means (two and a half ripple periods
   each) take the ripple's own signal out first (its first three
   harmonics over the window's whole periods; the mixer carries the
   path's 100 MHz signal). tests/test_ripple.py has both. CI run of
   bd75ff2 (clean clone): the mixer's halves -6.3 / +2.0 / -6.1 nA and
   vcan0's -4.0 / -2.9 / -5.5 uV at tt / ss / ff, vp - vn's mean over
   each ripple period within +0.28..+0.54 / +0.32..+0.40 / -1.15..0.00 mV;
   at ss every check met and suppression_db 6.03 dB printed; at tt fb's
   lag moves 1.03 ps (7.93 dB not shown), at ff the path's gain halves
   differ by +3.4 % (6.77 dB not shown).
10. **Two pre-runs**, the second from the closure's last check run with
   the first one's moves (by hand at tt on 92b4cb0 with PRE_RUNS = 2,
   2026-12-23): the second read the ring -18.6 ppm and the pump -17.2 aC a
   cycle (the first -44.9 ppm, +23.3 aC); in the main run vctrl rose 14 uV
   between the halves (35 with one), fb's lag flat within 0.57 ps, the
   mixer's halves 3.0 nA, the path's gain halves +0.25 %: every check met,
   suppression_db = 7.59 dB printed (above 3 x its floor), 17.1 CPU
   minutes. Kept (PRE_RUNS).

## What the runs still show

- With one pre-run (the CI runs of bd75ff2 and 92b4cb0) vctrl still rose
  about 35 uV between the window's halves at tt and fb's lag moved 1.03 ps;
  the second pre-run (attempt 10) takes that out at tt.
- At ff vp - vn starts the main run at -1.9 mV and decays to zero with the
  high-pass through the window: the closure did not close in four check
  runs at tt and ff (closed = 0), and the path's gain halves differ by
  3.4 %.

## Before attempts 7 to 9

- Under the ripple the PLL moves: at ss the lag a reference edge carries the
  ripple's 100 MHz, aliased, +-4 ps, and the pump's mean charge is not zero
  about it (about +50 aC a cycle): vctrl rose 94 to 226 uV between the
  window's halves and fb's lag, the sine removed, moved 1.9 to 3.7 ps. That
  is the loop settling under the ripple, not the start.
- The path's gain in the deck reads about half of what the path bench
  reads, at every corner: 0.54 at tt (the fitted sines: the conversion
  2.02 mV/ps, G 8.35, the I cell's share at ck_i 32 ps/V of vcan) and 0.52
  at ss (1.73 mV/ps, 11.7, 25.6 ps/V), against the path bench's 0.86 to
  1.08 with the table of that day (ripple bench by hand, 2026-12-23). The
  path bench takes the conversion from full-swing squares (the ring's tap
  and replica are not) and the I cell's ps/V at its own output, not at
  ck_i through zq_iqbuf and its receiver: its model of the path gain reads
  high by about 1.9 times. The ripple row still sees 4.5 to 6 dB; the path
  bench's gain rows should be measured as the deck sees them (later work).
- vp - vn walks through the window by 3 to 4 mV (attempt 5), about 40 ns
  a tenth: the path's gain fitted over each half of the window then
  differs by 3 to 18 % (the row's check asks 2 %), and the suppression is
  printed as not shown.
