#!/usr/bin/env python3
"""Supply ripple on the whole transistor loop (row ripple; architecture,
bench "ripple"; design review T2, T4).

    python3 benches/ripple.py [--corner tt] [--off] [--floor | --no-floor]
    python3 benches/ripple.py --analyse DIR   # judge a run folder, no simulation

The deck: zq_core with the detectors and comparators (zq_xorpd, zq_dutydet,
two zq_sacomp) cut to the capacitance they present at ck_i, ck_ib, ck_q and
ck_qb (measured here, printed); the Q delay cell on its real buffer and
receivers stays behind the ring's stage-2 buffer cell.  Probes (probe_core):
zero-volt sources in series with the mixer's outputs, and reset switches
across the TIA's inputs and outputs until T_RESET, while the ring starts.
Every figure comes from runs of this bench at the corner; it reads nothing
of another bench.
 1. band     the sixteen bands' frequencies from short ring runs (vctrl =
             vtrk = vdd/2, benches/path.py's ring with zq_core's stage
             loads), the band chosen by the logic's rule (zq_bandsearch:
             counts of fb over 32 and 64 reference cycles, the nearer of the
             bracketing bands by counts).
 2. vctrl    a second ring run in that band gives the ring's gain; the
             first precharge at 4.0 GHz along it.
 3. start    the pump's operating point and three pre-runs of the cut
             deck that set vctrl for 4.0 GHz (benches/loop_core.py
             start_in_lock), the reference's first edge on fb's; the
             cancellation path's first guess from benches/path.py's RF
             runs (the mixer held at the TIA's input level), then closed
             in this deck (close_in_core): runs of the deck in lock over
             CLOSE_CYCLES reference cycles, vrep by a secant until the
             mixer's mean current over the last cycle is within PATH_TOL
             (20 nA, review T2); vcan0's .ic and vctrl's precharge moved to
             where the deck settles (settle_start), and the path closed
             again there.
 4. run      from t = 0 in lock, cancellation on with the table's code,
             5 mV at 100 MHz on vddring from its crest (a cosine: the
             ring's phase goes as a sine from zero, so no step into the
             path's high-pass); 50 steps a ring cycle to the window, 200
             inside it (the step paced, benches/loop.py pace_lines), the
             window WIN_PERIODS whole ripple periods from T_SETTLE.
 5. measure  edge times at the ring tap that feeds the I path (stage 0,
             differential, rising) and at ck_i (vdd/2, rising), the line
             fitted with a sine at 100 MHz and only the line removed
             (benches/measure.py pp_jitter_ripple): pp_tap_ps, pp_i_ps,
             suppression_db; the fitted sine's amplitude in the window's two
             halves (settled when they agree within SETTLED), the path's
             nodes' drift over the window, vp - vn (the TIA's outputs, the
             VGA's input) over the window, and the path's gain and phase at
             100 MHz from the two fitted sines (the I cell's share against
             the tap's).
At tt (or with --floor) the same run with no ripple prints pp_tap_floor_ps
and pp_i_floor_ps; a suppression whose tap jitter is within 3 x its floor
is printed as not shown.  --off: cancel_en = 0 (make ripple-off).
Bad input is an error with its reason and no figure (exit 1): a ring that
does not oscillate, fewer than WIN_PERIODS whole ripple periods after the
settling, a run that stopped early, a missing waveform.
"""
import argparse
import math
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
F_TARGET = loop_core.N * loop_core.FREF
T_SETTLE = 60e-9             # from t = 0 to the window (six ripple periods)
WIN_PERIODS = 5              # whole ripple periods in the window
STEP_IN = 1.0 / (215 * F_TARGET)   # 200 steps a ring cycle inside the window: the paced step
                                   # lands about 7 % long (187 a cycle for 1 / (200 f), CI run of d72b7a6)
PATH_TOL = 0.02              # uA: the path's closure (review T2)
PATH_NMAX = 8
SETTLED = 0.15               # the halves' fitted amplitudes within 15 % of each other
VPN_MAX_MV = 30.0            # the VGA's input range about its centre: vo's range (about +-150 mV
                             # at code 32, zq_vga's ramp) over its gain (about 12): +-12 mV; 30 mV
                             # is well beyond it (a bound for a path plainly out of range)
FLOOR_X = 3.0                # a tap jitter within 3 x its floor shows nothing
DETECTORS = ("xxor", "xdd", "xcq", "xcd")
DET_WIRES = ("xop", "xon", "ddp", "ddn")
PACE_K = 0.12                # benches/loop.py: a pacing step is about PACE_K / f


# ---------------------------------------------------------------- 1. band

def logic_band(fs):
    """zq_bandsearch's choice from the bands' frequencies (Hz, band 0
    fastest): the count of fb edges over W reference cycles is
    floor(W f / F_TARGET)."""
    def cnt(b, w):
        return int(math.floor(w * fs[b] / F_TARGET))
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


# ---------------------------------------------------------------- the deck

def detector_load(corner, vdd):
    """The capacitance the detectors and comparators present at each of
    ck_i, ck_ib, ck_q, ck_qb (F): zq_xorpd and zq_dutydet as zq_core wires
    them, each input in turn swung 0 -> vdd by a 30 ps ramp, the charge its
    source delivers over the swing."""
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
    for k, n in enumerate(names):
        t0 = 1e-9 + k * 1e-9
        body += (f"meas tran q_{n} integ i(v{n}) from={t0 - 20e-12:.4e} to={t0 + 0.8e-9:.4e}\n"
                 f"let c_{n} = -q_{n} / {vdd:.5f}\nprint c_{n}\n")
    body += ".endc\n"
    figs, _, _ = zq.run(body, "ripple_detload", corner=corner,
                        cells=["zq_xorpd", "zq_dutydet", "zq_sacomp"],
                        want=[f"c_{n}" for n in names])
    return {n: figs[f"c_{n}"] for n in names}


def cut_core(cload):
    """zq_core as 'zq_core_rip': its netlist's lines less the detectors,
    comparators and their wires, each output's load in their place, the
    comparators' outputs tied low through 1 Mohm."""
    text = (zq.ROOT / "analog" / "zq_core.sp").read_text()
    m = re.search(r"^\.subckt zq_core .*?^\.ends zq_core", text, re.M | re.S | re.I)
    if not m:
        raise zq.SimError("analog/zq_core.sp: no zq_core subcircuit")
    out = []
    for line in m.group(0).splitlines():
        w = line.split()
        if w and w[0].lower() in DETECTORS:
            continue
        if w and w[0].lower() in {f"cw_{n}" for n in DET_WIRES}:
            continue
        if w and w[0].lower() == ".subckt":
            line = line.replace("zq_core", "zq_core_rip", 1)
        if w and w[0].lower() == ".ends":
            out.append("* the detectors' and comparators' input loads (detector_load)")
            out += [f"Cdet_{n} {n} vss {c:.4e}" for n, c in cload.items()]
            out += ["Rcq cmp_quad vss 1meg", "Rcd cmp_duty vss 1meg"]
            line = ".ends zq_core_rip"
        out.append(line)
    return "\n".join(out) + "\n"


T_RESET = loop_core.CORE_KICK + loop_core.CORE_WARM   # the TIA's reset opens here
G_RESET = 0.1                # S: the reset switches across the TIA's inputs and outputs
CLOSE_DV = -4e-3             # V: the second closure run's vrep step (about 9 uA of the mixer at tt)
CLOSE_CYCLES = 3             # reference cycles of a closure run after the reference's first edge


def probe_core(defs):
    """The cut deck's start and probes: zero-volt sources in series with the
    mixer's outputs (its current), and reset switches across the TIA's
    inputs and outputs until T_RESET, so the integrator starts from zero
    once the ring runs (from the .ic the ring is still, and the mixer's
    still output put 160 mV on vp - vn within 0.2 ns)."""
    out, seen = [], set()
    for line in defs.splitlines():
        w = line.split()
        if w and w[0].lower() == "xmix":
            if w[5:7] != ["tiap", "tian"]:
                raise zq.SimError(f"probe_core: Xmix's outputs are not tiap tian: {line}")
            w[5:7] = ["mxp", "mxn"]
            line = " ".join(w) + "\nVmxp mxp tiap 0\nVmxn mxn tian 0"
            seen.add("xmix")
        elif w and w[0].lower() == ".ends":
            out += ["* the TIA's reset: closed from t = 0, open from T_RESET",
                    f"Vtrs trs vss PWL(0 1 {T_RESET:.4e} 1 {T_RESET + 50e-12:.4e} 0)",
                    f"Btrso top ton I=v(trs)*{G_RESET:g}*(v(top)-v(ton))",
                    f"Btrsi tiap tian I=v(trs)*{G_RESET:g}*(v(tiap)-v(tian))"]
            seen.add("ends")
        out.append(line)
    if seen != {"xmix", "ends"}:
        raise zq.SimError(f"probe_core: the deck lacks {{'xmix', 'ends'}} - {seen}")
    return "\n".join(out) + "\n"


def at_vrep(rest, v):
    """rest with vrep at v and the canceller's integrator output c moved
    with it (Rf carries no DC)."""
    r = dict(rest)
    r["xosc.c"] = rest["xosc.c"] + (v - rest["vrep"])
    r["vrep"] = v
    return r


def close_run(band, st, deck, vrep, tag):
    """One closure run: the ripple deck itself (probe_core's, no ripple) from
    the start in lock with the reference, vrep started at the level given
    (Cq holds it: the delay loop moves it by microvolts in the run), to
    CLOSE_CYCLES reference cycles after the reference's first edge: the
    mixer's mean output current ifp - ifn over the last cycle (whole
    reference cycles, so the ring's mean frequency is the reference's),
    taken back to the TIA's input difference at the .op through the mixer's
    resistance (A); per cycle, the ring's frequency and the means of vcan0
    and vctrl (settle_start's)."""
    rest = at_vrep(st["rest"], vrep)
    d = dict(deck)
    d["save"] = ("let tapd = v(xcore.p0) - v(xcore.n0)\nlet vin = v(xcore.tiap) - v(xcore.tian)\n"
                 "let vpn = v(xcore.top) - v(xcore.ton)\n"
                 "wrdata close.txt tapd vin vpn i(v.xcore.vmxp) i(v.xcore.vmxn) v(xcore.vcan0) v(xcore.vctrl)")
    cyc = [st["t_ref"] + k / loop_core.FREF for k in range(CLOSE_CYCLES + 1)]
    t1 = float(f"{cyc[-1]:.4e}")      # as the deck's .tran writes it
    cyc[-1] = t1
    body, leaf = loop_core.core_body(band, st["vctrl0"], t1, st["t_ref"], rest, jump=st["jump"], deck=d)
    _, log, dd = loop_core.run_core(body, f"ripple_close_{tag}", leaf)
    t, (tapd, vin, vpn, ip, inn, vcan0, vctrl) = measure.read_wrdata(dd / "close.txt")
    vdd = zq.corner_value("vdd")
    if t[-1] < t1 * (1 - 1e-6) or np.ptp(tapd[t >= cyc[0]]) < 0.6 * vdd:
        raise zq.SimError(f"ripple_close_{tag}: the ring does not oscillate or the run stopped early")

    def mean(v, a, b):
        sel = (t >= a) & (t <= b)
        return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    a, b = cyc[-2], cyc[-1]
    vin0 = rest["tiap"] - rest["tian"]
    i_dc = mean(ip - inn, a, b) + (mean(vin, a, b) - vin0) / path.mixer_r(zq.corner_name())
    cycles = [dict(f=measure.frequency(t, tapd, 0.0, x, y), vcan0=mean(vcan0, x, y),
                   vctrl=mean(vctrl, x, y)) for x, y in zip(cyc[:-1], cyc[1:])]
    return dict(vrep=vrep, i_dc=i_dc, vin_mv=1e3 * (mean(vin, a, b) - vin0), vpn_mv=1e3 * mean(vpn, a, b),
                f=cycles[-1]["f"], cycles=cycles, ms=zq.ms_per_step(log))


def settle_start(band, st, r, log=print):
    """The start moved so that the deck sits where it settles (in place):
    vcan0 relaxes over the first tens of ns after the ring's start (at tt
    by about 0.25 mV with a time constant near 8 ns: 1200 ppm of the ring
    through vcan0's legs, which the loop then pulls back through vctrl,
    and the replica on vctrl_f lags it), so from the closure run r's three
    reference cycles: vcan0's final level by a geometric fit of its three
    cycle means (no correction when they do not fall geometrically), its
    .ic (with the path's nodes that rest on it: vrep, the integrator's c,
    x, y and vcan; not zq_vcref's filtered input nf, which sets the level
    the follower pulls vcan0 to) lowered by what was left above that level
    at the ring's start, and vctrl's precharge moved so the ring runs at
    4.0 GHz with vcan0 there (Kv and Kc from start_in_lock's pre-runs).
    Returns the figures of the move."""
    m = [c["vcan0"] for c in r["cycles"]]
    d1, d2 = m[1] - m[0], m[2] - m[1]
    ratio = d2 / d1 if d1 != 0 else math.nan
    if not (0.0 < ratio < 0.9):
        log(f"# settle: vcan0's cycle means {[round(1e3 * x, 4) for x in m]} mV do not fall "
            f"geometrically (ratio {ratio:.3g}): vcan0 left as it starts")
        v_inf, excess = m[2], 0.0
    else:
        v_inf = m[2] + d2 * ratio / (1 - ratio)
        # the first cycle's mean sits half a cycle after the reference's
        # first edge; back to the ring's start (CORE_KICK + CORE_WARM)
        back = (st["t_ref"] + 0.5 / loop_core.FREF - T_RESET) * loop_core.FREF
        excess = (m[0] - v_inf) / ratio ** back
    rest = st["rest"]
    for n in ("vcan0", "vrep", "xosc.c", "xosc.x", "xosc.y", "vcan"):
        if n in rest:
            rest[n] -= excess
    last = r["cycles"][-1]
    f_final = last["f"] + st["kc"] * (v_inf - last["vcan0"])
    vctrl0 = st["vctrl0"] + (F_TARGET - f_final) / st["k"]
    op = loop_core.start_op(band, vctrl0, guess={n: v for n, v in rest.items()
                                                 if n in loop_core.OP_NETS or "." in n})
    rest.update({n: v for n, v in op.items() if n not in ("vcan0", "xvcr.nf", "vtrk")})
    out = dict(settle_vcan0_inf_mv=1e3 * v_inf, settle_vcan0_excess_mv=1e3 * excess,
               settle_vctrl_move_mv=1e3 * (vctrl0 - st["vctrl0"]), settle_f_last_ghz=last["f"] / 1e9)
    st["vctrl0"] = vctrl0
    log(f"# settle: vcan0 cycle means {[round(1e3 * x, 4) for x in m]} mV, to {1e3 * v_inf:.4f} mV "
        f"(ratio {ratio:.3f} a cycle), its .ic lowered {1e3 * excess:.4f} mV; the ring "
        f"{last['f'] / 1e9:.6f} GHz in the last cycle, vctrl's precharge moved "
        f"{out['settle_vctrl_move_mv']:+.4f} mV")
    return out


def close_in_core(band, st, deck, tol=PATH_TOL * 1e-6, nmax=PATH_NMAX, log=print, k=None, tag=""):
    """The path's closure in this deck (review T2, "from the core's own RF
    runs"): closure runs (close_run), vrep by a secant until the mixer's
    mean current is within tol; st's rest then takes that vrep and the
    canceller's integrator output c (Rf carries no DC) moved with it.
    (The mixer's mean current with the TIA in the loop is not the one with
    its outputs held at the TIA's input level, as the path bench's RF runs
    hold them: at tt 11 uA apart, docs/notes/ripple-path-start-saturates.md.)
    Returns the runs' history."""
    rest = st["rest"]
    v0 = rest["vrep"]
    if k is None:
        with ThreadPoolExecutor(2) as ex:
            hist = list(ex.map(lambda x: close_run(band, st, deck, x[0], x[1]),
                               [(v0, f"{tag}0"), (v0 + CLOSE_DV, f"{tag}1")]))
    else:                        # the slope known: one run, then Newton steps with it
        hist = [close_run(band, st, deck, v0, f"{tag}0")]

    def show(r):
        log(f"# closure: vrep {r['vrep']:.5f} V, mixer {r['i_dc'] * 1e6:+.3f} uA (TIA input "
            f"{r['vin_mv']:+.3f} mV, vp - vn {r['vpn_mv']:+.1f} mV), ring {r['f'] / 1e9:.5f} GHz")
    if len(hist) > 1:
        show(hist[0])
    for it in range(nmax + 1):
        show(hist[-1])
        best = min(hist, key=lambda r: abs(r["i_dc"]))
        if abs(best["i_dc"]) < tol:
            break
        if it == nmax:
            raise zq.SimError(f"closure: the mixer's current not within {tol * 1e6:g} uA in {nmax} "
                              f"secant runs ({[(round(r['vrep'], 5), round(r['i_dc'] * 1e6, 3)) for r in hist]})")
        q = hist[-1]
        if len(hist) > 1:
            p = hist[-2]
            k = (q["i_dc"] - p["i_dc"]) / (q["vrep"] - p["vrep"])
        if k <= 0:
            raise zq.SimError(f"closure: the mixer's current falls with vrep ({k * 1e3:.3g} uA/mV)")
        hist.append(close_run(band, st, deck, q["vrep"] - q["i_dc"] / k, f"{tag}s{it}"))
    st["rest"] = at_vrep(rest, best["vrep"])
    if len(hist) > 1:
        st["close_k"] = k if k is not None else (hist[1]["i_dc"] - hist[0]["i_dc"]) / (hist[1]["vrep"] - hist[0]["vrep"])
    return hist


def pace(t0, t1, tmax):
    """Step pacing (benches/loop.py pace_lines' way): tmax before t0, STEP_IN
    from t0 to t1, falling into the window at a tenth a step."""
    st = f"min({tmax:.4e},{STEP_IN:.4e}+max(0,{t0:.5e}-time)*0.1+max(0,time-{t1:.5e})*0.5)"
    return f"""* step control: phi integrates the pacing frequency (cycles, 1 pF, scaled 1e-12)
Bphi 0 phi I=1e-12*{PACE_K}/{st}
Cphi phi 0 1p
Bp0 pc0 0 V=sin(6.28318531*v(phi))
Cp0 pc0 0 1p
Bp1 pc1 0 V=sin(6.28318531*v(phi)+1.04719755)
Cp1 pc1 0 1p
Bp2 pc2 0 V=sin(6.28318531*v(phi)+2.09439510)
Cp2 pc2 0 1p
"""


SAVE = """let tapd = v(xcore.p0) - v(xcore.n0)
let vpn = v(xcore.top) - v(xcore.ton)
wrdata rip_fast.txt tapd v(ck_i)
let imix = i(v.xcore.vmxp) - i(v.xcore.vmxn)
wrdata rip_slow.txt v(xcore.vcan) v(xcore.vrep) v(xcore.vcan0) vpn v(xcore.vctrl) v(vddring) imix"""


# ---------------------------------------------------------------- the runs

def main_run(tag, band, st, deck, ripple, t1):
    """The run from the start in lock to t1: (edges of the tap, of ck_i,
    slow waveforms, ms a time point)."""
    d = dict(deck)
    vring = zq.corner_value("vddring")
    if ripple:
        d["vddring"] = f"SIN({vring:.5f} {A_RIPPLE:g} {F_RIPPLE:g} 0 0 90)"
    d["save"] = SAVE
    d["extra"] = pace(T_SETTLE, t1, loop_core.core_step())
    body, leaf = loop_core.core_body(band, st["vctrl0"], t1, st["t_ref"], st["rest"],
                                     jump=st["jump"], deck=d)
    if d.get("off"):                     # make ripple-off: cancel_en low from t = 0
        vdd = zq.corner_value("vdd")
        line = f"Vcancel_en cancel_en 0 {vdd:.5f}"
        if line not in body:
            raise zq.SimError("ripple: no cancel_en source in the deck")
        body = body.replace(line, "Vcancel_en cancel_en 0 0").replace(
            f" v(cancel_en)={vdd:.5f}", "")
    if ripple:                           # the crest at t = 0 in .ic as well
        body = body.replace(f"v(vddring)={vring:.5f}", f"v(vddring)={vring + A_RIPPLE:.5f}")
    figs, log, dd = loop_core.run_core(body, f"ripple_{tag}", leaf)
    e_tap, e_i, slow, n_win = read_run(dd, t1, f"ripple_{tag}")
    return e_tap, e_i, slow, zq.ms_per_step(log), n_win


def read_run(dd, t1, what):
    """A run's waveform files (rip_fast.txt, rip_slow.txt in dd): the
    edges of the tap and of ck_i, the slow waveforms and the time points in
    the window.  A run that stopped early, a ring that does not oscillate
    after the settling, or edges over fewer than WIN_PERIODS whole ripple
    periods in the window are errors."""
    for f in ("rip_fast.txt", "rip_slow.txt"):
        if not (Path(dd) / f).exists():
            raise zq.SimError(f"{what}: no {f} in {dd}")
    t, cols = measure.read_wrdata(Path(dd) / "rip_fast.txt")
    if len(cols) != 2:
        raise zq.SimError(f"{what}: rip_fast.txt has {len(cols)} waveforms, expected 2 (tap, ck_i)")
    tapd, cki = cols
    ts, slow = measure.read_wrdata(Path(dd) / "rip_slow.txt")
    if len(slow) != 7:
        raise zq.SimError(f"{what}: rip_slow.txt has {len(slow)} waveforms, expected 7")
    if t[-1] < t1 * (1 - 1e-6) or ts[-1] < t1 * (1 - 1e-6):
        raise zq.SimError(f"{what}: the run stopped at {min(t[-1], ts[-1]) * 1e9:.3f} ns of {t1 * 1e9:.3f}")
    vdd = zq.corner_value("vdd")
    late = t >= T_SETTLE
    if np.ptp(tapd[late]) < 0.6 * vdd or np.ptp(cki[late]) < 0.6 * vdd:
        raise zq.SimError(f"{what}: the ring does not oscillate after the settling (tap or ck_i flat)")
    e_tap = measure.crossings(t, tapd, 0.0, "rise")
    e_i = measure.crossings(t, cki, vdd / 2, "rise")
    for name, e in (("the tap", e_tap), ("ck_i", e_i)):
        w = e[(e >= T_SETTLE) & (e <= t1)]
        span = (w[-1] - w[0]) if len(w) > 1 else 0.0
        if span * F_RIPPLE < WIN_PERIODS * (1 - 1e-9):
            raise zq.SimError(f"{what}: {name}'s edges after the settling cover {span * F_RIPPLE:.2f} "
                              f"ripple periods, fewer than {WIN_PERIODS} whole ones")
    n_win = int(np.sum((t >= T_SETTLE) & (t <= t1)))
    return e_tap, e_i, (ts, slow), n_win


def analyse(tag, e_tap, e_i, slow, t1, log):
    """The window's figures of one run."""
    e_tap = e_tap[(e_tap >= T_SETTLE) & (e_tap <= t1)]
    e_i = e_i[(e_i >= T_SETTLE) & (e_i <= t1)]
    jt = measure.pp_jitter_ripple(e_tap, F_RIPPLE, WIN_PERIODS)
    ji = measure.pp_jitter_ripple(e_i, F_RIPPLE, WIN_PERIODS)
    ts, (vcan, vrep, vcan0, vpn, vctrl, vring, imix) = slow
    w = (ts >= T_SETTLE) & (ts <= t1)
    half = T_SETTLE + (t1 - T_SETTLE) / 2
    a, b = w & (ts < half), w & (ts >= half)

    def drift(v):
        return float(np.mean(v[b]) - np.mean(v[a]))
    out = {
        f"pp_tap{tag}_ps": jt.pp * 1e12, f"pp_i{tag}_ps": ji.pp * 1e12,
        f"sine_tap{tag}_ps": jt.amp * 1e12, f"sine_i{tag}_ps": ji.amp * 1e12,
        f"sine_i{tag}_halves": ji.amp_second / ji.amp_first if ji.amp_first > 0 else math.inf,
        f"sine_tap{tag}_halves": jt.amp_second / jt.amp_first if jt.amp_first > 0 else math.inf,
        f"vpn{tag}_min_mv": 1e3 * float(vpn[w].min()), f"vpn{tag}_max_mv": 1e3 * float(vpn[w].max()),
        f"vcan{tag}_drift_mv": 1e3 * drift(vcan - vcan0), f"vrep{tag}_drift_mv": 1e3 * drift(vrep - vcan0),
        f"vcan{tag}_mean_mv": 1e3 * float(np.mean((vcan - vcan0)[w])),
        f"vctrl{tag}_drift_mv": 1e3 * drift(vctrl),
        f"mixer{tag}_mean_na": 1e9 * float(np.trapezoid(imix[w], ts[w]) / (ts[w][-1] - ts[w][0])),
        f"edges{tag}": ji.n,
    }
    # the path's gain and phase at 100 MHz: the I cell's share (I's sine
    # less the tap's, as phasors) against exact cancellation (minus the
    # tap's)
    zt = jt.amp * np.exp(1j * jt.phase)
    zi = ji.amp * np.exp(1j * ji.phase)
    if jt.amp > 0:
        g = (zi - zt) / (-zt)
        out[f"path_gain{tag}"] = float(abs(g))
        out[f"path_phase{tag}_deg"] = float(np.degrees(np.angle(g)))
    return out


def run_bench(args):
    corner = zq.corner_name()
    vdd = zq.corner_value("vdd", corner)
    t_start = time.time()
    figs = {}
    log = lambda *a: print(*a, file=sys.stderr)   # noqa: E731
    # the window: WIN_PERIODS whole ripple periods from the first edge after
    # T_SETTLE, and two ring cycles to spare
    t1 = T_SETTLE + WIN_PERIODS / F_RIPPLE + 2 / F_TARGET + 0.2e-9
    # 1. band
    nb, vcan0, vif = path.bias_levels(corner, vdd)
    ring = path.Ring(corner, vdd, vcan0, vif)
    res, _ = ring.run([dict(band=b, tstop=path.STEP_AT) for b in range(16)], "ripple_rings")
    fs = {b: r["f"] for b, r in enumerate(res)}
    band = logic_band(fs)
    log("# bands (GHz): " + " ".join(f"{b}:{fs[b] / 1e9:.3f}" for b in range(16)))
    # 2. the ring's gain in the band
    dv = 0.03
    (r2,), _ = ring.run([dict(band=band, vctrl=vdd / 2 + dv, tstop=path.STEP_AT)], "ripple_ring_k")
    k = (r2["f"] - fs[band]) / dv
    if k <= 0:
        raise zq.SimError(f"the ring's gain in band {band} is not positive ({k / 1e9:.3g} GHz/V)")
    vctrl1 = vdd / 2 + (F_TARGET - fs[band]) / k
    figs.update(band=band, band_f_ghz=fs[band] / 1e9, kvco_ghz_per_v=k / 1e9, vctrl_guess_v=vctrl1)
    # 3. the deck and the start
    cload = detector_load(corner, vdd)
    for n, c in cload.items():
        figs[f"cdet_{n}_ff"] = c * 1e15
    deck = dict(sub="zq_core_rip", defs=probe_core(cut_core(cload)), prefix="ripple")
    lpf = (zq.ROOT / "analog" / "zq_lpf.sp").read_text()
    c1 = float(re.search(r"^C1 \S+ \S+ \{([\d.]+)p", lpf, re.M).group(1))
    c2 = float(re.search(r"^C2 \S+ \S+ \{([\d.]+)p", lpf, re.M).group(1))
    # the path's first guess from the path bench's RF runs (the mixer held
    # at the TIA's input level), closed to 20 nA in this deck by close_in_core
    st = loop_core.start_in_lock(band, vctrl1, k, c1 / c2, deck=deck, offset=0.0)
    figs["vctrl0_v"] = st["vctrl0"]
    figs["start_pre_err_ppm"] = (st["fb_pre"] / F_TARGET - 1) * 1e6
    ms = [r["ms_per_step"] for r in st["runs"]]
    v_rf = st["rest"]["vrep"]
    hist = close_in_core(band, st, deck, log=log)
    best = min(hist, key=lambda r: abs(r["i_dc"]))
    figs["close_mixer_first_ua"] = hist[0]["i_dc"] * 1e6
    # vcan0 and vctrl where the deck settles, then the path closed again there
    figs.update(settle_start(band, st, best, log=log))
    hist2 = close_in_core(band, st, deck, log=log, k=st["close_k"], tag="b")
    ms += [r["ms"] for r in hist + hist2]
    best = min(hist2, key=lambda r: abs(r["i_dc"]))
    figs.update(close_runs=len(hist) + len(hist2), close_mixer_na=best["i_dc"] * 1e9,
                close_vrep_move_mv=1e3 * (st["rest"]["vrep"] - v_rf),
                close_ring_ghz=best["f"] / 1e9,
                close_ring_first_ghz=best["cycles"][0]["f"] / 1e9)
    # 4. the runs: the ripple, and at tt the floor, side by side
    runs = [("", True)] + ([("_floor", False)] if args.floor else [])
    with ThreadPoolExecutor(len(runs)) as ex:
        futs = {tag: ex.submit(main_run, tag.strip("_") or "on", band, st,
                               dict(deck, off=args.off), rip, t1) for tag, rip in runs}
        out = {tag: f.result() for tag, f in futs.items()}
    for tag, (e_tap, e_i, slow, m, n_win) in out.items():
        ms.append(m)
        figs.update(analyse(tag, e_tap, e_i, slow, t1, log))
        figs[f"steps_a_cycle{tag}"] = n_win / ((t1 - T_SETTLE) * F_TARGET)
    figs["ms_per_step"] = max(ms)
    figs["bench_s"] = time.time() - t_start
    figs.update(zq.cpu_figures())
    return verdict(figs, args.off)


def verdict(figs, off):
    """Print the figures, and the suppression only where the run has
    settled, the path is in range (not with cancellation off) and the
    ripple shows above the floor (where there is one)."""
    pt, pi = figs["pp_tap_ps"], figs["pp_i_ps"]
    if pi <= 0:
        raise zq.SimError("pp_i_ps is zero: no edge spread at ck_i")
    if off:
        figs["pp_i_off_ps"] = pi
    sup = 20 * math.log10(pt / pi)
    halves = abs(figs["sine_i_halves"] - 1) <= SETTLED and abs(figs["sine_tap_halves"] - 1) <= SETTLED
    # the VGA's input over the window: beyond VPN_MAX the path is not
    # cancelling (a saturated TIA or VGA), whatever the edges read
    in_range = off or max(abs(figs["vpn_min_mv"]), abs(figs["vpn_max_mv"])) <= VPN_MAX_MV
    figs["vpn_in_range"] = int(in_range)
    settled = halves and in_range
    figs["settled"] = int(settled)
    shown = True
    if "pp_tap_floor_ps" in figs:
        shown = pt > FLOOR_X * figs["pp_tap_floor_ps"]
        figs["shown"] = int(shown)
    for kk, v in figs.items():
        print(f"{kk} = {v:.6g}")
    if not in_range:
        print(f"# the path is out of range: vp - vn {figs['vpn_min_mv']:+.1f} .. {figs['vpn_max_mv']:+.1f} mV "
              f"over the window against +-{VPN_MAX_MV:g} mV (vcan {figs['vcan_mean_mv']:+.1f} mV from vcan0)")
    if not halves:
        print(f"# not settled: the fitted sine's amplitude in the window's halves differs by more than "
              f"{100 * SETTLED:.0f} % (ck_i {figs['sine_i_halves']:.3f}, tap {figs['sine_tap_halves']:.3f})")
    if not shown:
        print(f"# not shown: the tap's jitter {pt:.3f} ps is within {FLOOR_X:g} x its floor "
              f"{figs['pp_tap_floor_ps']:.3f} ps")
    name = "suppression_off_db" if off else "suppression_db"
    if settled and shown:
        print(f"{name} = {sup:.6g}")
    else:
        print(f"# {name} would read {sup:.3f} dB: not printed as a figure")
    return 0


def analyse_dir(dd, off):
    """--analyse: a run folder's waveforms (rip_fast.txt, rip_slow.txt) read
    and judged as the bench judges its own run, no simulation."""
    t1 = T_SETTLE + WIN_PERIODS / F_RIPPLE + 2 / F_TARGET + 0.2e-9
    e_tap, e_i, slow, n_win = read_run(dd, t1, str(dd))
    figs = analyse("", e_tap, e_i, slow, t1, None)
    figs["steps_a_cycle"] = n_win / ((t1 - T_SETTLE) * F_TARGET)
    return verdict(figs, off)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--off", action="store_true", help="cancel_en = 0 (make ripple-off)")
    ap.add_argument("--floor", dest="floor", action="store_true", default=None)
    ap.add_argument("--no-floor", dest="floor", action="store_false")
    ap.add_argument("--analyse", metavar="DIR", default=None,
                    help="judge a run folder's rip_fast.txt and rip_slow.txt, no simulation")
    a = ap.parse_args()
    if a.corner:
        import os
        os.environ["SIGNOFF_CORNER"] = a.corner
    if a.floor is None:
        a.floor = zq.corner_name() == "tt"
    try:
        if a.analyse:
            return analyse_dir(Path(a.analyse), a.off)
        return run_bench(a)
    except (zq.SimError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
