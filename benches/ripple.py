#!/usr/bin/env python3
"""Supply ripple on the whole transistor loop (row ripple; architecture,
bench "ripple"; design review T2, T4, U1, U2, U3, U5, U7).

    python3 benches/ripple.py [--corner tt] [--off]
    python3 benches/ripple.py --analyse DIR   # judge a main run's folder, no simulation

The deck: zq_core with the detectors and comparators (zq_xorpd, zq_dutydet,
two zq_sacomp) cut to the capacitance they present at ck_i and ck_ib, and
the Q buffer (zq_iqbuf) and its receivers cut to the capacitance the buffer
presents at the Q delay cell's outputs (both measured here, printed); the Q
delay cell stays on its real buffer cell, the ring's stage-2 load, and on
vcan.  Probes: zero-volt sources in series with the mixer's outputs (its
current) and with the pump's output (its charge a reference cycle).
Every run of the deck, and every ring run, takes one time step STEP from
t = 0 (review U1: a step that changes moves the simulated ring by about
2000 ppm and the mixer's null by about 1 uA).  Every figure comes from runs
of this bench at the corner; it reads nothing of another bench.
 1. band     the band chosen by the logic's rule (zq_bandsearch: counts
             of fb over 32 and 64 reference cycles, the nearer of the
             bracketing bands by counts) from short ring runs of the bands
             it visits (vctrl = vtrk = vdd/2, benches/path.py's ring with
             zq_core's stage loads, at STEP); a second ring run in the band
             gives the ring's gain Kv.
 2. path     the VGA alone with a 4 GHz clock (benches/path.py vga_gain):
             its gain G, its linear input (vo's range over G, the path
             bench's measure) and its nodes at the end of a clocked run, the
             state the deck starts it in (review U5); the TIA and
             canceller's high-pass (benches/unit/canc_ac.sp): its time
             constant and transimpedance.
 3. warm     the operating point of the pump and bias (benches/loop_core.py
             start_op) and of the path (benches/path.py core_path_op) as
             the start; a free run of the deck from an operating point (no
             uic) with the pump off and no reference, zq_vcref's filtered
             input held on nb and the TIA's inputs held together (bench
             sources of the warm-up runs only): the ring starts by itself at
             its kick and vcan0 settles; then the warm run, the free run
             restarted with the pump on, vctrl moved for 4.0 GHz and the
             reference on fb's next edge, to a low plateau of the reference.
 4. closure  runs restarted from an earlier run's last point (restart:
             every node of the deck whose name has no '#' at its last value
             in .ic, without uic, the reference shifted by the elapsed time
             modulo its period: the fast states come settled; no reset on
             the TIA, review U7).  From the warm run the slow states are set
             at their DC conditions (Moves, dc: nf at nb's running mean,
             review U2; c at vrep and vctrl_f at vctrl, by means; the VGA's
             servo, amplifier and output network from an .op of it, its
             reference as it ran, review U5).  A triple of one reference
             edge each (a base, vrep moved, the reference moved) gives the
             mixer's current against vrep and the pump's charge against
             fb's lag; check runs of two edges then take out, one by one,
             the ring's error (C1, C2 and vctrl_f at the cycle's mean vctrl
             plus the error over Kv), the pump's charge (the reference moved
             by it over its slope: the equilibrium lag, review U3) and vp -
             vn's equilibrium (vrep, half of it a step), each printing
             vctrl's, vcan0's and vp - vn's slopes a cycle beside the
             mixer's mean, until closed() or CLOSE_MAX runs.
 5. run      from the last check run's end with its residuals taken out: 5 mV
             at 100 MHz on vddring from its crest at t = 0 (a cosine: the
             ring's phase goes as a sine from zero), cancellation on with
             the table's code, T_SETTLE, then WIN_PERIODS whole ripple
             periods.  Before it, PRE_RUNS pre-runs of the same start for
             PRE_CYCLES reference cycles each (whole ripple periods too),
             each with the last one's moves, read the ring's mean frequency
             and the pump's net charge under the ripple; the main run
             starts with both taken out (vctrl by the
             ring's error over Kv, the reference by the charge over the
             pump's slope), at the loop's equilibrium under the ripple,
             which it would otherwise settle to across the window.
 6. measure  edge times at the ring tap that feeds the I path (stage 0,
             differential, rising) and at ck_i (vdd/2, rising), the line
             fitted with a sine at 100 MHz and only the line removed
             (benches/measure.py pp_jitter_ripple): pp_tap_ps, pp_i_ps,
             suppression_db; the floor (tt): the tap's residual after its
             line and its sine are removed, in the same run; what shows the
             run steady: the mixer's mean current in the window's halves
             (within PATH_TOL of each other), vp - vn's mean against a third
             of the VGA's linear input, vcan0's means in the halves (within
             VCAN0_TOL), fb's lag a reference edge less the ripple's own
             100 MHz (flat within LAG_TOL), the path's gain from the two
             fitted sines in each half (within GAIN_TOL); vp - vn's and the
             mixer's means over each whole ripple period from the start.
A suppression is printed only when the run shows itself steady and, where
there is a floor, the tap's jitter is over FLOOR_X times it; otherwise the
bench prints what it would read and why it is not shown.  --off: cancel_en
= 0 (make ripple-off; the path's checks then do not apply).
Bad input is an error with its reason and no figure (exit 1): a run whose
step is not the same throughout, a ring that does not oscillate, fewer than
WIN_PERIODS whole ripple periods after the settling, a run that stopped
early, a missing waveform.
"""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_core  # noqa: E402
import measure  # noqa: E402
import path  # noqa: E402
import zq  # noqa: E402

F_RIPPLE = 100e6
A_RIPPLE = 5e-3              # V amplitude (the specification's reading: 10 mV peak to peak)
FREF = loop_core.FREF
F_TARGET = loop_core.N * FREF
STEP = 2e-12                 # the one time step of every run (125 a ring cycle at 4 GHz): the
                             # deck's own floor at tt under a third of the tap's pp (review U1)
T_SETTLE = 10e-9             # the main run: from its restart to the window, one whole ripple period
                             # (the mixer takes its level under the ripple over its first period)
WIN_PERIODS = 5              # whole ripple periods in the window
T1 = T_SETTLE + WIN_PERIODS / F_RIPPLE + 2 / F_TARGET + 0.2e-9
PATH_TOL = 20e-9             # A: the mixer's mean in the window's halves (T2, U3)
VCAN0_TOL = 10e-6            # V: vcan0's means in the window's halves (U2)
LAG_TOL = 1e-12              # s: fb's lag a reference edge, flat over the window (U3)
GAIN_TOL = 0.02              # the path's gain from the fitted sines, the halves (U5)
VPN_SHARE = 1 / 3            # vp - vn's mean within this share of the VGA's linear input (U4)
FLOOR_X = 3.0                # a tap jitter within 3 x its floor shows nothing
PRE_CYCLES = 5               # the pre-run under the ripple: reference cycles (20 ns, two whole ripple periods)
PRE_RUNS = 2                 # pre-runs, each from the closure's last check run with the last one's moves
                             # (one left vctrl rising 35 uV across the window at tt)
PRE_TAIL = 0.6e-9            # s: ... and its run past the last one's edge (the pump's pulse)
STEP_BLOCK = 1e-9            # the step check: the largest step in each block of this length
STEP_FILL = 0.9              # ... at least this share of STEP, and never over it
DETECTORS = ("xxor", "xdd", "xcq", "xcd")
DET_WIRES = ("xop", "xon", "ddp", "ddn")
Q_CUT = ("xbq", "xrq", "xrqb", "crq", "crqb", "cw_rq", "cw_rqb")
T_PLATEAU = 3e-9             # runs end this long after a reference edge: its low plateau, the PFD idle
W_CYCLES = 1                 # the warm run: reference cycles after its first edge
CL_CYCLES = 16               # ring cycles a reference cycle: a run's last reference cycle; a
                             # closure run holds two reference edges (about 1 and 5 ns after its
                             # start) and ends T_PLATEAU after the second
DV_REP = 0.3e-3              # V: the closure's vrep step (about 0.7 uA of the mixer at tt)
D_LAG = 3e-12                # s: the closure's lag step
CLOSE_MAX = 4                # check runs after the first closure triple
VPN_STEP = 0.5               # of vp - vn's equilibrium taken out a step: its estimate from one
                             # reference cycle (its mean plus tau times its slope) ran about 1.5 to
                             # 2 times the truth, and whole steps swung it from side to side
                             # (tt: -104, +51, +8 mV in three check runs; the main run's walk)
VPN_CLOSE = 0.5e-3           # V: a check run closes with vp - vn's equilibrium within this of zero,
RING_TOL = 15e-6             # the ring within this of 4.0 GHz (0.06 ps of lag a reference cycle) ...
PUMP_TOL = 15e-18            # C: ... and the pump's net charge a cycle within this (about 0.4 ps of lag)
G_HOLD = 0.1                 # S: the warm run's hold across the TIA's inputs
# nodes the restart leaves to the operating point: the canceller's ladder
# taps (resistive: solved from the TIA's outputs when those are moved) and
# the probes' far nodes (a zero-volt source from a node the restart moves)
IC_SOLVED = ("xcore.xosc.t1", "xcore.xosc.t1b", "xcore.xosc.m", "xcore.cpo", "xcore.mxp", "xcore.mxn")
# nodes that rest on vcan0 through a capacitor or at its level (Cq, Ci2,
# the integrator, the VGA's rest network, Co, its servo's filter and its
# amplifier's inputs): they move with vcan0 when the restart sets it
ON_VCAN0 = ("xcore.vcan0", "xcore.vrep", "xcore.xosc.x", "xcore.xosc.y", "xcore.vcan",
            "xcore.xvga.vr", "xcore.xvga.x", "xcore.xvga.vo", "xcore.xvga.vf", "xcore.xvga.s")


# ---------------------------------------------------------------- 1. band

def logic_band(f_of):
    """zq_bandsearch's choice, f_of(band) the band's frequency (Hz, band 0
    fastest): the count of fb edges over W reference cycles is
    floor(W f / F_TARGET).  Asks f_of only for the bands the search
    visits."""
    def cnt(b, w):
        return int(math.floor(w * f_of(b) / F_TARGET))
    r = 0
    t0 = 0
    fast0 = False
    for step, bit in enumerate((8, 4, 2, 1)):
        w = 32 if step < 2 else 64
        t = r | bit
        fast = cnt(t, w) >= w
        if fast:
            r = t
        t0, fast0 = t, fast
    if t0 == 15 and fast0:
        return 15
    nb_ = t0 + 1 if fast0 else t0 - 1
    f_, s_ = min(t0, nb_), max(t0, nb_)
    return f_ if cnt(f_, 64) + cnt(s_, 64) <= 128 else s_


def choose_band(corner, vdd, log):
    """The band by the logic's rule and the ring's gain there, from ring
    runs at STEP of the bands the search visits (one run a band, in the
    order the search asks).  Returns (band, its frequency, Kv, vctrl for
    4.0 GHz)."""
    nb, vcan0, vif = path.bias_levels(corner, vdd)
    ring = path.Ring(corner, vdd, vcan0, vif, step=STEP)
    fs = {}

    def f_of(b):
        if b not in fs:
            (r,), _ = ring.run([dict(band=b, tstop=path.STEP_AT)], f"ripple_ring_b{b}")
            fs[b] = r["f"]
        return fs[b]
    band = logic_band(f_of)
    f_of(band)
    log("# bands the search visits (GHz, at the bench's step): "
        + " ".join(f"{b}:{f / 1e9:.4f}" for b, f in sorted(fs.items())))
    dv = 0.03
    (r2,), _ = ring.run([dict(band=band, vctrl=vdd / 2 + dv, tstop=path.STEP_AT)], "ripple_ring_k")
    k = (r2["f"] - fs[band]) / dv
    if k <= 0:
        raise zq.SimError(f"the ring's gain in band {band} is not positive ({k / 1e9:.3g} GHz/V)")
    return band, fs[band], k, vdd / 2 + (F_TARGET - fs[band]) / k


# ---------------------------------------------------------------- the deck

def detector_load(corner, vdd):
    """The capacitance the detectors and comparators present at ck_i and
    ck_ib (F): zq_xorpd and zq_dutydet as zq_core wires them, each output
    in turn swung 0 -> vdd by a 30 ps ramp, the charge its source delivers
    over the swing."""
    names = ("ck_i", "ck_ib", "ck_q", "ck_qb")
    src = []
    for k, n in enumerate(names):
        t0 = 1e-9 + k * 1e-9
        src.append(f"V{n} {n} 0 PWL(0 0 {t0:.4e} 0 {t0 + 30e-12:.4e} {vdd:.5f})")
    lines = [l for l in loop_core.core_lines() if l.split()[0].lower() in DETECTORS]
    body = f"Vdd vdd 0 {vdd:.5f}\nVss vss 0 0\n" + "\n".join(src) + """
Vsel det_sel 0 0
Vsw det_swap 0 0
Vcs cmp_swap 0 0
Vck cmp_clk 0 0
""" + "\n".join(lines) + "\n" + "".join(f"Cw_{n} {n} vss {{cwire}}\n" for n in DET_WIRES) + \
        ".option method=trap\n.tran 1p 5n 0 2p\n.control\nrun\n"
    for k, n in enumerate(names[:2]):
        t0 = 1e-9 + k * 1e-9
        body += (f"meas tran q_{n} integ i(v{n}) from={t0 - 20e-12:.4e} to={t0 + 0.8e-9:.4e}\n"
                 f"let c_{n} = -q_{n} / {vdd:.5f}\nprint c_{n}\n")
    body += ".endc\n"
    figs, _, _ = zq.run(body, "ripple_detload", corner=corner,
                        cells=["zq_xorpd", "zq_dutydet", "zq_sacomp"],
                        want=[f"c_{n}" for n in names[:2]])
    return {n: figs[f"c_{n}"] for n in names[:2]}


def qbuf_load(corner, vdd):
    """The capacitance the Q buffer (zq_iqbuf at mid codes, its receivers
    through 20 fF as in zq_core) presents at each of the Q delay cell's
    outputs dqp and dqn (F): both swung at once in opposite directions by
    30 ps ramps, as the cell drives them, the charge each source delivers."""
    lines = [l for l in loop_core.core_lines() if l.split()[0].lower() in ("xbq", "xrq", "xrqb", "crq", "crqb")]
    levels = loop_core.core_levels(0)
    codes = "".join(f"V{n} {n} 0 {levels[n]:.5f}\n" for n in levels if n[:3] in ("dtq", "skq"))
    t0 = 1e-9
    body = f"Vdd vdd 0 {vdd:.5f}\nVss vss 0 0\n" + codes + \
        f"Vp dqp 0 PWL(0 0 {t0:.4e} 0 {t0 + 30e-12:.4e} {vdd:.5f})\n" + \
        f"Vn dqn 0 PWL(0 {vdd:.5f} {t0:.4e} {vdd:.5f} {t0 + 30e-12:.4e} 0)\n" + \
        "$RECEIVER\n" + "\n".join(lines) + "\n" + \
        "".join(f"Cw_{n} {n} vss {{cwire}}\n" for n in ("rq", "rqb")) + \
        ".option method=trap\n.tran 1p 2.5n 0 2p\n.control\nrun\n" + \
        f"meas tran q_p integ i(vp) from={t0 - 20e-12:.4e} to={t0 + 1.2e-9:.4e}\n" + \
        f"meas tran q_n integ i(vn) from={t0 - 20e-12:.4e} to={t0 + 1.2e-9:.4e}\n" + \
        f"let c_dqp = -q_p / {vdd:.5f}\nlet c_dqn = q_n / {vdd:.5f}\nprint c_dqp c_dqn\n.endc\n"
    figs, _, _ = zq.run(body, "ripple_qload", corner=corner, cells=["zq_iqbuf"],
                        want=("c_dqp", "c_dqn"))
    return {"dqp": figs["c_dqp"], "dqn": figs["c_dqn"]}


def cut_core(cload, qload):
    """zq_core as 'zq_core_rip': its netlist's lines less the detectors,
    comparators and their wires (their load on ck_i and ck_ib in their
    place, the comparators' outputs and ck_q, ck_qb tied low through
    1 Mohm), less the Q buffer and its receivers (their load on dqp, dqn);
    zero-volt probes in series with the mixer's outputs (Vmxp, Vmxn) and
    with the pump's output (Vcpo)."""
    text = (zq.ROOT / "analog" / "zq_core.sp").read_text()
    m = re.search(r"^\.subckt zq_core .*?^\.ends zq_core", text, re.M | re.S | re.I)
    if not m:
        raise zq.SimError("analog/zq_core.sp: no zq_core subcircuit")
    drop = set(DETECTORS) | {f"cw_{n}" for n in DET_WIRES} | set(Q_CUT)
    out, seen = [], set()
    for line in m.group(0).splitlines():
        w = line.split()
        name = w[0].lower() if w else ""
        if name in drop:
            seen.add(name)
            continue
        if name == ".subckt":
            line = line.replace("zq_core", "zq_core_rip", 1)
        elif name == "xmix":
            if w[5:7] != ["tiap", "tian"]:
                raise zq.SimError(f"cut_core: Xmix's outputs are not tiap tian: {line}")
            w[5:7] = ["mxp", "mxn"]
            line = " ".join(w) + "\nVmxp mxp tiap 0\nVmxn mxn tian 0"
            seen.add(name)
        elif name == "xcp":
            if w[7] != "vctrl":
                raise zq.SimError(f"cut_core: Xcp's output is not vctrl: {line}")
            w[7] = "cpo"
            line = " ".join(w) + "\nVcpo cpo vctrl 0"
            seen.add(name)
        elif name == ".ends":
            out.append("* the detectors' and comparators' input loads (detector_load), the Q")
            out.append("* buffer's and its receivers' at the Q delay cell's outputs (qbuf_load)")
            out += [f"Cdet_{n} {n} vss {c:.4e}" for n, c in cload.items()]
            out += [f"Cqb_{n} {n} vss {c:.4e}" for n, c in qload.items()]
            out += ["Rcq cmp_quad vss 1meg", "Rcd cmp_duty vss 1meg",
                    "Rckq ck_q vss 1meg", "Rckqb ck_qb vss 1meg"]
            line = ".ends zq_core_rip"
        out.append(line)
    want = drop | {"xmix", "xcp"}
    if not want <= seen:
        raise zq.SimError(f"cut_core: zq_core lacks {sorted(want - seen)}")
    return "\n".join(out) + "\n"


# the ripple deck's measured waveforms, every run: the tap (stage 0), ck_i,
# fb and ref (lags), the loop filter (vctrl, C1's plate, vctrl_f), vcan0 and
# nb, vp - vn, the mixer's and the pump's currents, vrep, the TIA's input
# difference, vcan, vddring
WAVES = ("tapd", "ck_i", "fb", "ref", "vctrl", "nc1", "vctrl_f", "vcan0", "nb", "vpn",
         "imix", "icp", "vrep", "vin", "vcan", "vddring", "c", "tcm")
SAVE = """let tapd = v(xcore.p0) - v(xcore.n0)
let vpn = v(xcore.top) - v(xcore.ton)
let vin = v(xcore.tiap) - v(xcore.tian)
let imix = i(v.xcore.vmxp) - i(v.xcore.vmxn)
let icp = i(v.xcore.vcpo)
let tcm = (v(xcore.top) + v(xcore.ton)) / 2
wrdata rip.txt tapd v(ck_i) v(fb) v(ref) v(xcore.vctrl) v(xcore.xlpf.nc1) v(xcore.vctrl_f) v(xcore.vcan0) v(xcore.nb) vpn imix icp v(xcore.vrep) vin v(xcore.vcan) v(vddring) v(xcore.xosc.c) tcm"""


def end_lines(names):
    """Control lines that print every named node's last value (e<i>)."""
    out = []
    for i, n in enumerate(names):
        out.append(f"let e{i} = v({n})[length(time)-1]")
        out.append(f"print e{i}")
    return "\n".join(out)


def node_names(band, deck, rest, vctrl0):
    """The deck's node names without '#' (the devices' internal nodes and
    branch currents have one), from `display` after two time steps of the
    same deck; the nodes driven by the deck's own sources left out."""
    d = dict(deck, save="display")
    body, leaf = loop_core.core_body(band, vctrl0, 2 * STEP, None, rest, deck=d)
    _, log, _ = zq.run(body, "ripple_names", cells=leaf)
    names = []
    for line in log.splitlines():
        m = re.match(r"^\s+(\S+)\s+:\s+voltage,", line)
        if m and "#" not in m.group(1):
            names.append(m.group(1))
    sources = set(loop_core.core_levels(band)) | {"refi", "kick", "div_rstb", "cmp_clk", "vss", "0"}
    names = [n for n in names if n.lower() not in sources]
    if not any(n.startswith("xcore.") for n in names) or "ref" not in names:
        raise zq.SimError("ripple_names: display listed no zq_core nodes (or no ref)")
    return names


# ---------------------------------------------------------------- the runs

class Run:
    """One run of the deck: its waveforms, its last point, its reference."""

    def __init__(self, name, dd, names, figs, t_ref, tstop, ms):
        self.name, self.dd, self.t_ref, self.tstop, self.ms = name, dd, t_ref, tstop, ms
        self.t, cols = measure.read_wrdata(Path(dd) / "rip.txt")
        if len(cols) != len(WAVES):
            raise zq.SimError(f"{name}: rip.txt has {len(cols)} waveforms, expected {len(WAVES)}")
        self.w = dict(zip(WAVES, cols))
        check_run(self.t, tstop, name)
        missing = [i for i in range(len(names)) if f"e{i}" not in figs]
        if missing:
            raise zq.SimError(f"{name}: the last point lacks {len(missing)} nodes "
                              f"(first {names[missing[0]]})")
        self.end = {n: figs[f"e{i}"] for i, n in enumerate(names)}


def check_run(t, tstop, what):
    """A run that reached tstop with one largest step throughout: in every
    STEP_BLOCK the largest step is STEP (at least STEP_FILL of it, never
    over); ngspice shortens steps at edges, never lengthens them."""
    if len(t) < 3 or t[-1] < tstop - STEP / 2:
        raise zq.SimError(f"{what}: the run stopped at {t[-1] * 1e9:.3f} ns of {tstop * 1e9:.3f}")
    dt = np.diff(t)
    if dt.max() > STEP * (1 + 1e-3):
        i = int(np.argmax(dt))
        raise zq.SimError(f"{what}: the step is not the same throughout: {dt[i] * 1e12:.3f} ps at "
                          f"{t[i] * 1e9:.3f} ns, over the bench's {STEP * 1e12:g} ps")
    nblk = int(math.floor((t[-1] - t[0]) / STEP_BLOCK))
    for k in range(nblk):
        sel = (t[1:] > t[0] + k * STEP_BLOCK) & (t[1:] <= t[0] + (k + 1) * STEP_BLOCK)
        big = dt[sel].max() if sel.any() else 0.0
        if big < STEP_FILL * STEP:
            raise zq.SimError(f"{what}: the step is not the same throughout: the largest step from "
                              f"{(t[0] + k * STEP_BLOCK) * 1e9:.1f} ns is {big * 1e12:.3f} ps, "
                              f"the bench's {STEP * 1e12:g} ps")


def ctl_lines(names, save):
    return f"{save}\n{end_lines(names)}\nrusage all"


def held(defs):
    """The warm run's deck: the TIA's inputs held together (G_HOLD across
    them, differential only), so that the ring's start and the mixer's
    current at the first guess of vrep, which would take the TIA to a rail,
    pass it by: its integrator takes no current and its outputs stay
    balanced; no later run has this."""
    out = []
    for line in defs.splitlines():
        if line.lower().startswith(".ends zq_core_rip"):
            out += ["* the warm run only: the TIA's inputs held together",
                    f"Bholdi tiap tian I={G_HOLD:g}*(v(tiap)-v(tian))"]
        out.append(line)
    return "\n".join(out) + "\n"


# the warm-up's hold of zq_vcref's filtered input on nb (as its hold switch
# does in band search): the ring's start kicks nf through the follower's
# input pair by about 1.7 mV at tt, which its 0.4 us would keep
HOLD_NF = f"Bholdnf xcore.xvcr.nf 0 I={G_HOLD:g}*(v(xcore.xvcr.nf)-v(xcore.nb))\n"


def warm_deck(deck):
    """The pre-run's and the warm run's deck: the TIA's inputs held (held)
    and nf on nb (HOLD_NF)."""
    return dict(deck, defs=held(deck["defs"]), extra=HOLD_NF)


T_FREE = 10e-9                # the free run: the ring from power-up with the pump off, no reference
PFD_CP = ("xcore.up", "xcore.upb", "xcore.dn", "xcore.dnb", "xcore.dum")   # with xpfd., xcp., xcpa.


def free_run(band, deck, rest, vctrl0, names):
    """The deck from power-up (loop_core.core_body, from its operating point) with no
    reference and the pump off (cp_en low), the TIA's inputs held and nf
    on nb (warm_deck), to T_FREE: the ring starts by itself at its kick,
    the divider is released, and vcan0 settles from the ring's start."""
    d = dict(warm_deck(deck), save=ctl_lines(names, SAVE))
    body, leaf = loop_core.core_body(band, vctrl0, T_FREE, None, rest, deck=d)
    vdd = zq.corner_value("vdd")
    line = f"Vcp_en cp_en 0 {vdd:.5f}"
    if line not in body or f" v(cp_en)={vdd:.5f}" not in body:
        raise zq.SimError("free_run: no cp_en source in the deck")
    body = body.replace(line, "Vcp_en cp_en 0 0").replace(f" v(cp_en)={vdd:.5f}", "")
    # no uic (core_body): the operating point solves every node without an
    # .ic (the ring, the dividers, the buffers) and the devices' own
    # internal nodes with the others held
    if re.search(r"^\.tran .* uic$", body, re.M):
        raise zq.SimError("free_run: the deck's .tran has uic")
    figs, log, dd = zq.run(body, "ripple_free", cells=leaf)
    return Run("ripple_free", dd, names, figs, None, T_FREE, zq.ms_per_step(log))


def warm_run(band, deck, rest, free, k, names):
    """The free run restarted (its fast states settled) with the pump on
    (its cells and the PFD at start_op's operating point, the PFD idle),
    vctrl (C2, C1's plate, vctrl_f) moved by the free run's error over the
    ring's gain k, and the reference's first edge on fb's next rising edge
    (its period at 4.0 GHz), the TIA's inputs still held and nf on nb
    (warm_deck); W_CYCLES cycles more, to a low plateau of the reference.
    Returns (the run, vctrl's move, the free run's frequency)."""
    vdd = zq.corner_value("vdd")
    a, b = ring_window(free, free.tstop)
    f = measure.frequency(free.t, free.w["tapd"], 0.0, a, b)
    dv = (F_TARGET - f) / k
    ic = {n: v for n, v in free.end.items() if n not in IC_SOLVED}
    for n, v in rest.items():
        full = f"xcore.{n}"
        if full in ic and (full in PFD_CP or n.split(".")[0] in ("xpfd", "xcp", "xcpa")):
            ic[full] = v
    for n in ("xcore.vctrl", "xcore.xlpf.nc1", "xcore.vctrl_f"):
        ic[n] += dv
    ef = measure.crossings(free.t, free.w["fb"], vdd / 2, "rise")
    if len(ef) < 1:
        raise zq.SimError("ripple_free: no fb edge, the divider does not run")
    t_fb = CL_CYCLES / f
    rem = (ef[-1] + t_fb - free.tstop) * f / F_TARGET
    t_ref = rem if rem > 0.3e-9 else rem + CL_CYCLES / F_TARGET
    tstop = float(f"{t_ref + W_CYCLES / FREF + T_PLATEAU:.4e}")
    body = restart_body(band, warm_deck(deck), ic, t_ref, tstop) + ctl_lines(names, SAVE) + "\n.endc\n"
    figs, log, dd = zq.run(body, "ripple_warm", cells=zq.leaf_cells())
    return Run("ripple_warm", dd, names, figs, t_ref, tstop, zq.ms_per_step(log)), dv, f


def restart_body(band, deck, ic, t_ref, tstop, vddring=None, off=False):
    """The deck restarted: every node of ic at its value (.ic without uic:
    the operating point solves the devices' internal nodes with them
    held), its sources at their levels with no kick and the divider
    released, the reference's first rising edge at t_ref, vddring's source
    (default its level); deck's "extra" lines at the top level."""
    levels = loop_core.core_levels(band)
    if off:
        levels["cancel_en"] = 0.0
    src = "".join(f"V{n} {n} 0 {(vddring if n == 'vddring' and vddring else f'{v:.5f}')}\n"
                  for n, v in levels.items())
    if t_ref < 20e-12:
        raise zq.SimError(f"restart: the reference's first edge at {t_ref * 1e12:.1f} ps, before its ramp")
    ics = [f"v({n})={v:.7g}" for n, v in sorted(ic.items())]
    ic_text = "".join(".ic " + " ".join(ics[j:j + 6]) + "\n" for j in range(0, len(ics), 6))
    return "$RECEIVER\n" + zq.parents("zq_ring", "zq_rdelay", "zq_core") + deck["defs"] + src + f"""
Vref refi 0 PULSE(0 {{vdd}} {t_ref - 10e-12:.6e} 20p 20p 1.98n 4n)
Rref refi ref 1k
Cref ref 0 5f
Vkick kick 0 0
Vrst div_rstb 0 {levels['vdd']:.5f}
Vcclk cmp_clk 0 0
Xcore vdd vddring 0 ref bias_en kick b0 b1 b2 b3 s0 s1 hold hold_trk cp_en div_rstb cancel_en
+ g0 g1 g2 g3 g4 g5 dti0 dti1 dti2 dti3 dti4 dti5 ski0 ski1 ski2 ski3 ski4
+ dtq0 dtq1 dtq2 dtq3 dtq4 dtq5 skq0 skq1 skq2 skq3 skq4 det_sel det_swap cmp_clk cmp_swap
+ ck_i ck_ib ck_q ck_qb fb inwin trk_hi trk_lo cmp_quad cmp_duty {deck['sub']}
{deck.get("extra", "")}{ic_text}.option method=trap rshunt=1e10
.tran {STEP:.3e} {tstop:.4e} 0 {STEP:.3e}
.control
run
"""


def restart(name, band, deck, prev, names, moves, tstop=None, vddring=None, off=False, extra_ctl="",
            edges=2, tail=T_PLATEAU):
    """A run restarted from prev's last point with moves (Moves) applied,
    to tstop (default: tail after its edges-th reference edge; a run that
    is restarted from ends T_PLATEAU after it)."""
    ic, t_ref = moves.apply(prev, name)
    if tstop is None:
        tstop = float(f"{t_ref + (edges - 1) / FREF + tail:.4e}")
    body = restart_body(band, deck, ic, t_ref, tstop, vddring, off) + \
        ctl_lines(names, SAVE) + "\n" + extra_ctl + ".endc\n"
    figs, log, dd = zq.run(body, name, cells=zq.leaf_cells())
    return Run(name, dd, names, figs, t_ref, tstop, zq.ms_per_step(log))


class Moves:
    """What a restart changes of the earlier run's last point.  Every
    restart: vrep moved (the integrator's output c with it), the lag (the
    reference's edge later by it), vctrl (C1's plate and vctrl_f moved, C2
    set on C1: R1 carries no DC), vp - vn set (the TIA's outputs, the VGA's filtered inputs
    and the Miller nodes, half each way: the integrator's charge; the
    ladder taps solved by the operating point; its slow part, the line
    through the last CL_CYCLES ring cycles at the run's end, moved to the
    value given), and the reference's first edge after the restart (the
    earlier run's edges shifted by its length modulo the reference's
    period: every run ends T_PLATEAU after an edge).  With dc (the restarts
    from the warm run, whose power-up kicked them), the slow states at
    their DC conditions as well, by means over the last CL_CYCLES ring
    cycles (vrep and vcan0 carry the ring's kick-back, about 1.5 mV pp at
    tt, which the instants would put on them): zq_vcref's filtered input nf
    at nb's mean (it carries no current) with vcan0 and ON_VCAN0 moved as
    much (the follower's running offset kept), c at vrep's mean (Rf
    carries no DC), vctrl_f at vctrl's (nor does the filter's Rf).  Later
    restarts leave them to themselves: set again, each run's own means
    moved them by tens of microvolts and the ring by hundreds of ppm."""

    # the VGA's DC state at the earlier run's levels (vga_dc; run_bench
    # sets the function: corner and code)
    vga_dc = None

    def __init__(self, vrep=0.0, lag=0.0, vctrl=0.0, vpn=None, dc=False, vctrl_at=None):
        self.vrep, self.lag, self.vctrl, self.vpn, self.dc = vrep, lag, vctrl, vpn, dc
        self.vctrl_at = vctrl_at

    def apply(self, prev, name="restart"):
        ic = {n: v for n, v in prev.end.items() if n not in IC_SOLVED}
        s = last_cycle(prev)
        # dc: nf at nb's running mean, vcan0 and what rests on it and the
        # follower's tail node moved as much
        dnf = s["nb"] - prev.end["xcore.xvcr.nf"] if self.dc else 0.0
        ic["xcore.xvcr.nf"] += dnf
        for n in ON_VCAN0 + ("xcore.xvcr.s",):
            if n in ic:
                ic[n] += dnf
        # the moves; dc: no DC in Rf (c to vrep) nor in the filter's Rf
        ic["xcore.vrep"] += self.vrep
        ic["xcore.xosc.c"] += self.vrep + dnf + ((s["vrep"] - s["c"]) if self.dc else 0.0)
        for n in ("xcore.xlpf.nc1", "xcore.vctrl_f"):
            ic[n] += self.vctrl
        # C2 on C1 (R1 carries no DC; the last pulse's share left on C2
        # would move the ring in the next run); vctrl_at: all three there
        if self.vctrl_at is not None:
            ic["xcore.xlpf.nc1"] = ic["xcore.vctrl_f"] = self.vctrl_at
        ic["xcore.vctrl"] = ic["xcore.xlpf.nc1"]
        if self.dc:
            ic["xcore.vctrl_f"] = s["vctrl"] + self.vctrl
        if self.vpn is not None or self.dc:
            # the VGA at its DC state (its servo, its output network and
            # its amplifier, at vp - vn zero), its reference's switched
            # nodes as they ran
            if Moves.vga_dc is None:
                raise zq.SimError("Moves: no VGA DC state")
            for n, v in Moves.vga_dc(s["nb"], ic["xcore.vcan0"], s["tcm"], f"{name}_vga_dc").items():
                if n in ic:
                    ic[n] = v
        if self.vpn is not None:
            d = self.vpn - vpn_slow_end(prev)
            for p, n in (("xcore.top", "xcore.ton"), ("xcore.xvga.inpf", "xcore.xvga.innf"),
                         ("xcore.xtia.z1", "xcore.xtia.z2")):
                ic[p] += d / 2
                ic[n] -= d / 2
        edge = (prev.t_ref - prev.tstop) % (1 / FREF)
        if abs(edge - (1 / FREF - T_PLATEAU)) > 0.2e-9:
            raise zq.SimError(f"{prev.name} ended {(1 / FREF - edge) * 1e9:.3f} ns after a reference edge, "
                              f"not {T_PLATEAU * 1e9:g}")
        return ic, edge + self.lag


# ---------------------------------------------------------------- reading a run

def mean(t, v, a, b):
    """v's time-weighted mean from a to b exactly, the ends interpolated
    (the mixer's current carries spikes of hundreds of uA at the ring's
    edges: a mean from the first point to the last within a..b left a
    step's share of one out and moved a 10 ns mean by tens of nA)."""
    sel = (t > a) & (t < b)
    if sel.sum() < 3:
        raise zq.SimError(f"mean: fewer than 3 points from {a * 1e9:.3f} to {b * 1e9:.3f} ns")
    tt = np.r_[a, t[sel], b]
    vv = np.r_[np.interp(a, t, v), v[sel], np.interp(b, t, v)]
    return float(np.trapezoid(vv, tt) / (b - a))


def slow_mean(t, v, w0, w1, a, b, harmonics=3):
    """v's mean from a to b with the ripple's own signal taken out: its
    components at the ripple's frequency and harmonics up to the third,
    projected over the window w0..w1 (whole ripple periods, so the
    projections are exact for them), removed; then the time-weighted mean
    over a..b.  A half of a window of five periods holds two and a half:
    its plain mean takes a share of the sine (at tt the mixer carries about
    0.1 to 0.2 uA at 100 MHz, the path's own signal)."""
    sel = (t >= w0) & (t <= w1)
    if sel.sum() < 3:
        raise zq.SimError(f"slow_mean: fewer than 3 points from {w0 * 1e9:.3f} to {w1 * 1e9:.3f} ns")
    tw, vw = t[sel], v[sel]
    span = tw[-1] - tw[0]
    wr = 2 * math.pi * F_RIPPLE
    x = v.astype(float).copy()
    for h in range(1, harmonics + 1):
        c = 2 * float(np.trapezoid(vw * np.cos(h * wr * (tw - w0)), tw)) / span
        d = 2 * float(np.trapezoid(vw * np.sin(h * wr * (tw - w0)), tw)) / span
        x -= c * np.cos(h * wr * (t - w0)) + d * np.sin(h * wr * (t - w0))
    return mean(t, x, a, b)


def ring_window(r, t_end, n=CL_CYCLES):
    """The last n whole ring cycles (tap rising edges) before t_end (CL_CYCLES: the
    closure run's from its reference edge to its end)."""
    e = measure.crossings(r.t, r.w["tapd"], 0.0, "rise")
    e = e[e <= t_end]
    if len(e) < n + 1:
        raise zq.SimError(f"{r.name}: fewer than {n} ring cycles before {t_end * 1e9:.2f} ns")
    return float(e[-n - 1]), float(e[-1])


def last_cycle(r):
    """Means over the run's last CL_CYCLES ring cycles."""
    a, b = ring_window(r, r.tstop)
    return {k: mean(r.t, r.w[k], a, b) for k in ("vctrl", "nc1", "vctrl_f", "vcan0", "nb", "vpn", "imix", "vin",
                                                 "vrep", "c", "tcm")}


def lags(r):
    """fb's rising edge less the reference's, at each reference edge of
    the run (s), and those edges' times."""
    vdd = zq.corner_value("vdd")
    er = measure.crossings(r.t, r.w["ref"], vdd / 2, "rise")
    ef = measure.crossings(r.t, r.w["fb"], vdd / 2, "rise")
    if len(er) == 0 or len(ef) == 0:
        raise zq.SimError(f"{r.name}: no reference or fb edge")
    return er, np.array([ef[np.argmin(np.abs(ef - x))] - x for x in er])


def closure_figures(r, kv, tau):
    """A closure run's figures.  A check run holds two reference edges
    (about 1 and 5 ns in): over the whole reference cycle between them the
    mixer's mean current, the ring's mean frequency (16 cycles between fb's
    two rising edges) and vctrl's mean; the pump's net charge at the second
    edge (its pulse, from 2 ns before the edge to the run's end) and fb's
    lag there.  A triple's run holds one (about 1 ns in): the same over its
    last 12 ring cycles (from its edge to its end), the charge over the run,
    the lag at its edge.
    Both: the slopes a reference cycle of vctrl (C1's plate), vcan0 and vp
    - vn (lines from the first edge to the end), and vp - vn's equilibrium
    (its mean plus tau times its slope: the high-pass as one pole)."""
    er, lg = lags(r)
    vdd = zq.corner_value("vdd")
    if not 0.3e-9 < er[0] < 2e-9:
        raise zq.SimError(f"{r.name}: its first reference edge at {er[0] * 1e9:.3f} ns is not about 1 ns in")
    if len(er) >= 2 and er[1] < r.tstop - 2.5e-9:
        a, b = float(er[0]), float(er[1])
        ef = measure.crossings(r.t, r.w["fb"], vdd / 2, "rise")
        f0, f1 = (ef[np.argmin(np.abs(ef - x))] for x in (a, b))
        f = CL_CYCLES / (f1 - f0)
        sel = r.t >= b - 2e-9
        lag = float(lg[1])
    else:
        a, b = ring_window(r, r.tstop, n=12)     # the 12 ring cycles from its edge to its end
        f = measure.frequency(r.t, r.w["tapd"], 0.0, a, b)
        sel = r.t >= 0.02e-9
        lag = float(lg[0])
    q = float(np.trapezoid(r.w["icp"][sel], r.t[sel]))
    e0 = float(er[0])
    sw = r.t >= e0

    def slope(v):
        return float(np.polyfit(r.t[sw] - e0, v[sw], 1)[0])
    s_vpn = slope(r.w["vpn"])
    vpn = mean(r.t, r.w["vpn"], e0, r.tstop)
    vpn_end = vpn + s_vpn * (r.tstop - (e0 + r.tstop) / 2)
    return dict(i=mean(r.t, r.w["imix"], a, b), q=q, f=f, lag=lag,
                vctrl=mean(r.t, r.w["vctrl"], a, b),
                vpn=vpn, vpn_eq=vpn_end + tau * s_vpn, s_vpn=s_vpn / FREF,
                s_vctrl=slope(r.w["nc1"]) / FREF, s_vcan0=slope(r.w["vcan0"]) / FREF,
                vcan0=mean(r.t, r.w["vcan0"], a, b))


def show_closure(log, name, c, moves):
    at = "as it was" if moves.vctrl_at is None else f"at {moves.vctrl_at * 1e3:.4f} mV"
    log(f"# {name}: vrep {moves.vrep * 1e3:+.4f} mV, the reference {moves.lag * 1e12:+.2f} ps later, "
        f"vctrl {at} -> mixer {c['i'] * 1e9:+.1f} nA, pump {c['q'] * 1e18:+.1f} aC a "
        f"cycle, ring {(c['f'] / F_TARGET - 1) * 1e6:+.1f} ppm, lag {c['lag'] * 1e12:+.2f} ps; slopes a "
        f"cycle: vctrl {c['s_vctrl'] * 1e6:+.2f} uV, vcan0 {c['s_vcan0'] * 1e6:+.2f} uV, vp - vn "
        f"{c['s_vpn'] * 1e3:+.3f} mV (vp - vn {c['vpn'] * 1e3:+.2f} mV, to {c['vpn_eq'] * 1e3:+.2f})")


# ---------------------------------------------------------------- the closure

def close_path(band, deck, warm, names, kv, tau, rt, log):
    """Section 4: the closure triple from the warm run's end (a base run,
    vrep moved, the reference moved), which gives the mixer's current
    against vrep (k_mix) and the pump's charge against fb's lag (k_pump);
    then check runs, the first from the warm run's end, each next from the
    last one's end, until closed() (at most CLOSE_MAX), each taking the
    last run's three residuals out one by one (steps()): vctrl to where
    the ring runs at 4.0 GHz, the lag to where the pump's charge is zero,
    vrep to the path's rest (vp - vn's equilibrium at zero: the delay
    loop's null, where its integrator stands still, with no mismatch;
    that equilibrium moves with the mixer's current through rt, the
    high-pass's transimpedance).  vp - vn starts each check run at zero:
    from the second on by setting it there, the first from the warm run's
    TIA, whose inputs were held, by setting it to minus the jump its
    outputs take when they are let go (the LO's ripple on the inputs,
    rectified), as the triple's base run shows it.  Returns the last run,
    its figures, the slopes (k_mix, k_pump), the runs' history and the
    transimpedance the triple shows."""
    tri = [("a", Moves(dc=True)), ("b", Moves(vrep=DV_REP, dc=True)), ("c", Moves(lag=D_LAG, dc=True))]
    with ThreadPoolExecutor(3) as ex:
        runs = list(ex.map(lambda x: restart(f"ripple_close_{x[0]}", band, deck, warm, names, x[1],
                                             edges=1), tri))
    cs = [closure_figures(r, kv, tau) for r in runs]
    for (tag, m), c in zip(tri, cs):
        show_closure(log, f"closure {tag}", c, m)
    a, b, c = cs
    k_mix = (b["i"] - a["i"]) / DV_REP
    k_pump = (c["q"] - a["q"]) / (c["lag"] - a["lag"])
    if not (k_mix > 0 and k_pump > 0):
        raise zq.SimError(f"closure: the mixer's current against vrep ({k_mix * 1e3:.3g} uA/mV) or the "
                          f"pump's charge against fb's lag ({k_pump * 1e6:.3g} aC/ps) is not positive")
    rt_seen = (b["vpn_eq"] - a["vpn_eq"]) / (b["i"] - a["i"]) if b["i"] != a["i"] else math.nan
    # the TIA's outputs jump when its inputs are let go (the LO's ripple on
    # them, rectified): the base run's vp - vn, a line over its first
    # nanoseconds back to its start, against the warm run's end
    ra = runs[0]
    sel = (ra.t > 0.3e-9) & (ra.t < 2.0e-9)
    jump = float(np.polyfit(ra.t[sel], ra.w["vpn"][sel], 1)[1]) - vpn_slow_end(warm)
    log(f"# vp - vn jumps {1e3 * jump:+.2f} mV when the TIA's inputs are let go; the mixer "
        f"{k_mix * 1e3:.3f} uA/mV of vrep, the pump {k_pump * 1e6:.1f} aC/ps of fb's lag")
    hist = [(runs[0], a, tri[0][1])]
    prev, pc = warm, a
    for k in range(CLOSE_MAX):
        # the first check run from the warm run: vp - vn set so that it
        # starts at zero after the jump, the slow states at their DC
        # conditions as in the triple, and the path by its mixer's current
        # (the base run's TIA ran to its rail); the next from a free TIA
        mv = steps(pc, kv, k_mix, k_pump, rt, first=prev is warm, jump=jump)
        r = restart(f"ripple_close_d{k}", band, deck, prev, names, mv)
        cf = closure_figures(r, kv, tau)
        show_closure(log, f"closure d{k}", cf, mv)
        hist.append((r, cf, mv))
        prev, pc = r, cf
        if closed(cf):
            break
    else:
        # not closed: the main run starts from the check run nearest to it
        # (its residuals in the tolerances' units), and the bench prints
        # what the window shows
        r, cf, _ = min(hist[1:], key=lambda h: distance(h[1]))
        log(f"# closure: not closed in {CLOSE_MAX} check runs; the main run starts from {r.name} "
            f"(vp - vn to {cf['vpn_eq'] * 1e3:+.2f} mV, ring {(cf['f'] / F_TARGET - 1) * 1e6:+.1f} ppm, "
            f"pump {cf['q'] * 1e18:+.1f} aC a cycle)")
        prev, pc = r, cf
    return prev, pc, (k_mix, k_pump), hist, rt_seen


def steps(c, kv, k_mix, k_pump, rt, first=False, jump=0.0):
    """The moves that take a run's residuals out, one by one: C1, C2 and
    vctrl_f at vctrl's mean over the run's reference cycle plus the ring's
    error over its gain kv (the ring follows vctrl's mean, the pump's
    pulses included); the reference later by fb's lag less its
    equilibrium (the lag less the pump's charge over k_pump); vrep by vp -
    vn's equilibrium over rt k_mix, VPN_STEP of it (first: by the mixer's
    current over k_mix), vp - vn started at zero (first: at minus the
    jump)."""
    d_rep = -(c["i"] / k_mix if first else VPN_STEP * c["vpn_eq"] / (rt * k_mix))
    return Moves(vrep=d_rep, lag=c["q"] / k_pump, vctrl_at=c["vctrl"] + (F_TARGET - c["f"]) / kv,
                 vpn=-jump if first else 0.0, dc=first)


def distance(c):
    """A check run's residuals against the closure's tolerances."""
    return math.hypot(c["vpn_eq"] / VPN_CLOSE, (c["f"] / F_TARGET - 1) / RING_TOL, c["q"] / PUMP_TOL)


def closed(c):
    return (abs(c["vpn_eq"]) < VPN_CLOSE and abs(c["f"] / F_TARGET - 1) < RING_TOL
            and abs(c["q"]) < PUMP_TOL)


def vpn_slow_end(r):
    """vp - vn's slow part at the run's end: the line through its last
    CL_CYCLES ring cycles: the 2f ripple averages out)."""
    a, b = ring_window(r, r.tstop)
    sw = (r.t >= a) & (r.t <= b)
    c = np.polyfit(r.t[sw] - a, r.w["vpn"][sw], 1)
    return float(c[1] + c[0] * (r.tstop - a))


# the VGA's switched-capacitor reference (its capacitors, the Delta-Vgs cell,
# its mirror and the tails' gate lines): kept as they ran from the VGA's own
# clocked run (review U5); an .op with the capacitors' mean resistance puts
# them a few percent off, which they take tens of nanoseconds to leave
VGA_SWITCHED = ("rp", "xa", "xb", "pm", "nr", "nbl", "nbb", "sst", "sst2", "sst3")


def vga_dc(corner, code, f_clk, nb, vcan0, cm, name="ripple_vga_dc"):
    """zq_vga's DC state (xcore names; its reference's nodes VGA_SWITCHED
    left out): one .op of the VGA at the code with
    both inputs at cm (vp - vn zero), vcan0 and nb from sources, its clock
    held with every switch open and its capacitors' mean resistance at
    f_clk, 1 / (2 Csc f_clk), from rp to vss (the same unit current: an .op
    cannot run the switched reference, benches/path.py path_noise): the
    servo's integrator at its equilibrium, vo at vcan0 plus the servo's
    offset, vcan and Co's far plate at vr, vr at vcan0."""
    vdd = zq.corner_value("vdd", corner)
    vl = path.vga_lines(code, cells=False)
    if " vdd nb vdd 0 zq_vga" not in vl:
        raise zq.SimError("vga_dc: the VGA's instance line is not path.VGA_OP's (en, nb, ckp, ckn)")
    csc = path.vga_csc() * zq.corner_value("cfac", corner)
    body = (f"Vdd vdd 0 {vdd:.5f}\nVtop top 0 {cm:.6f}\nVton ton 0 {cm:.6f}\n"
            f"Vc0 vcan0 0 {vcan0:.7f}\nVnb nb 0 {nb:.7f}\n"
            + vl.replace(" vdd nb vdd 0 zq_vga", " vdd nb 0 0 zq_vga")
            + f"Rsceq xvga.rp 0 {1 / (2 * csc * f_clk):.4e}\n"
            + ".option rshunt=1e12\n.control\nop\nprint all\n.endc\n")
    figs, _, _ = path.op_run(body, name, corner)
    out = {f"xcore.{n}": v for n, v in figs.items()
           if n.startswith("xvga.") and n.split(".", 1)[1] not in VGA_SWITCHED}
    if "vcan" not in figs or "xcore.xvga.vint" not in out:
        raise zq.SimError("vga_dc: the .op lacks vcan or the servo's vint")
    out["xcore.vcan"] = figs["vcan"]
    return out


def high_pass(corner):
    """The TIA and canceller's high-pass, from benches/unit/canc_ac.sp at
    the corner: (time constant, transimpedance below the pole)."""
    body = (zq.ROOT / "benches" / "unit" / "canc_ac.sp").read_text()
    figs, _, _ = zq.run(body, "ripple_canc_ac", corner=corner, want=("f_hp_mhz", "rt_kohm"))
    return 1 / (2 * math.pi * figs["f_hp_mhz"] * 1e6), figs["rt_kohm"] * 1e3


# ---------------------------------------------------------------- the main run

def ripple_pre(band, deck, prev, names, moves, kv, k_pump, off, log, n=0):
    """Section 5's pre-run: the main run's start (prev with moves, the
    ripple from its crest at t = 0) for PRE_CYCLES reference cycles, whole
    ripple periods as well.  Over them, from the first reference edge to
    the last: the ring's mean frequency (fb's edges), the pump's net charge
    a cycle (its pulses at the first PRE_CYCLES edges) and the mixer's
    mean.  Returns the moves of the main run: prev's moves with vctrl at
    its mean over those cycles plus the ring's error under the ripple over
    kv (the ring follows vctrl's mean, the pump's pulses included) and the
    pump's charge under it out of the lag (over k_pump): the loop's
    equilibrium under the ripple, which it would otherwise settle to in the
    window."""
    vring = zq.corner_value("vddring")
    r = restart(f"ripple_pre{n}", band, deck, prev, names, moves, edges=PRE_CYCLES + 1, tail=PRE_TAIL,
                vddring=f"SIN({vring:.5f} {A_RIPPLE:g} {F_RIPPLE:g} 0 0 90)", off=off)
    er, lg = lags(r)
    if len(er) < PRE_CYCLES + 1:
        raise zq.SimError(f"ripple_pre: {len(er)} reference edges, fewer than {PRE_CYCLES + 1}")
    a, b = float(er[0]), float(er[PRE_CYCLES])
    vdd = zq.corner_value("vdd")
    ef = measure.crossings(r.t, r.w["fb"], vdd / 2, "rise")
    f0, f1 = (ef[np.argmin(np.abs(ef - x))] for x in (a, b))
    f = PRE_CYCLES * CL_CYCLES / (f1 - f0)
    sel = (r.t >= a - 2e-9) & (r.t <= b - 2e-9)
    q = float(np.trapezoid(r.w["icp"][sel], r.t[sel])) / PRE_CYCLES
    i = mean(r.t, r.w["imix"], a, b)
    vpn = mean(r.t, r.w["vpn"], a, b)
    vc = mean(r.t, r.w["vctrl"], a, b)
    out = Moves(vrep=moves.vrep, lag=moves.lag + q / k_pump,
                vctrl_at=vc + (F_TARGET - f) / kv, vpn=moves.vpn, dc=moves.dc)
    log(f"# pre-run under the ripple ({PRE_CYCLES} reference cycles): ring {(f / F_TARGET - 1) * 1e6:+.1f} ppm, "
        f"pump {q * 1e18:+.1f} aC a cycle, mixer {i * 1e9:+.1f} nA, vp - vn {vpn * 1e3:+.3f} mV, lag "
        f"{lg[0] * 1e12:+.2f} .. {lg[PRE_CYCLES] * 1e12:+.2f} ps; the main run's reference "
        f"{q / k_pump * 1e12:+.3f} ps later, vctrl at {out.vctrl_at * 1e3:.4f} mV (its mean "
        f"{vc * 1e3:.4f}, set {moves.vctrl_at * 1e3:.4f})")
    figs = dict(pre_ring_ppm=(f / F_TARGET - 1) * 1e6, pre_pump_ac=q * 1e18, pre_mixer_na=i * 1e9,
                pre_vpn_mv=vpn * 1e3, pre_lag_move_ps=q / k_pump * 1e12,
                pre_vctrl_move_uv=(out.vctrl_at - moves.vctrl_at) * 1e6)
    return out, figs, r


def main_run(band, deck, prev, names, moves, off, tag="on", tstop=T1):
    """The run from the check run's end: the ripple on vddring from its
    crest at t = 0, T_SETTLE and the window."""
    vring = zq.corner_value("vddring")
    return restart(f"ripple_{tag}", band, deck, prev, names, moves, tstop,
                   vddring=f"SIN({vring:.5f} {A_RIPPLE:g} {F_RIPPLE:g} 0 0 90)", off=off)


def read_run(dd, what):
    """A main run's waveforms (rip.txt in dd): the run reached T1 with one
    step throughout, the tap and ck_i oscillate after the settling, and
    their edges cover WIN_PERIODS whole ripple periods in the window.
    Returns (t, waves, tap edges, ck_i edges)."""
    f = Path(dd) / "rip.txt"
    if not f.exists():
        raise zq.SimError(f"{what}: no rip.txt in {dd}")
    t, cols = measure.read_wrdata(f)
    if len(cols) != len(WAVES):
        raise zq.SimError(f"{what}: rip.txt has {len(cols)} waveforms, expected {len(WAVES)}")
    w = dict(zip(WAVES, cols))
    check_run(t, T1, what)
    vdd = zq.corner_value("vdd")
    late = t >= T_SETTLE
    if np.ptp(w["tapd"][late]) < 0.6 * vdd or np.ptp(w["ck_i"][late]) < 0.6 * vdd:
        raise zq.SimError(f"{what}: the ring does not oscillate after the settling (tap or ck_i flat)")
    e_tap = measure.crossings(t, w["tapd"], 0.0, "rise")
    e_i = measure.crossings(t, w["ck_i"], vdd / 2, "rise")
    for name, e in (("the tap", e_tap), ("ck_i", e_i)):
        x = e[(e >= T_SETTLE) & (e <= T1)]
        span = (x[-1] - x[0]) if len(x) > 1 else 0.0
        if span * F_RIPPLE < WIN_PERIODS * (1 - 1e-9):
            raise zq.SimError(f"{what}: {name}'s edges after the settling cover {span * F_RIPPLE:.2f} "
                              f"ripple periods, fewer than {WIN_PERIODS} whole ones")
    return t, w, e_tap, e_i


def analyse(t, w, e_tap, e_i, log):
    """The window's figures of a main run."""
    e_tap = e_tap[(e_tap >= T_SETTLE) & (e_tap <= T1)]
    e_i = e_i[(e_i >= T_SETTLE) & (e_i <= T1)]
    # the window: whole ripple periods from the tap's first edge in it; both
    # records' sines as phasors of one origin, the window's start
    w0 = float(e_tap[0])
    jt = measure.pp_jitter_ripple(e_tap, F_RIPPLE, WIN_PERIODS, origin=w0)
    ji = measure.pp_jitter_ripple(e_i, F_RIPPLE, WIN_PERIODS, origin=w0)
    # the window's ends and its half on the tap's rising edges: the mixer's
    # current carries spikes of hundreds of uA at the ring's edges, so a
    # mean is taken over whole ring cycles (a bound that cuts one moves a
    # 10 ns mean by about 10 nA)
    e_all = measure.crossings(t, w["tapd"], 0.0, "rise")

    def snap(x):
        return float(e_all[np.argmin(np.abs(e_all - x))])
    w1 = snap(w0 + WIN_PERIODS / F_RIPPLE)
    half = snap(w0 + WIN_PERIODS / F_RIPPLE / 2)
    out = {"pp_tap_ps": jt.pp * 1e12, "pp_i_ps": ji.pp * 1e12,
           "sine_tap_ps": jt.amp * 1e12, "sine_i_ps": ji.amp * 1e12,
           "pp_tap_resid_ps": jt.resid_pp * 1e12, "pp_i_resid_ps": ji.resid_pp * 1e12,
           "edges": ji.n}
    # the halves' means with the ripple's own signal taken out (slow_mean)
    for k, (a, b) in enumerate(((w0, half), (half, w1))):
        out[f"mixer_h{k + 1}_na"] = 1e9 * slow_mean(t, w["imix"], w0, w1, a, b)
        out[f"vcan0_h{k + 1}_mv"] = 1e3 * slow_mean(t, w["vcan0"], w0, w1, a, b)
        out[f"mixer_h{k + 1}_plain_na"] = 1e9 * mean(t, w["imix"], a, b)
    out["mixer_halves_na"] = out["mixer_h2_na"] - out["mixer_h1_na"]
    out["vcan0_halves_uv"] = 1e3 * (out["vcan0_h2_mv"] - out["vcan0_h1_mv"])
    # vp - vn and the mixer's mean over each whole ripple period from t = 0
    per = []
    for k in range(int(math.floor(T1 * F_RIPPLE))):
        a, b = snap(k / F_RIPPLE), snap((k + 1) / F_RIPPLE)
        per.append((mean(t, w["vpn"], a, b), mean(t, w["imix"], a, b)))
    log("# per ripple period from t = 0 (vp - vn mV, mixer nA): " + "; ".join(
        f"{1e3 * v:+.3f} {1e9 * i:+.1f}" for v, i in per))
    out["vpn_mean_mv"] = 1e3 * mean(t, w["vpn"], w0, w1)
    wsel = (t >= w0) & (t <= w1)
    out["vpn_min_mv"], out["vpn_max_mv"] = 1e3 * float(w["vpn"][wsel].min()), 1e3 * float(w["vpn"][wsel].max())
    pw = [1e3 * mean(t, w["vpn"], w0 + k / F_RIPPLE, w0 + (k + 1) / F_RIPPLE) for k in range(WIN_PERIODS)]
    out["vpn_period_min_mv"], out["vpn_period_max_mv"] = min(pw), max(pw)
    out["vcan_mean_mv"] = 1e3 * mean(t, w["vcan"] - w["vcan0"], w0, w1)
    out["vrep_drift_uv"] = 1e6 * (slow_mean(t, w["vrep"], w0, w1, half, w1)
                                  - slow_mean(t, w["vrep"], w0, w1, w0, half))
    out["vctrl_drift_uv"] = 1e6 * (slow_mean(t, w["vctrl"], w0, w1, half, w1)
                                   - slow_mean(t, w["vctrl"], w0, w1, w0, half))
    # fb's lag at each reference edge in the window, less a fitted 100 MHz
    # sine (the ripple's own modulation of the ring's phase, sampled)
    vdd = zq.corner_value("vdd")
    er = measure.crossings(t, w["ref"], vdd / 2, "rise")
    ef = measure.crossings(t, w["fb"], vdd / 2, "rise")
    er = er[(er >= w0) & (er <= w1)]
    if len(er) < 8 or len(ef) == 0:
        raise zq.SimError(f"the window holds {len(er)} reference edges, fewer than 8")
    lg = np.array([ef[np.argmin(np.abs(ef - x))] - x for x in er])
    wr = 2 * math.pi * F_RIPPLE
    m = np.c_[np.ones_like(er), np.cos(wr * er), np.sin(wr * er)]
    cf, *_ = np.linalg.lstsq(m, lg, rcond=None)
    flat = lg - cf[1] * np.cos(wr * er) - cf[2] * np.sin(wr * er)
    out["lag_mean_ps"] = 1e12 * float(np.mean(lg))
    out["lag_pp_ps"] = 1e12 * float(np.ptp(lg))
    out["lag_flat_pp_ps"] = 1e12 * float(np.ptp(flat))
    # the path's gain and phase at 100 MHz: the I cell's share (I's sine
    # less the tap's, as phasors) against exact cancellation (minus the
    # tap's); over the window and over each half
    for tag, zt, zi in (("", jt.z, ji.z), ("_h1", jt.z_first, ji.z_first), ("_h2", jt.z_second, ji.z_second)):
        if abs(zt) > 0:
            g = (zi - zt) / (-zt)
            out[f"path_gain{tag}"] = float(abs(g))
            out[f"path_phase{tag}_deg"] = float(np.degrees(np.angle(g)))
    if "path_gain_h1" in out and "path_gain_h2" in out:
        out["path_gain_halves"] = out["path_gain_h2"] / out["path_gain_h1"] - 1
    return out


def verdict(figs, off, floor):
    """Print the figures, and the suppression only where the run shows
    itself steady (not judged with cancellation off) and the ripple shows
    above the floor (where there is one)."""
    pt, pi = figs["pp_tap_ps"], figs["pp_i_ps"]
    if pi <= 0:
        raise zq.SimError("pp_i_ps is zero: no edge spread at ck_i")
    if off:
        figs["pp_i_off_ps"] = pi
    sup = 20 * math.log10(pt / pi)
    why = []
    if not off:
        lin = figs.get("vga_lin_in_mv")
        if lin is not None and abs(figs["vpn_mean_mv"]) > VPN_SHARE * lin:
            why.append(f"vp - vn's mean {figs['vpn_mean_mv']:+.2f} mV is beyond a third of the VGA's "
                       f"linear input ({lin:.2f} mV)")
        if abs(figs["mixer_halves_na"]) > PATH_TOL * 1e9:
            why.append(f"the mixer's mean moved {figs['mixer_halves_na']:+.1f} nA between the window's "
                       f"halves (within {PATH_TOL * 1e9:g})")
        if abs(figs.get("path_gain_halves", math.inf)) > GAIN_TOL:
            why.append(f"the path's gain differs by {100 * figs.get('path_gain_halves', math.inf):+.2f} % "
                       f"between the halves (within {100 * GAIN_TOL:g} %)")
    if abs(figs["vcan0_halves_uv"]) > VCAN0_TOL * 1e6:
        why.append(f"vcan0 moved {figs['vcan0_halves_uv']:+.2f} uV between the halves "
                   f"(within {VCAN0_TOL * 1e6:g})")
    if figs["lag_flat_pp_ps"] > LAG_TOL * 1e12:
        why.append(f"fb's lag moved {figs['lag_flat_pp_ps']:.3f} ps over the window, the ripple's "
                   f"sine removed (within {LAG_TOL * 1e12:g})")
    figs["steady"] = int(not why)
    if floor:
        figs["pp_tap_floor_ps"] = figs["pp_tap_resid_ps"]
        figs["pp_i_floor_ps"] = figs["pp_i_resid_ps"]
        figs["shown"] = int(pt > FLOOR_X * figs["pp_tap_floor_ps"])
        if not figs["shown"]:
            why.append(f"the tap's jitter {pt:.4f} ps is within {FLOOR_X:g} x its floor "
                       f"{figs['pp_tap_floor_ps']:.4f} ps")
    for kk, v in figs.items():
        print(f"{kk} = {v:.6g}")
    name = "suppression_off_db" if off else "suppression_db"
    for w in why:
        print(f"# not shown: {w}")
    if not why:
        print(f"{name} = {sup:.6g}")
    else:
        print(f"# {name} would read {sup:.3f} dB: not printed as a figure")
    return 0


# ---------------------------------------------------------------- the bench

def path_setup(corner, vdd, band, rest, log):
    """Section 2: the VGA's gain, linear input and clocked state, and the
    high-pass, side by side."""
    code = path.vga_table()[band]
    nb = rest["nb"]
    cm = (rest["top"] + rest["ton"]) / 2
    with ThreadPoolExecutor(3) as ex:
        st = ex.submit(path.vga_gain, corner, vdd, nb, cm, F_TARGET, code, name="ripple_vga")
        rg = ex.submit(path.vga_gain, corner, vdd, nb, cm, F_TARGET, code, name="ripple_vga_range",
                       ramp=True)
        hp = ex.submit(high_pass, corner)
        g, ph, state, _, ms1 = st.result()
        g2, _, _, rng, ms2 = rg.result()
        tau, rt = hp.result()
    lin = min(abs(rng[0]), abs(rng[1])) / g2
    log(f"# VGA at code {code}: G {g:.3f} at 100 MHz ({ph:+.1f} deg); vo's range {1e3 * rng[0]:+.1f} .. "
        f"{1e3 * rng[1]:+.1f} mV, its input {1e3 * rng[0] / g2:+.2f} .. {1e3 * rng[1] / g2:+.2f} mV; "
        f"high-pass tau {tau * 1e9:.2f} ns, {rt / 1e3:.1f} kohm")
    return dict(vga_g=g, vga_lin_in_mv=1e3 * lin, hp_tau_ns=tau * 1e9, hp_rt_kohm=rt / 1e3,
                vga_code=code), state, tau


def run_bench(args):
    corner = zq.corner_name()
    vdd = zq.corner_value("vdd", corner)
    t_start = time.time()
    figs = {}
    log = lambda *a: print(*a, file=sys.stderr)   # noqa: E731
    # 1. band
    band, f_band, k, vctrl1 = choose_band(corner, vdd, log)
    figs.update(band=band, band_f_ghz=f_band / 1e9, kvco_ghz_per_v=k / 1e9, vctrl_guess_v=vctrl1,
                step_ps=STEP * 1e12)
    # the deck
    cload = detector_load(corner, vdd)
    qload = qbuf_load(corner, vdd)
    for n, c in list(cload.items()) + list(qload.items()):
        figs[f"cload_{n}_ff"] = c * 1e15
    deck = dict(sub="zq_core_rip", defs=cut_core(cload, qload), prefix="ripple", step=STEP)
    # 3. (first) the operating points: zq_vcref's nf at nb (start_op), the path's
    rest = dict(loop_core.start_op(band, vctrl1))

    rest.update(path.core_path_op(corner, band, vctrl1, path.vga_table()[band],
                                  log=log, step=STEP))
    # 2. the VGA's state and range, the high-pass
    pf, vga_state, tau = path_setup(corner, vdd, band, rest, log)
    code = path.vga_table()[band]
    Moves.vga_dc = lambda nb, v0, cm, name: vga_dc(corner, code, F_TARGET, nb, v0, cm, name)
    figs.update(pf)
    rest.update({f"xvga.{n}": v for n, v in vga_state.items()})
    names = node_names(band, deck, rest, vctrl1)
    figs["restart_nodes"] = len(names)
    # 3. the warm run
    free = free_run(band, deck, rest, vctrl1, names)
    warm, dv_warm, f_free = warm_run(band, deck, rest, free, k, names)
    figs.update(free_ring_ghz=f_free / 1e9, warm_vctrl_move_mv=1e3 * dv_warm)
    wl = last_cycle(warm)
    fw = measure.frequency(warm.t, warm.w["tapd"], 0.0, *ring_window(warm, warm.tstop))
    log(f"# warm run: ring {fw / 1e9:.6f} GHz over its last {CL_CYCLES} cycles (the bands' run "
        f"{f_band / 1e9:.6f} GHz at vdd/2), vcan0 - nb {1e3 * (wl['vcan0'] - wl['nb']):+.4f} mV, "
        f"mixer {1e9 * wl['imix']:+.1f} nA")
    figs.update(warm_ring_ghz=fw / 1e9, warm_mixer_na=1e9 * wl["imix"])
    # 4. the closure
    rt = pf["hp_rt_kohm"] * 1e3
    last, lc, (k_mix, k_pump), hist, rt_seen = close_path(band, deck, warm, names, k, tau, rt, log)
    figs.update(closed=int(closed(lc)), close_runs=len(hist) + 2, close_mixer_na=1e9 * lc["i"],
                close_pump_ac=1e18 * lc["q"], close_vpn_eq_mv=1e3 * lc["vpn_eq"],
                close_ring_ppm=(lc["f"] / F_TARGET - 1) * 1e6, close_lag_ps=1e12 * lc["lag"],
                close_s_vctrl_uv=1e6 * lc["s_vctrl"], close_s_vcan0_uv=1e6 * lc["s_vcan0"],
                close_s_vpn_mv=1e3 * lc["s_vpn"], close_k_ua_per_mv=k_mix * 1e3,
                close_pump_ac_per_ps=k_pump * 1e6, close_rt_seen_kohm=rt_seen / 1e3)
    # 5. the main run: the last check run's residuals taken out
    mv = steps(lc, k, k_mix, k_pump, rt)
    log(f"# main run's moves: vrep {mv.vrep * 1e6:+.2f} uV, the reference {mv.lag * 1e12:+.3f} ps later, "
        f"vctrl at {mv.vctrl_at * 1e3:.4f} mV, vp - vn to {mv.vpn * 1e3:+.3f} mV")
    pres = []
    for n in range(PRE_RUNS):
        mv, pre_figs, pre = ripple_pre(band, deck, last, names, mv, k, k_pump, args.off, log, n)
        pres.append(pre)
        figs.update(pre_figs)
    run = main_run(band, deck, last, names, mv, args.off)
    ms = [free.ms, warm.ms, run.ms] + [r.ms for r in pres] + [h[0].ms for h in hist]
    t, w, e_tap, e_i = read_run(run.dd, run.name)
    figs.update(analyse(t, w, e_tap, e_i, log))
    figs["ring_window_ghz"] = measure.frequency(t, w["tapd"], 0.0, T_SETTLE, T1) / 1e9
    figs["ms_per_step"] = max(ms)
    figs["bench_s"] = time.time() - t_start
    figs.update(zq.cpu_figures())
    return verdict(figs, args.off, floor=corner == "tt" and not args.off)


def analyse_dir(dd, off):
    """--analyse: a main run's folder (rip.txt) read and judged as the
    bench judges its own run, no simulation (the VGA's linear input, which
    the bench measures, is not judged)."""
    t, w, e_tap, e_i = read_run(Path(dd), str(dd))
    figs = analyse(t, w, e_tap, e_i, lambda *a: print(*a, file=sys.stderr))
    return verdict(figs, off, floor=zq.corner_name() == "tt" and not off)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--off", action="store_true", help="cancel_en = 0 (make ripple-off)")
    ap.add_argument("--analyse", metavar="DIR", default=None,
                    help="judge a main run's rip.txt, no simulation")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    try:
        if a.analyse:
            return analyse_dir(Path(a.analyse), a.off)
        return run_bench(a)
    except (zq.SimError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
