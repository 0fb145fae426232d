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
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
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
SETTLE_CYCLES = 300         # reference cycles within which the logic's lock must come (a count,
                            # not a time-out); the run then goes on for STEP_AFTER
STOP_LINES = ("simulation interrupted", "pause requested")   # the run's own stops
SETTLE_TMAX = (2e-12, 1.5e-12)   # largest time step, and the one retry's: 5 ps stops
                            # ngspice at some PFD edge alignments (docs/notes/pfd-step-size.md)
# ten cycles of the whole core
CORE_CYCLES = 10
CORE_OFFSET = 20e-12        # the reference ahead of fb at the start
CORE_KICK = 1e-9            # the ring's kick: the core is powered and at its operating point from
                            # t = 0 (core_body), so the ring needs no time for a supply ramp
LPF_C1_C2 = 16.0            # zq_lpf's C1 / C2 (19 pF / 1.19 pF)
CORE_WARM = 1e-9            # after the kick, the ring at full swing and its frequency read from here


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


# ---------------------------------------------------------------- core run

def core_body(band, vctrl0, tstop, behav, t_ref, gain=32, divn=N, rest_ic=None, jump=0.0):
    """zq_core powered, from t = 0: the supplies and every control input at
    their levels from the start, with the same levels in .ic (with uic a
    capacitor starts with the difference of its nodes' .ic values, others
    0 V: a capacitor to vdd, zq_cp's Cc, otherwise starts 0.7 V off and kept
    the pump's up current off for 100 ns, docs/notes/core-ten-cycles-start.md).
    Bias, pump (enabled), its amplifier, the PFD (in reset), tracking (held)
    and vmid start at their operating point at vctrl0 (pump_op), the loop
    filter at vctrl0, the cancellation path at its operating point
    (cancel_op, in rest_ic).  The ring is kicked at CORE_KICK and the divider
    released at T_REL; the reference's first rising edge is at t_ref (None:
    no reference, a pre-run; the pump then has no pulse until fb's first
    edge, after which the PFD's dn stays high and the run is not read).
    rest_ic: the precharges (node in zq_core -> volts).  jump: vctrl's own
    node (C2) is precharged this much below vctrl0 (pre_run: the ring's
    nodes start at 0 V and, in the first time step, their gate capacitance
    lifts vctrl by about 1.3 mV at tt; C2 then shares it with C1 through R1,
    over R1 C2 = 8 ns, and the ring slowed by some 700 ppm through the ten
    cycles).  In lock C2 and C1 sit at the same voltage: so they do after
    that step."""
    b = bits(band, 4)
    s0, s1 = DIVSEL[divn]
    g = bits(gain, 6)
    leaf, inc = cell_set(behav)
    vdd, vring = zq.corner_value("vdd"), zq.corner_value("vddring")
    lpf_nodes = lpf_precharge_nodes(behav)
    ics = " ".join(f"v(xcore.{n})={vctrl0 - (jump if n == 'vctrl' else 0.0):.6f}"
                   for n in lpf_nodes)
    rest = dict(rest_ic or {})
    if "vcan0" not in rest or "xcp.g" not in rest:
        raise zq.SimError("core run: no rest value for vcan0 or the pump (cancel_op, pump_op)")
    ics += " " + " ".join(f"v(xcore.{n})={v:.5f}" for n, v in sorted(rest.items()))
    # every source at its level from t = 0, and in .ic (the nodes of the
    # sources at 0 V start there anyway)
    levels = {"vdd": vdd, "vddring": vring, "bias_en": vdd, "cp_en": vdd, "hold_trk": vdd,
              "cancel_en": vdd, "hold": 0.0, "det_sel": 0.0, "det_swap": 0.0, "cmp_swap": 0.0}
    levels.update({f"b{i}": x * vdd for i, x in enumerate(b)})
    levels.update({"s0": s0 * vdd, "s1": s1 * vdd})
    levels.update({f"g{i}": x * vdd for i, x in enumerate(g)})
    for pre, n, code in (("dti", 6, 32), ("dtq", 6, 32), ("ski", 5, 16), ("skq", 5, 16)):
        levels.update({f"{pre}{i}": x * vdd for i, x in enumerate(bits(code, n))})
    src = "".join(f"V{n} {n} 0 {v:.5f}\n" for n, v in levels.items())
    ics += " " + " ".join(f"v({n})={v:.5f}" for n, v in levels.items() if v != 0)
    k0 = CORE_KICK
    # the reference through 1 kohm onto 5 fF, the edge of an input buffer
    # (ideal pulse corners on the PFD's gates stop ngspice more often:
    # docs/notes/pfd-step-size.md)
    ref = "0" if t_ref is None else \
        f"PULSE(0 {{vdd}} {t_ref - 10e-12:.5e} 20p 20p 1.98n 4n)"
    body = "$RECEIVER\n" + inc + parent("zq_ring", behav) + parent("zq_rdelay", behav) \
        + f".include {zq.ROOT}/analog/zq_core.sp\n" + src + f"""
Vref refi 0 {ref}
Rref refi ref 1k
Cref ref 0 5f
Vkick kick 0 PWL(0 0 {k0:.5e} 0 {k0 + 20e-12:.5e} {{vdd}} {k0 + 0.5e-9:.5e} {{vdd}} {k0 + 0.52e-9:.5e} 0)
Vrst div_rstb 0 PWL(0 0 {T_REL:.4e} 0 {T_REL + 20e-12:.4e} {{vdd}})
Vcclk cmp_clk 0 PULSE(0 {{vdd}} 6n 20p 20p 7.98n 16n)
Xcore vdd vddring 0 ref bias_en kick b0 b1 b2 b3 s0 s1 hold hold_trk cp_en div_rstb cancel_en
+ g0 g1 g2 g3 g4 g5 dti0 dti1 dti2 dti3 dti4 dti5 ski0 ski1 ski2 ski3 ski4
+ dtq0 dtq1 dtq2 dtq3 dtq4 dtq5 skq0 skq1 skq2 skq3 skq4 det_sel det_swap cmp_clk cmp_swap
+ ck_i ck_ib ck_q ck_qb fb inwin trk_hi trk_lo cmp_quad cmp_duty zq_core
.ic {ics}
.option method=trap rshunt=1e10
.tran {core_step():.3e} {tstop:.4e} 0 {core_step():.3e} uic
.control
run
let ringd = v(xcore.p3) - v(xcore.n3)
wrdata core_fast.txt v(ck_i) ringd
wrdata core_slow.txt v(xcore.vctrl) v(ref) v(fb) v(inwin) i(vvdd) i(vvddring) v(xcore.vcan) v(xcore.vmid) v(xcore.vtrk) v(xcore.top) v(xcore.ton) v(xcore.xlpf.nc1) v(xcore.vcan0) v(xcore.nb)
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
    """The cancellation path's operating point (zq_bias, zq_vcref, zq_mixer
    with no RF difference, zq_tia, zq_oscan, zq_vga at the gain code,
    enabled), by .op:
    its nodes precharge the same nodes of zq_core, so the TIA and the
    canceller's slow integrator start where they rest instead of at 0 V."""
    g = bits(gain, 6)
    body = """
Vdd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Vh hold 0 0
Xbias vdd 0 vdd nb pb zq_bias
Xvcr nb hold vcan0 0 zq_vcref
Xmix vdd 0 vmid vmid tiap tian 0 zq_mixer
Xtia vdd 0 tiap tian top ton nb zq_tia
Xosc vdd 0 top ton tiap tian nb zq_oscan
Xvga vdd 0 top ton vcan vcan0 g0 g1 g2 g3 g4 g5 en nb zq_vga
Ven en 0 {vdd}
""" + sources_dc([f"g{i}" for i in range(6)], g) + """
.option rshunt=1e10
.control
op
print all
.endc
"""
    figs, log, d = zq.run(body, "loop_cancel_op",
                          cells=["zq_bias", "zq_vcref", "zq_mixer", "zq_tia", "zq_oscan", "zq_vga"])
    keep = {}
    for name, v in figs.items():
        top = name in ("tiap", "tian", "top", "ton", "vcan", "vcan0")
        if top or name.split(".")[0] in ("xtia", "xosc", "xvga"):
            keep[name] = v
    if not {"top", "ton", "vcan", "vcan0"} <= set(keep):
        raise zq.SimError("cancel_op: the operating point lacks top, ton, vcan or vcan0")
    return keep


def ref_delay():
    """The delay of the reference's edge through 1 kohm onto 5 fF and the
    PFD's ref input (as in core_body), from the source's mid-level crossing
    to ref's: zq_pfd alone, fb low."""
    body = """
Vdd vdd 0 {vdd}
Vref refi 0 PULSE(0 {vdd} 0.99n 20p 20p 1.98n 4n)
Rref refi ref 1k
Cref ref 0 5f
Vfb fb 0 0
Xpfd vdd 0 ref fb up upb dn dnb zq_pfd
.option method=trap rshunt=1e10
.tran 0.5p 1.2n
.control
run
meas tran t_src when v(refi)={vdd}/2 rise=1
meas tran t_ref when v(ref)={vdd}/2 rise=1
let d_ref = t_ref - t_src
print d_ref
.endc
"""
    figs, log, d = zq.run(body, "loop_ref_delay", cells=["zq_pfd"], want=("d_ref",))
    return figs["d_ref"]


def pump_op(vctrl0):
    """The loop's operating point at vctrl0 with the core's inputs as in the
    core runs before the reference's first edge (bias and pump enabled,
    tracking held, ref and fb low), by .op: zq_bias, zq_vcref, zq_pfd,
    zq_cp, zq_cpamp and zq_trk, with vctrl a source and vmid zq_core's
    divider.  Its nodes precharge the same nodes of zq_core, so the pump's
    replica loop, its amplifier and the bias start settled, with the pump
    enabled from t = 0 (enabled at the divider's release, the replica loop
    was still moving g when the reference's edges came), and the PFD starts
    in its reset state (no pulse before the first edge)."""
    vdd = zq.corner_value("vdd")
    body = f"""
Vdd vdd 0 {{vdd}}
Vben bias_en 0 {{vdd}}
Vcpen cp_en 0 {{vdd}}
Vholdt hold_trk 0 {{vdd}}
Vhold hold 0 0
Vref ref 0 0
Vfb fb 0 0
Vc vctrl 0 {vctrl0:.5f}
Rm1 vdd vmid {{1k*rfac}}
Rm2 vmid 0 {{1k*rfac}}
Xvcr nb hold vcan0 0 zq_vcref
Xbias vdd 0 bias_en nb pb zq_bias
Xpfd vdd 0 ref fb up upb dn dnb zq_pfd
Xcp vdd 0 up upb dn dnb vctrl dum cp_en nb pb zq_cp
Xcpa vdd 0 vctrl dum nb zq_cpamp
Xtrk vdd 0 vctrl vmid hold_trk vtrk nb trk_hi trk_lo zq_trk
.nodeset v(xpfd.yu)={vdd:.4f} v(xpfd.yd)={vdd:.4f}
.option rshunt=1e10
.control
op
print all
.endc
"""
    figs, log, d = zq.run(body, "loop_pump_op", cells=["zq_bias", "zq_vcref", "zq_pfd", "zq_cp",
                                                       "zq_cpamp", "zq_trk"])
    # zq_core's own nets (the subcircuits' nodes and the nets between them);
    # the ports of zq_core (ref, fb, trk_hi, ...) and the sources' nets are not
    nets = ("nb", "pb", "up", "upb", "dn", "dnb", "dum", "vmid", "vtrk", "vcan0")
    keep = {n: v for n, v in figs.items()
            if n in nets or n.split(".")[0] in ("xbias", "xvcr", "xpfd", "xcp", "xcpa", "xtrk")}
    if "xcp.g" not in keep or max(keep.get("up", vdd), keep.get("dn", vdd)) > 0.1 * vdd:
        raise zq.SimError("pump_op: no pump gate g, or the PFD not in its reset state "
                          f"(up {keep.get('up')}, dn {keep.get('dn')})")
    return keep


def pre_run(band, vctrl0, behav, tag, rest_ic, jump=0.0, tstop=None):
    """zq_core as in the ten cycles' run up to the reference's first edge,
    with no reference.  Returns a dict: the ring's frequency (stage 3,
    differential) and vctrl's mean over the window from CORE_WARM after the
    kick to fb's first rising edge after the divider's release (where the
    ten cycles start), and that edge's time; the power-up offsets of the
    three slow nodes the ring hangs on, over the same window: vctrl's jump
    (the charge that came onto C2 and C1 at power-up, in volts on C2:
    core_body), and vcan0 less nb's mean and vtrk less vmid's mean (the
    levels that zq_vcref's 400 kohm and zq_trk's hold switch pull them to,
    with time constants of 0.4 us and tens of ns).  (The window ends at
    fb's edge: with no reference, that edge leaves the PFD's dn high and the
    pump pulls vctrl down.)  tstop: a shorter run, whose window ends there
    (no fb edge)."""
    short = tstop is not None
    tstop = tstop or T_REL + 0.7e-9           # fb's first edge comes 0.33 to 0.38 ns after release
    body, leaf = core_body(band, vctrl0, tstop, behav, t_ref=None, rest_ic=rest_ic, jump=jump)
    figs, log, d = run_core(body, f"loop_pre_{tag}", leaf)
    t, (ck, ringd) = measure.read_wrdata(d / "core_fast.txt")
    ts, cols = measure.read_wrdata(d / "core_slow.txt")
    vctrl, vmid, vtrk, vc1, vcan0, nb = (cols[i] for i in (0, 7, 8, 11, 12, 13))
    vdd = zq.corner_value("vdd")
    t0, t1 = CORE_KICK + CORE_WARM, tstop
    out = {}
    if not short:
        fb_edges = measure.crossings(ts, cols[2], vdd / 2, "rise")
        fb_edges = fb_edges[fb_edges > T_REL]
        if len(fb_edges) == 0:
            raise zq.SimError(f"pre-run {tag}: no fb edge after the divider's release")
        t1 = out["t_fb"] = float(fb_edges[0])
    out["f"] = measure.frequency(t, ringd, 0.0, t0, t1)
    w = (ts >= t0) & (ts <= t1)

    def mean(v):
        return float(np.trapezoid(v[w], ts[w]) / (ts[w][-1] - ts[w][0]))
    out["vctrl"] = mean(vctrl)
    # C1/C2: C1 takes its share of the jump through R1 (R1 C2 = 8 ns)
    out["jump"] = mean(vctrl) - (vctrl0 - jump) + LPF_C1_C2 * (mean(vc1) - vctrl0)
    out["vcan0_err"] = mean(vcan0) - mean(nb)
    out["vcan0_jump"] = mean(vcan0) - rest_ic["vcan0"]
    out["nb"] = mean(nb)
    out["vtrk_err"] = mean(vtrk) - mean(vmid)
    return out


def lpf_precharge_nodes(behav):
    """The loop filter's capacitor nodes, read from the cell's netlist: vctrl,
    vctrl_f and every internal node that a capacitor ties to vss, named as
    in zq_core (and in the settling decks, which name Xlpf the same)."""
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
    import subprocess
    out = Path(folder) / "lockdet.vvp"
    src = [str(zq.ROOT / "tb" / "zq_lockdet_cosim.sv"), str(zq.ROOT / "rtl" / "zq_lockdet.sv")]
    p = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + src, capture_output=True, text=True)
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


# ---------------------------------------------------------------- core in lock

def core_in_lock(band, vctrl_a, k_fit, rest_ic):
    """Ten reference cycles of the whole transistor zq_core started in lock
    with the reference CORE_OFFSET ahead of fb.  Three pre-runs (pre_run:
    the same deck up to the reference's first edge, with no reference): a
    short one at the settling run's locked vctrl that reads the slow nodes'
    power-up offsets; one at the same vctrl started without them; one at
    that corrected by the fitted table's slope k_fit, which also times fb's
    first edge.  Each gives the ring's frequency, vctrl's mean and vcan0's
    offset over the window before the ten cycles; the precharge is then
    corrected once more along the core's own gains from the three.
    Figures: the start, measured in the ten cycles' run over the pre-runs'
    window before the reference's first edge (the ring's frequency, C2
    against C1, vcan0 against its rest); the ring cycles (ck_i) in each
    reference cycle, fb's lag behind each reference edge, vctrl's mean over
    the ten cycles against its precharge, C1's voltage step (the pump's
    correction) and the power."""
    rest = dict(rest_ic)
    op = pump_op(vctrl_a)
    rest.update(op)
    # at rest vcan0 and vtrk sit this far from nb and vmid (leakage through
    # zq_vcref's switch, zq_trk's output through its hold switch)
    d_can, d_trk = op["vcan0"] - op["nb"], op["vtrk"] - op["vmid"]

    def pump_at(v):
        # the pump's operating point at the next precharge; vcan0 and vtrk
        # keep the levels the pre-runs set them to
        op = pump_op(v)
        return {n: x for n, x in op.items() if n not in ("vcan0", "vtrk")}

    def settle(r):
        # the next run starts vcan0 and vtrk lower by their offsets from nb
        # and vmid, and C2 lower than C1 by the jump (core_body): each then
        # sits at its rest level once the ring runs, as in lock
        rest["vcan0"] -= r["vcan0_err"] - d_can
        rest["vtrk"] -= r["vtrk_err"] - d_trk
        return r["jump"]
    # a short first run reads the power-up offsets (vcan0's, about 4 mV,
    # moves the ring by about 1.5 %); the next two start without most of them
    r0 = pre_run(band, vctrl_a, set(), "offsets", rest, tstop=CORE_KICK + CORE_WARM + 1.5e-9)
    jump = settle(r0)
    ra = pre_run(band, vctrl_a, set(), "a", rest, jump)
    jump = settle(ra)
    vctrl_b = vctrl_a + (N * FREF - ra["f"]) / k_fit
    rest.update(pump_at(vctrl_b))
    rb = pre_run(band, vctrl_b, set(), "set", rest, jump)
    jump = settle(rb)
    # the ring's frequency against its two slow inputs, from the three runs:
    # f = f0 + Kv (vctrl's mean) + Kc (vcan0's offset from its rest); a few
    # tenths of a mV left on vcan0 move the ring as much as the step in vctrl
    # between the last two runs (Kc is some 7 times Kv), so a secant in vctrl
    # alone was off by half
    runs = (r0, ra, rb)
    a = np.array([[1.0, r["vctrl"], r["vcan0_err"] - d_can] for r in runs])
    if abs(np.linalg.det(a[1:, 1:] - a[0, 1:])) < 1e-9:
        raise zq.SimError("core pre-runs: vctrl and vcan0's offset do not separate")
    f0, k, kc = np.linalg.solve(a, [r["f"] for r in runs])
    if k <= 0:
        raise zq.SimError(f"core oscillator gain {k:.3g} Hz/V is not positive in band {band}")
    fb_pre, t_fb0 = rb["f"], rb["t_fb"]
    # the ten cycles start with vcan0 at its rest (settle): the precharge
    # moves by what vctrl's mean has to move
    vctrl0 = vctrl_b + (N * FREF - fb_pre + kc * (rb["vcan0_err"] - d_can)) / k
    rest.update(pump_at(vctrl0))
    # vcan0's and vctrl's power-up jumps and nb change with vctrl (at ss
    # vcan0's jump moved 0.4 mV over 30 mV of vctrl, 0.5 % of the ring):
    # for the ten cycles they are taken along the line through the last two
    # runs, at the final vctrl
    def at_v0(key):
        x = rb["vctrl"] + (vctrl0 - vctrl_b)
        return rb[key] + (rb[key] - ra[key]) / (rb["vctrl"] - ra["vctrl"]) * (x - rb["vctrl"])
    rest["vcan0"] = at_v0("nb") + d_can - at_v0("vcan0_jump")
    jump = at_v0("jump")
    # fb's first edge at the final precharge: the two timed runs' edges,
    # along the line in their frequencies, at 4 GHz (the ring runs from
    # t = 0, about 1.3 ps per 250 ppm); if the edges are a ring cycle apart
    # (the divider caught another ring edge), the edge scaled from t = 0
    if abs(rb["t_fb"] - ra["t_fb"]) < 0.25 / (N * FREF) and abs(fb_pre - ra["f"]) > 1e5:
        t_fb0 += (rb["t_fb"] - ra["t_fb"]) / (fb_pre - ra["f"]) * (N * FREF - fb_pre)
    else:
        t_fb0 *= fb_pre / (N * FREF)
    # the reference's source leads by CORE_OFFSET and the delay of its
    # 1 kohm / 5 fF into the PFD, so ref itself leads fb's first edge by
    # CORE_OFFSET (offset0 is measured there)
    t_ref = t_fb0 - CORE_OFFSET - ref_delay()
    tstop = t_ref + CORE_CYCLES / FREF + 0.5e-9     # room for fb's last edge when it lags
    body, leaf = core_body(band, vctrl0, tstop, set(), t_ref=t_ref, rest_ic=rest, jump=jump)
    figs, log, d = run_core(body, "loop_core", leaf)
    t, (ck, ringd) = measure.read_wrdata(d / "core_fast.txt")
    ts, (vctrl, ref, fbw, inwin, ivdd, iring, vcan, vmid_w, vtrk, top, ton, vc1, vcan0, nb) = \
        measure.read_wrdata(d / "core_slow.txt")
    vdd, vring = zq.corner_value("vdd"), zq.corner_value("vddring")
    # the start, measured over the pre-runs' window: the ring's frequency,
    # C2 against C1, and vcan0 against nb
    f_start = measure.frequency(t, ringd, 0.0, CORE_KICK + CORE_WARM, t_ref)
    w0 = (ts >= CORE_KICK + CORE_WARM) & (ts <= t_ref)
    c2_c1 = float(np.mean(vctrl[w0] - vc1[w0]))
    vcan0_nb = float(np.mean(vcan0[w0] - nb[w0]))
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
    # ck_i's nearest rising edge to each reference edge (a count changes when
    # one crosses a reference edge)
    ck_ref = [r_ck[np.argmin(np.abs(r_ck - x))] - x for x in r_ref[:CORE_CYCLES + 1]]
    ta, tb = r_ref[0], r_ref[CORE_CYCLES]
    dvc1 = float(np.interp(tb, ts, vc1) - np.interp(ta, ts, vc1))
    w = (ts >= ta) & (ts <= tb)
    # the correction: vctrl's mean over the ten cycles against its precharge
    # (the pump's pulses through R1 and onto C1); fb late wants it up
    dv_mean = float(np.trapezoid(vctrl[w], ts[w]) / (ts[w][-1] - ts[w][0]) - vctrl0)
    p = -(vdd * np.trapezoid(ivdd[w], ts[w]) + vring * np.trapezoid(iring[w], ts[w])) / (ts[w][-1] - ts[w][0])
    # the sign of the correction: fb late (mean lag > 0) wants the pump's net
    # charge up, i.e. C1's voltage up over the ten cycles; +1 when it moved
    # that way, -1 when against it (project row core_correction)
    mean_lag = float(np.mean(lags[:CORE_CYCLES]))
    corr_sign = 1 if np.sign(dvc1) == np.sign(mean_lag) and dvc1 != 0 else -1
    print("# ring cycles per reference cycle: " + " ".join(str(c) for c in counts))
    print("# fb behind the reference (ps): " + " ".join(f"{x * 1e12:.1f}" for x in lags))
    print("# ck_i's nearest rising edge after the reference's (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in ck_ref))
    return {
        "core_vctrl0_v": vctrl0,
        "core_kvco_ghz_per_v": k / 1e9,
        "core_kvcan0_ghz_per_v": kc / 1e9,
        "core_pre_err_ppm": (fb_pre / (N * FREF) - 1) * 1e6,
        "core_start_ppm": (f_start / (N * FREF) - 1) * 1e6,
        "core_jump_uv": jump * 1e6,
        "core_c2_c1_uv": c2_c1 * 1e6,
        "core_vcan0_nb_uv": vcan0_nb * 1e6,
        "core_offset0_ps": offset0 * 1e12,
        "ring_cycles_min": min(counts),
        "ring_cycles_max": max(counts),
        "fb_lag_end_ps": lags[-1] * 1e12,
        "vctrl_corr_uv": dv_mean * 1e6,
        "c1_step_uv": dvc1 * 1e6,
        "core_mean_lag_ps": mean_lag * 1e12,
        "corr_sign": corr_sign,
        "power_mw": p * 1e3,
        "core_ms_per_step": zq.ms_per_step(log),
        "core_retries": RETRIES["core"],
    }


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
