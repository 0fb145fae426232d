#!/usr/bin/env python3
"""Bench model: every block measured at the corner, the real-number models
fitted to it in the same run, and the models run with the logic from reset.

    python3 benches/model.py [--corner tt] [--write-params DIR] [--fit-only]
                             [--plot PNG] [--raw JSON] [--ramp-us 50]

signoff runs it as a command bench at tt, ss and ff ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR and SIGNOFF_CORNER set; benches/zq.py handles
both that and a run by hand).  Steps:

 1. Fit (fit(); fit_started() for a caller that wants band search's x16
    band first).  Block runs at the corner, each through benches/zq.py, the
    blocks and their runs side by side (threads; zq's machine-wide slots
    bound the processes):
      ring     the osc bench's deck (benches/osc.py), 2.6 ns runs read from
               every stage's edges (ring_freq): every band at vmid; the
               tuning curves (five points over the control window) of the
               bands band search picks for x14 and x18; in the x16 band vtrk
               over its range, 0 and 105 C, the ring's rail at 0.665, 0.700
               and 0.735 V and vcan0 (every stage's, as zq_core makes it) +- 0.15 V
      div      benches/model/div_chain.sp, a run a code: the ratios, duty, delay
      pfd_lockwin  benches/model/pfd_lockwin.sp: reset pulse, window thresholds
               (five phase offsets, more only where the window's edge is not
               between them)
      cp       benches/model/cp_iv.sp: I_up and I_dn over the window
      lpf      benches/model/lpf_z.sp: R1, C1, C2 from Z(f), hold time constants
      trk      benches/model/trk_fit.sp: range, offset, unity gain, hold, flags
      iqbuf    benches/model/iq_trim.sp: duty and skew steps per code
      det      benches/model/det_gain.sp, a run a case: the detectors' gains
      cancel   benches/unit/mixer_tia.sp, vga_gain.sp, canc_ac.sp: conversion,
               VGA gain per code, high-pass corner (and the ring runs' vcan leg);
               the slow delay loop's unity gain f_u (canc_ac's f_u_mhz), for
               its time constant tau = 1 / (2 pi f_u)
    Every parameter is checked against a physical range (RANGES); a failed
    block run or a parameter out of its range exits non-zero naming the block.
    The set is written as zq_params.svh into the run folder (never read from
    a committed file).  The comparators' model (model/zq_sacomp_m.sv) has
    no fitted parameter: its offset and stuck state are scenario knobs, and
    its resolution is benches/unit/sacomp_res.sp's.
 2. Loop figures from the fitted set (the open-loop transfer function
    G(s) = Icp Kvco(v) Z(s) / (N s), Z the filter's impedance): fc and phase
    margin over the control window for N = 14, 16, 18 with rfac and cfac at
    both ends of their spread (review R2: fc 3 to 7.5 MHz, pm >= 50 deg).
 3. Lock runs (Icarus, -g2012): rtl/*.sv, model/*.sv and tb/zq_model_tb.sv
    with the run folder first (and only) on -I: from reset at x14, x16 and x18
    with the worst band-search residual, twice a rate (worst_residual) ->
    lock_us (row lock_time); DR-1's sweep, DR-2's temperature ramp and the
    second plan review's case 3 (both at x18, ramps of --ramp-us); the wait
    before cancellation (review T5): a run at x16 from reset with CANC_WAIT
    at its reset value until the I/Q correction begins, compiled at a 200 ps
    model step (the logic bench's; the wait is about 100 us after lock):
    cancel_on_us (cancel_en's rise from reset release), cancel_band_us (from
    the last band change, at least canc_wait_us), and in the same run the
    release of hold_trk after lock (second review of the plan, smaller
    points): fb's largest phase error from the release to cancel_en
    (trk_release_pe_ps, against the lock window) and inwin's falls
    (trk_release_inwin_drops); every run side by side.
    Printed with the fit: canc_tau_us (the delay loop's 1 / (2 pi f_u)),
    canc_wait_us (CANC_WAIT_RESET of rtl/zq_regs.sv x 256 ref cycles) and
    canc_wait_tau (their ratio; about 5 wanted at the slowest corner).
Last, cpu_min and procs_max (zq.cpu_figures(): the CPU minutes of every
ngspice and Icarus process of the bench, the most of them at once) and
fit_cpu_min (the fit's share).  The planted divider fault is aimed at
benches/unit/div_ratio.sp (benches/unit.py --expect), not at this bench.
A failed simulation or a failed fit exits non-zero and prints no lock_us; a
rate that never locks at rate x f_ref (no lock, or the model's lock_frequency
assertion) prints lock_us as the lock run's length, a lower bound, so that
row lock_time fails on a figure (a planted fault must turn the row from pass
to fail, and signoff counts a bench that exits non-zero as an error, not a
catch: the CI run of 2026-12-20).
"""
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402
import zq  # noqa: E402

FREF = 250e6
RATES = (14, 16, 18)
DIVSEL = {14: 0, 16: 1, 18: 2}          # div_sel = s1s0
DECKS = zq.ROOT / "benches" / "model"
UNIT = zq.ROOT / "benches" / "unit"
MODEL = zq.ROOT / "model"
NVC = 5                                  # tuning curve points over the window
LOCK_T_MAX_US = 6.0                      # a lock run's length (reset released at 0.1 us)
TEMPS = (0.0, 105.0)                     # temperature table (plus the corner's own)
VDDRINGS = (0.665, 0.700, 0.735)         # the ring rail's spread over the corners
DVCAN = 0.15                             # vcan0 offset of the ring's vcan leg runs (osc's dvcan)
RING_STOP = 2.6e-9                       # the ring runs' length (kick at 10 ps), read by ring_freq
RING_SETTLE = 1.0e-9                     # from here on (docs/notes/model-fit-cpu.md)
CANC_WAIT_UNIT = 256                     # ref cycles a CANC_WAIT step (rtl/zq_regs.sv)
CANCEL_DT_PS = 200.0                     # the cancel run's model step (the logic bench's)


class FitError(RuntimeError):
    """A block whose run failed or whose fit left its physical range."""

    def __init__(self, block, msg):
        super().__init__(f"block {block}: {msg}")
        self.block = block


# ---------------------------------------------------------------- ranges
# Physical range of every fitted parameter (SI units).  A value outside is a
# failed fit, never a parameter.  Wide enough for every corner and for the
# cells as they change; narrow enough that a broken measurement falls out.
RANGES = {
    # block, low, high
    "P_F": ("ring", 1.0e9, 9.0e9),
    "P_KVCO": ("ring", 0.2e9, 10.0e9),        # Hz/V, every segment of every band
    "P_KVT": ("ring", 0.5, 1.5),
    "P_KTC": ("ring", 0.7, 1.3),
    "P_KSUP": ("ring", 0.9, 1.1),
    "P_DCELL_K": ("ring", -2e-10, 2e-10),     # s/V of one delay cell's vcan leg
    "P_DIV2": ("div", 2.0, 2.0),
    "P_DIV789": ("div", 5.0, 12.0),
    "P_DIV_DUTY": ("div", 0.2, 0.8),
    "P_DIV_DELAY_S": ("div", 1e-12, 300e-12),
    "P_TRST_UP_S": ("pfd_lockwin", 10e-12, 100e-12),
    "P_TRST_DN_S": ("pfd_lockwin", 10e-12, 100e-12),
    "P_LW_POS_S": ("pfd_lockwin", 3e-12, 60e-12),
    "P_LW_NEG_S": ("pfd_lockwin", 3e-12, 60e-12),
    "P_IUP": ("cp", 10e-6, 100e-6),
    "P_IDN": ("cp", 10e-6, 100e-6),
    "CP_MISMATCH": ("cp", 0.0, 0.10),         # |Iup - Idn| / mean, worst in the window
    "ICP_RLO": ("cp", 10e-6, 100e-6),         # mean pump current, rfac at its low end
    "ICP_RHI": ("cp", 10e-6, 100e-6),         # and at its high end
    "P_R1": ("lpf", 0.5e3, 50e3),
    "P_C1": ("lpf", 1e-12, 200e-12),
    "P_C2": ("lpf", 0.05e-12, 20e-12),
    "LPF_FIT_ERR": ("lpf", 0.0, 0.05),        # rms relative error of the 3-element fit
    "P_TAU_HOLD2": ("lpf", 0.1e-9, 200e-9),
    "P_TAU_HOLD1": ("lpf", 0.1e-9, 200e-9),
    "P_F_POLE_F": ("lpf", 50e3, 5e6),
    "P_TRK_FU": ("trk", 0.5e3, 100e3),
    "P_TRK_VOS": ("trk", -0.05, 0.05),
    "P_TRK_VMIN": ("trk", 0.0, 0.25),
    "P_TRK_VMAX_MARGIN": ("trk", 0.0, 0.25),  # vdd - vtrk's top
    "P_TRK_TAU_HOLD": ("trk", 0.05e-9, 200e-9),
    "P_DT_STEP_PCT": ("iqbuf", 0.02, 0.5),
    "P_SK_STEP_S": ("iqbuf", 0.05e-12, 2e-12),
    "P_IQ_DUTY_BIAS_PCT": ("iqbuf", -5.0, 5.0),
    "P_XOR_K0": ("det", 2e9, 40e9),           # V per s of mean skew (4 vdd / T ~ 12.6 mV/ps)
    "P_XOR_K1": ("det", 0.1, 2.0),            # V per unit duty difference (~ vdd)
    "P_DDET_K": ("det", 0.2, 4.0),            # V per unit duty error (~ 2 vdd)
    "CANC_CONV_ABS": ("cancel", 1e7, 1e11),   # |V at the TIA per s of timing error|
    "P_VGA_GU": ("cancel", 0.005, 0.5),        # V/V a tail unit and GHz of the ring (gain = G_u (24 + m)(1 + 4/3 e) f/GHz)
    "P_CANC_FHP": ("cancel", 0.5e6, 50e6),
    "CANC_FU": ("cancel", 1e3, 5e6),          # the slow delay loop's unity gain, Hz
}


def check_ranges(p, blocks=None):
    """Every fitted value against RANGES (only those of blocks, when given):
    FitError naming the block."""
    for name, (block, lo, hi) in RANGES.items():
        if blocks is not None and block not in blocks:
            continue
        if name not in p:
            raise FitError(block, f"{name} was not fitted")
        vals = np.atleast_1d(np.asarray(p[name], dtype=float))
        if not np.all(np.isfinite(vals)):
            raise FitError(block, f"{name} is not a number: {vals}")
        bad = [v for v in vals if not (lo * (1 - 1e-9) - 1e-30 <= v <= hi * (1 + 1e-9) + 1e-30)]
        if bad:
            raise FitError(block, f"{name} = {bad[0]:.4g} outside its physical range "
                                  f"{lo:.4g} .. {hi:.4g}")


# ---------------------------------------------------------------- helpers

def cell_ports(cell):
    """The port list of a leaf cell, from signoff's netlist in a signoff run,
    else from analog/CELL.sp."""
    src = os.environ.get("SIGNOFF_NETLIST")
    text = Path(src).read_text() if src else (zq.ROOT / "analog" / f"{cell}.sp").read_text()
    lines = text.splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            ports = w[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return [x for x in ports if "=" not in x]
    raise zq.SimError(f"{cell}: no .subckt line found")


def instance(cell, name, nets, default="0"):
    """An instance line from the cell's own port list: nets maps port -> net;
    a port not in the map (a port added since) is tied to `default`."""
    ports = cell_ports(cell)
    return f"{name} " + " ".join(nets.get(p, default) for p in ports) + f" {cell}"


class FitRun:
    """One fit's own state, passed to every block's measurement (no module
    global is written, so two fits may run in one process side by side):
    tag, the prefix of its ngspice run folders (the fit's folder's name:
    model_ring_a, ... for the model bench's runs/CORNER/model; loop_model_ring_a,
    ... for the loop bench's loop_model); log; on_band, called once with the
    x16 band as soon as the ring's every-band-at-vmid runs have picked it."""

    def __init__(self, tag, log=print, on_band=None):
        self.tag = tag
        self.log = log
        self.on_band = on_band

    def name(self, what):
        return f"{self.tag}_{what}"


def side_by_side(fn, items):
    """fn(item) for every item, each in its own thread (their ngspice and
    Icarus processes wait for zq's machine-wide slots); the results in the
    items' order.  Every thread is waited for; then the first exception in
    the items' order is raised."""
    items = list(items)
    if len(items) <= 1:
        return [fn(x) for x in items]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(items)) as ex:
        futs = [ex.submit(fn, x) for x in items]
        concurrent.futures.wait(futs)
    for f in futs:
        if f.exception() is not None:
            raise f.exception()
    return [f.result() for f in futs]


def run_deck(block, body, name, cells=None, want=()):
    """One block run; a failure is a FitError naming the block."""
    try:
        return zq.run(body, name, cells=cells, want=want)
    except zq.SimError as e:
        raise FitError(block, f"run {name} failed: {e}") from None


def read_cols(block, path):
    try:
        return measure.read_wrdata(path)
    except (measure.MeasureError, OSError, ValueError) as e:
        raise FitError(block, f"{path.name}: {e}") from None


def interp_tab(x, xs, ys):
    """Piecewise linear over xs, continued along the end segments (as the SV)."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    k = np.clip(np.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


# ================================================================ measurements
# Each measure_X() runs the block at the corner and returns its raw results
# (plain numbers and lists, JSON-able); each fit_X(raw, cv) turns them into
# parameters.  tests/test_model.py feeds fit_X() recorded raw results.

def ring_freq(t, cols, what, vswing, settle=RING_SETTLE):
    """The ring's frequency (Hz) from every stage: the osc bench's read
    (osc.freq_edges: the zero crossings of the four stages' differential
    outputs, rising and falling, each sequence's whole periods over its
    span, the mean of the eight) from `settle` on, with at least one whole
    period a sequence.  The osc bench's older read (the last three periods
    of stage 0's rising edges) carries the time grid's numerical wobble of
    up to 900 ppm a period; this one averages it over every edge of a
    1.6 ns window: from 2.6 ns runs it gives the 4 ns runs' frequencies
    within 0.07 % at tt, ss and ff (docs/notes/model-fit-cpu.md).  A ring
    that does not run raises osc.NoOsc (or its ShortRun): never a number."""
    return osc.freq_edges(t, cols, what, vswing, t0=settle, nper=1)


def ring_sessions(run, what, runs, corner, cv, per, tstop=RING_STOP):
    """The ring's runs as osc.session()s of at most `per` runs each, side by
    side (a run's waveform does not depend on the session it is in: the same
    runs split 2 + 1 gave the same frequencies to the last digit).  Returns
    the frequencies in the runs' order and the largest ms a time point."""
    vdd = cv["vdd"]
    groups = [runs[i:i + per] for i in range(0, len(runs), per)]

    def one(k):
        res, ms = osc.session(run.name(f"{what}_{chr(97 + k)}"), groups[k], corner, cv, tstop=tstop)
        return [ring_freq(t, c, f"ring run {r}", vdd) for r, (t, c) in zip(groups[k], res)], ms

    out = side_by_side(one, range(len(groups)))
    return [f for fs, _ in out for f in fs], max(ms for _, ms in out)


def ring_bands(corner, cv, run):
    """The ring's every band at vmid (the osc bench's deck, RING_STOP runs,
    four sessions of four bands side by side): the band frequencies and the bands
    band search picks for x14, x16 and x18 (the logic's rule)."""
    mid, ms1 = ring_sessions(run, "ring", [dict(band=b) for b in range(16)], corner, cv, per=4)
    pick = {n: osc.pick_band(dict(enumerate(mid)), n * FREF)[0] for n in RATES}
    return mid, pick, ms1


def measure_ring(corner, cv, run):
    """Session 1: every band at vmid (ring_bands; then run.on_band(x16's
    band)).  Session 2: the tuning curves of the bands band search picks for
    x14 and x18 (NVC points over the window), and in the x16 band vtrk over
    its range, the temperatures, the ring's rail and vcan.  Other bands'
    curves are interpolated by band index between (and continued beyond)
    those two: their relative shape changes slowly with the band
    capacitance.  Every run is the osc bench's deck, RING_STOP long, read by
    ring_freq over every stage's edges after RING_SETTLE: the tuning curves'
    segment slopes (Kvco) are differences of points a few per cent apart, and
    the osc bench's read (the last three periods of one stage) moved them by
    up to 1.4 % between a 4 ns and a 2.6 ns run (docs/notes/model-fit-cpu.md)."""
    vdd = cv["vdd"]
    vm = vdd / 2
    vcs = [float(v) for v in np.linspace(0.20, vdd - 0.20, NVC)]
    mid, pick, ms1 = ring_bands(corner, cv, run)
    b4 = pick[16]
    if run.on_band is not None:
        try:
            run.on_band(b4)
        except Exception as e:         # the caller's failure, reported as this block's
            raise FitError("ring", f"on_band({b4}) failed: {type(e).__name__} {e}") from None
    shape_bands = sorted({pick[14], pick[18]})
    vts = [0.05, 0.20, vdd - 0.20, vdd - 0.05]
    temps = [T for T in TEMPS if abs(T - cv["temp"]) > 0.1]
    sups = [v for v in VDDRINGS if abs(v - cv["vddring"]) > 1e-4]
    runs2 = []
    for b in shape_bands:
        runs2 += [dict(band=b, vc=v) for v in vcs if abs(v - vm) > 1e-6]
    ns = len(runs2)
    runs2 += ([dict(band=b4, vtrk=v) for v in vts] + [dict(band=b4, temp=T) for T in temps]
              + [dict(band=b4, dvring=v - cv["vddring"]) for v in sups]
              + [dict(band=b4, dvcan=-DVCAN), dict(band=b4, dvcan=+DVCAN)])
    fr2, ms2 = ring_sessions(run, "ring_k", runs2, corner, cv, per=5)
    shape, i = {}, 0
    for b in shape_bands:
        row = []
        for v in vcs:
            if abs(v - vm) <= 1e-6:
                row.append(mid[b])
            else:
                row.append(fr2[i])
                i += 1
        shape[str(b)] = row
    rest = fr2[ns:]
    n, nt, nsup = len(vts), len(temps), len(sups)
    return dict(vdd=vdd, vcs=vcs, mid=mid, shape=shape, band4=b4, picks=pick,
                vts=vts, f_vts=rest[:n], temps=temps, f_temps=rest[n:n + nt],
                sups=sups, f_sups=rest[n + nt:n + nt + nsup],
                f_vcan=rest[-2:], ms_per_step=max(ms1, ms2))


def fit_ring(raw, cv):
    vdd = raw["vdd"]
    vm = vdd / 2
    vcs = np.array(raw["vcs"])
    mid = np.array(raw["mid"])
    if np.any(np.diff(mid) >= 0):
        raise FitError("ring", f"band frequencies at vmid do not fall with the code: "
                               f"{np.round(mid / 1e9, 3)} GHz")
    s = {int(b): np.array(v) / v[len(v) // 2] for b, v in raw["shape"].items()}
    b0, b1 = min(s), max(s)
    F = []
    for b in range(16):
        w = (b - b0) / (b1 - b0) if b1 > b0 else 0.0
        F.append(mid[b] * ((1 - w) * s[b0] + w * s[b1]))
    F = np.array(F)
    kv = np.diff(F, axis=1) / np.diff(vcs)
    if np.any(kv <= 0):
        raise FitError("ring", "frequency does not rise with vctrl over the window")
    b4 = raw["band4"]
    f4 = mid[b4]
    vt = [raw["vts"][0], raw["vts"][1], vm, raw["vts"][2], raw["vts"][3]]
    kvt = [raw["f_vts"][0] / f4, raw["f_vts"][1] / f4, 1.0, raw["f_vts"][2] / f4, raw["f_vts"][3] / f4]
    # the tracking leg conducts from about 0.2 V: above that the frequency
    # must rise with vtrk; below it (0.05 to 0.20 V, past trk_lo's flag) the
    # leg is nearly cut off and the ring's loads may pull the frequency down
    # by up to 1 % (zq_rdelay's cells take vtrk too: -0.3 % at tt with stage
    # 1's load as in zq_core; +1.3 % at ss, where the leg still conducts)
    if np.any(np.diff(kvt[1:]) <= 0) or kvt[1] - kvt[0] < -0.01:
        raise FitError("ring", f"frequency does not rise with vtrk: {kvt}")
    tt = sorted(list(zip(raw["temps"], np.array(raw["f_temps"]) / f4)) + [(cv["temp"], 1.0)])
    ss = sorted(list(zip(raw["sups"], np.array(raw["f_sups"]) / f4)) + [(cv["vddring"], 1.0)])
    td = [1 / (8 * f) for f in raw["f_vcan"]]       # ring-average cell delay
    return dict(P_VC=list(vcs), P_F=list(F.flatten()), P_KVCO=list(kv.flatten()),
                P_VT=vt, P_KVT=kvt, P_TC=[x for x, _ in tt], P_KTC=[y for _, y in tt],
                P_SUP=[x for x, _ in ss], P_KSUP=[y for _, y in ss],
                P_DCELL_K=(td[1] - td[0]) / (2 * DVCAN), BAND_4G=b4)


DIV_TSTOP = 10.8e-9      # 0.5 ns after ÷9's third output edge (the deck's header)


def measure_div(corner, cv, run):
    """One chain (zq_div2 into zq_div789) a ratio code, side by side, each
    run as long as ÷9 needs."""
    vh = cv["vdd"] / 2

    def one(k):
        s1, s0 = (k >> 1) & 1, k & 1
        body = ((DECKS / "div_chain.sp").read_text().replace("$S1", str(s1)).replace("$S0", str(s0))
                .replace("$TSTOP", f"{DIV_TSTOP * 1e9:g}n"))
        figs, log, d = run_deck("div", body, run.name(f"div_{s1}{s0}"), cells=["zq_div2", "zq_div789"])
        t, (clk, q, o) = read_cols("div", d / "div_chain.txt")
        return (measure.crossings(t, clk, vh, "rise").tolist(), measure.crossings(t, q, vh, "rise").tolist(),
                measure.crossings(t, o, vh, "rise").tolist(), measure.crossings(t, o, vh, "fall").tolist(),
                zq.ms_per_step(log))

    res = side_by_side(one, range(3))
    out = dict(ms_per_step=max(r[4] for r in res))
    for tag, (clk, q, o, of, _) in zip("abc", res):
        out.update({f"clk{tag}": clk, f"q{tag}": q, f"o{tag}": o, f"o{tag}_fall": of})
    return out


def fit_div(raw, cv):
    r2s, r789, duty, delay = [], [], [], []
    for tag in "abc":
        # each chain's own clock (one run a chain); one shared clock in
        # results recorded before the chains ran apart
        clk = np.array(raw.get(f"clk{tag}", raw.get("clk")))
        q, o, of = (np.array(raw[f"q{tag}"]), np.array(raw[f"o{tag}"]),
                    np.array(raw[f"o{tag}_fall"]))
        if len(o) < 3 or len(q) < 8:
            raise FitError("div", f"chain {tag}: {len(o)} output and {len(q)} q edges "
                                  f"(the divider does not run)")
        # ratios over whole output periods after the first
        a, b = o[1], o[-1]
        n_out = len(o) - 2
        n_q = np.sum((q > a) & (q <= b))
        n_clk = np.sum((clk > a) & (clk <= b))
        r789.append(n_q / n_out)
        r2s.append(n_clk / n_q if n_q else 0.0)
        fall = of[of > a]
        if len(fall) == 0:
            raise FitError("div", f"chain {tag}: no falling output edge")
        duty.append((fall[0] - a) / ((b - a) / n_out))
        prev = clk[clk < a]
        delay.append(a - prev[-1] if len(prev) else float("nan"))
    for r in r789 + r2s:
        if abs(r - round(r)) > 0.02:
            raise FitError("div", f"a ratio is not a whole number: {r789} / {r2s}")
    # the model runs with the whole-number ratios the chain was counted at
    return dict(P_DIV2=float(round(np.mean(r2s))), P_DIV789=[float(round(r)) for r in r789],
                P_DIV_DUTY=float(np.mean(duty)), P_DIV_DELAY_S=float(np.mean(delay)),
                DIV2_RATIOS=r2s, DIV789_RATIOS=r789)


PFD_CASES = (0, 8, -8, 16, -16, 24, -24, 32, -32, 40, -40)
PFD_FIRST = (0, 16, -16, 24, -24)        # the first run's cases


def pfd_case_lines(e):
    """One case of benches/model/pfd_lockwin.sp: fb = ref delayed by e ps."""
    k = "e0" if e == 0 else (f"p{e}" if e > 0 else f"m{-e}")
    lines = [f"Vf_{k} fb_{k} 0 pulse(0 {{vdd}} {1000 + e}p {{tr}} {{tr}} {{tper/2-tr}} {{tper}})",
             f"Xp_{k} vdd 0 ref fb_{k} up_{k} upb_{k} dn_{k} dnb_{k} zq_pfd",
             f"Xl_{k} vdd 0 up_{k} dn_{k} inwin_{k} zq_lockwin"]
    lines += [f"C{n}_{k} {n}_{k} 0 1f" for n in ("up", "upb", "dn", "dnb", "inwin")]
    return "\n".join(lines), f"v(up_{k}) v(dn_{k}) v(inwin_{k})"


def pfd_more_cases(iw):
    """The cases a second run needs so that the window's edges come out as
    from all of PFD_CASES (fit_pfd_lockwin's rule on a monotonic window):
    on each side, the cases nearer zero while the nearest measured one is
    outside, the cases farther out while the farthest measured one is
    inside."""
    more = []
    for sign in (+1, -1):
        side = sorted((abs(e), iw[e] > 0.5) for e in iw if e * sign > 0)
        if side and not side[0][1]:
            more += [sign * e for e in sorted({abs(x) for x in PFD_CASES}) if 0 < e < side[0][0]]
        if side and side[-1][1]:
            more += [sign * e for e in sorted({abs(x) for x in PFD_CASES}) if e > side[-1][0]]
    return [e for e in more if e not in iw]


def measure_pfd_lockwin(corner, cv, run):
    """PFD_FIRST, then only the cases the window's edges need (pfd_more_cases):
    the thresholds as from all eleven cases in one run."""
    vh = cv["vdd"] / 2
    out = dict(cases=[], inwin=[], ms_per_step=0.0)

    def one(cases, tag):
        lines = [pfd_case_lines(e) for e in cases]
        body = ((DECKS / "pfd_lockwin.sp").read_text().replace("$CASES", "\n".join(x for x, _ in lines))
                .replace("$WRVECS", " ".join(v for _, v in lines)))
        figs, log, d = run_deck("pfd_lockwin", body, run.name(tag), cells=["zq_pfd", "zq_lockwin"])
        t, cols = read_cols("pfd_lockwin", d / "pfd_lockwin.txt")
        out["ms_per_step"] = max(out["ms_per_step"], zq.ms_per_step(log))
        for k, e in enumerate(cases):
            up, dn, iw = cols[1 + 3 * k], cols[2 + 3 * k], cols[3 + 3 * k]
            out["cases"].append(e)
            out["inwin"].append(float(np.interp(7e-9, t, iw) / cv["vdd"]))
            if e == 0:
                ur = measure.crossings(t, up, vh, "rise")
                uf = measure.crossings(t, up, vh, "fall")
                dr = measure.crossings(t, dn, vh, "rise")
                df = measure.crossings(t, dn, vh, "fall")
                # second cycle: the reference rises at 5 ns
                sel = lambda x: x[(x > 4.9e-9) & (x < 6e-9)]
                out["up_w"] = float(sel(uf)[0] - sel(ur)[0]) if len(sel(uf)) and len(sel(ur)) else -1.0
                out["dn_w"] = float(sel(df)[0] - sel(dr)[0]) if len(sel(df)) and len(sel(dr)) else -1.0

    one(PFD_FIRST, "pfd_lockwin")
    more = pfd_more_cases(dict(zip(out["cases"], out["inwin"])))
    if more:
        one(more, "pfd_lockwin_more")
    return out


def fit_pfd_lockwin(raw, cv):
    if raw["up_w"] <= 0 or raw["dn_w"] <= 0:
        raise FitError("pfd_lockwin", "no reset pulse at zero phase error")
    iw = dict(zip(raw["cases"], raw["inwin"]))
    if iw.get(0, 0) < 0.5:
        raise FitError("pfd_lockwin", "inwin is 0 at zero phase error")

    def edge(sign):
        es = sorted(e for e in iw if e * sign > 0)
        es = [abs(e) for e in es] if sign > 0 else sorted(abs(e) for e in es)
        inside = [e for e in es if iw[e * sign] > 0.5]
        outside = [e for e in es if iw[e * sign] < 0.5]
        if not outside:
            return 1.0                           # no edge within the cases: out of range
        hi = min(outside)
        lo = max([0] + [e for e in inside if e < hi])
        return 0.5 * (lo + hi) * 1e-12

    return dict(P_TRST_UP_S=raw["up_w"], P_TRST_DN_S=raw["dn_w"],
                P_LW_POS_S=edge(+1), P_LW_NEG_S=edge(-1))


RF_ENDS = (0.8, 1.2)        # rfac at both ends of its spread (the loop figures)


def measure_cp(corner, cv, run):
    """The pump's up and down currents over the window at the corner, and
    again with rfac at both ends of its spread (RF_ENDS): zq_bias's resistor
    sets the unit current that the pump mirrors."""
    body = (DECKS / "cp_iv.sp").read_text().replace("$VTOP", f"{cv['vdd'] - 0.15:.4f}") \
        .replace("$RLO", f"{RF_ENDS[0]}").replace("$RHI", f"{RF_ENDS[1]}")
    figs, log, d = run_deck("cp", body, run.name("cp"),
                            cells=["zq_bias", "zq_cp"])
    v, (iu, idn) = read_cols("cp", d / "cp_iv.txt")
    raw = dict(v=v.tolist(), iup=iu.tolist(), idn=(-idn).tolist(), rf_ends=list(RF_ENDS))
    for tag in ("rlo", "rhi"):
        vr, (a, b) = read_cols("cp", d / f"cp_iv_{tag}.txt")
        raw[f"icp_{tag}"] = (0.5 * (a - b)).tolist()      # the mean of up and down
        raw[f"v_{tag}"] = vr.tolist()
    return raw


def fit_cp(raw, cv):
    vdd = cv["vdd"]
    vs = np.linspace(0.20, vdd - 0.20, 5)
    v = np.array(raw["v"])
    iu = np.interp(vs, v, raw["iup"])
    idn = np.interp(vs, v, raw["idn"])
    if v.min() > 0.2 + 1e-6 or v.max() < vdd - 0.2 - 1e-6:
        raise FitError("cp", "the sweep does not cover the control window")
    mm = float(np.max(np.abs(iu - idn) / (0.5 * (iu + idn))))
    # the mean pump current with rfac at both ends of its spread (the loop
    # figures take it with R1 at the same end)
    if list(raw["rf_ends"]) != list(RF_ENDS):
        raise FitError("cp", f"rfac ends {raw['rf_ends']}, expected {list(RF_ENDS)}")
    rf = [np.interp(vs, raw[f"v_{t}"], raw[f"icp_{t}"]) for t in ("rlo", "rhi")]
    return dict(P_CP_V=list(vs), P_IUP=list(iu), P_IDN=list(idn), CP_MISMATCH=mm,
                ICP_RLO=list(rf[0]), ICP_RHI=list(rf[1]))


def measure_lpf(corner, cv, run):
    figs, log, d = run_deck("lpf", (DECKS / "lpf_z.sp").read_text(), run.name("lpf"),
                            cells=["zq_lpf"])
    a = np.loadtxt(d / "lpf_ac.txt", ndmin=2)
    # wrdata of complex vectors: f, re, im per vector (scale repeated)
    f = a[:, 0]
    z = a[:, 1] + 1j * a[:, 2]
    zf = a[:, 4] + 1j * a[:, 5]
    t, (vc, v1, vmid) = read_cols("lpf", d / "lpf_hold.txt")
    return dict(f=f.tolist(), zre=z.real.tolist(), zim=z.imag.tolist(),
                hf_re=(zf / z).real.tolist(), hf_im=(zf / z).imag.tolist(),
                t=t.tolist(), vc=vc.tolist(), v1=v1.tolist(), vmid=float(vmid[-1]))


def z_model(f, r1, c1, c2):
    s = 2j * np.pi * np.asarray(f)
    return (1 + s * r1 * c1) / (s * (c1 + c2) + s * s * r1 * c1 * c2)


def fit_lpf(raw, cv):
    from scipy.optimize import least_squares
    f = np.array(raw["f"])
    z = np.array(raw["zre"]) + 1j * np.array(raw["zim"])
    band = (f >= 1e5) & (f <= 1e8)
    if band.sum() < 10:
        raise FitError("lpf", "too few AC points in 100 kHz .. 100 MHz")
    fb, zb = f[band], z[band]
    # start: C1 + C2 from the lowest frequency, C2 from the highest, R1 from
    # the real part where it is largest
    ctot = -1 / (2 * np.pi * fb[0] * zb[0].imag)
    c2 = -1 / (2 * np.pi * fb[-1] * zb[-1].imag)
    r1 = max(zb.real.max() * 2, 100.0)
    x0 = np.log([r1, max(ctot - c2, c2), c2])

    def res(x):
        m = z_model(fb, *np.exp(x))
        d = (m - zb) / np.abs(zb)
        return np.concatenate([d.real, d.imag])

    sol = least_squares(res, x0)
    r1, c1, c2 = np.exp(sol.x)
    err = float(np.sqrt(np.mean(res(sol.x) ** 2)))
    # vctrl_f / vctrl: its -3 dB frequency
    h = np.abs(np.array(raw["hf_re"]) + 1j * np.array(raw["hf_im"]))
    k = np.where(h < 1 / math.sqrt(2))[0]
    if len(k) == 0 or k[0] == 0:
        raise FitError("lpf", "vctrl_f has no -3 dB point in the sweep")
    i = k[0]
    fp = float(np.exp(np.interp(1 / math.sqrt(2), [h[i], h[i - 1]], np.log([f[i], f[i - 1]]))))
    # hold: time constant = time to fall to 1/e of the 0.1 V start, after 1.02 ns
    t = np.array(raw["t"])

    def tau(v):
        e = np.abs(np.array(v) - raw["vmid"])
        e0 = np.interp(1.02e-9, t, e)
        after = (t > 1.02e-9) & (e < e0 / math.e)
        if not after.any():
            return 1.0
        return float(t[after][0] - 1.02e-9)

    return dict(P_R1=float(r1), P_C1=float(c1), P_C2=float(c2), LPF_FIT_ERR=err,
                P_F_POLE_F=fp, P_TAU_HOLD2=tau(raw["vc"]), P_TAU_HOLD1=tau(raw["v1"]))


def measure_trk(corner, cv, run):
    ports = cell_ports("zq_trk")
    flags = [p for p in ("hi", "lo") if p in ports]
    body = (DECKS / "trk_fit.sp").read_text().replace("$VTOP", f"{cv['vdd'] - 0.15:.4f}")
    # instance lines from the port list (the flags are new ports of the cell)
    base1 = dict(vdd="vdd", vss="0", vctrl="vin", vmid="vmid", hold="lo", vtrk="vt1", nb="nb",
                 hi="hi1", lo="lo1")
    base2 = dict(vdd="vdd", vss="0", vctrl="vmid", vmid="vmid", hold="hold", vtrk="vt2", nb="nb",
                 hi="hi2", lo="lo2")
    body = re.sub(r"^X1 .*$", instance("zq_trk", "X1", base1), body, flags=re.M)
    body = re.sub(r"^X2 .*$", instance("zq_trk", "X2", base2), body, flags=re.M)
    body = body.replace("$TRKVECS", " ".join(f"v({f}1)" for f in flags))
    figs, log, d = run_deck("trk", body, run.name("trk"), cells=["zq_trk"])
    vin, cols = read_cols("trk", d / "trk_dc.txt")
    a = np.loadtxt(d / "trk_ac.txt", ndmin=2)
    t, (vt2,) = read_cols("trk", d / "trk_hold.txt")
    out = dict(flags=flags, vin=vin.tolist(), vt=cols[0].tolist(), t_hold=2e-9,
               f=a[:, 0].tolist(), gmag=np.abs(a[:, 1] + 1j * a[:, 2]).tolist(),
               t=t.tolist(), vt2=vt2.tolist())
    for k, fl in enumerate(flags):
        out[fl] = cols[1 + k].tolist()
    return out


def fit_trk(raw, cv):
    vdd = cv["vdd"]
    vm = vdd / 2
    vin, vt = np.array(raw["vin"]), np.array(raw["vt"])
    vmin, vmax = float(vt.min()), float(vt.max())
    if not np.all(np.diff(vt) >= -1e-4):
        raise FitError("trk", "vtrk does not rise with vctrl")
    k = np.where(vt >= vm)[0]
    if len(k) == 0 or k[0] == 0:
        raise FitError("trk", "vtrk never crosses vmid")
    i = k[0]
    vx = float(np.interp(vm, [vt[i - 1], vt[i]], [vin[i - 1], vin[i]]))
    f, g = np.array(raw["f"]), np.array(raw["gmag"])
    j = np.where(g < 1.0)[0]
    if len(j) == 0 or j[0] == 0:
        raise FitError("trk", "no unity-gain crossing in the AC sweep")
    j = j[0]
    fu = float(np.exp(np.interp(0.0, [np.log(g[j]), np.log(g[j - 1])], np.log([f[j], f[j - 1]]))))
    t, v2 = np.array(raw["t"]), np.array(raw["vt2"])
    e = np.abs(v2 - vm)
    t_h = raw.get("t_hold", 1.02e-9)            # the end of hold's edge
    e0 = np.interp(t_h, t, e)
    after = (t > t_h) & (e < e0 / math.e)
    tau = float(t[after][0] - t_h) if after.any() else 1.0
    span = vmax - vmin
    out = dict(P_TRK_FU=fu, P_TRK_VOS=vx - vm, P_TRK_VMIN=vmin, P_TRK_VMAX=vmax,
               P_TRK_VMAX_MARGIN=vdd - vmax, P_TRK_TAU_HOLD=tau,
               TRK_FLAGS="measured" if raw["flags"] else "rule")
    if "hi" in raw["flags"] and "lo" in raw["flags"]:
        def thr(flag, rising):
            fl = np.array(raw[flag]) > vdd / 2
            ch = np.where(fl[1:] != fl[:-1])[0]
            if len(ch) != 1:
                raise FitError("trk", f"flag {flag} switches {len(ch)} times over the sweep")
            return float(vt[ch[0] + 1])
        out["P_TRK_HI"] = thr("hi", True)
        out["P_TRK_LO"] = thr("lo", False)
    else:
        # the architecture's rule for a cell without flags: 10 % of the range
        out["P_TRK_HI"] = vmax - 0.1 * span
        out["P_TRK_LO"] = vmin + 0.1 * span
    return out


IQ_CODES = ((0, 16), (32, 16), (63, 16), (32, 0), (32, 31))   # (duty code, skew code)


def measure_iqbuf(corner, cv, run):
    """zq_iqbuf at duty codes 0, 32, 63 (skew 16) and skew codes 0, 31 (duty
    32), one ngspice process a code pair, side by side."""
    nets = {p: p for p in ("vdd", "inp", "inn", "outp", "outn")}
    nets.update({"vss": "0"})
    nets.update({f"dt{i}": f"dt{i}" for i in range(6)})
    nets.update({f"sk{i}": f"sk{i}" for i in range(5)})
    deck = (DECKS / "iq_trim.sp").read_text().replace("$X_IQBUF", instance("zq_iqbuf", "Xb", nets))

    def one(codes):
        dc, sc = codes
        body = deck.replace("$DCODE", str(dc)).replace("$SCODE", str(sc))
        figs, log, d = run_deck("iqbuf", body, run.name(f"iqbuf_{dc}_{sc}"), cells=["zq_iqbuf"],
                                want=("duty_pct", "dly_mean"))
        return figs

    res = dict(zip(IQ_CODES, side_by_side(one, IQ_CODES)))
    return dict(duty_pct_dt0=res[(0, 16)]["duty_pct"], duty_pct_dt32=res[(32, 16)]["duty_pct"],
                duty_pct_dt63=res[(63, 16)]["duty_pct"], dly_mean_sk0=res[(32, 0)]["dly_mean"],
                dly_mean_sk31=res[(32, 31)]["dly_mean"])


def fit_iqbuf(raw, cv):
    return dict(P_DT_STEP_PCT=(raw["duty_pct_dt63"] - raw["duty_pct_dt0"]) / 63.0,
                # a larger skew code delays the path: skew of Q grows with sk_q
                P_SK_STEP_S=abs(raw["dly_mean_sk31"] - raw["dly_mean_sk0"]) / 31.0 * 1e-12,
                P_IQ_DUTY_BIAS_PCT=raw["duty_pct_dt32"] - 50.0)


DET_CASES = {
    # figure: (cell, sel (V), I's duty (or the clock's), Q's duty, Q's start)
    "xor_sel0_p3ps": ("zq_xorpd", "0", 0.5, 0.5, "1.25*tper+3p"),
    "xor_sel1_i49q51": ("zq_xorpd", "{vdd}", 0.49, 0.51, "1.25*tper-0.01*tper"),
    "duty_d48": ("zq_dutydet", None, 0.48, None, None),
    "duty_d52": ("zq_dutydet", None, 0.52, None, None),
}


def det_sources(case):
    """The ideal clocks of one DET_CASES case (15 ps edges, 4.5 GHz)."""
    cell, sel, di, dq, qd = DET_CASES[case]

    def clk(name, neg, delay, duty):
        lo, hi = ("{vdd}", "0") if neg else ("0", "{vdd}")
        return f"V{name} {name} 0 PULSE({lo} {hi} {{{delay}}} {{tedge}} {{tedge}} {{{duty}*tper-tedge}} {{tper}})"

    if cell == "zq_dutydet":
        return "\n".join([clk("d", False, "tper", di), clk("db", True, "tper", di)])
    return "\n".join([f"Vsel sel 0 {sel}", clk("ia", False, "tper", di), clk("iba", True, "tper", di),
                      clk("qa", False, qd, dq), clk("qba", True, qd, dq)])


def measure_det(corner, cv, run):
    """The four detector cases of benches/model/det_gain.sp, one ngspice
    process each (only its own sources), side by side."""
    nets = {"zq_xorpd": dict(vdd="vdd", vss="0", ip="ia", **{"in": "iba"}, qp="qa", qn="qba", sel="sel",
                             outp="outp", outn="outn"),
            "zq_dutydet": dict(vdd="vdd", vss="0", inp="d", inn="db", outp="outp", outn="outn")}

    def one(case):
        cell = DET_CASES[case][0]
        body = ((DECKS / "det_gain.sp").read_text().replace("$SOURCES", det_sources(case))
                .replace("$X_DET", instance(cell, "Xdet", nets[cell])).replace("$FIG", case))
        figs, log, d = run_deck("det", body, run.name(f"det_{case}"), cells=[cell], want=(case,))
        return figs[case]

    return dict(zip(DET_CASES, side_by_side(one, list(DET_CASES))))


def fit_det(raw, cv):
    return dict(P_XOR_K0=raw["xor_sel0_p3ps"] / 3e-12,
                P_XOR_K1=raw["xor_sel1_i49q51"] / (0.49 - 0.51),
                P_DDET_K=(raw["duty_d52"] - raw["duty_d48"]) / 0.04)


def measure_cancel(corner, cv, run):
    """benches/unit's mixer_tia, vga_gain and canc_ac decks, side by side."""
    decks = (("mixer_tia", ("conv1_mv_per_ps",)), ("vga_gain", ("g_unit", "g_c32")),
             ("canc_ac", ("f_hp_mhz", "f_u_mhz")))

    def one(item):
        deck, want = item
        figs, log, d = run_deck("cancel", (UNIT / f"{deck}.sp").read_text(), run.name(deck))
        for w in want:
            if w not in figs:
                raise FitError("cancel", f"{deck} did not print {w}")
        return {w: figs[w] for w in want}

    out = {}
    for r in side_by_side(one, decks):
        out.update(r)
    return out


def fit_cancel(raw, cv):
    # conversion: mV at the TIA output per ps of accumulated timing error
    conv = raw["conv1_mv_per_ps"] * 1e-3 / 1e-12
    return dict(P_CANC_CONV=conv, CANC_CONV_ABS=abs(conv),
                P_VGA_GU=raw["g_unit"],
                P_CANC_FHP=raw["f_hp_mhz"] * 1e6,
                CANC_FU=raw["f_u_mhz"] * 1e6)


BLOCKS = (("ring", measure_ring, fit_ring), ("div", measure_div, fit_div),
          ("pfd_lockwin", measure_pfd_lockwin, fit_pfd_lockwin), ("cp", measure_cp, fit_cp),
          ("lpf", measure_lpf, fit_lpf), ("trk", measure_trk, fit_trk),
          ("iqbuf", measure_iqbuf, fit_iqbuf), ("det", measure_det, fit_det),
          ("cancel", measure_cancel, fit_cancel))


def measure_all(corner, cv, rundir, log=print, on_band=None, blocks=None):
    """Every block's runs at the corner (blocks: the names of BLOCKS to run,
    default all), the blocks side by side (threads; zq's slots bound the
    processes).  A block that fails is a FitError naming it (the first in
    BLOCKS' order when more fail)."""
    run = FitRun(Path(rundir).name, log, on_band)
    todo = [b for b in BLOCKS if blocks is None or b[0] in blocks]
    if any(name == "iqbuf" for name, _, _ in todo):
        zq.kit_cell()          # the receiver's copy written once, before the threads

    def one(block):
        name, meas, _ = block
        t0 = time.time()
        try:
            r = meas(corner, cv, run)
        except FitError:
            raise
        except (zq.SimError, measure.MeasureError, osc.NoOsc, OSError, ValueError, IndexError) as e:
            raise FitError(name, f"run failed: {e}") from None
        log(f"# fit: block {name} measured in {time.time() - t0:.1f} s")
        return r

    res = side_by_side(one, todo)
    raw = {name: r for (name, _, _), r in zip(todo, res)}
    (Path(rundir) / "model_raw.json").write_text(json.dumps(raw))
    return raw


def fit_all(raw, cv, rest=None):
    """The parameter set from the blocks' runs.  rest: a parameter set (a
    committed zq_params.svh, read_params_svh) whose values stand for the
    blocks that raw does not hold; without it every block must be in raw."""
    p = dict(rest or {})
    p.update(P_VDD=cv["vdd"], P_VMID=cv["vdd"] / 2, P_VDDRING=cv["vddring"], P_TEMP=cv["temp"],
             P_VWIN_LO=0.20, P_VWIN_HI=cv["vdd"] - 0.20)
    for name, _, fitf in BLOCKS:
        if rest is not None and name not in raw:
            continue
        if name not in raw:
            raise FitError(name, "no run")
        if isinstance(raw[name], dict) and raw[name].get("failed"):
            raise FitError(name, f"run failed: {raw[name]['failed']}")
        try:
            p.update(fitf(raw[name], cv))
        except FitError:
            raise
        except (KeyError, IndexError, ValueError, ZeroDivisionError, TypeError) as e:
            raise FitError(name, f"fit failed: {type(e).__name__} {e}") from None
    check_ranges(p, None if rest is None else set(raw))
    return p


# ---------------------------------------------------------------- parameters file

SCALARS = ("P_VDD", "P_VMID", "P_VDDRING", "P_TEMP", "P_VWIN_LO", "P_VWIN_HI",
           "P_DIV2", "P_DIV_DUTY", "P_DIV_DELAY_S", "P_TRST_UP_S", "P_TRST_DN_S",
           "P_LW_POS_S", "P_LW_NEG_S", "P_R1", "P_C1", "P_C2", "P_TAU_HOLD2", "P_TAU_HOLD1",
           "P_F_POLE_F", "P_TRK_FU", "P_TRK_VOS", "P_TRK_VMIN", "P_TRK_VMAX", "P_TRK_HI",
           "P_TRK_LO", "P_TRK_TAU_HOLD", "P_DCELL_K", "P_CANC_CONV", "P_VGA_GU",
           "P_CANC_FHP", "P_DT_STEP_PCT", "P_SK_STEP_S", "P_IQ_DUTY_BIAS_PCT", "P_XOR_K0",
           "P_XOR_K1", "P_DDET_K")
ARRAYS = (("P_VC", "P_NVC"), ("P_F", None), ("P_VT", "P_NVT"), ("P_KVT", None),
          ("P_TC", "P_NTC"), ("P_KTC", None), ("P_SUP", "P_NSUP"), ("P_KSUP", None),
          ("P_DIV789", None), ("P_CP_V", "P_NCP"), ("P_IUP", None), ("P_IDN", None))


def params_text(p, corner, when=None):
    when = when or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = [f"// generated by benches/model.py at corner {corner} on {when}; do not edit",
         "// The fitted parameters of the real-number models (model/*.sv), SI units.",
         "`ifndef ZQ_PARAMS_SVH", "`define ZQ_PARAMS_SVH", "package zq_params;"]
    for name, count in ARRAYS:
        if count:
            L.append(f"  localparam integer {count} = {len(p[name])};")
    for name in SCALARS:
        L.append(f"  localparam real {name} = {float(p[name]):.9e};")
    for name, _ in ARRAYS:
        vals = ", ".join(f"{float(v):.9e}" for v in p[name])
        L.append(f"  real {name} [0:{len(p[name]) - 1}] = '{{{vals}}};")
    L += ["endpackage", "`endif", ""]
    return "\n".join(L)


def write_params(p, path, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(params_text(p, corner))
    return path


def fit(corner, rundir, log=print, on_band=None, blocks=None, rest_from=None):
    """Measure every block at the corner and fit the models; writes
    zq_params.svh (and model_params.json, model_raw.json) into rundir and
    returns the set (a dict; p["BAND_4G"] is band search's band for x16).
    blocks: only these of BLOCKS are measured and fitted; the parameters of
    the others come from rest_from, a committed zq_params.svh of the same
    corner (the loop bench: its runs do not see the I/Q buffers, the
    detectors or the cancellation path).

    Safe to run in a thread beside other runs of the same process: it keeps
    no state outside its arguments, and its ngspice runs are in folders of
    their own, named after rundir's last part (zq.rundir(f"{tag}_ring_a"),
    ...; two fits side by side need rundirs of different names).  It runs at
    the process's corner (SIGNOFF_CORNER, as zq.run does); called at another
    corner it sets SIGNOFF_CORNER first, which is not safe beside other runs.

    on_band(band): called once, from the fit's ring thread, as soon as the
    ring's every-band-at-vmid runs have picked the x16 band (the same value
    as p["BAND_4G"]; about a quarter of the fit's time in), while the other
    blocks' runs go on; the loop bench starts its settling run from it.  An
    exception in on_band fails the fit as a failed ring block."""
    if zq.corner_name() != corner:
        os.environ["SIGNOFF_CORNER"] = corner
    cv = osc.corner_values(corner)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if blocks is not None and rest_from is None:
        raise FitError("fit", "a partial fit needs rest_from (the other blocks' parameters)")
    raw = measure_all(corner, cv, rundir, log, on_band, blocks)
    p = fit_all(raw, cv, read_params_svh(rest_from) if blocks is not None else None)
    write_params(p, rundir / "zq_params.svh", corner)
    (rundir / "model_params.json").write_text(json.dumps(p, default=float))
    return p


def fit_started(corner, rundir, log=print, blocks=None, rest_from=None):
    """fit() started in a thread of its own.  Returns (band, params), two
    concurrent.futures.Future: band.result() is the x16 band (BAND_4G) as
    soon as the ring's every-band-at-vmid runs have picked it, while the
    other blocks' runs go on; params.result() is fit()'s parameter set.  A
    fit that fails before the band is known fails both with its FitError.
    The loop bench:

        band_f, params_f = model.fit_started(corner, mdir, log=...)
        band = band_f.result()          # start the settling run in this band
        ...
        p = params_f.result()           # C1, C2, ... when they are needed
    """
    band = concurrent.futures.Future()

    def on_band(b):
        if not band.done():
            band.set_result(b)

    ex = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    params = ex.submit(fit, corner, rundir, log, on_band, blocks, rest_from)
    ex.shutdown(wait=False)

    def done(f):
        if not band.done():
            exc = f.exception()
            if exc is not None:
                band.set_exception(exc)
            else:
                band.set_result(int(f.result()["BAND_4G"]))
    params.add_done_callback(done)
    return band, params


# ================================================================ loop figures

def read_params_svh(path):
    """The parameters of a zq_params.svh (scalars and arrays) as a dict."""
    p = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*localparam (?:real|integer) (\w+) = ([-+0-9.eE]+);", line)
        if m:
            p[m.group(1)] = float(m.group(2))
        m = re.match(r"\s*real (\w+) \[0:\d+\] = '\{(.*)\};", line)
        if m:
            p[m.group(1)] = [float(x) for x in m.group(2).split(",")]
    return p


def band_table(p):
    nvc = len(p["P_VC"])
    return np.array(p["P_VC"]), np.array(p["P_F"]).reshape(16, nvc)


def pick_rule(mid, target):
    """The logic's rule (benches/osc.py's pick_band): candidates."""
    return osc.pick_band(dict(enumerate(mid)), target)


def vctrl_for(p, b, f, scale=1.0):
    """vctrl at which band b (scaled) runs at f, along the table (and its ends)."""
    vc, F = band_table(p)
    y = F[b] * scale
    k = int(np.clip(np.searchsorted(y, f) - 1, 0, len(vc) - 2))
    return float(vc[k] + (f - y[k]) * (vc[k + 1] - vc[k]) / (y[k + 1] - y[k]))


def search_rule(fs, target, delta=0.0):
    """Band search as rtl/zq_bandsearch.sv does it, with the count of fb
    edges in W reference cycles taken as floor(W f / target) (the real count
    is that or one more, by the phase of fb at the window's start): bands
    8, 4 by 32-cycle counts, 2, 1 by 64-cycle counts (a trial band is kept
    when its count is >= W), then the neighbour of the last trial band; of
    that pair (faster F, slower S) F is kept when cF + cS <= 128.
    delta (0 .. 1) moves every count's rounding: the count fb's phase gives."""
    def cnt(b, w):
        return math.floor(w * fs[b] / target + delta + 1e-12)
    r = 0
    for step, w in enumerate((32, 32, 64, 64)):
        t = r | (8 >> step)
        fast = cnt(t, w) >= w
        if fast:
            r = t
        last, last_fast = t, fast
    t0 = last
    if last_fast and t0 == 15:
        return 15
    nb = t0 + 1 if last_fast else t0 - 1
    if not 0 <= nb <= 15:
        return t0
    f_, s_ = (t0, nb) if last_fast else (nb, t0)
    return f_ if cnt(f_, 64) + cnt(s_, 64) <= 128 else s_


def worst_residual(p, n, robust=True):
    """The ring scale (1 + ring_step_pct/100) that puts n x f_ref where band
    search's choice is worst: scanned in 0.01 % steps over one band step
    either side (as long as a band either side of the target remains, a
    count inside them), band search applied to the scaled vmid frequencies
    (search_rule), and the vctrl the chosen band needs for the target along
    its fitted curve; the worst is the one nearest a window end among the
    scales where the choice does not depend on fb's phase at the counts
    (the same band for count roundings 0 to 1 count in quarter steps: at a count
    tie the logic may take either band, and the worse one is not certain);
    robust=False takes the tie points too (the bench runs both: at a tie
    the band the logic takes depends on fb's phase in the run).
    Returns (scale, band, vctrl needed, margin to the window)."""
    vc, F = band_table(p)
    vm = p["P_VMID"]
    mid = np.array([float(interp_tab(vm, vc, F[b])) for b in range(16)])
    target = n * FREF
    lo, hi = p["P_VWIN_LO"], p["P_VWIN_HI"]
    worst = None
    for s in np.arange(0.94, 1.06, 0.0001):
        if not mid[15] * s * (1 + 1 / 64) <= target <= mid[0] * s * (1 - 1 / 64):
            continue              # the target beyond the bands: a range, not a residual
        bs = {search_rule(list(mid * s), target, d) for d in (0.0, 0.25, 0.5, 0.75, 0.999)}
        if robust and len(bs) != 1:
            continue
        for b in bs:
            v = vctrl_for(p, b, target, s)
            m = min(v - lo, hi - v)
            if worst is None or m < worst[3]:
                worst = (float(s), int(b), v, m)
    return worst


def loop_figures(p, corner):
    """fc and phase margin of G(s) = Icp Kvco(v) Z(s) / (N s) over the control
    window, for N = 14, 16, 18 (each in the band band search picks for it at
    vmid) and R, C at both ends of their spread (rfac 0.8..1.2, cfac
    0.9..1.1, against the corner's own); Kvco(v) is the fitted curve's
    segment slope, Icp the mean of I_up and I_dn at v, measured with rfac at
    the same end as R1 (zq_bias's unit current follows its resistor).  Also Kvco's range
    and its deviation from its vmid value (the architecture's +-30 %)."""
    vc, F = band_table(p)
    vm = p["P_VMID"]
    mid = [float(interp_tab(vm, vc, F[b])) for b in range(16)]
    rf0, cf0 = zq.corner_value("rfac", corner), zq.corner_value("cfac", corner)
    vs = np.linspace(p["P_VWIN_LO"], p["P_VWIN_HI"], 31)
    fcs, pms, kvs, devs = [], [], [], []
    for n in RATES:
        b = pick_rule(mid, n * FREF)[0]
        kmid = float(np.interp(vm, 0.5 * (vc[1:] + vc[:-1]), np.diff(F[b]) / np.diff(vc)))
        for v in vs:
            k = int(np.clip(np.searchsorted(vc, v, side="right") - 1, 0, len(vc) - 2))
            kv = (F[b][k + 1] - F[b][k]) / (vc[k + 1] - vc[k])
            kvs.append(kv)
            devs.append(100 * (kv / kmid - 1))
            for rf, icp_tab in zip(RF_ENDS, ("ICP_RLO", "ICP_RHI")):
                # the pump current at that end of rfac (zq_bias's resistor
                # spreads with R1), measured by the pump's block run
                icp = float(interp_tab(v, p["P_CP_V"], p[icp_tab]))
                for cf in (0.9, 1.1):
                    r1 = p["P_R1"] * rf / rf0
                    c1, c2 = p["P_C1"] * cf / cf0, p["P_C2"] * cf / cf0

                    def g(f):
                        s = 2j * np.pi * f
                        return icp * kv * z_model(f, r1, c1, c2) / (n * s)
                    a, bb = 1e4, 1e9
                    for _ in range(80):
                        m = math.sqrt(a * bb)
                        if abs(g(m)) > 1:
                            a = m
                        else:
                            bb = m
                    fc = math.sqrt(a * bb)
                    fcs.append(fc)
                    pms.append(180 + math.degrees(np.angle(g(fc))))
    return dict(kvco_min_ghz_per_v=min(kvs) / 1e9, kvco_max_ghz_per_v=max(kvs) / 1e9,
                kvco_dev_min_pct=min(devs), kvco_dev_max_pct=max(devs),
                fc_min_mhz=min(fcs) / 1e6, fc_max_mhz=max(fcs) / 1e6,
                pm_min_deg=min(pms), pm_max_deg=max(pms))


# ================================================================ lock runs

def rtl_sources(rundir, log=print, rtl_dir=None):
    """rtl/*.sv (or rtl_dir's): the logic the model runs with (a missing
    zq_logic.sv fails)."""
    rtl = sorted(Path(rtl_dir or zq.ROOT / "rtl").glob("*.sv"))
    if not any(f.name == "zq_logic.sv" for f in rtl):
        raise FitError("logic", "rtl/zq_logic.sv is missing")
    return [str(f) for f in rtl]


def compile_tb(params_dir, rundir, log=print, rtl_dir=None, dt_ps=None):
    """iverilog -g2012 with params_dir first (and only) on -I; rtl_dir: the
    logic from elsewhere (a patched copy in a test), else rtl/; dt_ps: the
    model's time step (default zq_core_m's), then zq_model_tb_DTps.vvp."""
    out = Path(rundir) / ("zq_model_tb.vvp" if dt_ps is None else f"zq_model_tb_{dt_ps:g}ps.vvp")
    srcs = [str(zq.ROOT / "tb" / "zq_model_tb.sv")] + sorted(str(f) for f in MODEL.glob("*.sv")) \
        + rtl_sources(rundir, log, rtl_dir)
    cmd = ["iverilog", "-g2012", "-I", str(params_dir), "-o", str(out)] + srcs
    if dt_ps is not None:
        cmd[2:2] = [f"-Pzq_model_tb.DT_PS={dt_ps:g}"]
    p = zq.run_slot(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise FitError("model", f"iverilog failed: {(p.stdout + p.stderr)[:800]}")
    return out


def run_tb(vvp, args, name, rundir):
    """One vvp run; returns (figures, '#'-lines and assertions, all lines)."""
    cmd = ["vvp", "-n", str(vvp)] + [f"+{k}={v}" for k, v in args.items()]
    p = zq.run_slot(cmd, capture_output=True, text=True, cwd=rundir)
    text = p.stdout + p.stderr
    (Path(rundir) / f"{name}.log").write_text(" ".join(cmd) + "\n" + text)
    if p.returncode != 0 or "$finish called" not in text and "finish" not in text.lower():
        raise FitError("model", f"{name}: vvp failed (exit {p.returncode}): {text[-500:]}")
    figs = zq.figures(text)
    asserts = [l for l in text.splitlines() if l.startswith("ASSERT FAIL")]
    return figs, asserts, text


def lock_run(vvp, rundir, n, scale, name, extra=None):
    args = {"scenario": "lock", "rate": n, "ring_step_pct": f"{(scale - 1) * 100:.5f}",
            "t_max_us": LOCK_T_MAX_US, "hold_us": 0.6}
    args.update(extra or {})
    figs, asserts, text = run_tb(vvp, args, name, rundir)
    ok = "lock_at_us" in figs and figs.get("assert_fail", 1) == 0 and figs.get("lock_final") == 1
    return ok, figs, asserts


def canc_wait_reset(rtl_dir=None):
    """CANC_WAIT's reset value, the localparam CANC_WAIT_RESET of
    rtl/zq_regs.sv (units of CANC_WAIT_UNIT ref cycles)."""
    text = (Path(rtl_dir or zq.ROOT / "rtl") / "zq_regs.sv").read_text()
    m = re.search(r"localparam\s+logic\s*\[7:0\]\s*CANC_WAIT_RESET\s*=\s*8'd(\d+)\s*;", text)
    if not m:
        raise FitError("logic", "rtl/zq_regs.sv: no localparam CANC_WAIT_RESET = 8'dN")
    return int(m.group(1))


def canc_figures(p, rtl_dir=None):
    """Review T5 from the fit: the slow delay loop's time constant, the
    wait of CANC_WAIT's reset value and their ratio."""
    tau_us = 1e6 / (2 * math.pi * p["CANC_FU"])
    wait_us = canc_wait_reset(rtl_dir) * CANC_WAIT_UNIT / FREF * 1e6
    return dict(canc_tau_us=tau_us, canc_wait_us=wait_us, canc_wait_tau=wait_us / tau_us)


def cancel_run(vvp, rundir, n, scale, name, wait_us, extra=None):
    """From reset until the I/Q correction begins after cancel_en has risen
    (zq_model_tb's cancel scenario): its figures (cancel_on_us, cancel_band_us,
    cancel_lock_us, cal_after_cancel_us, cancel_rises, canc_wait_code)."""
    args = {"scenario": "cancel", "rate": n, "ring_step_pct": f"{(scale - 1) * 100:.5f}",
            "t_max_us": f"{wait_us + LOCK_T_MAX_US:.3f}"}
    args.update(extra or {})
    return run_tb(vvp, args, name, rundir)


def step_response(params_dir, rate, step_ps, t_us=1.0, settle_us=0.5, vctrl_v=None,
                  band=None, rundir=None):
    """The model started locked (band fixed, hold released, loop closed,
    tracking held), with vctrl at vctrl_v (the transistor loop's operating
    point; default: where the band runs at rate x f_ref), the ring's
    frequency there set to rate x f_ref; after settle_us a reference phase
    step of step_ps.  Returns (t_s, phase_err_ps): the phase error (t_fb -
    t_ref, + when fb lags) at every completed PFD cycle over t_us after the
    step."""
    params_dir = Path(params_dir)
    rundir = Path(rundir or params_dir)
    p = read_params_svh(params_dir / "zq_params.svh")
    vc, F = band_table(p)
    mid = [float(interp_tab(p["P_VMID"], vc, F[b])) for b in range(16)]
    if band is None:
        band = pick_rule(mid, rate * FREF)[0]
    if vctrl_v is None:
        vctrl_v = vctrl_for(p, band, rate * FREF)
    vvp = rundir / "zq_model_tb.vvp"
    if not vvp.exists():
        vvp = compile_tb(params_dir, rundir)
    args = {"scenario": "step", "rate": rate, "band": band, "vctrl": f"{vctrl_v:.5f}",
            "step_ps": step_ps, "settle_us": settle_us, "t_us": t_us,
            "t_max_us": settle_us + t_us + 1.0}
    figs, asserts, text = run_tb(vvp, args, f"step_{rate}", rundir)
    rows = [l.split()[1:] for l in text.splitlines() if l.startswith("pe ")]
    if not rows:
        raise FitError("model", "step response: no phase error recorded")
    a = np.array(rows, dtype=float)
    return a[:, 0] * 1e-6, a[:, 1]


def plot_lock(p, vvp, rundir, corner, path, scale):
    """The model's lock transient at x16 from reset (vctrl, vtrk, band, lock)
    and its step response (50 ps reference step), for docs/plots/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    args = {"scenario": "lock", "rate": 16, "ring_step_pct": f"{(scale - 1) * 100:.5f}",
            "t_max_us": 4.0, "hold_us": 1.2, "trace_ns": 4}
    figs, asserts, text = run_tb(vvp, args, "plot_lock16", rundir)
    a = np.array([l.split()[1:] for l in text.splitlines() if l.startswith("tr ")], dtype=float)
    ts, pe = step_response(rundir, 16, 50.0, t_us=1.0, settle_us=1.0, rundir=rundir)
    fig, ax = plt.subplots(3, 1, figsize=(6, 5.4), dpi=90)
    ax[0].plot(a[:, 0], a[:, 1], lw=0.8, label="vctrl")
    ax[0].plot(a[:, 0], a[:, 2], lw=0.8, label="vtrk")
    ax[0].axhline(p["P_VWIN_LO"], color="0.6", lw=0.5, ls="--")
    ax[0].axhline(p["P_VWIN_HI"], color="0.6", lw=0.5, ls="--")
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=7, loc="upper left")
    ax[1].plot(a[:, 0], a[:, 3], lw=0.8, label="band")
    ax[1].plot(a[:, 0], 10 * a[:, 4], lw=0.8, label="lock x 10")
    ax[1].set_xlabel("time from t = 0, reset released at 0.1 us (us)")
    ax[1].legend(fontsize=7, loc="upper right")
    ax[2].plot(ts * 1e9, pe, lw=0.8)
    ax[2].set_xlabel("time after a 50 ps reference step (ns)")
    ax[2].set_ylabel("t_fb - t_ref (ps)")
    for x in ax:
        x.grid(alpha=0.3)
    fig.suptitle(f"benches/model.py at {corner}, x16, band search's worst case (ring x {scale:.4f}):\n"
                 f"lock at {figs.get('lock_at_us', float('nan')):.2f} us after reset; 50 ps step response",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    return path


def dr1_scales(p, n=16, step=0.0025):
    """DR-1: the target stepped over two bands in 0.25 % steps (the ring's
    scale, from the geometric middle of the bands one step above the x16
    band to one step below it); every point is a lock run from reset."""
    vc, F = band_table(p)
    mid = np.array([float(interp_tab(p["P_VMID"], vc, F[b])) for b in range(16)])
    b = pick_rule(list(mid), n * FREF)[0]
    b0, b1 = max(b - 1, 0), min(b + 1, 15)
    s0 = n * FREF / mid[b0]            # band b0 exactly on the target
    s1 = n * FREF / mid[b1]            # band b1 exactly on the target
    return list(s0 * (1 + step) ** np.arange(0, int(math.log(s1 / s0) / math.log(1 + step)) + 1))


def dr1_summary(p, scales, results, log=print):
    """DR-1's lock runs (lock_run's results at dr1_scales) -> (locked, total,
    worst vctrl margin to the window in lock)."""
    locked, margins = 0, []
    for s, (ok, figs, asserts) in zip(scales, results):
        v = figs.get("vctrl_lock_v", float("nan"))
        if ok:
            locked += 1
            margins.append(min(v - p["P_VWIN_LO"], p["P_VWIN_HI"] - v))
        log(f"# dr1: scale {s:.4f}: {'locked' if ok else 'NOT locked'} in band "
            f"{int(figs.get('band_lock', -1))}, lock at {figs.get('lock_at_us', float('nan')):.3f} us, "
            f"vctrl {v:.4f} V" + (f"; {asserts[0]}" if asserts else ""))
    return locked, len(scales), (min(margins) if margins else float("nan"))


def dr1_sweep(p, vvp, rundir, log=print, n=16, step=0.0025):
    """DR-1 on its own (its lock runs side by side): (locked, total, worst
    vctrl margin to the window in lock)."""
    scales = dr1_scales(p, n, step)
    res = side_by_side(lambda x: lock_run(vvp, rundir, n, x[1], f"dr1_{x[0]:02d}"),
                       list(enumerate(scales)))
    return dr1_summary(p, scales, res, log)


def ramp_run(vvp, rundir, n, scale, name, temp0, temp1, vring0, vring1, ramp_us, hold_us=2.0):
    args = {"scenario": "ramp", "rate": n, "ring_step_pct": f"{(scale - 1) * 100:.5f}",
            "temp0": temp0, "temp1": temp1, "vring0": vring0, "vring1": vring1,
            "ramp_us": ramp_us, "ramp_start_us": 1.0, "hold_us": hold_us,
            "t_max_us": ramp_us + hold_us + 12.0}
    return run_tb(vvp, args, name, rundir)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner")
    ap.add_argument("--write-params", metavar="DIR",
                    help="write the fitted set as DIR/CORNER/zq_params.svh (model/params for the chip team)")
    ap.add_argument("--fit-only", action="store_true", help="the fit and its loop figures, no lock runs")
    ap.add_argument("--raw", metavar="JSON", help="fit recorded block results (tests) instead of running them")
    ap.add_argument("--ramp-us", type=float, default=50.0, help="length of the temperature ramps")
    ap.add_argument("--plot", metavar="PNG", help="the model's lock transient and step response at x16")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = zq.corner_name()
    rundir = Path(os.environ.get("SIGNOFF_DIR") or zq.ROOT / "runs" / corner) / "model"
    rundir.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    try:
        cv = osc.corner_values(corner)
        if a.raw:
            p = fit_all(json.loads(Path(a.raw).read_text()), cv)
            write_params(p, rundir / "zq_params.svh", corner)
        else:
            p = fit(corner, rundir, log=print)
    except FitError as e:
        print(f"error: fit: {e}", file=sys.stderr)
        return 2
    t_fit = time.time() - t_start
    print(f"# fit: {t_fit:.0f} s; parameters in {rundir / 'zq_params.svh'}")
    if a.write_params:
        out = write_params(p, Path(a.write_params) / corner / "zq_params.svh", corner)
        print(f"# parameters written to {out}")
    figs = {"fit_s": t_fit, "fit_cpu_min": zq.cpu_figures()["cpu_min"]}
    raw_path = Path(a.raw) if a.raw else rundir / "model_raw.json"
    ms = [v.get("ms_per_step") for v in json.loads(raw_path.read_text()).values()
          if isinstance(v, dict) and v.get("ms_per_step")]
    if ms:
        figs["ms_per_step"] = max(ms)      # the block transients' (ring, dividers, PFD)
    print(f"# ring: bands 0..15 at vmid {p['P_F'][len(p['P_VC']) // 2] / 1e9:.3f} .. "
          f"{p['P_F'][15 * len(p['P_VC']) + len(p['P_VC']) // 2] / 1e9:.3f} GHz; "
          f"ratios /2 x {p['P_DIV789']}; Icp {p['P_IUP'][2] * 1e6:.2f} / {p['P_IDN'][2] * 1e6:.2f} uA; "
          f"R1 {p['P_R1'] / 1e3:.3f} k, C1 {p['P_C1'] * 1e12:.2f} p, C2 {p['P_C2'] * 1e12:.3f} p; "
          f"trk {p['P_TRK_FU'] / 1e3:.2f} kHz; window +{p['P_LW_POS_S'] * 1e12:.0f}/-"
          f"{p['P_LW_NEG_S'] * 1e12:.0f} ps; reset {p['P_TRST_UP_S'] * 1e12:.1f} ps; "
          f"trk flags: {p.get('TRK_FLAGS')}")
    figs.update(loop_figures(p, corner))
    try:
        figs.update(canc_figures(p))
    except FitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.fit_only:
        figs.update(zq.cpu_figures())
        for k, v in figs.items():
            print(f"{k} = {v:.6g}")
        return 0
    try:
        vvp = compile_tb(rundir, rundir)
        vvp_c = compile_tb(rundir, rundir, dt_ps=CANCEL_DT_PS)
        # every Icarus run side by side (the two 50 us ramps first, the
        # longest): lock from reset at each rate, the target where band
        # search's choice is worst, at a count tie too; DR-1's points; DR-2's
        # ramp (0 -> 105 C at x18, the highest frequency, band searched at
        # 0 C, the ring as fitted: the temperature's drift on its own) and the
        # second plan review's case 3 (warming 0 -> 105 C while vddring falls
        # 0.735 -> 0.665 V, at x18: lock kept, or regained through band
        # search rerun on trk_hi or trk_lo)
        cases = {(n, robust): worst_residual(p, n, robust) for n in RATES for robust in (True, False)}
        scales = dr1_scales(p)
        jobs = [("dr2", lambda: ramp_run(vvp, rundir, 18, 1.0, "dr2_ramp", 0.0, 105.0,
                                         p["P_VDDRING"], p["P_VDDRING"], a.ramp_us)),
                ("case3", lambda: ramp_run(vvp, rundir, 18, 1.0, "case3_ramp", 0.0, 105.0,
                                           0.735, 0.665, a.ramp_us)),
                ("cancel", lambda: cancel_run(vvp_c, rundir, 16, 1.0, "cancel16",
                                              figs["canc_wait_us"]))]
        for (n, robust), (s, b, v, m) in cases.items():
            jobs.append(((n, robust), lambda n=n, s=s, tag="" if robust else "_tie":
                         lock_run(vvp, rundir, n, s, f"lock_{n}{tag}")))
        for i, s in enumerate(scales):
            jobs.append((("dr1", i), lambda i=i, s=s: lock_run(vvp, rundir, 16, s, f"dr1_{i:02d}")))
        done = dict(zip([k for k, _ in jobs], side_by_side(lambda j: j[1](), jobs)))
        # lock time
        fails = []
        lock = {}
        for n in RATES:
            worst_lock = None
            for robust in (True, False):
                s, b, v, m = cases[(n, robust)]
                tag = "" if robust else "_tie"
                ok, f, asserts = done[(n, robust)]
                print(f"# x{n}{' at a count tie' if not robust else ''}: ring scale {s:.4f} "
                      f"(band search's worst case: band {b} predicted, vctrl {v:.4f} V needed, "
                      f"{m * 1e3:.0f} mV from the window's end); "
                      + (f"lock at {f['lock_at_us']:.3f} us in band {int(f['band_lock'])}, vctrl "
                         f"{f['vctrl_lock_v']:.4f} V" if "lock_at_us" in f else "no lock"))
                for x in asserts[:3]:
                    print(f"# {x}")
                if not ok:
                    fails.append(f"x{n}{tag}: " + (asserts[0] if asserts else "no lock within the run"))
                if worst_lock is None or f.get("lock_at_us", 1e9) > worst_lock.get("lock_at_us", 1e9) \
                        or not ok:
                    worst_lock = f
            figs[f"lock{n}_us"] = worst_lock.get("lock_at_us", float("nan"))
            figs[f"assert_fail{n}"] = worst_lock.get("assert_fail", float("nan"))
            lock[n] = worst_lock
        if a.plot:
            print(f"# plot: {plot_lock(p, vvp, rundir, corner, a.plot, cases[(16, True)][0])}")
        # DR-1
        nl, nt, mg = dr1_summary(p, scales, [done[("dr1", i)] for i in range(len(scales))])
        figs.update(dr1_locked=nl, dr1_points=nt, dr1_vctrl_margin_v=mg)
        # DR-2
        f, asserts, _ = done["dr2"]
        for x in asserts[:3]:
            print(f"# dr2: {x}")
        if "ramp_lock_drops" not in f:
            print("# dr2: no lock before the ramp: no ramp figures")
            figs["dr2_lock_held"] = 0
        else:
            figs.update(dr2_lock_held=int(f["ramp_lock_drops"] == 0 and f.get("lock_final") == 1
                                          and f.get("assert_fail", 1) == 0),
                        dr2_vtrk_min_v=f["ramp_vtrk_min_v"], dr2_vtrk_max_v=f["ramp_vtrk_max_v"],
                        # vtrk's margin: its distance from the flags that restart band search
                        dr2_vtrk_margin_v=min(f["ramp_vtrk_min_v"] - p["P_TRK_LO"],
                                              p["P_TRK_HI"] - f["ramp_vtrk_max_v"]))
        # case 3
        f, asserts, _ = done["case3"]
        for x in asserts[:3]:
            print(f"# case3: {x}")
        if "ramp_lock_drops" not in f:
            print("# case3: no lock before the ramp: no ramp figures")
            figs["case3_lock_final"] = 0
        else:
            figs.update(case3_lock_kept=int(f["ramp_lock_drops"] == 0),
                        case3_relocks=f["lock_rises"] - 1,
                        case3_lock_final=f["lock_final"],
                        case3_assert_fail=f["assert_fail"],
                        case3_vtrk_min_v=f["ramp_vtrk_min_v"], case3_vtrk_max_v=f["ramp_vtrk_max_v"])
        # review T5: cancel_en after lock and the wait from the last band change
        f, asserts, _ = done["cancel"]
        for x in asserts[:3]:
            print(f"# cancel: {x}")
        want = ("canc_wait_code", "cancel_on_us", "cancel_band_us", "cancel_search_us", "cancel_lock_us",
                "cal_after_cancel_us", "cancel_rises")
        if "canc_wait_code" in f and int(f["canc_wait_code"]) != canc_wait_reset():
            raise FitError("model", f"cancel run: CANC_WAIT reads {int(f['canc_wait_code'])}, "
                                    f"CANC_WAIT_RESET is {canc_wait_reset()}")
        if any(k not in f for k in want):
            # no lock, or no I/Q correction after cancel_en within the run:
            # no timing figures (lock_time carries a lock that never came)
            print(f"# cancel: the I/Q correction never began after cancel_en within the run "
                  f"({f.get('t_end_us', float('nan')):.1f} us): no cancel figures")
            figs["cancel_rises"] = 0
        else:
            print(f"# cancel (x16, {CANCEL_DT_PS:g} ps step): cancel_en {f['cancel_search_us']:.3f} us after "
                  f"band search's end, {f['cancel_band_us']:.3f} us after the last band change (wait "
                  f"{figs['canc_wait_us']:.3f} us, {figs['canc_wait_tau']:.2f} tau of the delay loop), "
                  f"{f['cancel_lock_us']:.3f} us after lock; the I/Q correction "
                  f"{f['cal_after_cancel_us']:.3f} us after it; {int(f['cancel_rises'])} rise(s), "
                  f"{int(f.get('assert_fail', -1))} model assertion(s); from hold_trk's release to "
                  f"cancel_en fb's phase error at most {f.get('trk_release_pe_ps', float('nan')):.2f} ps "
                  f"(lock window +{p['P_LW_POS_S'] * 1e12:.1f} / -{p['P_LW_NEG_S'] * 1e12:.1f} ps), inwin "
                  f"fell {int(f.get('trk_release_inwin_drops', -1))} time(s)")
            figs.update(cancel_on_us=f["cancel_on_us"], cancel_band_us=f["cancel_band_us"],
                        cancel_search_us=f["cancel_search_us"],
                        cal_after_cancel_us=f["cal_after_cancel_us"],
                        cancel_rises=f["cancel_rises"])
            for k in ("trk_release_pe_ps", "trk_release_inwin_drops"):
                if k in f:
                    figs[k] = f[k]
    except FitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    figs["bench_s"] = time.time() - t_start
    figs.update(zq.cpu_figures())     # this bench's processes: CPU minutes, most at once
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if fails:
        # the runs ran, and at least one rate never locked at rate x f_ref
        # (no lock, or the lock_frequency assertion): lock_us is then the
        # run's length after reset release, a lower bound, so row lock_time
        # fails on a figure rather than on a missing one
        print("# lock_time not met: " + "; ".join(fails))
        print("# lock_us below is a lower bound: the run's length after reset release, "
              "with no lock at rate x f_ref in it")
        print(f"lock_us = {LOCK_T_MAX_US - 0.1:.6g}")
        return 0
    print(f"lock_us = {max(lock[n]['lock_at_us'] for n in RATES):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
