#!/usr/bin/env python3
"""Bench loop: the loop reaching lock, a phase step against the model, and
the whole core in lock.

One run at the corner (signoff sets SIGNOFF_CORNER and the rest; by hand,
--corner), in the form of the architecture's loop bench (section "Benches").
Its runs go side by side in threads, each ngspice or Icarus process in one
of the machine's slots (benches/zq.py), so the bench's wall time is about
that of its longest chain (the fits, then the settling or step run):
 1. The model bench's fits (benches/model.py, fit()): the blocks the loop
    sees (LOOP_BLOCKS: ring, dividers, PFD and lock window, pump, filter,
    tracking) measured at the corner and the real-number model's parameters
    fitted and written into this run's folder, with the I/Q buffers',
    detectors' and cancellation path's parameters (which neither the runs
    below nor the model's step see) from the committed set of the corner
    (model/params/); the band for x16 is the one band search picks
    there by the logic's rule (every band at vmid, the nearer of the two
    bracketing bands).
 2. As soon as that band is known: the ring with its four loads (the osc
    bench's deck) in that band at seven vctrl points across the control
    window, the table of frequency against vctrl that the stand-in of the
    settling and step runs follows.  Then, side by side with each other and
    with the rest of the fits:
 3. (a) Settling run: transistor zq_bias, zq_pfd, zq_lockwin, zq_cp,
    zq_cpamp, zq_lpf and zq_trk with the ring and dividers as a stand-in
    that follows the table, started where band search leaves the loop
    (filter and vtrk at vmid, tracking held) with the reference 0.5 ns ahead
    of fb.  Lock is the logic's own lock detector (rtl/zq_lockdet.sv, Icarus
    through ngspice's d_cosim) on zq_lockwin's inwin; the run stops when lock
    rises and goes on T_MEAS (200 ns) more: freq_err_ppm is the mean ring
    frequency over those 200 ns against 16 x 250 MHz (rows lock_typical,
    lock), settle_lag_ps fb's mean lag at the window's last STEP_BASE
    reference edges.  At most SETTLE_CYCLES reference cycles.
 4. (b) Phase step, a run of its own from a lock state the bench finds
    itself: the same deck with vctrl at the table's 4.0 GHz point, the
    filter precharged there and every other node at the operating point
    that ngspice finds with those held (.ic without uic: the pump's Cc, its
    amplifier and the bias start settled), fb's first edge near the
    loop's locked lag.  After STEP_PRE reference cycles (200 ns; fb's lag
    flat within STEP_FLAT_PS over the last STEP_FLAT of them, 100 ns, else
    the bench fails; step_base_lag_ps beside settle_lag_ps) the reference
    steps STEP_PS later; fb's lag at every reference edge over the next
    STEP_POST cycles (200 ns: the largest difference falls in the first
    40 ns, and past 200 ns it stayed under it at every corner), less its
    mean over the STEP_BASE cycles before, against the fitted model's
    response to the same step: step_err_pct (row step_agreement).
 5. (c) Once the fits are done: ten reference cycles of the whole transistor
    zq_core started in lock (benches/loop_core.py, core_in_lock, with the
    fitted filter's C1/C2): the ring cycles between consecutive fb edges,
    fb's lag behind each reference edge,
    the pump's correction over the ten cycles and its sign, and power_mw
    (row power).
The settling and step runs take short steps only around the PFD's input
edges (pace_lines; docs/notes/pfd-step-size.md, fourth attempt).  At the end
the bench prints cpu_min and procs_max (zq.cpu_figures(): the CPU minutes of
all its processes and the most of them at once) and each run's ms a time
point.  Every figure comes from a simulation of this run; a failed run, a
stopped ngspice, a loop that does not lock within SETTLE_CYCLES, or a failed
measurement exits non-zero.
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from loop_core import (FREF, N, T_MEAS, T_REL, lpf_precharge_nodes,  # noqa: E402
                       core_in_lock)
import osc  # noqa: E402
import zq  # noqa: E402

# the settling run
PHASE_ERR = 0.5e-9          # the reference's first edge ahead of fb's (the issue: at least 0.5 ns)
LOCK_CYCLES = 32            # inwin at this many reference falling edges in a row: lock
SETTLE_CYCLES = 300         # reference cycles within which the logic's lock must come (a count,
                            # not a time-out); the run then goes on for SETTLE_AFTER
SETTLE_AFTER = T_MEAS + 4e-9   # the run after lock: the window and one reference cycle
STOP_LINES = ("simulation interrupted", "pause requested")   # the run's own stops

# ---------------------------------------------------------------- step control

PACE_K = 0.12               # a pacing step is about PACE_K / f (trap, ngspice's default tolerances)
PACE_TMAX = 40e-12          # the largest step, between the windows
PACE_IN = 0.1               # the step target's fall into a window, s per s: a tenth a step
PACE_OUT = 0.5              # and its rise after a window
# each input edge's window (s): before and after the edge, and the step in it;
# the reference's edges come through 1 kohm / 5 fF, fb's from the stand-in's
# sigmoid (it starts to move about 65 ps before its mid-level and is at 3 %
# 40 ps before it; the ramp into the window gives steps under 6 ps there);
# after a rising edge the PFD's reset and zq_lockwin's chain of nine
# inverters (about 190 ps at tt), after a falling edge the PFD's input stage
WIN_REF = ((30e-12, 200e-12, 1.5e-12), (30e-12, 60e-12, 2.4e-12))     # rising, falling
WIN_FB = ((40e-12, 200e-12, 1.5e-12), (40e-12, 60e-12, 2.4e-12))


def window_step(phase, offset, before, after, step, period=1 / FREF):
    """The step target of one input's edges: `step` from `before` ahead of
    each edge to `after` behind it, falling into the window from PACE_TMAX
    at PACE_IN and rising after it at PACE_OUT (s per s).  Into a window the
    step shrinks by at most a tenth from one step to the next: a window
    opened within one or two steps went unseen (the pacing sources' cycles
    aliased between two time points, so their charge error looked small)
    and ngspice stopped at fb's edge; with a fifth, steps of up to 34 ps
    still reached some of fb's edges.  phase is the input's phase in cycles
    (an expression; rising edges at integers, falling at halves: offset 0
    or 0.5); the distance from the window's centre is
    asin(|sin(pi (P - c))|) / pi cycles, on the side that the sign of
    sin(2 pi (P - c)) gives (u(), ngspice's unit step)."""
    c = offset + (after - before) / 2 / period
    hc = (after + before) / 2
    y = f"(({phase})-{c:.6f})"
    dist = f"{period / np.pi:.6e}*asin(abs(sin(3.14159265*{y})))"
    rate = f"({PACE_OUT:.4e}+{PACE_IN - PACE_OUT:.4e}*u(-sin(6.28318531*{y})))"
    return f"min({PACE_TMAX:.4e},{step:.4e}+max(0,{dist}-{hc:.4e})*{rate})"


def window_terms(phase, win):
    """The step targets of one input's rising and falling edges."""
    (rb, ra, sr), (fb_, fa, sf) = win
    return [window_step(phase, 0.0, rb, ra, sr), window_step(phase, 0.5, fb_, fa, sf)]


def time_window(t0, t1, step):
    """A step target of `step` from t0 to t1 (s), with the same ramps."""
    d_in, d_out = f"max(0,{t0:.5e}-time)", f"max(0,time-{t1:.5e})"
    return f"min({PACE_TMAX:.4e},{step:.4e}+{d_in}*{PACE_IN:.4e}+{d_out}*{PACE_OUT:.4e})"


def pace_lines(ref_phase, fb_phase, win_ref=WIN_REF, win_fb=WIN_FB, extra=()):
    """Step control by the truncation error (docs/notes/pfd-step-size.md,
    fourth attempt).  ngspice with the kit's BSIM-CMG through OSDI stops
    when a long step arrives at a PFD edge, so the steps are short around
    each input edge and long between: phi integrates a pacing frequency
    f(t) = PACE_K / s(t), and three unconnected 1 pF capacitors are driven
    by sin(2 pi phi + k pi / 3), k = 0, 1, 2; ngspice bounds each step by
    their charge error, to about s(t).  (Three phases: the largest of their
    errors changes by under 5 % along a pacing cycle; with two, sin and cos,
    it changed by 12 % and ngspice rejected a fifth of its steps, each one
    whose error allowed under 0.9 of the step taken.)  s(t) is the least of
    PACE_TMAX and the windows' step targets (window_terms of the
    reference's and fb's phases; extra: more step-target expressions); no
    breakpoint (a breakpoint restarts the step at a tenth of the interval)."""
    terms = window_terms(ref_phase, win_ref) + window_terms(fb_phase, win_fb) + list(extra)
    st = f"{PACE_TMAX:.4e}"
    for x in terms:
        st = f"min({st},{x})"
    return f"""* step control (pace_lines): phi integrates the pacing frequency (cycles, 1 pF, scaled 1e-12)
Bphi 0 phi I=1e-12*{PACE_K}/{st}
Cphi phi 0 1p
Bp0 pc0 0 V=sin(6.28318531*v(phi))
Cp0 pc0 0 1p
Bp1 pc1 0 V=sin(6.28318531*v(phi)+1.04719755)
Cp1 pc1 0 1p
Bp2 pc2 0 V=sin(6.28318531*v(phi)+2.09439510)
Cp2 pc2 0 1p
"""


# ---------------------------------------------------------------- the decks

def fit_ring(band):
    """The ring with its four loads (the osc bench's deck) in the chosen band
    at seven points across the control window, vtrk at vmid: the table of
    frequency against vctrl that the settling run's ring stand-in follows
    (linear between the points, and beyond the ends along the end segments)."""
    corner = zq.corner_name()
    cv = osc.corner_values(corner)
    vdd = cv["vdd"]
    vs = list(np.linspace(0.20, vdd - 0.20, 7))
    runs = [dict(band=band, vc=v) for v in vs]
    res, ms = osc.session("loop_fit", runs, corner, cv)
    fs = [osc.freq(t, c, f"band {band} vc {v:.3f}", vdd) for v, (t, c) in zip(vs, res)]
    if any(b <= a for a, b in zip(fs, fs[1:])):
        raise zq.SimError(f"band {band}: frequency does not rise with vctrl: {fs}")
    return vs, fs, ms


def lock_point(vs, fs):
    """vctrl where the table gives N x 250 MHz, and the table's slope there."""
    f0 = N * FREF
    if not fs[0] < f0 < fs[-1]:
        raise zq.SimError(f"{f0 / 1e9:.2f} GHz lies outside the band's table "
                          f"({fs[0] / 1e9:.3f} to {fs[-1] / 1e9:.3f} GHz)")
    v0 = float(np.interp(f0, fs, vs))
    k = int(np.searchsorted(vs, v0)) - 1
    return v0, (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])


def loop_circuit(vs, fs):
    """The settling and step decks' circuit: transistor zq_bias, zq_pfd,
    zq_lockwin, zq_cp, zq_cpamp, zq_lpf and zq_trk, wired as in zq_core with
    zq_core's vmid divider; the ring and the dividers are a stand-in: the
    phase of fb in cycles, ph, integrates (ring frequency from the fitted
    table)/N once rel rises, and fb follows sin(2 pi ph) through a sigmoid
    onto 5 fF (a Norton source, as the stand-ins in benches/behav/), so fb
    rises where ph crosses an integer.  The dividers' own delay (tens of ps)
    is left out: it adds under 0.1 degree of lag at the loop's 5 MHz
    crossover.  The reference comes through 1 kohm onto 5 fF, as from an
    input buffer (the PFD's inputs then have edges like fb's;
    docs/notes/pfd-step-size.md).  The deck adds the sources refi, cp_en and
    rel."""
    table = ", ".join(f"{v:.5f},{f / N:.6e}" for v, f in zip(vs, fs))
    return f"""
Vdd vdd 0 {{vdd}}
Vben bias_en 0 {{vdd}}
Vhold hold 0 0
Vholdt hold_trk 0 {{vdd}}
Rrf refi ref 1k
Crf ref 0 5f
Rm1 vdd vmid {{1k*rfac}}
Rm2 vmid 0 {{1k*rfac}}
Cm vmid 0 {{1p*cfac}}
Xbias vdd 0 bias_en nb pb zq_bias
Xpfd vdd 0 ref fb up upb dn dnb zq_pfd
Xlw vdd 0 up dn inwin zq_lockwin
Xcp vdd 0 up upb dn dnb vctrl dum cp_en nb pb zq_cp
Xcpa vdd 0 vctrl dum nb zq_cpamp
Xlpf vctrl vctrl_f vmid hold 0 zq_lpf
Xtrk vdd 0 vctrl vmid hold_trk vtrk nb trk_hi trk_lo zq_trk
* ring and dividers, stand-in: ph in fb cycles (1 pF, currents scaled 1e-12)
Bph 0 ph I=1e-12*v(rel)*pwl(v(vctrl), {table})
Cph ph 0 1p
Bfb 0 fb I=1m*({{vdd}}*0.5*(1+tanh(30*sin(6.2831853*v(ph))))-v(fb))
Cfb fb 0 5f
"""


def settle_windows():
    """The settling deck's own windows beside the edges': the power-up from
    uic (every node but the precharged ones at 0 V) and the pump's enable
    and the stand-in's release at T_REL."""
    st = WIN_REF[0][2]
    return [time_window(-0.4e-9, 0.4e-9, st), time_window(T_REL - 50e-12, T_REL + 150e-12, st)]


def settle_body(vs, fs, tstop, t_ref, vvp, v0=None):
    """The settling deck (loop_circuit).  Start: the state that band search
    leaves, i.e. the loop filter at vmid (precharged, hold open from the
    start), vtrk at vmid and held, the pump enabled at T_REL; fb's first
    rising edge 0.25 fb periods after T_REL and the reference's first rising
    edge at t_ref.  (v0: another precharge of the filter, for trials of the
    deck by hand only.)  The run stops SETTLE_AFTER after the logic's lock."""
    v_ic = "{vdd/2}" if v0 is None else f"{v0:.5f}"
    ics = " ".join(f"v({n})={v_ic}" for n in lpf_precharge_nodes(set()))
    vh = zq.corner_value("vdd") / 2
    return loop_circuit(vs, fs) + f"""
Vcpen cp_en 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})
Vrefi refi 0 PULSE(0 {{vdd}} {t_ref - 10e-12:.5e} 20p 20p 1.98n 4n)
Vrel rel 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} 1)
* the logic's lock detection (rtl/zq_lockdet.sv through tb/zq_lockdet_cosim.sv,
* Icarus in d_cosim): inwin sampled on ref's falling edges, lock after 32 in a
* row; its reset is released with the pump.  rstn falls at 0.5 ns: an
* asynchronous reset that is low from the start gives Icarus no edge, and the
* detector's flip-flops stayed unknown until a reference edge
* (docs/notes/loop-lockdet-cosim-reset.md).
Vrstn rstn 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})
aadc [ref rstn inwin] [d_ref d_rstn d_inwin] lk_adc
.model lk_adc adc_bridge(in_low={vh:.4f} in_high={vh:.4f} rise_delay=1e-12 fall_delay=1e-12)
alk [d_ref d_rstn d_inwin] [d_lock] lk_logic
.model lk_logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=0)
adac [d_lock] [lock] lk_dac
.model lk_dac dac_bridge(out_low=0 out_high={2 * vh:.4f} t_rise=20p t_fall=20p)
{pace_lines(f"(time-{t_ref:.6e})*{FREF:.6e}", "v(ph)", extra=settle_windows())}.ic v(ph)=-0.25 {ics} v(vtrk)={{vdd/2}} v(phi)=0
.save v(vctrl) v(ref) v(fb) v(inwin) v(ph) v(xlpf.nc1) v(lock) v(vctrl_f) v(vtrk)
.option method=trap rshunt=1e10
.control
* ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices (the lock
* detector's bridges and d_cosim): keep 7, as in the step deck, so the
* pacing windows set the same steps in both (pace_lines)
set xtrtol=7
stop when v(lock) > {vh:.4f}
tran 2p {tstop:.5e} 0 {PACE_TMAX:.3e} uic
let tnow = time[length(time) - 1]
if tnow < {0.999 * tstop:.5e}
  delete all
  let tend = tnow + {SETTLE_AFTER:.4e}
  stop when time > $&tend
  resume
end
set wr_singlescale
wrdata settle.txt v(vctrl) v(ref) v(fb) v(inwin) v(ph) v(xlpf.nc1) v(vctrl_f) v(vtrk) v(lock)
rusage all
.endc
"""


STEP_PS = 100.0             # the reference's phase step (its edges later by this)
STEP_T0 = 1e-9              # the step run's first reference edge (the source's mid-level)
STEP_LAG0 = -12e-12         # fb's first edge against it: about 15 ps ahead of ref at the PFD,
                            # near the loop's locked lag (-12 to -19 ps at ff to ss, loop_step)
STEP_PRE = 50               # reference cycles from the step run's start to the step (200 ns)
STEP_FLAT = 25              # fb's lag flat within STEP_FLAT_PS over this many cycles before
STEP_FLAT_PS = 1.0          # the step (100 ns)
STEP_BASE = 20              # the last cycles before the step: the settled phase error
STEP_POST = 50              # reference cycles after the step compared: 200 ns.  Watched for
                            # 400 ns (the CI run of fbb1334), the largest difference from the
                            # model fell 36 ns after the step at tt and ff and at the step at ss;
                            # past 200 ns it was at most 0.33 / 1.86 / 0.40 % of the step at
                            # tt / ss / ff against 3.89 / 3.44 / 8.38 % (docs/notes/
                            # loop-bench-cpu.md); step_err_at_ns and step_err_late_pct (the
                            # last 100 ns compared) show where it differs
# the model bench's blocks whose fits the loop needs (the rest: the
# committed set of the corner, model.fit's rest_from)
LOOP_BLOCKS = ("ring", "div", "pfd_lockwin", "cp", "lpf", "trk")
MODEL_POST = 250            # the model's response runs 1 us: its settled value (the mean of
                            # its last 25 cycles) is taken where it is flat


def step_body(vs, fs, v0):
    """The step deck (loop_circuit) from lock: vctrl's filter precharged to
    v0 (the table's 4.0 GHz point), vtrk at vmid and held, the pump enabled
    and the stand-in running from t = 0; .ic without uic, so every other
    node (the pump's replica loop with its Cc, the amplifier, the bias, the
    PFD in its reset state) starts at the operating point ngspice finds with
    those held.  The reference's first rising edge at STEP_T0, fb's
    STEP_LAG0 from it; the reference is one of two pulse trains, the
    second STEP_PS later, and sel moves it to the second in the low half
    of the cycle after STEP_PRE cycles."""
    ics = " ".join(f"v({n})={v0:.6f}" for n in lpf_precharge_nodes(set()))
    dt = STEP_PS * 1e-12
    t_sw = STEP_T0 + (STEP_PRE - 1) / FREF + 2.5e-9     # both trains low from 2.1 to 4 ns
    tstop = STEP_T0 + (STEP_PRE + STEP_POST) / FREF + 0.5e-9
    ref_phase = f"(time-{STEP_T0:.6e})*{FREF:.6e}-v(sel)*{dt * FREF:.6e}"
    return loop_circuit(vs, fs) + f"""
Vcpen cp_en 0 {{vdd}}
Vrel rel 0 1
Vra ra 0 PULSE(0 {{vdd}} {STEP_T0 - 10e-12:.5e} 20p 20p 1.98n 4n)
Vrb rb 0 PULSE(0 {{vdd}} {STEP_T0 + dt - 10e-12:.5e} 20p 20p 1.98n 4n)
* sel moves the reference to the second train while both are low (and the
* pacing windows with it)
Vsel sel 0 PWL(0 0 {t_sw:.5e} 0 {t_sw + 1e-9:.5e} 1)
Brefi refi 0 V=(v(sel) > 0.5) ? v(rb) : v(ra)
{pace_lines(ref_phase, "v(ph)")}.ic v(ph)={-(STEP_T0 + STEP_LAG0) * FREF:.6f} {ics} v(vtrk)={{vdd/2}} v(phi)=0
.nodeset v(xpfd.yu)={{vdd}} v(xpfd.yd)={{vdd}}
.save v(vctrl) v(ref) v(fb) v(ph) v(sel)
.option method=trap rshunt=1e10
.control
tran 2p {tstop:.5e} 0 {PACE_TMAX:.3e}
set wr_singlescale
wrdata step.txt v(vctrl) v(ref) v(fb) v(ph) v(sel)
rusage all
.endc
"""


def lockdet_vvp(folder):
    """Compile the logic's lock detector for d_cosim into the run's folder
    (iverilog); returns the compiled file's path."""
    out = Path(folder) / "lockdet.vvp"
    src = [str(zq.ROOT / "tb" / "zq_lockdet_cosim.sv"), str(zq.ROOT / "rtl" / "zq_lockdet.sv")]
    p = zq.run_slot(["iverilog", "-g2012", "-o", str(out)] + src, capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        raise zq.SimError(f"iverilog failed on the lock detector: {p.stderr.strip()[:300]}")
    return str(out)


SETTLE_CELLS = ["zq_bias", "zq_pfd", "zq_lockwin", "zq_cp", "zq_cpamp", "zq_lpf", "zq_trk"]


def edge_step_ps(t, edges, before=40e-12):
    """The longest time step (ps) that ends within `before` ahead of an edge
    or at it: whether the pacing windows held the steps short at the PFD's
    inputs (printed beside the figures; a step control that lets long steps
    reach the edges is the one that stopped ngspice)."""
    dt = np.diff(t)
    worst = 0.0
    for e in edges:
        i, j = np.searchsorted(t, e - before), np.searchsorted(t, e)
        if 0 < i <= j < len(t):
            worst = max(worst, float(dt[i - 1:j].max()))
    return worst * 1e12


def input_edges(t, ref, ph, vdd):
    """The reference's edges (mid-level crossings) and fb's (ph crossing an
    integer or a half) after the stand-in's release."""
    r = measure.crossings(t, ref, vdd / 2, "both")
    levels = np.arange(np.ceil(2 * max(ph[0], 0.0)) / 2, ph[-1], 0.5)
    f = np.interp(levels, ph, t) if len(levels) and np.all(np.diff(ph) >= 0) else []
    return np.concatenate([r, f])


def run_counts(log):
    """Accepted and rejected time points of a run, from `rusage all`."""
    a = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    r = re.search(r"Rejected timepoints\s*=\s*(\d+)", log)
    if not (a and r):
        raise zq.SimError("no time point counts in the log (rusage all missing?)")
    return int(a.group(1)), int(r.group(1))


# ---------------------------------------------------------------- settling run

def settle_run(band, vs, fs, plot="", v0=None, phase_err=PHASE_ERR):
    """The settling run: from vmid and a reference phase error of PHASE_ERR
    to lock (the logic's lock detector: inwin 1 at LOCK_CYCLES reference
    falling edges in a row), then T_MEAS more.  freq_err_ppm is the mean
    ring frequency over that T_MEAS against N x 250 MHz, from the
    stand-in's phase (and, beside it, from fb's edges).  (v0, phase_err:
    other starts, for trials by hand.)"""
    vdd = zq.corner_value("vdd")
    f_mid = float(np.interp(vdd / 2, vs, fs))
    t_fb1 = T_REL + 0.25 * N / f_mid           # fb's first rising edge
    t_ref = t_fb1 - phase_err                  # the reference leads
    # lock must come within SETTLE_CYCLES; the run has room for the window after it
    tstop = T_REL + SETTLE_CYCLES / FREF + SETTLE_AFTER
    name = "loop_settle"
    vvp = lockdet_vvp(zq.rundir(name))
    body = settle_body(vs, fs, tstop, t_ref, vvp, v0)
    figs, log, d = zq.run(body, name, cells=SETTLE_CELLS, ok_fail=STOP_LINES)
    if "mismatched XSPICE/co-simulator" in log:
        raise zq.SimError(f"{name}: d_cosim did not load {vvp}: " + next(
            l for l in log.splitlines() if "mismatched XSPICE/co-simulator" in l))
    t, (vctrl, ref, fb, inwin, ph, vc1, vctrl_f, vtrk, lock) = measure.read_wrdata(d / "settle.txt")
    samples = measure.crossings(t, ref, vdd / 2, "fall")
    flag = np.interp(samples, t, inwin) > vdd / 2
    # lock is the logic's (d_cosim); the same rule on the waveform beside it
    t_lock_py = first_lock(samples, flag, LOCK_CYCLES)
    rises = measure.crossings(t, lock, vdd / 2, "rise") if np.ptp(lock) > vdd / 2 else []
    if len(rises) == 0:
        raise zq.SimError(f"no lock: the logic's lock never rose in {SETTLE_CYCLES} reference "
                          f"cycles (inwin's longest run {max_run(flag)} falling edges)")
    t_lock = float(rises[0])
    if t_lock > T_REL + SETTLE_CYCLES / FREF:
        raise zq.SimError(f"no lock within {SETTLE_CYCLES} reference cycles (lock at "
                          f"{(t_lock - T_REL) * 1e9:.0f} ns)")
    if t_lock_py is None or abs(t_lock - t_lock_py) > 1.0 / FREF:
        raise zq.SimError(f"the logic's lock at {t_lock * 1e9:.1f} ns and the bench's reading "
                          f"of inwin ({t_lock_py}) disagree by more than a reference cycle")
    t0, t1 = t_lock, t_lock + T_MEAS
    if t1 > t[-1]:
        raise zq.SimError(f"lock at {t_lock * 1e9:.0f} ns leaves no {T_MEAS * 1e9:.0f} ns "
                          f"window in the {t[-1] * 1e9:.0f} ns run")
    ph0, ph1 = np.interp([t0, t1], t, ph)
    err_ppm = ((ph1 - ph0) / (t1 - t0) / FREF - 1) * 1e6
    f_fb = measure.frequency(t, fb, vdd / 2, t0, t1)
    w = (samples >= t0) & (samples <= t1)
    r_ref = measure.crossings(t, ref, vdd / 2, "rise")
    r_win = r_ref[(r_ref >= t0) & (r_ref <= t1)]
    if len(r_win) < STEP_BASE:
        raise zq.SimError(f"{len(r_win)} reference edges in the window after lock")
    acc, rej = run_counts(log)
    out = {
        "band": band,
        "f_vmid_ghz": f_mid / 1e9,
        "kvco_mid_ghz_per_v": float(np.interp(vdd / 2, vs[1:], np.diff(fs) / np.diff(vs))) / 1e9,
        "phase_err0_ns": phase_err * 1e9,
        "lock_ns": (t_lock - T_REL) * 1e9,
        "lock_rule_diff_ns": (t_lock - t_lock_py) * 1e9,
        "freq_err_signed_ppm": err_ppm,
        "freq_err_ppm": abs(err_ppm),
        "freq_err_fb_ppm": (f_fb / FREF - 1) * 1e6,
        "inwin_frac": float(np.mean(flag[w])),
        "vctrl_v": float(np.mean(vctrl[(t >= t0) & (t <= t1)])),
        "settle_lag_ps": float(np.mean(fb_lags(t, ph, r_win[-STEP_BASE:]))) * 1e12,
        "settle_edge_step_ps": edge_step_ps(t, input_edges(t[t > T_REL], ref[t > T_REL],
                                                         ph[t > T_REL], vdd)),
        "settle_ms_per_step": zq.ms_per_step(log),
        "settle_points": acc,
        "settle_rejected": rej,
    }
    if plot:
        plot_settle(t, vctrl, ph, t_ref, t_lock, out, plot, d)
    return out


def fb_lags(t, ph, ref_edges):
    """fb's lag behind each reference edge (s, positive when fb is late):
    fb rises where the stand-in's phase ph crosses an integer, so its edge
    times come from ph, not from a threshold on the waveform."""
    out = []
    for e in ref_edges:
        n = np.round(np.interp(e, t, ph))           # the fb edge nearest the reference edge
        i = np.searchsorted(ph, n)                  # ph rises monotonically after release
        if i <= 0 or i >= len(ph):
            raise measure.MeasureError(f"no fb edge near the reference edge at {e * 1e9:.3f} ns")
        tf = t[i - 1] + (n - ph[i - 1]) * (t[i] - t[i - 1]) / (ph[i] - ph[i - 1])
        out.append(tf - e)
    return np.array(out)


# ---------------------------------------------------------------- phase step

def step_run(vs, fs):
    """The phase step from lock (step_body): fb's lag at each reference
    rising edge after the switch, less its mean over the STEP_BASE cycles
    before; the lag must be flat within STEP_FLAT_PS over the STEP_FLAT
    cycles before the step.  Returns (times after the step's first edge,
    that response in ps, vctrl's mean over the STEP_BASE cycles, figures)."""
    vdd = zq.corner_value("vdd")
    v0, _ = lock_point(vs, fs)
    name = "loop_step"
    figs, log, d = zq.run(step_body(vs, fs, v0), name, cells=SETTLE_CELLS)
    t, (vctrl, ref, fb, ph, sel) = measure.read_wrdata(d / "step.txt")
    r = measure.crossings(t, ref, vdd / 2, "rise")
    up = measure.crossings(t, sel, 0.5, "rise")
    if len(up) == 0:
        raise zq.SimError("the phase step never happened (sel did not switch)")
    t_sw = float(up[0])
    before, after = r[r < t_sw], r[r > t_sw]
    if len(before) < STEP_PRE - 1 or len(after) < STEP_POST:
        raise zq.SimError(f"the step run has {len(before)} edges before and {len(after)} after "
                          f"the step; {STEP_PRE} and {STEP_POST} needed")
    flat = fb_lags(t, ph, before[-STEP_FLAT:])
    if np.ptp(flat) > STEP_FLAT_PS * 1e-12:
        raise zq.SimError(f"the step run is not in lock before the step: fb's lag moves "
                          f"{np.ptp(flat) * 1e12:.2f} ps over the last {STEP_FLAT} cycles "
                          f"({STEP_FLAT_PS} ps allowed)")
    base = float(np.mean(flat[-STEP_BASE:]))
    after = after[:STEP_POST]
    resp = (fb_lags(t, ph, after) - base) * 1e12
    wb = (t >= before[-STEP_BASE]) & (t <= before[-1])
    acc, rej = run_counts(log)
    out = {
        "step_ps": STEP_PS,
        "step_vctrl0_v": v0,
        "step_at_ns": (after[0] - STEP_T0) * 1e9,
        "step_base_lag_ps": base * 1e12,
        "step_pre_flat_ps": float(np.ptp(flat)) * 1e12,
        "step_peak_ps": float(resp[np.argmax(np.abs(resp))]),
        "step_end_ps": float(resp[-1]),
        "step_edge_step_ps": edge_step_ps(t, input_edges(t, ref, ph, vdd)),
        "step_ms_per_step": zq.ms_per_step(log),
        "step_points": acc,
        "step_rejected": rej,
    }
    return after - after[0], resp, float(np.mean(vctrl[wb])), out


def first_lock(samples, flag, n):
    """The sample time at which flag has been true at n samples in a row for
    the first time (the logic's lock rule on inwin sampled at ref's falling
    edges), or None."""
    if len(samples) != len(flag):
        raise ValueError("samples and flags differ in length")
    run_len = 0
    for ts, f in zip(samples, flag):
        run_len = run_len + 1 if f else 0
        if run_len == n:
            return float(ts)
    return None


def max_run(flag):
    best = cur = 0
    for f in flag:
        cur = cur + 1 if f else 0
        best = max(best, cur)
    return best


def step_agreement(t_tr, r_tr, t_m, e_m):
    """step_err_pct: the largest difference between the transistor loop's
    and the model's responses to the same reference step over the STEP_POST
    reference cycles after it, in % of the step.  r_tr is fb's lag less its
    settled value before the step; the model starts with no offset, so its
    error is taken less its mean over its last 25 cycles (settled, 1 us
    after the step).  Both are sampled at the reference edges after the step
    (the model's interpolated onto the transistor run's)."""
    t_m, e_m = np.asarray(t_m), np.asarray(e_m)
    if len(t_m) < STEP_POST // 2 or t_m[-1] < 0.9 * t_tr[-1]:
        raise measure.MeasureError(f"the model's step response covers {t_m[-1] * 1e9:.0f} ns "
                                   f"of the {t_tr[-1] * 1e9:.0f} ns compared")
    r_m = e_m - float(np.mean(e_m[-25:]))
    keep = t_tr <= t_m[-1]
    diff = np.abs(r_tr[keep] - np.interp(t_tr[keep], t_m, r_m))
    return float(np.max(diff) / STEP_PS * 100), r_m


# ---------------------------------------------------------------- the bench

def fit_params(args, mdir):
    """The model bench's fits into mdir, started in a thread of their own
    (model.fit_started): returns two futures, the band band search picks
    for x16 (as soon as the ring's every-band runs have picked it) and the
    whole parameter set.  --reuse-fit (by hand while designing only,
    refused in a signoff run) reads a finished fit folder instead."""
    log = lambda *a: print(*a, file=sys.stderr)   # noqa: E731
    if args.reuse_fit:
        p = json.loads((Path(args.reuse_fit) / "model_params.json").read_text())
        done_band, done_p = cf.Future(), cf.Future()
        done_band.set_result(int(p["BAND_4G"]))
        done_p.set_result(p)
        return done_band, done_p
    # the loop's runs and the model's step see neither the I/Q buffers, the
    # detectors nor the cancellation path (zq_core_m: observables only):
    # their parameters come from the committed set of the same corner
    corner = zq.corner_name()
    return model.fit_started(corner, mdir, log=log, blocks=LOOP_BLOCKS,
                             rest_from=zq.ROOT / "model" / "params" / corner / "zq_params.svh")


def run_lock(args):
    """The runs side by side: the fits; the ring's table once the band is
    known; then the settling run, the step run and (after the fits) the
    whole core's ten cycles, each in its own thread."""
    t_start = time.time()
    mdir = Path(args.reuse_fit) if args.reuse_fit else zq.rundir("loop_model")
    band_f, fit_f = fit_params(args, mdir)
    with cf.ThreadPoolExecutor(max_workers=4) as ex:
        # band search's band for x16 is the model's pick (the logic's rule),
        # known as soon as the ring's every-band runs have picked it; the
        # other fits go on beside the runs below
        band = int(band_f.result())
        vs, fs, ms_fit = fit_ring(band)
        settle_f = ex.submit(settle_run, band, vs, fs, args.plot)
        step_f = ex.submit(step_run, vs, fs)
        # the whole core starts at the table's 4.0 GHz point (its pre-runs
        # correct vctrl for the core's own ring)
        v0, k0 = lock_point(vs, fs)
        core_f = None
        if not args.step_only:
            p = fit_f.result()
            core_f = ex.submit(core_in_lock, band, v0, k0, p)
        ts, resp, vlock, sfigs = step_f.result()
        fit_f.result()                 # the fitted set, in mdir, for the model's step
        tm, em = model.step_response(mdir, N, STEP_PS, t_us=(MODEL_POST + 5) / FREF * 1e6,
                                     vctrl_v=vlock, band=band, rundir=zq.rundir("loop_model_step"))
        out = settle_f.result()
        out.update(sfigs)
        out["step_err_pct"], r_m = step_agreement(ts, resp, tm, em)
        # where the largest difference falls, and the largest over the last
        # 100 ns compared (well under the largest there: the comparison
        # needs no longer run)
        keep = ts <= tm[-1]
        diff = np.abs(resp[keep] - np.interp(ts[keep], tm, r_m))
        out["step_err_at_ns"] = float(ts[keep][np.argmax(diff)]) * 1e9
        late = ts[keep] >= ts[-1] - 100e-9
        out["step_err_late_pct"] = float(np.max(diff[late])) / STEP_PS * 100
        out["fit_ms_per_step"] = ms_fit
        if args.plot:
            plot_step(ts, resp, tm, r_m, out, args.plot.replace(".png", "_step.png"))
        if core_f is not None:
            out.update(core_f.result())
    keys = ("settle_ms_per_step", "step_ms_per_step", "fit_ms_per_step", "core_ms_per_step")
    out["ms_per_step"] = max(out[k] for k in keys if k in out)
    out.update(zq.cpu_figures())
    out["wall_min"] = (time.time() - t_start) / 60.0
    return out


def plot_step(ts, resp, tm, r_m, out, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(ts * 1e9, resp, lw=0.9, label="transistor loop (loop_step)")
    ax.plot(np.asarray(tm) * 1e9, r_m, lw=0.9, ls="--", label="fitted model (tb/zq_model_tb.sv)")
    ax.set_xlabel("time after the reference step (ns)")
    ax.set_ylabel("fb lag less its settled value (ps)")
    ax.set_xlim(0, ts[-1] * 1e9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"{STEP_PS:.0f} ps reference step at {zq.corner_name()}, band {out['band']}: "
                 f"largest difference {out['step_err_pct']:.1f} % of the step (benches/loop.py)",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def plot_settle(t, vctrl, ph, t_ref, t_lock, out, path, d):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    # phase error of fb against the reference, in ns (reference ahead > 0)
    k = max(1, len(t) // 20000)
    tt, vv, pp = t[::k], vctrl[::k], ph[::k]
    rel = tt >= T_REL
    err = ((tt[rel] - t_ref) * FREF - pp[rel]) / FREF     # fb's edges are at integer ph
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(tt * 1e9, vv, lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].plot(tt[rel] * 1e9, err * 1e9, lw=0.8)
    ax[1].set_ylabel("phase error (ns)")
    ax[1].set_xlabel("time (ns)")
    for a in ax:
        a.axvline(t_lock * 1e9, color="0.5", lw=0.6, ls="--")
        a.axvline((t_lock + T_MEAS) * 1e9, color="0.5", lw=0.6, ls="--")
    fig.suptitle(f"settling run at {zq.corner_name()}, band {out['band']}: lock after "
                 f"{out['lock_ns']:.0f} ns, {out['freq_err_ppm']:.1f} ppm over the next 200 ns "
                 f"(benches/loop.py, run {d.name})", fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner")
    ap.add_argument("--plot", default="", help="write the settling run's PNG here")
    ap.add_argument("--step-only", action="store_true",
                    help="while designing: the settling and step runs only, no whole-core run")
    ap.add_argument("--reuse-fit", default="",
                    help="while designing: a finished fit folder (model_params.json, "
                         "zq_params.svh) instead of the fits; refused in a signoff run")
    args = ap.parse_args()
    if args.reuse_fit and os.environ.get("SIGNOFF_DIR"):
        print("error: --reuse-fit is for design runs by hand, not for a signoff run", file=sys.stderr)
        return 1
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    if not args.plot and os.environ.get("SIGNOFF_DIR"):
        # in a signoff run the plots go into the run's folder, so the
        # README's plots can be the CI run's (docs/results.py copies them)
        args.plot = str(Path(os.environ["SIGNOFF_DIR"]) / f"lock_{zq.corner_name()}.png")
    try:
        out = run_lock(args)
    except (zq.SimError, measure.MeasureError, model.FitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
