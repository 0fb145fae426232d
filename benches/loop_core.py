#!/usr/bin/env python3
"""The loop bench's whole-core runs (benches/loop.py, step 5): ten reference
cycles of the whole transistor zq_core started in lock.  Imported by
benches/loop.py, which calls core_in_lock(band, vctrl_lock, k_fit, p) after
its settling run, with p the fitted model's parameters of the same run
(model.fit); the constants FREF, N, T_MEAS, T_REL and the helpers
lpf_precharge_nodes and stop_words serve that run too.

What runs, in one call of core_in_lock (each transient is zq_core powered
from t = 0 from its operating point with the .ic nodes held (no uic), at
STEP = 5 ps largest step, STEP_FF = 2 ps at ff):
 1. start_op at the settling run's locked vctrl: one .op of the pump's and
    the cancellation path's cells, wired as in zq_core's netlist.  Its
    nodes precharge zq_core's.
 2. Pre-run "offsets" (to 3 ns, no reference): the slow nodes' offsets
    after power-up (vctrl's jump onto C2 and C1, vcan0 against nb, vtrk
    against vmid) and the ring's frequency.
 3. Pre-run "a" (to 4.2 ns, past fb's first edge) at the same vctrl, started
    without those offsets.
 4. start_op at vctrl moved by the ring's error over k_fit (from the last
    operating point as .nodeset); pre-run "set" there (4.2 ns), which also
    times fb's first edge.
 5. start_op at the final precharge, from the frequency against vctrl
    (the fitted ring's gain k_fit) and vcan0's offset (its gain fitted over
    the three pre-runs); ref_delay (zq_pfd alone, 1.2 ns).
 6. The ten cycles' run (44.4 ns), the reference CORE_OFFSET ahead of fb:
    the ring's own cycles (stage 3, differential) between consecutive fb
    rising edges (rows core_count_min, core_count_max), fb's lag behind
    each reference edge, the pump's correction over the ten cycles and its
    sign (row core_correction), and the power over them (row power).
About 11 400 time points at tt and ss, about 28 000 at ff (2 ps; 14 200 at
4 ps from uic, 22 600 at 2.5 ps before that; docs/notes/loop-bench-cpu.md).
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import zq  # noqa: E402
import path  # noqa: E402

FREF = 250e6
N = 16                      # 4.0 GHz: divide by 2 x 8
DIVSEL = {14: (0, 0), 16: (1, 0), 18: (0, 1)}   # (s0, s1)
T_MEAS = 200e-9             # the row's window: the 200 ns after lock
STEP = 5e-12                # 50 steps a cycle at 4 GHz, for the whole-core runs at tt and ss
STEP_FF = 2e-12             # at ff: 5 ps stops ngspice about once a ns of a core run, at any time
                            # of it (docs/notes/loop-bench-cpu.md); 4 ps ran through from uic,
                            # but from the operating point stopped three of four runs (at the
                            # start, the kick and the comparators' first clock: docs/notes/
                            # loop-core-start-op.md); 2 ps, 125 steps a cycle, the ripple
                            # bench's step, ran through
T_REL = 5.0033e-9           # the settling run's divider release (benches/loop.py)
CORE_REL = 3.5033e-9        # the core runs' divider release, off the time-step grids, after the
                            # ring has started (docs/notes/loop-release-convergence.md; the ring
                            # starts by itself at power-up)
BEHAV_DIR = zq.ROOT / "benches" / "behav"
# ten cycles of the whole core
CORE_CYCLES = 10
CORE_OFFSET = 20e-12        # the reference ahead of fb at the start
CORE_KICK = 1e-9            # the ring's kick (the ring starts by itself at power-up, within
                            # 0.1 ns at every corner: the pre-runs' waveforms)
CORE_WARM = 1e-9            # after the kick, the ring at full swing and its frequency read from here
CORE_R0 = 1.0e-9            # the offsets pre-run's window (from CORE_KICK + CORE_WARM)
# start_op: zq_core's instances whose operating point starts the core runs
# (the pump's and the cancellation path's cells), and the nodes kept from it
# (the cancellation path's cells start at the path's own operating point,
# benches/path.py's core_path_op: the mixer's mean current from RF runs, the
# replica at the mixer's null)
OP_CELLS = ("rm1", "rm2", "cm", "xvcr", "xbias", "xpfd", "xcp", "xcpa", "xtrk")
OP_NETS = ("nb", "pb", "up", "upb", "dn", "dnb", "dum", "vmid", "vtrk", "vcan0")
OP_INSIDE = ("xbias", "xvcr", "xpfd", "xcp", "xcpa", "xtrk")


def bits(code, n):
    return [(code >> i) & 1 for i in range(n)]


def core_levels(band, gain=None, divn=N):
    """Every input of zq_core at its level in the core runs (volts); the
    VGA's code is the logic's reset table's entry for the band unless
    gain is given."""
    if gain is None:
        gain = path.vga_table()[band]
    vdd, vring = zq.corner_value("vdd"), zq.corner_value("vddring")
    s0, s1 = DIVSEL[divn]
    levels = {"vdd": vdd, "vddring": vring, "bias_en": vdd, "cp_en": vdd, "hold_trk": vdd,
              "cancel_en": vdd, "hold": 0.0, "det_sel": 0.0, "det_swap": 0.0, "cmp_swap": 0.0}
    levels.update({f"b{i}": x * vdd for i, x in enumerate(bits(band, 4))})
    levels.update({"s0": s0 * vdd, "s1": s1 * vdd})
    levels.update({f"g{i}": x * vdd for i, x in enumerate(bits(gain, 6))})
    for pre, n, code in (("dti", 6, 32), ("dtq", 6, 32), ("ski", 5, 16), ("skq", 5, 16)):
        levels.update({f"{pre}{i}": x * vdd for i, x in enumerate(bits(code, n))})
    return levels


def core_lines():
    """zq_core's element lines (continuations joined), from its netlist."""
    lines, inside = [], False
    for line in (zq.ROOT / "analog" / "zq_core.sp").read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt zq_core"):
            inside = True
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            break
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue                        # the .subckt line's own continuations
        if line.strip() and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise zq.SimError("core_lines: no element lines read from analog/zq_core.sp")
    return lines


def start_op(band, vctrl, guess=None, gain=None):
    """The operating point that starts the core runs, by one .op of the
    pump's cells as zq_core wires them (its netlist's lines, OP_CELLS):
    zq_bias, zq_vcref, zq_pfd (in its reset state: ref and fb low), zq_cp
    (enabled), zq_cpamp, zq_trk (held) and zq_core's vmid divider, with
    vctrl a source at the filter's precharge.  Its nodes precharge the same
    nodes of zq_core, so the pump's replica loop, its amplifier and the bias
    start where they rest instead of at 0 V, and the PFD in its reset state
    (no pulse before the first edge).  The cancellation path starts at its
    own operating point (core_in_lock: benches/path.py's core_path_op).
    guess: an operating point at a nearby vctrl, as .nodeset.  Returns the
    nodes named in OP_NETS and those inside OP_INSIDE, by their names in
    zq_core."""
    levels = core_levels(band, gain)
    levels.update({"ref": 0.0, "fb": 0.0, "vctrl": vctrl})
    keep = [l for l in core_lines() if l.split()[0].lower() in OP_CELLS]
    vdd = levels["vdd"]
    nodeset = {"xpfd.yu": vdd, "xpfd.yd": vdd}
    nodeset.update(guess or {})
    body = "".join(f"V{n} {n} 0 {v:.6f}\n" for n, v in levels.items()) \
        + f"Vss vss 0 0\nVrf vrf 0 {vdd / 2:.6f}\n" \
        + "\n".join(keep) + "\n.nodeset " \
        + " ".join(f"v({n})={v:.6f}" for n, v in sorted(nodeset.items())) + """
.option rshunt=1e10
.control
op
print all
.endc
"""
    cells = ["zq_bias", "zq_vcref", "zq_pfd", "zq_cp", "zq_cpamp", "zq_trk"]
    figs, log, d = zq.run(body, "loop_start_op", cells=cells)
    op = {n: v for n, v in figs.items()
          if n in OP_NETS or n.split(".")[0] in OP_INSIDE and "." in n}
    if not {"vcan0", "nb", "vtrk", "vmid", "xcp.g"} <= set(op):
        raise zq.SimError("start_op: the operating point lacks vcan0, nb, vtrk, vmid or xcp.g")
    if max(op.get("up", vdd), op.get("dn", vdd)) > 0.1 * vdd:
        raise zq.SimError(f"start_op: the PFD is not in its reset state (up {op.get('up')}, "
                          f"dn {op.get('dn')})")
    return op


# the whole-core runs' waveforms (pre_run and core_in_lock read them)
CORE_SAVE = """let ringd = v(xcore.p3) - v(xcore.n3)
wrdata core_fast.txt v(ck_i) ringd
wrdata core_slow.txt v(xcore.vctrl) v(ref) v(fb) v(inwin) i(vvdd) i(vvddring) v(xcore.vcan) v(xcore.vmid) v(xcore.vtrk) v(xcore.top) v(xcore.ton) v(xcore.xlpf.nc1) v(xcore.vcan0) v(xcore.nb)"""


def core_body(band, vctrl0, tstop, t_ref, rest, jump=0.0, gain=None, divn=N, deck=None):
    """zq_core from t = 0 at its own operating point: every input at its
    level from the start (and in .ic), every node of rest (start_op's, with
    the pre-runs' corrections) at its value in .ic, the loop filter at
    vctrl0; no uic: the operating point solves every other node with
    those held (with uic a node left out started at 0 V: zq_cp's Cc to vdd
    then started 0.7 V off, docs/notes/core-ten-cycles-start.md, and the
    devices' internal nodes of zq_oscan's and zq_vga's long gates on nb
    kicked nb by about 46 mV at tt, which the bias kept for tens of
    nanoseconds: docs/notes/loop-core-start-op.md).  The ring is kicked at CORE_KICK
    and the divider released at CORE_REL; the reference's first rising edge is
    at t_ref (None: no reference, a pre-run; the PFD's dn then stays high
    from fb's first edge and the run is not read past it).  jump: vctrl's
    own node (C2) starts this much below vctrl0 (pre_run: what comes onto
    it after t = 0; C2 then shares it with C1 through R1, over R1 C2 =
    8 ns).  In lock C2 and C1 sit at the same voltage: so they do after
    that step.  deck (the ripple bench's): "sub", a subcircuit in the place
    of zq_core with its ports, defined by "defs"; "vddring", the ring
    supply's source in the place of its level; "extra", lines added (its
    step pacing); "save", the control lines in the place of the wrdata
    lines (CORE_SAVE); "step", the run's one time step (default
    core_step())."""
    deck = deck or {}
    h = deck.get("step") or core_step()
    levels = core_levels(band, gain, divn)
    lpf = lpf_precharge_nodes(set())
    ic = dict(rest)
    ic.update({n: vctrl0 - (jump if n == "vctrl" else 0.0) for n in lpf})
    ics = " ".join(f"v(xcore.{n})={v:.6f}" for n, v in sorted(ic.items()))
    ics += " " + " ".join(f"v({n})={v:.5f}" for n, v in levels.items() if v != 0)
    src = "".join(f"V{n} {n} 0 {deck['vddring'] if n == 'vddring' and 'vddring' in deck else f'{v:.5f}'}\n"
                  for n, v in levels.items())
    k0 = CORE_KICK
    # the reference through 1 kohm onto 5 fF, the edge of an input buffer
    # (ideal pulse corners on the PFD's gates stop ngspice more often:
    # docs/notes/pfd-step-size.md)
    ref = "0" if t_ref is None else \
        f"PULSE(0 {{vdd}} {t_ref - 10e-12:.5e} 20p 20p 1.98n 4n)"
    save = deck.get("save", CORE_SAVE)
    body = "$RECEIVER\n" + zq.parents("zq_ring", "zq_rdelay", "zq_core") + deck.get("defs", "") \
        + src + f"""
Vref refi 0 {ref}
Rref refi ref 1k
Cref ref 0 5f
Vkick kick 0 PWL(0 0 {k0:.5e} 0 {k0 + 20e-12:.5e} {{vdd}} {k0 + 0.5e-9:.5e} {{vdd}} {k0 + 0.52e-9:.5e} 0)
Vrst div_rstb 0 PWL(0 0 {CORE_REL:.4e} 0 {CORE_REL + 20e-12:.4e} {{vdd}})
Vcclk cmp_clk 0 PULSE(0 {{vdd}} 6n 20p 20p 7.98n 16n)
Xcore vdd vddring 0 ref bias_en kick b0 b1 b2 b3 s0 s1 hold hold_trk cp_en div_rstb cancel_en
+ g0 g1 g2 g3 g4 g5 dti0 dti1 dti2 dti3 dti4 dti5 ski0 ski1 ski2 ski3 ski4
+ dtq0 dtq1 dtq2 dtq3 dtq4 dtq5 skq0 skq1 skq2 skq3 skq4 det_sel det_swap cmp_clk cmp_swap
+ ck_i ck_ib ck_q ck_qb fb inwin trk_hi trk_lo cmp_quad cmp_duty {deck.get("sub", "zq_core")}
{deck.get("extra", "")}.ic {ics}
.option method=trap rshunt=1e10
.tran {h:.3e} {tstop:.4e} 0 {h:.3e}
.control
run
{save}
rusage all
.endc
"""
    return body, zq.leaf_cells()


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
    run at that corner all the same, so the step is chosen so that no rerun
    is needed (STEP, STEP_FF)."""
    try:
        return zq.run(body, name, cells=leaf)
    except zq.SimError as e:
        if "Timestep too small" not in str(e):
            raise
        RETRIES["core"] += 1
        h = core_step()
        print(f"# {name}: {stop_words(e)}; once more with {h / 2:.2g} s steps", file=sys.stderr)
        fine = body.replace(f".tran {h:.3e} ", f".tran {h / 2:.3e} ").replace(
            f" 0 {h:.3e}\n", f" 0 {h / 2:.3e}\n")
        return zq.run(fine, name + "_fine", cells=leaf)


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


def pre_run(band, vctrl0, tag, rest, c1_c2, jump=0.0, tstop=None, deck=None):
    """zq_core as in the ten cycles' run up to the reference's first edge,
    with no reference (core_body with rest as its start).  Returns a dict:
    the ring's frequency (stage 3, differential) and vctrl's mean over the
    window from CORE_WARM after the kick to fb's first rising edge after the
    divider's release (where the ten cycles start), and that edge's time;
    the offsets of the three slow nodes the ring hangs on, over the same
    window: vctrl's jump (the charge that came onto C2 and C1 after t = 0,
    in volts on C2, with c1_c2 the fitted C1 / C2), and vcan0 less nb's
    mean and vtrk less vmid's mean (the levels that zq_vcref's 400 kohm and
    zq_trk's hold switch pull them to, with time constants of 0.4 us and
    tens of ns).  (The window ends at fb's edge: with no reference, that
    edge leaves the PFD's dn high and the pump pulls vctrl down.)  tstop: a
    shorter run, whose window ends there (no fb edge)."""
    short = tstop is not None
    tstop = tstop or CORE_REL + 0.7e-9     # fb's first edge comes 0.33 to 0.38 ns after release
    body, leaf = core_body(band, vctrl0, tstop, None, rest, jump=jump, deck=deck)
    figs, log, d = run_core(body, f"{(deck or {}).get('prefix', 'loop')}_pre_{tag}", leaf)
    t, (ck, ringd) = measure.read_wrdata(d / "core_fast.txt")
    ts, cols = measure.read_wrdata(d / "core_slow.txt")
    vctrl, vmid, vtrk, vc1, vcan0, nb = (cols[i] for i in (0, 7, 8, 11, 12, 13))
    vdd = zq.corner_value("vdd")
    t0, t1 = CORE_KICK + CORE_WARM, tstop
    out = {"ms_per_step": zq.ms_per_step(log)}
    if not short:
        fb_edges = measure.crossings(ts, cols[2], vdd / 2, "rise")
        fb_edges = fb_edges[fb_edges > CORE_REL]
        if len(fb_edges) == 0:
            raise zq.SimError(f"pre-run {tag}: no fb edge after the divider's release")
        t1 = out["t_fb"] = float(fb_edges[0])
    out["f"] = measure.frequency(t, ringd, 0.0, t0, t1)
    w = (ts >= t0) & (ts <= t1)

    def mean(v):
        return float(np.trapezoid(v[w], ts[w]) / (ts[w][-1] - ts[w][0]))
    out["vctrl"] = mean(vctrl)
    # C1 takes its share of the jump through R1 (R1 C2 = 8 ns)
    out["jump"] = mean(vctrl) - (vctrl0 - jump) + c1_c2 * (mean(vc1) - vctrl0)
    out["vcan0_err"] = mean(vcan0) - mean(nb)
    out["vcan0_jump"] = mean(vcan0) - rest["vcan0"]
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


# ---------------------------------------------------------------- core in lock

def start_in_lock(band, vctrl_lock, k_fit, c1_c2, deck=None, offset=CORE_OFFSET,
                  path_tol=path.SECANT_TOL, path_nmax=path.SECANT_MAX):
    """The whole core's start in lock (core_in_lock's, and the ripple
    bench's with its own deck): the pump's and the path's operating point,
    the three pre-runs and the final precharge; the reference's first edge
    offset ahead of fb's.  Returns dict(vctrl0, rest, jump, t_ref, runs
    (the three pre-runs' figures), k, kc, fb_pre)."""
    op = start_op(band, vctrl_lock)
    rest = dict(op)
    # the cancellation path at its operating point (the replica at the
    # mixer's null, from RF runs of the ring at this vctrl: benches/path.py)
    rest.update(path.core_path_op(zq.corner_name(), band, vctrl_lock, path.vga_table()[band],
                                  log=lambda *a: print(*a, file=sys.stderr), tol=path_tol,
                                  nmax=path_nmax))
    # at rest vcan0 and vtrk sit this far from nb and vmid (leakage through
    # zq_vcref's switch, zq_trk's output through its hold switch)
    d_can, d_trk = op["vcan0"] - op["nb"], op["vtrk"] - op["vmid"]

    def op_at(v):
        # the operating point at the next precharge (from the last as its
        # guess); vcan0 (with zq_vcref's nf) and vtrk keep the levels the
        # pre-runs set them to
        return {n: x for n, x in start_op(band, v, guess=op).items()
                if n not in ("vcan0", "xvcr.nf", "vtrk")}

    def set_vcan0(v):
        # vcan0 is zq_vcref's follower output: its filtered input nf, which
        # settles through 400 kohm, moves with it, or the follower pulls
        # vcan0 back to where nf starts within nanoseconds
        if "xvcr.nf" in rest:
            rest["xvcr.nf"] += v - rest["vcan0"]
        rest["vcan0"] = v

    def settle(r):
        # the next run starts vcan0 and vtrk lower by their offsets from nb
        # and vmid, and C2 lower than C1 by the jump (core_body): each then
        # sits at its rest level once the ring runs, as in lock
        set_vcan0(rest["vcan0"] - (r["vcan0_err"] - d_can))
        rest["vtrk"] -= r["vtrk_err"] - d_trk
        return r["jump"]
    # a short first run reads the offsets (vcan0's, about 4 mV, moves the
    # ring by about 1.5 %); the next two start without most of them
    r0 = pre_run(band, vctrl_lock, "offsets", rest, c1_c2,
                 tstop=CORE_KICK + CORE_WARM + CORE_R0, deck=deck)
    jump = settle(r0)
    ra = pre_run(band, vctrl_lock, "a", rest, c1_c2, jump, deck=deck)
    jump = settle(ra)
    vctrl_b = vctrl_lock + (N * FREF - ra["f"]) / k_fit
    rest.update(op_at(vctrl_b))
    rb = pre_run(band, vctrl_b, "set", rest, c1_c2, jump, deck=deck)
    jump = settle(rb)
    # the ring's frequency against its two slow inputs, from the three runs:
    # f = f0 + Kv (vctrl's mean) + Kc (vcan0's offset from its rest), with Kv
    # the fitted ring's (k_fit): vcan0 is zq_vcref's follower, its offset now
    # settles with nb and moves little between the runs, so a fit of Kv as
    # well was ill-conditioned (Kv 0.76 against the fitted ring's 1.68 GHz/V at ss);
    # a few tenths of a mV left on vcan0 move the ring as much as the step in
    # vctrl between the last two runs (Kc is some 7 times Kv), so a secant in
    # vctrl alone was off by half
    runs = (r0, ra, rb)
    a = np.array([[1.0, r["vcan0_err"] - d_can] for r in runs])
    y = np.array([r["f"] - k_fit * r["vctrl"] for r in runs])
    if np.ptp(a[:, 1]) < 1e-6:
        kc = 0.0                 # vcan0's offset the same in every run: f0 alone
        f0 = float(np.mean(y))
    else:
        (f0, kc), *_ = np.linalg.lstsq(a, y, rcond=None)
    k = k_fit
    if k <= 0:
        raise zq.SimError(f"core oscillator gain {k:.3g} Hz/V is not positive in band {band}")
    print("# core pre-runs (f GHz, vctrl V, vcan0 - nb mV): " + "; ".join(
        f"{r['f'] / 1e9:.6f} {r['vctrl']:.5f} {1e3 * r['vcan0_err']:+.4f}" for r in runs)
        + f"; Kv {k / 1e9:.3f} GHz/V (fitted ring), Kc {kc / 1e9:.3f} GHz/V", file=sys.stderr)
    fb_pre, t_fb0 = rb["f"], rb["t_fb"]
    # the ten cycles start with vcan0 at its rest (settle): the precharge
    # moves by what vctrl's mean has to move
    vctrl0 = vctrl_b + (N * FREF - fb_pre + kc * (rb["vcan0_err"] - d_can)) / k
    rest.update(op_at(vctrl0))

    # vcan0's and vctrl's jumps and nb change with vctrl (at ss vcan0's jump
    # moved 0.4 mV over 30 mV of vctrl, 0.5 % of the ring): for the ten
    # cycles they are taken along the line through the last two runs, at
    # the final vctrl
    def at_v0(key):
        x = rb["vctrl"] + (vctrl0 - vctrl_b)
        return rb[key] + (rb[key] - ra[key]) / (rb["vctrl"] - ra["vctrl"]) * (x - rb["vctrl"])
    set_vcan0(at_v0("nb") + d_can - at_v0("vcan0_jump"))
    jump = at_v0("jump")
    # fb's first edge at the final precharge: the two timed runs' edges,
    # along the line in their frequencies, at 4 GHz (the ring runs from
    # the kick, about 1.1 ps per 250 ppm); if the edges are a ring cycle
    # apart (the divider caught another ring edge), the time from the kick
    # scaled
    if abs(rb["t_fb"] - ra["t_fb"]) < 0.25 / (N * FREF) and abs(fb_pre - ra["f"]) > 1e5:
        t_fb0 += (rb["t_fb"] - ra["t_fb"]) / (fb_pre - ra["f"]) * (N * FREF - fb_pre)
    else:
        t_fb0 = CORE_KICK + (t_fb0 - CORE_KICK) * fb_pre / (N * FREF)
    # the reference's source leads by CORE_OFFSET and the delay of its
    # 1 kohm / 5 fF into the PFD, so ref itself leads fb's first edge by
    # CORE_OFFSET (offset0 is measured there)
    t_ref = t_fb0 - offset - ref_delay()
    return dict(vctrl0=vctrl0, rest=rest, jump=jump, t_ref=t_ref, runs=runs, k=k, kc=kc,
                fb_pre=fb_pre)


def core_in_lock(band, vctrl_lock, k_fit, p):
    """Ten reference cycles of the whole transistor zq_core started in lock
    with the reference CORE_OFFSET ahead of fb.  band, vctrl_lock: the
    settling run's band and locked vctrl; k_fit: the slope of the ring's
    fitted table there (Hz/V); p: the fitted model's parameters of the same
    run (model.fit), of which the filter's P_C1 and P_C2.
    The start: the pump's and the path's operating point (start_op) at
    each precharge,
    and three pre-runs (pre_run: the same deck up to the reference's first
    edge, with no reference): a short one at vctrl_lock that reads the slow
    nodes' offsets; one at the same vctrl started without them; one at that
    corrected by k_fit, which also times fb's first edge.  Each gives the
    ring's frequency, vctrl's mean and vcan0's offset over the window before
    the ten cycles; the precharge is then corrected once more along the
    core's own gains from the three.
    Figures: the start, measured in the ten cycles' run over the pre-runs'
    window before the reference's first edge (the ring's frequency, C2
    against C1, vcan0 against nb); the ring's own cycles (stage 3,
    differential) between consecutive fb rising edges; fb's lag behind each
    reference edge; vctrl's mean over the ten cycles against its precharge;
    C1's voltage step (the pump's correction) and its sign; the power."""
    c1_c2 = float(p["P_C1"]) / float(p["P_C2"])
    st = start_in_lock(band, vctrl_lock, k_fit, c1_c2)
    vctrl0, rest, jump, t_ref = st["vctrl0"], st["rest"], st["jump"], st["t_ref"]
    runs, k, kc, fb_pre = st["runs"], st["k"], st["kc"], st["fb_pre"]
    tstop = t_ref + CORE_CYCLES / FREF + 0.5e-9     # room for fb's last edge when it lags
    body, leaf = core_body(band, vctrl0, tstop, t_ref, rest, jump=jump)
    figs, log, d = run_core(body, "loop_core", leaf)
    t, (ck, ringd) = measure.read_wrdata(d / "core_fast.txt")
    ts, (vctrl, ref, fbw, inwin, ivdd, iring, vcan, vmid_w, vtrk, top, ton, vc1, vcan0, nb) = \
        measure.read_wrdata(d / "core_slow.txt")
    vdd, vring = zq.corner_value("vdd"), zq.corner_value("vddring")
    # the start, measured over the pre-run's window: the ring's frequency,
    # C2 against C1, and vcan0 against nb
    f_start = measure.frequency(t, ringd, 0.0, CORE_KICK + CORE_WARM, t_ref)
    w0 = (ts >= CORE_KICK + CORE_WARM) & (ts <= t_ref)
    c2_c1 = float(np.mean(vctrl[w0] - vc1[w0]))
    vcan0_nb = float(np.mean(vcan0[w0] - nb[w0]))
    r_ref = measure.crossings(ts, ref, vdd / 2, "rise")
    r_ref = r_ref[r_ref >= t_ref - 50e-12]
    if len(r_ref) < CORE_CYCLES + 1:
        raise zq.SimError(f"loop_core: {len(r_ref)} reference edges, need {CORE_CYCLES + 1}")
    r_fb = measure.crossings(ts, fbw, vdd / 2, "rise")
    r_fb = r_fb[r_fb > r_ref[0] - 1e-9]
    if len(r_fb) < CORE_CYCLES + 1:
        raise zq.SimError(f"loop_core: {len(r_fb)} fb edges from the reference's first, "
                          f"need {CORE_CYCLES + 1}")
    offset0 = r_fb[0] - r_ref[0]
    if abs(offset0 - CORE_OFFSET) > 0.25 / (N * FREF):
        raise zq.SimError(f"loop_core: fb's first edge {offset0 * 1e12:.1f} ps after the "
                          f"reference's, placed at {CORE_OFFSET * 1e12:.0f} ps: not started "
                          "in lock (the divider caught another ring edge?)")
    # the ring's own cycles between consecutive fb rising edges (fb = ring / N:
    # the divider's count, whatever the reference's phase)
    r_ring = measure.crossings(t, ringd, 0.0, "rise")
    fbe = r_fb[:CORE_CYCLES + 1]
    counts = [int(np.sum((r_ring >= a) & (r_ring < b))) for a, b in zip(fbe[:-1], fbe[1:])]
    # fb's lag behind each reference edge (the nearest fb edge)
    lags = [r_fb[np.argmin(np.abs(r_fb - x))] - x for x in r_ref[:CORE_CYCLES + 1]]
    # ck_i's rising edge nearest each reference edge, signed (+: after it)
    r_ck = measure.crossings(t, ck, vdd / 2, "rise")
    ck_ref = [r_ck[np.argmin(np.abs(r_ck - x))] - x for x in r_ref[:CORE_CYCLES + 1]]
    ta, tb = r_ref[0], r_ref[CORE_CYCLES]
    dvc1 = float(np.interp(tb, ts, vc1) - np.interp(ta, ts, vc1))
    w = (ts >= ta) & (ts <= tb)
    # the correction: vctrl's mean over the ten cycles against its precharge
    # (the pump's pulses through R1 and onto C1); fb late wants it up
    dv_mean = float(np.trapezoid(vctrl[w], ts[w]) / (ts[w][-1] - ts[w][0]) - vctrl0)
    pw = -(vdd * np.trapezoid(ivdd[w], ts[w]) + vring * np.trapezoid(iring[w], ts[w])) \
        / (ts[w][-1] - ts[w][0])
    # the sign of the correction: fb late (mean lag > 0) wants the pump's net
    # charge up, i.e. C1's voltage up over the ten cycles; +1 when it moved
    # that way, -1 when against it (project row core_correction)
    mean_lag = float(np.mean(lags[:CORE_CYCLES]))
    corr_sign = 1 if np.sign(dvc1) == np.sign(mean_lag) and dvc1 != 0 else -1
    print("# ring cycles (stage 3) between consecutive fb rising edges: "
          + " ".join(str(c) for c in counts))
    print("# fb behind the reference (ps): " + " ".join(f"{x * 1e12:.1f}" for x in lags))
    print("# ck_i's rising edge nearest the reference's, signed (ps, + after it): "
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
        "power_mw": pw * 1e3,
        "core_ms_per_step": max([r["ms_per_step"] for r in runs] + [zq.ms_per_step(log)]),
        "core_retries": RETRIES["core"],
    }
