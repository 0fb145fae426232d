# zapquadclock datasheet

Quadrature clock generator for a wide stacked-memory PHY, ASAP7 LVT FinFETs,
pre-layout on the kit's predictive models: the transistor core (analog/), the
logic that starts, calibrates and supervises it (rtl/, SystemVerilog), and
real-number models of every block (model/, fitted per corner by
benches/model.py; the committed sets model/params/{tt,ss,ff}/ are generated).

## Operating conditions
| quantity | value |
|---|---|
| supplies | vdd (quiet analog rail) and vddring (ring rail), 0.7 V +- 5 % |
| temperature | 0 to 105 C |
| corners (locked) | tt 0.70 V 25 C; ss 0.665 V 105 C, R x 1.2, C x 1.1; ff 0.735 V 0 C, R x 0.8, C x 0.9 |
| reference | 250 MHz CMOS |
| outputs | I, Ib, Q, Qb at 3.5 / 4.0 / 4.5 GHz (x 14, 16, 18), each into one INVx8_ASAP7_75t_L through 20 fF |

## Ports of zq_core (analog/zq_core.sp)
| port | direction | meaning |
|---|---|---|
| vdd, vddring, vss | supply | quiet rail, ring rail, ground |
| ref | in | 250 MHz reference |
| bias_en | in | constant-gm bias on |
| kick | in | start-up kick of ring stage 0 (pulsed at bias-on) |
| b0..b3 | in | band code (capacitor code: band 0 fastest, band 15 slowest) |
| s0, s1 | in | divider ratio: s1 s0 = 00, 01, 10 for 14, 16, 18 |
| hold | in | ties vctrl (and C1) to vmid for band search |
| hold_trk | in | holds the slow tracking vtrk at vmid; released only after lock |
| cp_en | in | charge pump on |
| div_rstb | in | divider reset, active low |
| cancel_en | in | cancellation on: closes the switch from the VGA's coupling capacitor (precharged while off) onto vcan; 0: vcan rests at vcan0 |
| g0..g5 | in | cancellation gain code (the per-band table): tail (24 + m)(1 + 4/3 e) units, m = g4..g0, e = g5 |
| dti0..5, ski0..4, dtq0..5, skq0..4 | in | duty (code 32 nominal) and skew (code 16 nominal) trims of I and Q |
| det_sel | in | zq_xorpd: 0 mean skew (XOR/XNOR), 1 edge mismatch (I.Qb against Ib.Q) |
| det_swap | in | both detectors' input swap (review R7) |
| cmp_clk, cmp_swap | in | comparator clock and input swap |
| ck_i, ck_ib, ck_q, ck_qb | out | the clocks, at the receivers |
| fb | out | divider output (about 250 MHz) |
| inwin | out | zq_lockwin's held comparison: both PFD pulses within the window |
| trk_hi, trk_lo | out | zq_trk's range-end flags: vtrk within 10 % of its top or bottom end |
| cmp_quad, cmp_duty | out | comparator decisions of the quadrature and duty detectors |

vcan0, the rest level of every vcan leg, is the bias unit's nb filtered by
zq_vcref (400 kohm, 1 pF, shorted while hold = 1); vmid = vdd/2 is the rest
level of vctrl and vtrk in hold.

## The logic (rtl/zq_logic.sv)

Ports: refclk (the IP's ref; `ref` is a SystemVerilog keyword), rst_n
(asynchronous, released through a two-flop synchroniser), rate[1:0] (straps:
the reset value of div_sel), the register port (reg_en, reg_we,
reg_addr[4:0], reg_wdata[7:0], reg_rdata[7:0], synchronous to ref), lock,
ready; to the core every input of zq_core above (band as b3..b0, div_sel as
s1 s0, vga_gain as g5..g0, dt_i, sk_i, dt_q, sk_q); from the core fb, inwin,
trk_hi, trk_lo, cmp_quad, cmp_duty. fb clocks a Gray counter and the
watchdog; everything else runs on ref (inwin and fb's count are sampled on
ref's falling edge). Synthesis (yosys, read_slang): 2376 cells, 446
flip-flops, no latches (tests/test_logic.py). Its OpenROAD flow (flow/, the
flow bench: the kit's stock asap7 platform with LVT cells, synthesis at the
slow corner, ref at 4000 ps and fb at 1960 ps with their crossings bounded,
5 % derates; the routers on four threads, two of the deck's rules given to
the router by flow/drt_rules.tcl, routing up to M5, cells whose pins the
router reaches against the deck's M1 rules kept out) gives setup slack
0.1395 / 0.2481 ns and hold slack 0.0297 / 0.0102 ns at the slow / fast
corner, no slew or capacitance violation and no unconstrained endpoint; the
detailed router's check finds 0 violations and the platform's KLayout DRC
deck 32 markers (flow_drc, on signoff/pending); all from the CI run of
b38ebde. Of the 32, 28 sit inside the platform's TIEHIx1, TIELOx1 and
DFFASRHQNx1 and the power grid's vias and 4 are placed by the routing, by
the marker database of the CI run of fa5cd42 (the same count; the logic's
per-band VGA table reset values changed its placement). The routed netlist
of the CI run of ccc1cd1 passed the reset test and the 15 cases of the
self-checking bench in Icarus (make gl, 2026-12-21). With CANC_WAIT
(review T5; 24 more flip-flops), the CI run of 1f5ed4e gave the same as the
flow by hand on commit 5b8c184 (2026-12-22): setup slack 0.1526 / 0.2546 ns, hold slack 0.0284 / 0.0099 ns
at the slow / fast corner, the router's check 0, the deck 43 markers: the
same 28 inside the platform's masters and the grid's vias, and 15 in the
top cell placed by this layout (GATE.S.1 11 at one spot, a FILLERxp5
between two output BUFx2 at x 12.19 to 12.28 um, y 31.30 to 31.61 um; M4.S.3
4 at two spots); its routed netlist passed the reset test and the 16 cases
of the self-checking bench (make gl).

### Registers
A write takes effect at the ref edge with reg_en = reg_we = 1; read data is
registered and valid from the next edge.

| addr | name | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | start (0 holds the sequence before band search) | rw | 1 |
| | | 1 | cancel_off | rw | 0 |
| | | 3:2 | div_sel (00, 01, 10 = x14, x16, x18; 11 reads as 10) | rw | rate[1:0] |
| | | 4 | manual_band | rw | 0 |
| | | 5 | trim_ovr (codes from TRIM, no I/Q correction) | rw | 0 |
| 0x01 | BAND | 3:0 | read: band applied; write: manual band (with manual_band = 1 a write restarts) | rw | 8 |
| 0x02 | STATUS | 0..7 | locked, lol, band_done, cal_done, cal_fail, osc_fail, ref_lost, ready; lol, osc_fail and ref_lost are sticky (write 1 to clear), the others live; STATUS is full, so acquisition's time-out flag is in ACQ_STAT (0x09) | r / w1c | 0 |
| 0x03-0x06 | TRIM_DT_I, TRIM_SK_I, TRIM_DT_Q, TRIM_SK_Q | 5:0, 4:0, 5:0, 4:0 | read: the code applied; write: override value | rw | 32, 16, 32, 16 |
| 0x07 | SEQ | 3:0 | sequencer state | r | 0 |
| 0x08 | CANC_WAIT | 7:0 | the wait from band search's end (the last band change) to cancellation on, in units of 256 ref cycles (1.024 us); 0: no wait | rw | 100 (102.4 us) |
| 0x09 | ACQ_STAT | 0 | acq_fail: 4 acquisitions in a row timed out (sticky, write 1 to clear; the retries go on) | r / w1c | 0 |
| | | 3:1 | acq_tries: ACQ time-outs in a row since the last lock or register restart (saturates at 7) | r | 0 |
| 0x10-0x1F | VGA_TABLE[0..15] | 5:0 | vga_gain for each band | rw | the generated table: 35, 28, 24, 22, 20, 18, 16, 15, 14, 14, 13, 12, 12, 11, 11, 11 |

A CTRL write that changes div_sel or manual_band clears lock and ready and
restarts the sequence from band search, also during a search (a write of the
same value does not restart). VGA_TABLE's reset values are the table that
model/vga_table.py writes into rtl/zq_regs.sv from the model's path gain
(conversion x VGA gain x the delay cell's ps/V): with the VGA's unit current
from a capacitor switched at the ring's rate, the gain follows the ring's
frequency and the cell's ps/V its period, so the product per tail unit is
nearly the same in every band, and R and C cancel (the conversion follows
1 / (Rmixer Cf), the VGA's gain Csc Rf); what is left by band is the delay
cell's relative sensitivity, larger in the slow bands, so the table runs
from code 35 (63 tail units) in band 0 to code 11 (35 units) in band 15, and
no corner enters it (the chip does not know its corner). Each band aims at
a path gain of 1.114 at the typical corner, not 1: the corners and the
VGA's mismatch move the gain mostly down (ss 0.87 to 0.93 of tt, ff 0.91
to 1.04, ff's worst of twenty copies 0.75 of tt's band), and 1.114 puts
that spread in the middle, in ratio, of 0.8..1.2 (model/vga_table.py's
docstring; docs/notes/vga-table-target.md). The path bench checks it in
every band at every corner.

CANC_WAIT (review T5): after a band change the cancellation path's slow
delay loop needs about 5 of its time constants to bring the replica back to
the mixer's null (vp - vn within the VGA's input range); cancel_en rises only
after both lock and CANC_WAIT x 256 ref cycles counted from the end of band
search, and the I/Q correction starts 64 cycles after it. Any restart (a
div_sel or manual band write, loss of lock, trk_hi or trk_lo, ref lost)
restarts the wait. A write takes effect at once, also during a wait. The
wait holds with cancel_off = 1 too (cancel_off only keeps cancel_en low), so
that clearing cancel_off later never enables an unsettled path. The reset
value is the localparam CANC_WAIT_RESET of rtl/zq_regs.sv, set from the
delay loop's slowest corner; the model bench prints the loop's time
constant (canc_tau_us = 1 / (2 pi f_u), f_u from benches/unit/canc_ac.sp),
the reset value's wait (canc_wait_us) and their ratio (canc_wait_tau) at
each corner. By hand on the delay loop as it stands (model bench, commit
9312585, 2026-12-22): tau 0.480 / 0.976 / 0.317 us at tt / ss / ff, so the
reset value's 102.4 us is 213 / 105 / 323 tau; with the slower loop of review
T1 (about 10 / 20 / 7 us) it would be about 10 / 5.1 / 15 tau. In the same
runs (x16 from reset, the RTL with the fitted models at a 200 ps step)
cancel_en rises 102.400 us after band search's end at every corner (102.404
/ 102.724 / 102.404 us after the last band change, which at ss was the
search's next-to-last step; 101.85 / 101.93 / 101.89 us after lock), the I/Q
correction 0.26 us after it; from hold_trk's release to cancel_en fb's phase
error stays within 14.8 / 22.7 / 7.5 ps of the reference (the lock window
+-20 / +-36 / +20 -12 ps) and inwin never falls.

### Sequence
Lengths in reference cycles (4 ns), from the logic bench on the tt model at
x16 (tb/zq_logic_tb.sv, run by benches/logic.py):

| step | what | length |
|---|---|---|
| reset synchroniser | | 2 |
| BIAS | bias on, vctrl and vtrk held at mid, divider in reset | 8 |
| KICK | the ring's start-up kick | 4 |
| WAITFB | until 4 fb edges; none in 100 ns: kick again, then osc_fail | at most 25 |
| START | held while CTRL.start = 0 | 1 |
| band search | successive approximation: two steps of 16 + 32 cycles, then steps of 16 + 64, then the nearer of the two bracketing bands by their counts | 337 (257 if band 15 is already fast enough) |
| ACQ | hold released, pump on, tracking held; lock after 32 falling-edge samples of inwin in a row; no lock within 1024 cycles (4.1 us): restart from band search | 139 measured (logic bench by hand, 2026-12-21: band search to 359, lock at 498); at most 1024 |
| TRK | hold_trk released (only after lock); then held until CANC_WAIT x 256 cycles have passed since band search ended | 16, and until band search's end + CANC_WAIT x 256 (25600 at the reset value) |
| CANCEL | cancel_en, vga_gain = VGA_TABLE[band] (unless cancel_off) | 64 |
| I/Q correction | duty of I (dutydet), then dt_q until rising and falling edges match (xorpd sel = 1), then skew (sel = 0); each search straight and with det_swap set and the decision inverted, the mean of the two codes kept; a search ending at a code's end sets cal_fail and leaves the codes at mid | 1440 |
| ready | | |

Lock time from reset release, band search included, in the fitted models
with the worst band-search residual (bench model, row lock_time): see
README.md's results (lock_us, about 2 us at every corner). ready follows
band search's end by CANC_WAIT x 256 + 64 + 1440 cycles at the least: about
110 us after reset release at the reset value. Restarts: a div_sel
write, trk_hi or trk_lo, and ref's return 64 cycles after the watchdog
(clocked by fb, 8 fb cycles without a ref count) saw it stop; a stopped ref
clears lock and ready at once, turns the pump off and asserts hold and
hold_trk. Loss of lock only on a cycle slip or an fb count more than 2
counts (977 ppm) off over 2048 reference cycles.

Acquisition's time-out (review S4): a static phase offset beyond the lock
window (the pump's mismatch) makes inwin chatter so that lock never comes.
ACQ lasts at most 1024 reference cycles (4.1 us, about 6 times the slowest
acquisition of the fitted models, about 0.7 us); then the sequence restarts
from band search. The 4th time-out in a row (about 22 us at x16) sets
ACQ_STAT.acq_fail, sticky until written 1; the retries go on after it (the
cause may pass with temperature or supply; CTRL.start = 0 stops them at the
next START), and each further time-out sets the flag again. Lock and a
register restart clear the count of tries (ACQ_STAT.acq_tries).

## Results
The figures are those of the signoff run recorded in README.md's results
table (benches osc and loop at the three locked corners); block-level
figures are from the decks in benches/unit/, each named in the cell's
header or its note in docs/notes/.

### Block figures (block-level decks, benches/unit/; tt / ss / ff)
| block | figure | value | deck |
|---|---|---|---|
| zq_bias | unit current at 25 C; gm spread over 0 to 105 C | 9.99 / 7.78 / 13.26 uA; 8.3 / 9.2 / 7.1 % | bias_temp.sp |
| zq_pfd | reset pulse, edges aligned (30 to 50 ps wanted), with the delay element (an inverter pair, 12.2 / 16.3 / 9.7 ps) | 37.6 / 48.6 / 31.1 ps | pfd_reset.sp |
| zq_cp | Icp; up/dn mismatch over 0.20 V to vdd - 0.20 V (11/8 as wide as the first cut's 30 uA pump: docs/notes/loop-fc-spread.md) | 40.8 / 36.1 / 49.7 uA; 0.24 / 0.53 / 0.19 % | cp_match.sp (by hand, 2026-12-21) |
| zq_cpamp | worst offset over the control window (5 mV wanted) | 3.9 / 4.6 / 2.8 mV (6.3 mV at ss at 0.50 V, above its window) | cpamp_track.sp |
| zq_lockwin | flag at 0 and +-10 ps: 1; at +-40 and +-500 ps: 0, at every sample 2 ns after ref | no wrong sample at any corner | lockwin_hold.sp |
| zq_lpf | R1, C1, C2 (from Kvco 2.53 GHz/V, the first pump's 29.6 uA, N 16, fc 5 MHz; with 41 uA fc is 4.8 to 6.7 MHz at tt); vctrl_f pole (1 MHz at most) | 6.7 kohm, 19 pF, 1.19 pF; 0.53 / 0.40 / 0.74 MHz | lpf_ac.sp |
| zq_trk | unity-gain frequency (20 kHz at most) | 9.6 / 6.8 / 11.9 kHz | trk_ugf.sp |
| zq_trk | range-end flags: hi and lo switch at vtrk | 0.590 / 0.560 / 0.619 V and 0.110 / 0.105 / 0.116 V | trk_flags.sp |
| zq_vcref | vcan0 (= nb); its pole; settling from 0 V in hold | 0.369 / 0.377 / 0.364 V; 386 / 293 / 535 kHz; 16 / 26 / 10 ns | bias_vcref.sp |
| zq_div2 | divides 7.9 GHz (the ring's top: 5.72 / 4.79 / 6.62 GHz), into zq_div789 at 3.95 GHz by 18 | yes at every corner | div2_max.sp |
| zq_div789 | ratios 7, 8, 9 at 2.25 and 3.95 GHz; both dividers' power at 4 GHz | exact at every corner; 6.2 / 5.4 / 7.4 uW | div789.sp |
| zq_mixer + zq_tia | conversion (the mixer at 540 ohm with 24 + 32-fin switches; a TIA with a 4 x first stage) | -2.73 / -1.87 / -4.12 mV per ps | mixer_tia.sp (noise helper's runs of 2026-12-21) |
| zq_tia, zq_oscan | high-pass pole (5 to 10 MHz); the slow delay loop's unity gain and its ratio to the pole (10 at least); peaking from mixer current to the TIA's output | 7.35 / 5.71 / 9.64 MHz; 17.0 / 8.5 / 25.6 kHz, 431 / 673 / 376 x; 0.66 / 0.47 / 0.71 dB | canc_ac.sp (runs of 2026-12-23, branch h/u4) |
| zq_oscan | vrep's range (the TIA's output within 3 mV of its null) | 0.020-0.567 / 0.082-0.492 / 0.005-0.628 V | canc_ac.sp (runs of 2026-12-23) |
| zq_oscan | the DC left at vp - vn (the VGA's input) over the path bench's twenty mismatch copies at the 4.0 GHz pick: mean, sigma, at most | -0.00 / -0.13 / +0.04 mV, 0.55 / 0.55 / 0.54 mV, 1.24 / 1.39 / 1.18 mV (26.0 / 25.7 / 26.4 mV sigma before review U4) | benches/path.py (runs of 2026-12-23 on branches h/u4 and h/table, the same to these digits) |
| zq_oscan, zq_tia | the path's range in mixer current: the mean current that takes vp - vn to a third of the VGA's linear input (transresistance at 1 MHz 75 / 90 / 56 kohm) | -75..+81 / -74..+44 / -88..+103 nA; 96 / 79 / 79 ppm of ring against replica | benches/path.py (by hand on 2026-12-23, branch h/table; -74..+48 nA and 86 ppm at ss with the previous table) |
| zq_vga | gain at codes 0, 32, 63 with a 4 GHz clock (code law (24 + m)(1 + 4/3 e) units; steps 4.2 % at most) | 5.25, 11.77, 25.24 / 6.92, 15.06, 30.96 / 4.00, 9.04, 19.68 | vga_gain.sp (vga helper's runs of 2026-12-21) |
| zq_vga | gain per GHz of the clock over 2 to 6 GHz, spread | 1.95 / 2.7 / 5.2 % of the mean | vga_fclk.sp |
| zq_vga | the table (codes 35 in band 0 down to 11 in band 15, aimed at 1.114 at tt) | path gain 1.093-1.126 / 0.961-1.032 / 1.010-1.136 over the 16 bands | benches/path.py (by hand on 2026-12-23, branch h/table) |
| zq_vga | vo's DC under mismatch, the tail at its running current (the path bench's twenty copies, the DC servo's equilibrium) | 24.4 / 23.2 / 22.9 mV from vcan0 at most | benches/path.py (by hand on 2026-12-23, branch h/table) |
| zq_vga | linear input at the 4.0 GHz pick's code: the input difference over which the incremental gain at 100 MHz stays within 10 % of its value at zero, each side the narrower of a DC sweep (servo at equilibrium) and the range ramp | -16.9..+18.2 / -19.9..+11.9 / -14.9..+17.4 mV (codes 18 / 24 / 13) | benches/path.py (by hand on 2026-12-23, branch h/table) |
| zq_vga | gain at 100 MHz over the path bench's twenty mismatch copies (each at its own DC) against the nominal copy | 0.85..1.26 / 0.89..1.16 / 0.77..1.36 (codes 18 / 24 / 13) | benches/path.py (by hand on 2026-12-23, branch h/table) |
| zq_rdelay | the mixer's null as vrep - vcan0, bands that 3.5 / 4.0 / 4.5 GHz select (the slow delay loop holds the replica there) | -11.3 to -12.7 / +0.5 to +3.4 / -22.6 to -27.8 mV | replica_loop_rf.sp (lead's runs of 2026-12-21) |
| zq_iqbuf | duty at codes 0, 32, 63 at 4.5 GHz | 45.1, 49.7, 55.6 / 39.5, 49.3, 61.2 / 47.3, 50.0, 53.5 % | iqbuf_trim.sp |
| zq_iqbuf | skew range about code 16 | -9.7 to +9.8 / -15.0 to +14.5 / -6.5 to +6.3 ps | iqbuf_trim.sp |
| zq_xorpd | Q 3 ps late, sel = 0 | +39.1 / +37.4 / +40.9 mV | xorpd_lin.sp |
| zq_xorpd | offset left after the straight-and-swapped mean (15 mV mismatch, seed 11; up to 3.9 mV straight) | at most 0.38 / 0.68 / 0.27 mV (sel 0), 0.11 mV (sel 1) | xorpd_swap.sp |
| zq_dutydet | 48 / 52 % duty | +-28.3 / +-26.8 / +-29.7 mV | dutydet_lin.sp |
| zq_dutydet | offset left after the straight-and-swapped mean (up to 3.8 mV straight) | at most 0.09 / 0.33 / 0.33 mV | dutydet_swap.sp |
| zq_sacomp | +-0.5 mV decisions, swap 0 and 1 | all right at every corner | sacomp_res.sp |

The whole-IP figures (range, overlap, temperature hold, supply sensitivity,
lock, power) are in README.md's results table, from the signoff run.

### The cancellation path (benches/path.py)
The operating point comes from the circuit: the mixer's mean current from
short RF runs of the ring, the replica and the mixer (its outputs held at
the TIA's input level), the TIA, the canceller and the VGA by .op through a
Norton source linear in vrep - vcan0, the slow delay loop closed by a
secant over the RF runs. The replica then sits at the mixer's null, and vrep, the
canceller's state, a few per cent into its range (0.02 to 0.57 V at tt);
the VGA's DC servo holds vo within a few tens of mV of vcan0 in twenty
mismatch copies, each VGA's tail at its running current (its switched
capacitor as its mean resistance, review U4), and one .ac of the copies
gives each its VGA gain and path gain at its own DC; vcan rests at vcan0
through Ro. The same point starts the
loop bench's whole-core runs. The gain table (VGA_TABLE's reset values) is
model/vga_table.py's.

The slow delay loop (review T1, U4) integrates the whole vp - vn through
48.8 Mohm, so it leaves vp - vn at its OTA's offset (a 2048-fin pair on a
degenerated mirror) and runs as slowly as the first design did on the
ladder's taps; it returns both its integrator's
reference capacitor and vrep's filter capacitor to vcan0; vcan0 is
zq_vcref's follower output, stiff enough to carry them. The path's own
noise is then set by the mixer, the TIA, the canceller's proportional pair
and, at a fifth of the total or less, the delay loop's own parts (Rf and Cq,
the integrator); the bias and zq_vcref reach the replica and the ring
alike and drop out (the bias's 0.03 ps now comes through the VGA's servo
reference, which it feeds). The table below gives each source at every corner. The
delay loop's unity gain is 17 / 8.5 / 26 kHz at tt / ss / ff
(benches/unit/canc_ac.sp, runs of 2026-12-22 on the cells of b033fbe), so
it needs tens of microseconds to reach the mixer's null from power-up
(benches/unit/replica_loop_start.sp: within 0.1 mV after 42.6 / 58.7 /
50.9 us): the logic waits CANC_WAIT (102.4 us at reset) from the end of
band search before cancel_en, and the path bench's settle stage shows vp -
vn at that moment and 1 us later against the VGA's input range (figures
settle_* below and in README.md's results).

With the table aimed at 1.114 (codes 35 down to 11; path bench by hand on
2026-12-23, branch h/table, one run a corner; the generated block below is
the CI run of 92b4cb0 with the same table):

| band | code | gain tt | gain ss | gain ff | phase tt | phase ss | phase ff |
|---|---|---|---|---|---|---|---|
| 0 | 35 | 1.093 | 1.002 | 1.136 | -6.4 | -12.7 | -1.4 |
| 1 | 28 | 1.107 | 0.961 | 1.076 | -6.4 | -12.4 | -1.4 |
| 2 | 24 | 1.101 | 0.983 | 1.069 | -6.4 | -12.4 | -1.4 |
| 3 | 22 | 1.110 | 1.012 | 1.064 | -6.4 | -12.4 | -1.4 |
| 4 | 20 | 1.119 | 1.032 | 1.071 | -6.5 | -12.4 | -1.4 |
| 5 | 18 | 1.104 | 1.019 | 1.010 | -6.5 | -12.4 | -1.4 |
| 6 | 16 | 1.102 | 1.001 | 1.076 | -6.7 | -12.4 | -1.4 |
| 7 | 15 | 1.103 | 1.001 | 1.029 | -6.7 | -12.4 | -1.4 |
| 8 | 14 | 1.099 | 0.994 | 1.038 | -6.7 | -12.4 | -1.4 |
| 9 | 14 | 1.126 | 0.991 | 1.102 | -6.7 | -12.4 | -1.4 |
| 10 | 13 | 1.119 | 0.997 | 1.099 | -6.7 | -12.4 | -1.4 |
| 11 | 12 | 1.104 | 0.972 | 1.083 | -6.7 | -12.4 | -1.4 |
| 12 | 12 | 1.113 | 0.979 | 1.077 | -6.7 | -12.4 | -1.4 |
| 13 | 11 | 1.105 | 0.967 | 1.055 | -6.7 | -12.4 | -1.4 |
| 14 | 11 | 1.110 | 0.966 | 1.075 | -6.7 | -12.4 | -1.4 |
| 15 | 11 | 1.126 | 0.980 | 1.052 | -6.7 | -12.4 | -1.4 |

| row (limit) | tt | ss | ff |
|---|---|---|---|
| path_gain_low: gain_min (min 0.8) | 1.093 | 0.961 | 1.010 |
| path_gain_high: gain_max (max 1.2) | 1.126 | 1.032 | 1.136 |
| path_phase: phase_max_deg (max 15) | 6.69 | 12.69 | 1.43 |
| path_copy_gain: mm_path_gain_min (min 0.8) | 0.941 | 0.873 | 0.843 |
| the copies' highest path gain (no row) | 1.393 | 1.140 | 1.486 |
| path_dc_use: dc_use_max (max 0.667) | 0.155 | 0.095 | 0.217 |
| path_dc_3sigma: dc_use_3sigma (max 0.667) | 0.061 | 0.159 | 0.095 |
| path_dc_vin: tia_out_3sigma_use (max 1) | 0.293 | 0.383 | 0.321 |
| path_enable_step: en_step_max_ps (max 2) | 0.0056 | 0.0065 | 0.0043 |
| path_settle_use: settle_use_max (max 1) | 0.0075 | 0.0467 | 0.0056 |
| path_vcan_reach: vcan_ratio (min 1) | 20.99 | 0.61 | 2.32 |
| path_noise: noise_ps (max 0.8) | 0.706 | 0.964 | 0.457 |
| CPU minutes (cpu_min) | 6.25 | 5.67 | 6.00 |

path_vcan_reach and path_noise at ss are on signoff/pending. These hand
runs took 6.25 / 5.67 / 6.00 CPU minutes (tt and ss side by side and ff
alone, beside other workers' runs, load about 3.5 to 4.3); the same decks
took 4.45 / 4.08 / 5.08 in the CI run of d5bdb17, 4.70 / 4.11 / 4.82 in
that of 1615977 and 5.33 / 4.31 / 5.21 in that of 1e8a976, against the
bench's line of 5 (signoff/pending: path-bench-time, bench-cpu-spread).

<!-- path: generated by docs/results.py -->
From the path bench in `signoff run signoff/zapquadclock.toml` on 2026-12-24 (CI run of d5bdb17 (clean clone, CI=true, empty HOME)): the path gain (conversion x VGA gain x the I cell's ps/V) and its phase at 100 MHz against exact cancellation, each band at its own frequency at the corner, with the logic's table.

| band | code | gain tt | gain ss | gain ff | phase tt | phase ss | phase ff |
|---|---|---|---|---|---|---|---|
| 0 | 35 | 1.093 | 1.002 | 1.136 | -6.394 | -12.69 | -1.398 |
| 1 | 28 | 1.107 | 0.9605 | 1.076 | -6.394 | -12.44 | -1.398 |
| 2 | 24 | 1.101 | 0.9831 | 1.069 | -6.394 | -12.44 | -1.398 |
| 3 | 22 | 1.11 | 1.012 | 1.064 | -6.394 | -12.41 | -1.398 |
| 4 | 20 | 1.119 | 1.032 | 1.071 | -6.454 | -12.41 | -1.398 |
| 5 | 18 | 1.104 | 1.019 | 1.01 | -6.454 | -12.41 | -1.398 |
| 6 | 16 | 1.102 | 1.001 | 1.076 | -6.688 | -12.41 | -1.398 |
| 7 | 15 | 1.103 | 1.001 | 1.029 | -6.688 | -12.41 | -1.398 |
| 8 | 14 | 1.099 | 0.9939 | 1.038 | -6.688 | -12.41 | -1.398 |
| 9 | 14 | 1.126 | 0.9915 | 1.102 | -6.688 | -12.41 | -1.43 |
| 10 | 13 | 1.119 | 0.9971 | 1.099 | -6.688 | -12.41 | -1.43 |
| 11 | 12 | 1.104 | 0.9715 | 1.083 | -6.688 | -12.41 | -1.43 |
| 12 | 12 | 1.113 | 0.9795 | 1.077 | -6.688 | -12.41 | -1.431 |
| 13 | 11 | 1.105 | 0.967 | 1.055 | -6.688 | -12.41 | -1.431 |
| 14 | 11 | 1.11 | 0.9664 | 1.075 | -6.688 | -12.41 | -1.431 |
| 15 | 11 | 1.126 | 0.9804 | 1.052 | -6.688 | -12.41 | -1.431 |

The path's own noise at the I/Q cells by source (ps rms, 100 kHz to 125 MHz, unity path gain; their squares add to the total):

| source | tt | ss | ff |
|---|---|---|---|
| bias | 0.02563 | 0.0231 | 0.02407 |
| vcref | 0.004551 | 0.004992 | 0.004301 |
| rf_cq | 0.2078 | 0.207 | 0.1377 |
| oscan_prop | 0.1526 | 0.2021 | 0.1027 |
| integrator | 0.1721 | 0.1903 | 0.1078 |
| tia | 0.2475 | 0.3746 | 0.1525 |
| mixer | 0.5799 | 0.8127 | 0.3769 |
| vga | 0.06075 | 0.08549 | 0.04305 |
| rest | 3.229e-05 | 4.053e-05 | 2.956e-05 |

The operating point (vrep from vcan0, mV; its share of vrep's range) at each pick and the quiet rail's ends:

| case | tt | ss | ff |
|---|---|---|---|
| vrep_mv_b0_100 |  | 4.239 |  |
| vrep_mv_b10_100 |  |  | -23.78 |
| vrep_mv_b10_105 |  |  | -27.43 |
| vrep_mv_b10_95 |  |  | -20.4 |
| vrep_mv_b14_100 |  |  | -21.51 |
| vrep_mv_b2_100 |  | 1.972 |  |
| vrep_mv_b2_105 |  | -5.695 |  |
| vrep_mv_b2_95 |  | 8.966 |  |
| vrep_mv_b3_100 | -11.18 | 1.556 |  |
| vrep_mv_b5_100 | -10.86 |  |  |
| vrep_mv_b5_105 | -14.25 |  |  |
| vrep_mv_b5_95 | -7.753 |  |  |
| vrep_mv_b7_100 | -10.29 |  | -25.49 |
| vrep_use_b0_100 |  | 0.0362 |  |
| vrep_use_b10_100 |  |  | 0.06721 |
| vrep_use_b10_105 |  |  | 0.07644 |
| vrep_use_b10_95 |  |  | 0.0582 |
| vrep_use_b14_100 |  |  | 0.06153 |
| vrep_use_b2_100 |  | 0.01578 |  |
| vrep_use_b2_105 |  | 0.01913 |  |
| vrep_use_b2_95 |  | 0.08003 |  |
| vrep_use_b3_100 | 0.03252 | 0.01272 |  |
| vrep_use_b5_100 | 0.03104 |  |  |
| vrep_use_b5_105 | 0.04068 |  |  |
| vrep_use_b5_95 | 0.02235 |  |  |
| vrep_use_b7_100 | 0.02978 |  | 0.07217 |
<!-- end of path -->

### Supply ripple (benches/ripple.py)

From the ripple bench in the CI run of commit 1e8a976 on a clean clone
(2026-12-23): 5 mV at 100 MHz on vddring from its crest, the whole loop and
the I path in lock at 4.0 GHz, one 2 ps step in every run, the main run
restarted from the closure's last check run with the loop's equilibrium
under the ripple from two pre-runs, edges over five whole ripple periods
after 10 ns; pp after the line fitted together with a sine. A suppression
is printed only where the run shows itself steady (the checks below) and, at
tt, the tap's jitter is above 3 x its floor.

| corner | band | pp_tap ps | pp_i ps | suppression dB | mixer halves nA (20) | vcan0 halves uV (10) | vp - vn mean mV (third of the VGA's input) | fb's lag flat ps (1) | path gain, halves (2 %) | printed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 3.377 | 1.410 | 7.59 | +3.0 | -4.5 | +0.35 (4.54) | 0.573 | 0.640, +0.25 % | suppression_db = 7.59 |
| ss | 2 | 8.129 | 4.016 | 6.12 | +4.2 | -2.7 | +0.13 (3.82) | 0.118 | 0.531, +0.42 % | suppression_db = 6.12 |
| ff | 9 | 5.107 | 2.380 | 6.63 | -0.7 | -5.3 | -0.65 (5.16) | 0.752 | 0.579, +4.8 % | not shown (gain halves) |

The floor at tt: the tap's residual after its line and its sine, same run,
0.226 ps (pp_i's 0.204 ps), against pp_tap 3.38 ps: above 3 x the floor.
The ripple's fitted sine at the tap 1.61 / 4.04 / 2.50 ps and at ck_i 0.64 /
1.95 / 1.06 ps. The path's gain in the deck (0.53 to 0.64) is about half of
what the path bench reads for the same table (0.96 to 1.14): see
docs/notes/ripple-restart-start.md. With one pre-run (the CI run of
92b4cb0) tt read 7.93 dB but not shown (fb's lag moved 1.03 ps).

With cancellation off (`make ripple-off`: `benches/ripple.py --corner C
--off` at tt, ss and ff side by side, the same deck (with one pre-run) with cancel_en = 0 from
the restart, run by hand on commit bd75ff2, 2026-12-23, beside its CI run):
pp_i_off 3.288 / 8.204 / 5.119 ps at tt / ss / ff (pp_tap 3.271 / 8.179 /
5.109 ps), suppression_off -0.05 / -0.03 / -0.02 dB (at ff printed as not
shown: fb's lag moved 1.15 ps).

### Known gaps
- Kvco is within +-30 % of its vmid value over the control window (0.75 to
  1.03, osc bench), but 2.5 GHz/V at tt against the 1 to 2 GHz/V target:
  at ss the band steps need that gain for the 25 % overlap
  (docs/notes/ring-kvco-ss-overlap.md).
- The loop's crossover at ss is 3.1 MHz at its lowest (model bench in the CI
  run of fbb1334, over the window, the three ratios and the R, C spread;
  review R2 wants 3 to 7.5 MHz): 4 % of margin (docs/notes/loop-fc-spread.md).
- The ring's settled sensitivity to vdd is 37 / 57 / 24 %/V (nb itself moves
  with vdd); within 4 ns of a step it is under 5 %/V.
- zq_bias's unit current spreads with mismatch (43 % sigma over 12 seeds, a
  design run of the vga helper, not kept): its 2-fin core devices; every
  block that mirrors nb follows it. Not fixed yet.
- zq_iqbuf's duty trim range falls short of +-8 % at tt and ff, and its steps
  exceed 0.25 % at ss (a load-delay trim scales with the corner).
- The cancellation path's own noise is 0.71 / 0.96 / 0.46 ps at tt / ss / ff
  by the path bench (row path_noise, CI run of d5bdb17), over its 0.8 ps
  line at ss, where the mixer alone gives 0.81 ps
  (docs/notes/path-noise-ss-floor.md).
- The I cell's reach over the swing vcan keeps is 0.61 of 1.5 x the tap's
  excursion at ss (row path_vcan_reach, DR-7; 20.99 / 2.32 at tt / ff; the
  path bench in the CI run of d5bdb17, with the I buffer cell in front of
  the I cell). vtrk moves the 4.0 GHz band 16.0 % down at ss against the
  architecture's 18 % (the model's ss parameters, fitted by benches/model.py
  on 2026-12-21; docs/notes/dcell-vcan-authority-ss.md).
- Supply ripple (row ripple): met at tt (7.59 dB) and ss (6.12 dB), not
  shown at ff (would read 6.63 dB; the path's gain halves differ by 4.8 %
  against 2): the section "Supply ripple" above.
- The VGA's reference needs about 55 ns from a stopped ring, and one of 24
  mismatch copies started slowly (docs/notes/zq_vga-startup-mismatch.md);
  the reference runs from the ring's start, about 100 us before the logic
  enables cancellation (CANC_WAIT's reset value after band search), which no
  run has shown with that copy yet.
- The logic's I/Q correction swaps the detector only (det_swap) and inverts
  the decision; swapping detector and comparator together, as the
  architecture words it, leaves the comparator's offset
  (docs/notes/iqcal-swap-both.md).
- ngspice stops at fast logic edges with this kit's model when a long time
  step reaches one (the OSDI load restarts from the failed Newton iterate):
  the settling and step runs take short steps only around the PFD's input
  edges, the whole-core runs 5 ps (4 ps at ff, where 5 ps stops about once a
  nanosecond); the loop bench took 30.2 CPU minutes at ff in the CI run of
  fbb1334, 29.1 to 30.9 at every corner in the CI run of ccc1cd1 (the
  machine at 1.77 times the ms a time point) and 25.0 / 25.0 / 26.9 in that
  of 04753a0 (1.40 times) (25 wanted;
  docs/notes/pfd-step-size.md, loop-bench-cpu.md).
- The band's half-span in the control window misses half a step + one count
  + 1 % at ss (band 0: 5.27 % against 6.53 %, the osc bench's comment line
  in the CI run of fbb1334; -1.49 % worst at ss, 4.98 % at tt, 1.73 % at ff);
  no row judges it, and temp_hold is met.
- The platform's KLayout DRC deck finds 43 markers on the routed logic
  where the router finds none (CI run of 1f5ed4e: the 28 below and 15 that
  this layout's routing placed; out of reach by the locked limits, as the
  platform's own sequential and tie masters carry markers standing alone;
  32 in the CI run of b38ebde; 28 in those of ccc1cd1
  and 04753a0, whose 28 are described here; 119 before the flow's
  settings of docs/notes/flow-drc-deck.md): all inside the platform's
  TIEHIx1 (10), DFFASRHQNx1 (8), TIELOx1 (5) and the power grid's vias (5),
  each of which the deck marks standing alone; the 4 more are placed by the
  routing (M4.S.3 2, M1.S.6 1, one of the deck's unnamed category, by the
  marker database of the CI run of fa5cd42).
