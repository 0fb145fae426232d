#!/usr/bin/env python3
"""Bench loop: the loop reaching lock at 4.0 GHz, and the whole core in lock.

One run at the corner (signoff sets SIGNOFF_CORNER and the rest; by hand,
--corner), in the form of the architecture's loop bench (section
"Benches"), less the fitted model's parts (they come with the model):
 1. Band search by the logic's rule, on the ring with its four loads (the
    osc bench's deck), vctrl and vtrk at vmid: every band's fb count over
    64 reference cycles, then the nearer of the two bracketing bands.
 2. Fit: the same deck in that band at seven vctrl points across the
    control window: the ring's frequency against vctrl.
 3. Settling run: transistor zq_bias, zq_pfd, zq_lockwin, zq_cp, zq_cpamp,
    zq_lpf and zq_trk with the ring and dividers as a stand-in that follows
    the fitted table, started where band search leaves the loop (filter and
    vtrk at vmid, tracking held) with the reference 0.5 ns ahead of fb;
    lock is inwin at 32 reference falling edges in a row, as the logic
    will judge it, and freq_err_ppm is the mean ring frequency over the
    200 ns after that against 16 x 250 MHz (rows lock_typical, lock).
    The run ends 206 ns after inwin has stayed 1 for 134 ns (a lock
    timer in the deck, with ngspice's stop and resume), at most after
    SETTLE_CYCLES reference cycles.
 4. Ten reference cycles of the whole transistor zq_core started in lock
    (vctrl precharged from pre-runs of the core itself, the reference's
    first edge 20 ps ahead of fb's): the ring cycles in each reference
    cycle, fb's lag behind each reference edge, vctrl's mean over the ten
    cycles against its precharge (the pump's correction), and power_mw
    over the ten cycles (row power).
Every figure comes from a simulation of this run; a failed run, a loop that
does not lock within SETTLE_CYCLES, or a failed measurement exits non-zero.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402
import zq  # noqa: E402

FREF = 250e6
N = 16                      # 4.0 GHz: divide by 2 x 8
DIVSEL = {14: (0, 0), 16: (1, 0), 18: (0, 1)}   # (s0, s1)
T_MEAS = 200e-9             # the row's window: the 200 ns after lock
STEP = 5e-12                # 50 steps a cycle at 4 GHz, for the whole-core runs
STEP_FF = 2.5e-12           # at ff: ngspice stops those runs at 5 ps (docs/notes/pfd-step-size.md)
T_REL = 5.0033e-9           # divider released (pump on) after the ring has started
                            # (docs/notes/loop-release-convergence.md)
BEHAV_DIR = zq.ROOT / "benches" / "behav"
# settling run
PHASE_ERR = 0.5e-9          # the reference's first edge ahead of fb's (the issue: at least 0.5 ns)
LOCK_CYCLES = 32            # inwin at this many reference falling edges in a row: lock
SETTLE_CYCLES = 300         # reference cycles the settling run lasts at most (a count, not a
                            # time-out); it ends T_MEAS + LK_MARGIN after the lock timer trips
LK_TRIP = 0.134             # V on the lock timer: 134 ns of inwin high, over 33 reference periods
LK_MARGIN = 6e-9            # run past the window's end
STOP_LINES = ("simulation interrupted", "pause requested")   # the run's own stops
SETTLE_TMAX = (2e-12, 1.5e-12)   # largest time step, and the one retry's: 5 ps stops
                            # ngspice at some PFD edge alignments (docs/notes/pfd-step-size.md)
# ten cycles of the whole core
CORE_CYCLES = 10
CORE_OFFSET = 20e-12        # the reference ahead of fb at the start


def bits(code, n):
    return [(code >> i) & 1 for i in range(n)]


def sources_dc(names, values):
    return "".join(f"V{n} {n} 0 {{{v}*vdd}}\n" for n, v in zip(names, values))


def cell_set(behav):
    """Leaf cells from analog/ and the lines that include the stand-ins."""
    leaf = [c for c in zq.leaf_cells() if c not in behav]
    inc = ""
    if behav:
        inc += f".include {BEHAV_DIR}/common.inc\n"
        inc += "".join(f".include {BEHAV_DIR}/{b}.sp\n" for b in sorted(behav)
                       if b not in zq.PARENTS)
    return leaf, inc


def parent(name, behav):
    src = BEHAV_DIR if name in behav else zq.ROOT / "analog"
    return f".include {src}/{name}.sp\n"


# ---------------------------------------------------------------- band search

def band_search():
    """The logic's rule on the ring with its four loads (the osc bench's
    deck), vctrl and vtrk at vmid: every band's fb count over 64 reference
    cycles, then the nearer of the two bracketing bands (osc.pick_band; on a
    tie the faster band).  Measuring all sixteen bands gives the band that
    successive approximation reaches, since frequency falls with the code."""
    corner = zq.corner_name()
    cv = osc.corner_values(corner)
    runs = [dict(band=b) for b in range(16)]
    res, _ = osc.session("loop_bands", runs, corner, cv)
    mid = {b: osc.freq(t, c, f"band {b}", cv["vdd"]) for b, (t, c) in enumerate(res)}
    return osc.pick_band(mid, N * FREF)[0], mid


# ---------------------------------------------------------------- core run

def core_body(band, vctrl0, tstop, behav, t_ref, pump=True, gain=32, divn=N,
              rest_ic=None):
    """zq_core from power-up.  The supplies ramp in 1 ns, bias comes on, the
    ring is kicked at 2 ns and the divider is released at T_REL; the pump
    comes on with it (pump=False keeps it off: a pre-run, in which vctrl
    stays at its precharge).  The reference's first rising edge is at t_ref
    (None: no reference).  Cancellation is on from the start; tracking is
    held from 4 ns, once vmid has settled, with vtrk precharged to vmid as
    the first pre-run measured it (held from the start, its switch drained
    the precharged vtrk into the ramping vmid: 9 mV, and the ring drifted by
    1.3 % as vtrk recovered through the switch; held from 1.5 ns, 0.8 mV and
    0.16 %: docs/notes/core-vmid-settling.md).
    rest_ic: more precharges (node in zq_core -> volts)."""
    b = bits(band, 4)
    s0, s1 = DIVSEL[divn]
    g = bits(gain, 6)
    leaf, inc = cell_set(behav)
    lpf_nodes = lpf_precharge_nodes(behav)
    ics = " ".join(f"v(xcore.{n})={vctrl0:.5f}" for n in lpf_nodes)
    # the other slow capacitors at their rest values: the tracking
    # integrator's (vtrk at vmid, held) and the VGA's output coupling
    # (vcan and the amplifier's output at vcan0 = vdd/2)
    half = zq.corner_value("vdd") / 2
    rest = {"vtrk": half, "vcan": half}
    rest.update(rest_ic or {})
    ics += " " + " ".join(f"v(xcore.{n})={v:.5f}" for n, v in sorted(rest.items()))
    k0 = 2e-9
    # the reference through 1 kohm onto 5 fF, the edge of an input buffer
    # (ideal pulse corners on the PFD's gates stop ngspice more often:
    # docs/notes/pfd-step-size.md)
    ref = "0" if t_ref is None else \
        f"PULSE(0 {{vdd}} {t_ref - 10e-12:.5e} 20p 20p 1.98n 4n)"
    pump = f"PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})" if pump else "0"
    body = "$RECEIVER\n" + inc + parent("zq_ring", behav) + parent("zq_rdelay", behav) \
        + f".include {zq.ROOT}/analog/zq_core.sp\n" + f"""
Vdd vdd 0 PWL(0 0 1n {{vdd}})
Vring vddring 0 PWL(0 0 1n {{vddring}})
Vref refi 0 {ref}
Rref refi ref 1k
Cref ref 0 5f
Vben bias_en 0 PWL(0 0 1n 0 1.05n {{vdd}})
Vkick kick 0 PWL(0 0 {k0:.5e} 0 {k0 + 20e-12:.5e} {{vdd}} {k0 + 0.5e-9:.5e} {{vdd}} {k0 + 0.52e-9:.5e} 0)
Vrst div_rstb 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})
Vcpen cp_en 0 {pump}
Vhold hold 0 0
Vholdt hold_trk 0 PWL(0 0 4n 0 4.02n {{vdd}})
Vcan cancel_en 0 PWL(0 0 1n 0 1.05n {{vdd}})
Vdsel det_sel 0 0
Vcclk cmp_clk 0 PULSE(0 {{vdd}} 6n 20p 20p 7.98n 16n)
Vcsw cmp_swap 0 0
""" + sources_dc(["b0", "b1", "b2", "b3"], b) + sources_dc(["s0", "s1"], [s0, s1]) \
        + sources_dc([f"g{i}" for i in range(6)], g) \
        + sources_dc([f"dti{i}" for i in range(6)], bits(32, 6)) \
        + sources_dc([f"dtq{i}" for i in range(6)], bits(32, 6)) \
        + sources_dc([f"ski{i}" for i in range(5)], bits(16, 5)) \
        + sources_dc([f"skq{i}" for i in range(5)], bits(16, 5)) + f"""
Xcore vdd vddring 0 ref bias_en kick b0 b1 b2 b3 s0 s1 hold hold_trk cp_en div_rstb cancel_en
+ g0 g1 g2 g3 g4 g5 dti0 dti1 dti2 dti3 dti4 dti5 ski0 ski1 ski2 ski3 ski4
+ dtq0 dtq1 dtq2 dtq3 dtq4 dtq5 skq0 skq1 skq2 skq3 skq4 det_sel cmp_clk cmp_swap
+ ck_i ck_ib ck_q ck_qb fb inwin cmp_quad cmp_duty zq_core
.ic {ics}
.option method=trap rshunt=1e10
.tran {core_step():.3e} {tstop:.4e} 0 {core_step():.3e} uic
.control
run
wrdata core_fast.txt v(ck_i)
wrdata core_slow.txt v(xcore.vctrl) v(ref) v(fb) v(inwin) i(vdd) i(vring) v(xcore.vcan) v(xcore.vmid) v(xcore.vtrk) v(xcore.top) v(xcore.ton)
rusage all
.endc
"""
    return body, leaf


RETRIES = {"core": 0}        # whole-core runs rerun with finer steps (printed as core_retries)


def stop_words(e):
    """ngspice's own words for a stopped run, one line: 'Timestep too small'
    and where.  (signoff voids a run whose bench printed them, so a rerun
    shows in the results as a run with no value.)"""
    m = re.search(r"Timestep too small; time = ([-+.\deE]+)", str(e))
    return f"Timestep too small at {float(m.group(1)) * 1e9:.4g} ns" if m else str(e)[:120]


def core_step():
    """The whole-core runs' largest time step at this corner."""
    return STEP_FF if zq.corner_name() == "ff" else STEP


def run_core(body, name, leaf):
    """One zq_core run; a run that ngspice stops with "Timestep too small"
    (the kit model's stops at fast logic edges, docs/notes/pfd-step-size.md)
    is run once more with half the time step; signoff then voids the bench's
    run at that corner all the same, so the steps are chosen so that no
    rerun is needed (STEP, STEP_FF)."""
    try:
        return zq.run(body, name, cells=leaf)
    except zq.SimError as e:
        if "Timestep too small" not in str(e):
            raise
        RETRIES["core"] += 1
        h = core_step()
        print(f"# {name}: {stop_words(e)}; once more with {h / 2:.2g} s steps", file=sys.stderr)
        fine = body.replace(f".tran {h:.3e}", f".tran {h / 2:.3e}").replace(
            f"0 {h:.3e} uic", f"0 {h / 2:.3e} uic")
        return zq.run(fine, name + "_fine", cells=leaf)


def cancel_op(gain=32):
    """The cancellation path's operating point (zq_bias, zq_mixer with no RF
    difference, zq_tia, zq_oscan, zq_vga at the gain code, enabled), by .op:
    its nodes precharge the same nodes of zq_core, so the TIA and the
    canceller's slow integrator start where they rest instead of at 0 V."""
    g = bits(gain, 6)
    body = """
Vdd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Xbias vdd 0 vdd nb pb zq_bias
Xmix vdd 0 vmid vmid tiap tian 0 zq_mixer
Xtia vdd 0 tiap tian top ton nb zq_tia
Xosc vdd 0 top ton tiap tian nb zq_oscan
Xvga vdd 0 top ton vcan vmid g0 g1 g2 g3 g4 g5 en nb zq_vga
Ven en 0 {vdd}
""" + sources_dc([f"g{i}" for i in range(6)], g) + """
.option rshunt=1e10
.control
op
print all
.endc
"""
    figs, log, d = zq.run(body, "loop_cancel_op",
                          cells=["zq_bias", "zq_mixer", "zq_tia", "zq_oscan", "zq_vga"])
    keep = {}
    for name, v in figs.items():
        top = name in ("tiap", "tian", "top", "ton", "vcan")
        if top or name.split(".")[0] in ("xtia", "xosc", "xvga"):
            keep[name] = v
    if not {"top", "ton", "vcan"} <= set(keep):
        raise zq.SimError("cancel_op: the operating point lacks top, ton or vcan")
    return keep


def pre_run(band, vctrl0, behav, tag, rest_ic=None):
    """zq_core with the pump off and vctrl at its precharge: the output
    frequency from 1.5 ns before to 2 ns after the divider's release, and
    the time of fb's first rising edge."""
    tstop = T_REL + 2.0e-9
    body, leaf = core_body(band, vctrl0, tstop, behav, t_ref=None, pump=False,
                           rest_ic=rest_ic)
    figs, log, d = run_core(body, f"loop_pre_{tag}", leaf)
    t, (ck,) = measure.read_wrdata(d / "core_fast.txt")
    ts, cols = measure.read_wrdata(d / "core_slow.txt")
    vdd = zq.corner_value("vdd")
    f = measure.frequency(t, ck, vdd / 2, T_REL - 1.5e-9, tstop)
    fb_edges = measure.crossings(ts, cols[2], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > T_REL]
    if len(fb_edges) == 0:
        raise zq.SimError(f"pre-run {tag}: no fb edge after the divider's release")
    settled = ts > 4e-9
    return f, fb_edges[0], float(np.mean(cols[7][settled]))


def lpf_precharge_nodes(behav):
    """The loop filter's capacitor nodes, read from the cell's netlist: vctrl,
    vctrl_f and every internal node that a capacitor ties to vss."""
    path = (BEHAV_DIR if "zq_lpf" in behav else zq.ROOT / "analog") / "zq_lpf.sp"
    nodes = {"vctrl", "vctrl_f"}
    for line in path.read_text().splitlines():
        w = line.split()
        if w and w[0][:1] in "Cc" and not w[0].lower().startswith("cw") and len(w) >= 3:
            for n in w[1:3]:
                if n.lower() != "vss":
                    nodes.add(n if n in ("vctrl", "vctrl_f") else f"xlpf.{n}")
    return sorted(nodes)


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


def settle_body(vs, fs, tstop, tmax, t_ref):
    """The settling deck.  Transistor zq_bias, zq_pfd, zq_lockwin, zq_cp,
    zq_cpamp, zq_lpf and zq_trk, wired as in zq_core with zq_core's vmid
    divider; the ring and the dividers are a stand-in: the phase of fb in
    cycles, ph, integrates (ring frequency from the fitted table)/N from the
    release at T_REL, and fb follows sin(2 pi ph) through a sigmoid onto
    5 fF (a Norton source, as the stand-ins in benches/behav/).  The
    dividers' own delay (tens of ps) is left out: it adds under 0.1 degree
    of lag at the loop's 5 MHz crossover.
    Start: the state that band search leaves, i.e. the loop filter at vmid
    (precharged, hold open from the start), vtrk at vmid and held, the
    pump enabled at T_REL; fb's first rising edge 0.25 fb periods after
    T_REL and the reference's first rising edge at t_ref.  The reference
    comes through 1 kohm onto 5 fF, as from an input buffer (the PFD's
    inputs then have edges like fb's; docs/notes/pfd-step-size.md)."""
    table = ", ".join(f"{v:.5f},{f / N:.6e}" for v, f in zip(vs, fs))
    return f"""
Vdd vdd 0 {{vdd}}
Vben bias_en 0 {{vdd}}
Vcpen cp_en 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})
Vhold hold 0 0
Vholdt hold_trk 0 {{vdd}}
Vref refi 0 PULSE(0 {{vdd}} {t_ref - 10e-12:.5e} 20p 20p 1.98n 4n)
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
Xtrk vdd 0 vctrl vmid hold_trk vtrk nb zq_trk
* ring and dividers, stand-in: ph in fb cycles (1 pF, currents scaled 1e-12)
Vrel rel 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} 1)
Bph 0 ph I=1e-12*v(rel)*pwl(v(vctrl), {table})
Cph ph 0 1p
Bfb 0 fb I=1m*({{vdd}}*0.5*(1+tanh(30*sin(6.2831853*v(ph))))-v(fb))
Cfb fb 0 5f
* the run's end, not a figure: lk charges at 1 mV/ns while inwin is high
* and empties in about 1 ns when it falls, so lk reaches LK_TRIP only after
* inwin has stayed high for LK_TRIP/1 mV per ns (at least 32 reference
* falling edges); the run then goes on for T_MEAS and a little more
Blk 0 lk I=1e-6*0.5*(1+tanh(40*(v(inwin)/{{vdd}}-0.5)))-1e-3*v(lk)*0.5*(1-tanh(40*(v(inwin)/{{vdd}}-0.5)))
Clk lk 0 1p
.ic v(ph)=-0.25 v(vctrl)={{vdd/2}} v(xlpf.nc1)={{vdd/2}} v(vctrl_f)={{vdd/2}} v(vtrk)={{vdd/2}} v(lk)=0
.save v(vctrl) v(ref) v(fb) v(inwin) v(ph) v(xlpf.nc1) v(lk)
.option method=trap rshunt=1e10
.control
stop when v(lk) > {LK_TRIP}
tran {tmax:.3e} {tstop:.5e} 0 {tmax:.3e} uic
let tnow = time[length(time) - 1]
if tnow < {0.999 * tstop:.5e}
  delete all
  let tend = tnow + {T_MEAS + LK_MARGIN:.4e}
  stop when time > $&tend
  resume
end
set wr_singlescale
wrdata settle.txt v(vctrl) v(ref) v(fb) v(inwin) v(ph) v(xlpf.nc1)
rusage all
.endc
"""


SETTLE_CELLS = ["zq_bias", "zq_pfd", "zq_lockwin", "zq_cp", "zq_cpamp", "zq_lpf", "zq_trk"]


def settle_run(band, plot=""):
    """The settling run: from vmid and a reference phase error of PHASE_ERR
    to lock (inwin 1 at LOCK_CYCLES reference falling edges in a row), then
    T_MEAS more.  freq_err_ppm is the mean ring frequency over that T_MEAS
    against N x 250 MHz, from the stand-in's phase (and, beside it, from
    fb's edges)."""
    vs, fs, ms_fit = fit_ring(band)
    vdd = zq.corner_value("vdd")
    f_mid = float(np.interp(vdd / 2, vs, fs))
    t_fb1 = T_REL + 0.25 * N / f_mid           # fb's first rising edge
    t_ref = t_fb1 - PHASE_ERR                  # the reference leads
    tstop = T_REL + SETTLE_CYCLES / FREF
    retries = 0
    for tmax in SETTLE_TMAX:
        body = settle_body(vs, fs, tstop, tmax, t_ref)
        try:
            figs, log, d = zq.run(body, "loop_settle" + (f"_{retries}" if retries else ""),
                                  cells=SETTLE_CELLS, ok_fail=STOP_LINES)
            break
        except zq.SimError as e:
            if "Timestep too small" not in str(e) or tmax == SETTLE_TMAX[-1]:
                raise
            print(f"# loop_settle: {stop_words(e)}; once more with {SETTLE_TMAX[retries + 1]:.2g} s steps",
                  file=sys.stderr)
            retries += 1
    t, (vctrl, ref, fb, inwin, ph, vc1) = measure.read_wrdata(d / "settle.txt")
    samples = measure.crossings(t, ref, vdd / 2, "fall")
    flag = np.interp(samples, t, inwin) > vdd / 2
    t_lock = first_lock(samples, flag, LOCK_CYCLES)
    if t_lock is None:
        raise zq.SimError(f"no lock: inwin never held for {LOCK_CYCLES} reference cycles in "
                          f"{SETTLE_CYCLES} cycles (longest run {max_run(flag)})")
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
        "phase_err0_ns": PHASE_ERR * 1e9,
        "lock_ns": (t_lock - T_REL) * 1e9,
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
    return out, vlock, k_fit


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


# ---------------------------------------------------------------- core in lock

def core_in_lock(band, vctrl_a, k_fit, rest_ic):
    """Ten reference cycles of the whole transistor zq_core started in lock
    with the reference CORE_OFFSET ahead of fb.  Pre-runs (pump off, vctrl
    precharged): one at the settling run's locked vctrl, and one at that
    corrected by the fitted table's slope k_fit, which also times fb's first
    edge; the precharge is then corrected once more along the secant of the
    two (the core's own gain).  Figures: the ring cycles (ck_i) in each
    reference cycle, fb's lag behind each reference edge, vctrl's mean over
    the ten cycles against its precharge (the pump's correction) and the
    power."""
    rest_ic = dict(rest_ic)
    fa, _, vm = pre_run(band, vctrl_a, set(), "a", rest_ic)
    rest_ic["vtrk"] = vm
    vctrl0 = vctrl_a + (N * FREF - fa) / k_fit
    f0, t_fb0, _ = pre_run(band, vctrl0, set(), "set", rest_ic)
    k = (f0 - fa) / (vctrl0 - vctrl_a) if abs(vctrl0 - vctrl_a) > 1e-3 else k_fit
    if k <= 0:
        raise zq.SimError(f"core oscillator gain {k:.3g} Hz/V is not positive in band {band}")
    vctrl0 += (N * FREF - f0) / k
    t_ref = t_fb0 - CORE_OFFSET
    tstop = t_ref + CORE_CYCLES / FREF + 0.1e-9
    body, leaf = core_body(band, vctrl0, tstop, set(), t_ref=t_ref, rest_ic=rest_ic)
    body = body.replace("v(xcore.top) v(xcore.ton)", "v(xcore.top) v(xcore.ton) v(xcore.xlpf.nc1)")
    figs, log, d = run_core(body, "loop_core", leaf)
    t, (ck,) = measure.read_wrdata(d / "core_fast.txt")
    ts, (vctrl, ref, fbw, inwin, ivdd, iring, vcan, vmid_w, vtrk, top, ton, vc1) = \
        measure.read_wrdata(d / "core_slow.txt")
    vdd, vring = zq.corner_value("vdd"), zq.corner_value("vddring")
    r_ref = measure.crossings(ts, ref, vdd / 2, "rise")
    r_ref = r_ref[r_ref >= t_ref - 50e-12]
    if len(r_ref) < CORE_CYCLES + 1:
        raise zq.SimError(f"loop_core: {len(r_ref)} reference edges, need {CORE_CYCLES + 1}")
    r_ck = measure.crossings(t, ck, vdd / 2, "rise")
    counts = [int(np.sum((r_ck >= a) & (r_ck < b))) for a, b in zip(r_ref[:-1], r_ref[1:])]
    r_fb = measure.crossings(ts, fbw, vdd / 2, "rise")
    r_fb = r_fb[r_fb > r_ref[0] - 1e-9]
    if len(r_fb) == 0:
        raise zq.SimError("loop_core: no fb edge near the reference's first edge")
    offset0 = r_fb[0] - r_ref[0]
    # fb's lag behind each reference edge (the nearest fb edge)
    lags = [r_fb[np.argmin(np.abs(r_fb - x))] - x for x in r_ref[:CORE_CYCLES + 1]]
    ta, tb = r_ref[0], r_ref[CORE_CYCLES]
    dvc1 = float(np.interp(tb, ts, vc1) - np.interp(ta, ts, vc1))
    w = (ts >= ta) & (ts <= tb)
    # the correction: vctrl's mean over the ten cycles against its precharge
    # (the pump's pulses through R1 and onto C1); fb late wants it up
    dv_mean = float(np.trapezoid(vctrl[w], ts[w]) / (ts[w][-1] - ts[w][0]) - vctrl0)
    p = -(vdd * np.trapezoid(ivdd[w], ts[w]) + vring * np.trapezoid(iring[w], ts[w])) / (ts[w][-1] - ts[w][0])
    print("# ring cycles per reference cycle: " + " ".join(str(c) for c in counts))
    print("# fb behind the reference (ps): " + " ".join(f"{x * 1e12:.1f}" for x in lags))
    return {
        "core_vctrl0_v": vctrl0,
        "core_kvco_ghz_per_v": k / 1e9,
        "core_pre_err_ppm": (f0 / (N * FREF) - 1) * 1e6,
        "core_offset0_ps": offset0 * 1e12,
        "ring_cycles_min": min(counts),
        "ring_cycles_max": max(counts),
        "fb_lag_end_ps": lags[-1] * 1e12,
        "vctrl_corr_uv": dv_mean * 1e6,
        "c1_step_uv": dvc1 * 1e6,
        "power_mw": p * 1e3,
        "core_ms_per_step": zq.ms_per_step(log),
        "core_retries": RETRIES["core"],
    }


def run_lock(args):
    band, _ = band_search()
    out, vlock, k_fit = settle_run(band, args.plot)
    out.update(core_in_lock(band, vlock, k_fit, cancel_op()))
    out["ms_per_step"] = max(out["settle_ms_per_step"], out["core_ms_per_step"],
                             out["fit_ms_per_step"])
    return out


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
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    try:
        out = run_lock(args)
    except (zq.SimError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
