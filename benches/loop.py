#!/usr/bin/env python3
"""Bench loop: the loop reaching lock, a phase step against the model, and
the whole core in lock.

One run at the corner (signoff sets SIGNOFF_CORNER and the rest; by hand,
--corner), in the form of the architecture's loop bench (section "Benches"):
 1. The model bench's fits (benches/model.py, fit()): every block measured
    at the corner and the real-number model's parameters fitted and written
    into this run's folder; the band for x16 is the one band search picks
    there by the logic's rule (every band at vmid, the nearer of the two
    bracketing bands).
 2. The ring with its four loads (the osc bench's deck) in that band at
    seven vctrl points across the control window: the table of frequency
    against vctrl that the settling run's stand-in follows.
 3. (a) Settling run: transistor zq_bias, zq_pfd, zq_lockwin, zq_cp,
    zq_cpamp, zq_lpf and zq_trk with the ring and dividers as a stand-in
    that follows the fitted table, started where band search leaves the
    loop (filter and vtrk at vmid, tracking held) with the reference 0.5 ns
    ahead of fb.  Lock is the logic's own lock detector (rtl/zq_lockdet.sv,
    Icarus through ngspice's d_cosim) on zq_lockwin's inwin; the run stops
    when lock rises and goes on 200 ns more: freq_err_ppm is the mean ring
    frequency over those 200 ns against 16 x 250 MHz (rows lock_typical,
    lock).  At most SETTLE_CYCLES reference cycles.
 4. (b) Phase step, in the same run: 10 ns after the 200 ns window the
    reference steps STEP_PS later (the source switches to a second pulse
    train between edges); fb's lag at every reference edge over the next
    STEP_POST cycles (1 us), less its mean over the STEP_BASE cycles before,
    against the fitted model's response to the same step: step_err_pct (row
    step_agreement).  (A restart from the settled state was tried first:
    at ss it had not settled again after 30 cycles.)
 5. (c) Ten reference cycles of the whole transistor zq_core started in
    lock (powered from t = 0 at its operating point; vctrl, and the slow
    nodes' power-up offsets, from three pre-runs of the core itself; the
    reference's first edge 20 ps ahead of fb's): the ring cycles in each
    reference cycle, fb's lag behind each reference edge, the pump's
    correction over the ten cycles and its sign, and power_mw (row power).
Every figure comes from a simulation of this run; a failed run, a loop that
does not lock within SETTLE_CYCLES, or a failed measurement exits non-zero.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from loop_core import (FREF, N, T_MEAS, T_REL, lpf_precharge_nodes, stop_words,  # noqa: E402
                       core_in_lock, cancel_op)
import osc  # noqa: E402
import zq  # noqa: E402

# the settling run
PHASE_ERR = 0.5e-9          # the reference's first edge ahead of fb's (the issue: at least 0.5 ns)
LOCK_CYCLES = 32            # inwin at this many reference falling edges in a row: lock
SETTLE_CYCLES = 300         # reference cycles within which the logic's lock must come (a count,
                            # not a time-out); the run then goes on for STEP_AFTER
STOP_LINES = ("simulation interrupted", "pause requested")   # the run's own stops
SETTLE_TMAX = (2e-12, 1.5e-12)   # largest time step, and the one retry's: 5 ps stops
                            # ngspice at some PFD edge alignments (docs/notes/pfd-step-size.md)

# ---------------------------------------------------------------- settling run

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


def loop_circuit(vs, fs):
    """The settling decks' circuit: transistor zq_bias, zq_pfd, zq_lockwin,
    zq_cp, zq_cpamp, zq_lpf and zq_trk, wired as in zq_core with zq_core's
    vmid divider; the ring and the dividers are a stand-in: the phase of fb
    in cycles, ph, integrates (ring frequency from the fitted table)/N once
    rel rises, and fb follows sin(2 pi ph) through a sigmoid onto 5 fF (a
    Norton source, as the stand-ins in benches/behav/), so fb rises where ph
    crosses an integer.  The dividers' own delay (tens of ps) is left out:
    it adds under 0.1 degree of lag at the loop's 5 MHz crossover.  The
    reference comes through 1 kohm onto 5 fF, as from an input buffer (the
    PFD's inputs then have edges like fb's; docs/notes/pfd-step-size.md).
    The deck adds the sources refi, cp_en and rel."""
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


def settle_body(vs, fs, tstop, tmax, t_ref, vvp, v0=None):
    """The settling deck (loop_circuit), and the phase step in the same run.
    Start: the state that band search leaves, i.e. the loop filter at vmid
    (precharged, hold open from the start), vtrk at vmid and held, the
    pump enabled at T_REL; fb's first rising edge 0.25 fb periods after
    T_REL and the reference's first rising edge at t_ref.  (v0: another
    precharge of the filter, for trials of the deck by hand only.)
    The reference is one of two pulse trains, the second STEP_PS later; a
    timer started by the logic's lock switches to the second T_MEAS + 10 ns
    after lock, while both trains are low: the phase step from the settled
    state, with no restart."""
    v_ic = "{vdd/2}" if v0 is None else f"{v0:.5f}"
    ics = " ".join(f"v({n})={v_ic}" for n in lpf_precharge_nodes(set()))
    vh = zq.corner_value("vdd") / 2
    dt = STEP_PS * 1e-12
    tm_trip = (T_MEAS + 10e-9) * 1e6             # V on the step timer (1 V/us)
    t_after = STEP_AFTER
    return loop_circuit(vs, fs) + f"""
Vcpen cp_en 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})
Vra ra 0 PULSE(0 {{vdd}} {t_ref - 10e-12:.5e} 20p 20p 1.98n 4n)
Vrb rb 0 PULSE(0 {{vdd}} {t_ref + dt - 10e-12:.5e} 20p 20p 1.98n 4n)
Bref refi 0 V=(v(sel) > 0.5) ? v(rb) : v(ra)
Vrel rel 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} 1)
* the logic's lock detection (rtl/zq_lockdet.sv through tb/zq_lockdet_cosim.sv,
* Icarus in d_cosim): inwin sampled on ref's falling edges, lock after 32 in a
* row; its reset is released with the pump.  The run stops when lock rises
* and then goes on for T_MEAS, the step and STEP_POST cycles.  rstn falls at
* 0.5 ns: an asynchronous reset that is low from the start gives Icarus no
* edge, and the detector's flip-flops stayed unknown until a reference edge
* (docs/notes/loop-lockdet-cosim-reset.md).
Vrstn rstn 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})
aadc [ref rstn inwin] [d_ref d_rstn d_inwin] lk_adc
.model lk_adc adc_bridge(in_low={vh:.4f} in_high={vh:.4f} rise_delay=1e-12 fall_delay=1e-12)
alk [d_ref d_rstn d_inwin] [d_lock] lk_logic
.model lk_logic d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=0)
adac [d_lock] [lock] lk_dac
.model lk_dac dac_bridge(out_low=0 out_high={2 * vh:.4f} t_rise=20p t_fall=20p)
* the step: tm charges at 1 V/us while lock is high; past {tm_trip:.3f} V, sel
* charges at 1 V/ns only while both pulse trains are low, so the reference
* switches trains between edges (sel holds between those windows)
Btm 0 tm I=1e-6*0.5*(1+tanh(40*(v(lock)/{{vdd}}-0.5)))
Ctm tm 0 1p
Bsel 0 sel I=((v(tm) > {tm_trip:.4f}) && (v(ra) < 0.02) && (v(rb) < 0.02) && (v(sel) < 1)) ? 1e-3 : 0
Csel sel 0 1p
.ic v(ph)=-0.25 {ics} v(vtrk)={{vdd/2}} v(tm)=0 v(sel)=0
.save v(vctrl) v(ref) v(fb) v(inwin) v(ph) v(xlpf.nc1) v(lock) v(vctrl_f) v(vtrk) v(sel)
.option method=trap rshunt=1e10
.control
stop when v(lock) > {vh:.4f}
tran {tmax:.3e} {tstop:.5e} 0 {tmax:.3e} uic
let tnow = time[length(time) - 1]
if tnow < {0.999 * tstop:.5e}
  delete all
  let tend = tnow + {t_after:.4e}
  stop when time > $&tend
  resume
end
set wr_singlescale
wrdata settle.txt v(vctrl) v(ref) v(fb) v(inwin) v(ph) v(xlpf.nc1) v(vctrl_f) v(vtrk) v(lock) v(sel)
rusage all
.endc
"""


# ---------------------------------------------------------------- phase step

STEP_PS = 100.0             # the reference's phase step (its edges later by this)
STEP_POST = 250             # reference cycles after the step: 1 us
STEP_BASE = 20              # the last cycles before the step: the settled phase error
STEP_AFTER = T_MEAS + 10e-9 + (STEP_POST + 4) / FREF   # the run after lock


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


def settle_run(band, plot="", v0=None, phase_err=PHASE_ERR):
    """The settling run: from vmid and a reference phase error of PHASE_ERR
    to lock (the logic's lock detector: inwin 1 at LOCK_CYCLES reference
    falling edges in a row), then T_MEAS more, then the phase step and
    STEP_POST cycles.  freq_err_ppm is the mean ring frequency over that
    T_MEAS against N x 250 MHz, from the stand-in's phase (and, beside it,
    from fb's edges).  (v0, phase_err: other starts, for trials by hand.)"""
    vs, fs, ms_fit = fit_ring(band)
    vdd = zq.corner_value("vdd")
    f_mid = float(np.interp(vdd / 2, vs, fs))
    t_fb1 = T_REL + 0.25 * N / f_mid           # fb's first rising edge
    t_ref = t_fb1 - phase_err                  # the reference leads
    # lock must come within SETTLE_CYCLES; the run has room for the window,
    # the step and STEP_POST cycles after that
    tstop = T_REL + SETTLE_CYCLES / FREF + STEP_AFTER
    retries = 0
    for tmax in SETTLE_TMAX:
        name = "loop_settle" + (f"_{retries}" if retries else "")
        vvp = lockdet_vvp(zq.rundir(name))
        body = settle_body(vs, fs, tstop, tmax, t_ref, vvp, v0)
        try:
            figs, log, d = zq.run(body, name, cells=SETTLE_CELLS, ok_fail=STOP_LINES)
            if "mismatched XSPICE/co-simulator" in log:
                raise zq.SimError(f"{name}: d_cosim did not load {vvp}: " + next(
                    l for l in log.splitlines() if "mismatched XSPICE/co-simulator" in l))
            break
        except zq.SimError as e:
            if "Timestep too small" not in str(e) or tmax == SETTLE_TMAX[-1]:
                raise
            print(f"# loop_settle: {stop_words(e)}; once more with {SETTLE_TMAX[retries + 1]:.2g} s steps",
                  file=sys.stderr)
            retries += 1
    t, (vctrl, ref, fb, inwin, ph, vc1, vctrl_f, vtrk, lock, sel) = measure.read_wrdata(d / "settle.txt")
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
        "settle_ms_per_step": zq.ms_per_step(log),
        "settle_retries": retries,
        "fit_ms_per_step": ms_fit,
    }
    if plot:
        plot_settle(t, vctrl, ph, t_ref, t_lock, out, plot, d)
    vlock = float(np.mean(vctrl[(t >= t0) & (t <= t1)]))
    k_fit = float(np.interp(vlock, 0.5 * (np.array(vs[1:]) + np.array(vs[:-1])),
                            np.diff(fs) / np.diff(vs)))
    ts, resp, sfigs = step_from(t, ref, ph, sel, vdd, t_lock)
    out.update(sfigs)
    return out, vlock, k_fit, (ts, resp)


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


def step_from(t, ref, ph, sel, vdd, t_lock):
    """The phase step inside the settling run: the reference's rising edges
    before and after the switch (sel), fb's lag at each (fb_lags), less its
    mean over the STEP_BASE cycles before the step; returns (times after the
    step's first edge, that response in ps, figures)."""
    r = measure.crossings(t, ref, vdd / 2, "rise")
    up = measure.crossings(t, sel, 0.5, "rise")
    if len(up) == 0:
        raise zq.SimError("the phase step never happened (sel did not switch)")
    t_sw = float(up[0])
    if t_sw < t_lock + T_MEAS:
        raise zq.SimError(f"the step at {t_sw * 1e9:.1f} ns falls inside the 200 ns after lock")
    before, after = r[r < t_sw], r[r > t_sw]
    if len(before) < STEP_BASE or len(after) < STEP_POST:
        raise zq.SimError(f"the step run has {len(before)} edges before and {len(after)} after "
                          f"the step; {STEP_BASE} and {STEP_POST} needed")
    base_lags = fb_lags(t, ph, before[-STEP_BASE:])
    base = float(np.mean(base_lags))
    after = after[:STEP_POST]
    resp = (fb_lags(t, ph, after) - base) * 1e12
    figs = {
        "step_ps": STEP_PS,
        "step_at_ns": (t_sw - T_REL) * 1e9,
        "step_base_lag_ps": base * 1e12,
        "step_base_spread_ps": float(np.ptp(base_lags)) * 1e12,
        "step_peak_ps": float(resp[np.argmax(np.abs(resp))]),
        "step_end_ps": float(resp[-1]),
    }
    return after - after[0], resp, figs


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


def run_lock(args):
    # the same fits as the model bench (benches/model.py): every block
    # measured at the corner, the model's parameters written into this run's
    # folder; band search's band for x16 is the model's pick (the logic's rule)
    corner = zq.corner_name()
    mdir = zq.rundir("loop_model")
    p = model.fit(corner, mdir, log=lambda *a: print(*a, file=sys.stderr))
    band = int(p["BAND_4G"])
    out, vlock, k_fit, (ts, resp) = settle_run(band, args.plot)
    tm, em = model.step_response(mdir, N, STEP_PS, t_us=(STEP_POST + 5) / FREF * 1e6,
                                 vctrl_v=vlock, band=band, rundir=mdir)
    out["step_err_pct"], r_m = step_agreement(ts, resp, tm, em)
    if args.plot:
        plot_step(ts, resp, tm, r_m, out, args.plot.replace(".png", "_step.png"))
    if args.step_only:
        return out
    out.update(core_in_lock(band, vlock, k_fit, cancel_op()))
    out["ms_per_step"] = max(out["settle_ms_per_step"], out["core_ms_per_step"],
                             out["fit_ms_per_step"])
    return out


def plot_step(ts, resp, tm, r_m, out, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(ts * 1e9, resp, lw=0.9, label="transistor loop (loop_settle)")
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
                    help="while designing: stop after the settling run and its phase step")
    args = ap.parse_args()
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
