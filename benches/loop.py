#!/usr/bin/env python3
"""Bench loop: the whole transistor core locking at 4.0 GHz.

One run at the corner (signoff sets SIGNOFF_CORNER and the rest; by hand,
--corner):
 1. Band search by the logic's rule, on the ring with its four loads (the
    osc bench's deck), vctrl and vtrk at vmid: every band's fb count over
    64 reference cycles, then the nearer of the two bracketing bands.
 2. Pre-runs of zq_core in that band with the pump off and the loop filter
    precharged to vmid and vmid +- 40 mV: the oscillator gain, the
    parabola's precharge for 16 x 250 MHz, and one more pre-run at it that
    corrects it and times fb's first edge after the divider's release.
 3. The lock run: zq_core from power-up (supplies ramp in 1 ns, bias on, a
    kick at 2 ns), the loop filter precharged, the other slow capacitors
    (vtrk, the VGA's output coupling) at their rest at vdd/2, tracking held
    (it is released only after lock), cancellation on at the mid gain code,
    trims at mid code; the divider and the pump released at 5 ns, and the
    reference's first edge put where the pre-run saw fb's first edge (the
    reference phase is free; the logic's own start and its acquisition are
    the fitted model's to show).  It runs for --tstop.
Figures: freq_err_ppm (|mean output frequency at ck_i over the last 200 ns
against 16 x 250 MHz|), power_mw (both rails over the same 200 ns),
inwin_frac (the share of reference falling edges in that window at which
zq_lockwin's flag was 1), band, kvco_ghz_per_v, vctrl_v, ms_per_step.
Every figure comes from a simulation of this run; a failed run or
measurement exits non-zero.

--behav BLOCK,... takes those blocks from benches/behav/ (the loop's first
closing and the swap sequence, docs/notes/); never in a signoff run.
"""
import argparse
import os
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
T_MEAS = 200e-9             # the row's window: the last 200 ns
STEP = 5e-12                # 50 steps a cycle at 4 GHz
T_REL = 5.0033e-9           # divider released (pump on) after the ring has started
                            # (docs/notes/loop-release-convergence.md)
BEHAV_DIR = zq.ROOT / "benches" / "behav"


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
    ref = "0" if t_ref is None else \
        f"PULSE(0 {{vdd}} {t_ref - 10e-12:.5e} 20p 20p 1.98n 4n)"
    pump = f"PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})" if pump else "0"
    body = "$RECEIVER\n" + inc + parent("zq_ring", behav) + parent("zq_rdelay", behav) \
        + f".include {zq.ROOT}/analog/zq_core.sp\n" + f"""
Vdd vdd 0 PWL(0 0 1n {{vdd}})
Vring vddring 0 PWL(0 0 1n {{vddring}})
Vref ref 0 {ref}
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
.tran {STEP:.3e} {tstop:.4e} 0 {STEP:.3e} uic
.control
run
wrdata core_fast.txt v(ck_i)
wrdata core_slow.txt v(xcore.vctrl) v(ref) v(fb) v(inwin) i(vdd) i(vring) v(xcore.vcan) v(xcore.vmid) v(xcore.vtrk) v(xcore.top) v(xcore.ton)
rusage all
.endc
"""
    return body, leaf


def run_core(body, name, leaf):
    """One zq_core run; a run that ngspice stops with "Timestep too small"
    is run once more with a 100 times tighter charge tolerance (chgtol
    1e-16: smaller steps through the edge it stopped on, about twice the
    steps; docs/notes/loop-release-convergence.md)."""
    try:
        return zq.run(body, name, cells=leaf)
    except zq.SimError as e:
        if "Timestep too small" not in str(e):
            raise
        print(f"# {name}: {str(e)[:160]}; once more with chgtol=1e-16", file=sys.stderr)
        tight = body.replace(".option method=trap rshunt=1e10",
                             ".option method=trap rshunt=1e10 chgtol=1e-16")
        return zq.run(tight, name + "_tight", cells=leaf)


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
    frequency over the 2.5 ns after the divider's release, and the time of
    fb's first rising edge."""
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


def run_lock(args, behav):
    band, _ = band_search()
    canc = {"zq_bias", "zq_mixer", "zq_tia", "zq_oscan", "zq_vga"}
    rest_ic = {} if behav & canc else cancel_op()
    return lock_sequence(args, behav, band, rest_ic)


def lock_sequence(args, behav, band, rest_ic):
    # the oscillator gain in the core itself, pump off, vctrl precharged to
    # vmid and vmid +- dv; the precharge for 16 x 250 MHz from the parabola
    # through them (the vc leg is near threshold, so the curve bends),
    # checked by one more pre-run that also times fb's first edge
    vmid = zq.corner_value("vdd") / 2
    dv = 0.04
    pts = {}
    rest_ic = dict(rest_ic)
    for k, v in (("lo", vmid - dv), ("mid", vmid), ("hi", vmid + dv)):
        pts[v], _, vm = pre_run(band, v, behav, k, rest_ic)
        rest_ic["vtrk"] = vm        # vtrk held at vmid as it settles
    vs = sorted(pts)
    fs = [pts[v] for v in vs]
    kvco = (fs[2] - fs[0]) / (2 * dv)
    if kvco <= 0:
        raise zq.SimError(f"oscillator gain {kvco:.3g} Hz/V is not positive in band {band}")
    fit = np.polyfit(np.array(vs) - vmid, fs, 2)
    target = fit.copy()
    target[-1] -= N * FREF
    roots = [r.real for r in np.roots(target) if abs(r.imag) < 1e-12 and abs(r.real) < 0.2]
    if not roots:
        raise zq.SimError(f"band {band} does not reach {N * FREF / 1e9:.2f} GHz within vmid +- 0.2 V")
    vctrl0 = vmid + min(roots, key=abs)
    f0, t_fb0, _ = pre_run(band, vctrl0, behav, "set", rest_ic)
    vctrl0 += (N * FREF - f0) / np.polyval(np.polyder(fit), vctrl0 - vmid)
    # the lock run: the same start, so fb's first edge comes at t_fb0 again;
    # the reference's first edge is put there, and the pump comes on
    body, leaf = core_body(band, vctrl0, args.tstop, behav, t_ref=t_fb0,
                           rest_ic=rest_ic)
    figs, log, d = run_core(body, "loop_core" + ("_behav" if behav else ""), leaf)
    out = {"band": band, "kvco_ghz_per_v": kvco / 1e9, "f_pre_ghz": f0 / 1e9,
           "vctrl_pre_v": vctrl0}
    out.update(lock_figures(d, args.plot))
    out["ms_per_step"] = zq.ms_per_step(log)
    return out


def lock_figures(d, plot=""):
    """The row's figures from the lock run's waveforms in folder d (and the
    lock plot when asked; --replot reads a finished run's folder)."""
    t, (ck,) = measure.read_wrdata(d / "core_fast.txt")
    ts, (vctrl, ref, fb, inwin, ivdd, iring, vcan, vmid_w, vtrk, top, ton) = \
        measure.read_wrdata(d / "core_slow.txt")
    vdd, vring = zq.corner_value("vdd"), zq.corner_value("vddring")
    t1 = t[-1]
    t0 = t1 - T_MEAS
    if t0 < T_REL:
        raise zq.SimError(f"the run leaves no {T_MEAS * 1e9:.0f} ns window after the release")
    f_out = measure.frequency(t, ck, vdd / 2, t0, t1)
    err_ppm = (f_out / (N * FREF) - 1) * 1e6
    w = ts >= t0
    p = -(vdd * np.trapezoid(ivdd[w], ts[w]) + vring * np.trapezoid(iring[w], ts[w])) / (ts[w][-1] - ts[w][0])
    samples = measure.crossings(ts, ref, vdd / 2, "fall")
    samples = samples[samples >= t0]
    if len(samples) < 10:
        raise zq.SimError("fewer than 10 reference falling edges in the window")
    flag = np.interp(samples, ts, inwin) > vdd / 2
    out = {
        "vctrl_v": float(np.mean(vctrl[w])),
        "freq_err_signed_ppm": err_ppm,
        "freq_err_ppm": abs(err_ppm),
        "power_mw": p * 1e3,
        "inwin_frac": float(np.mean(flag)),
        "tstop_ns": t1 * 1e9,
    }
    if plot:
        plot_lock(ts, vctrl, t, ck, vdd, out, plot, d)
    return out


def plot_lock(ts, vctrl, t, ck, vdd, out, path, d):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = measure.crossings(t, ck, vdd / 2, "rise")
    fi = 1.0 / np.diff(r)
    # mean over 16 output cycles, i.e. one reference period
    k = 16
    fm = np.convolve(fi, np.ones(k) / k, mode="valid")
    tm = r[1:][k - 1:]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(ts * 1e9, vctrl, lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].plot(tm * 1e9, (fm / (N * FREF) - 1) * 100, lw=0.6)
    ax[1].set_ylabel("f error (%)")
    ax[1].set_xlabel("time (ns)")
    corner = zq.corner_name()
    fig.suptitle(f"zq_core lock at {corner}: {out['freq_err_ppm']:.0f} ppm over the "
                 f"last 200 ns (benches/loop.py, run {d.name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner")
    ap.add_argument("--tstop", type=float, default=215e-9)
    ap.add_argument("--behav", default="", help="comma-separated blocks from benches/behav/")
    ap.add_argument("--plot", default="", help="write the lock transient PNG here")
    ap.add_argument("--replot", default="", help="only redraw --plot from this finished run folder")
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    behav = {b for b in args.behav.split(",") if b}
    if behav and os.environ.get("SIGNOFF_NETLIST"):
        print("error: --behav is for design runs, not a signoff run", file=sys.stderr)
        return 2
    try:
        if args.replot:
            out = lock_figures(Path(args.replot), args.plot)
        else:
            out = run_lock(args, behav)
    except (zq.SimError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
