"""The cancellation path at its operating point, its gain over bands and its
enable step (review S1, S2, DR-4, DR-7, R6, R8; architecture, bench "path").

    python3 benches/path.py [--corner tt] [--seeds 20]

The path: zq_rdelay (the replica, on ring stage 1) -> zq_mixer -> zq_tia
with zq_oscan (whose slow integrator holds the replica at the mixer's null
through the replica's vcan legs, vrep) -> zq_vga (its unit current from a
capacitor switched at the ring's rate, ckp/ckn) -> vcan of the I and Q
zq_dcell.  Every figure below is measured by an ngspice run at the corner
(benches/zq.py); nothing is read from another corner or another bench.

1. rings   one run per band (all 16), vctrl = vtrk = vdd/2, the ring with
           zq_core's four stage loads (I cell into zq_iqbuf, zq_rdelay with
           the mixer, Q cell, divider buffer): the band's frequency, the I
           cell's delay at its vcan = vcan0 - DV and, after a step, + DV
           (kd, ps/V), and the mixer's mean output current with its outputs
           held at the TIA's input level and vrep = vcan0 (the mixer's DC
           before the delay loop acts).  The bands nearest 3.5, 4.0 and
           4.5 GHz are this corner's picks.
2. dc      at each pick: the mixer's mean current at two more vrep (RF
           runs), a Norton source per IF node with the current linear in
           vrep (a controlled source: the replica and mixer linearised),
           one .op of zq_tia, zq_oscan and zq_vga closed through it: vrep;
           an RF run at that vrep checks the current and a secant step
           repeats until the current agrees (SECANT_TOL, at most
           SECANT_MAX runs).  The quiet rail at -5 % and +5 % at the 4.0 GHz
           pick.  Every node against its range: the TIA's outputs, vrep
           (the canceller's state), the VGA's vo, vcan.
3. mm      the same .op with NSEEDS copies of zq_tia, zq_oscan and zq_vga in
           one deck, each drawing its own delvtrand (mmsig = 15 mV, a fixed
           seed): each node against its range for every copy, at the
           4.0 GHz pick.
4. gain    for every band, the table's code (rtl/zq_regs.sv's generated
           reset table): conversion (zq_mixer + zq_tia + zq_oscan, full-swing
           squares at the band's frequency, as benches/canc_gain.py), G at
           100 MHz into the I/Q cells' vcan with the clock at the band's
           frequency (a transient and a lock-in fit), kd from (1): path
           gain = |conv| x G x |kd| and its phase at 100 MHz against exact
           cancellation (the TIA, canceller and VGA, the sign included: a
           path of the wrong sign reads 180 degrees).
5. range   DR-7: the ring's supply sensitivity at the 4.0 GHz pick (two runs
           5 mV either side of vddring) gives the tap excursion for 5 mV at
           100 MHz; the I cell's delay at vcan0 +- the swing vcan keeps
           (the VGA's output range less the worst vo offset of (3)).
6. noise   .noise of the path at its operating point: vcan's noise from
           100 kHz to 125 MHz times |kd|, ps rms (R8's line 0.8 ps).
7. enable  DR-4: cancel_en switched on at t = EN_AT in a deck of the ring,
           the replica, mixer, TIA, canceller, VGA and the I cell into
           zq_iqbuf (no loop), started at the .op of (2); ck_i's edges
           against a run with cancel_en held off: the step after 100 ns.

Bad input is an error with its reason, never a figure: a ring that does
not oscillate, an .op that does not converge, a secant that does not close,
a missing figure (exit 1).
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import zq  # noqa: E402

TARGETS = (3.5, 4.0, 4.5)        # GHz
TSTEP = 5e-12
SETTLE = 1.4e-9                  # the ring's start and the kick, then read
WIN = 1.6e-9                     # each read window: three periods of band 15 at ss
STEP_AT = SETTLE + WIN           # the I cell's vcan steps here
STEP_GAP = 0.3e-9
TSTOP = STEP_AT + STEP_GAP + WIN
DV = 0.020                       # the I cell's vcan either side of vcan0 for kd
SECANT_TOL = 0.05                # uA: the linearised mixer current against the RF run's
SECANT_MAX = 4
NSEEDS = 20
MMSIG = 0.015
USE_MAX = 2.0 / 3.0


def bits(code, n=4):
    return [(code >> k) & 1 for k in range(n)]


# ---------------------------------------------------------------- the table

def vga_table():
    """The sixteen reset codes of rtl/zq_regs.sv's generated table (band 0
    first)."""
    text = (zq.ROOT / "rtl" / "zq_regs.sv").read_text()
    m = re.search(r"VGA_TABLE_RESET\s*=\s*\{([^}]*)\}", text)
    if not m:
        raise zq.SimError("rtl/zq_regs.sv: no VGA_TABLE_RESET")
    codes = [int(x) for x in re.findall(r"6'd(\d+)", m.group(1))]
    if len(codes) != 16:
        raise zq.SimError(f"rtl/zq_regs.sv: VGA_TABLE_RESET has {len(codes)} entries, not 16")
    return codes[::-1]           # the concatenation lists band 15 first


# ---------------------------------------------------------------- the rings

RING = """
Vring vddring 0 {vddring}
Vq vddq 0 {VDDQ}
Vc vc 0 {VCTRL}
Vt vtrk 0 {VCTRL}
Vcan vcan0 0 {VCAN0}
Vcl vcanl 0 PWL(0 {VCL0} {STEP_AT} {VCL0} {STEP_END} {VCL1})
Vrep vrep 0 {VREP}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 {B0}
Vb1 b1 0 {B1}
Vb2 b2 0 {B2}
Vb3 b3 0 {B3}
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
* stage 0: the I cell (its own vcan) into zq_iqbuf at mid codes, as in zq_core
XI vddq 0 p0 n0 dip din vc vtrk vcanl 0 b0 b1 b2 b3 zq_dcell
Vmd vmd 0 {vdd/2}
Vhi hi 0 {vdd}
XBI vddq 0 dip din cki ckib 0 0 0 0 0 hi 0 0 0 0 hi zq_iqbuf
* stage 1: the replica with its tap buffer, and the mixer with its outputs
* held at the TIA's input level (their currents are the mixer's output)
Xrd vddq 0 p1 n1 tapp tapn rdp rdn vc vtrk vcan0 vrep b0 b1 b2 b3 zq_rdelay
Xmix tapp tapn rdp rdn ifp ifn 0 zq_mixer
Vifp ifp 0 {VIF}
Vifn ifn 0 {VIF}
* stage 2: the Q cell; stage 3: the divider buffer
XQ vddq 0 p2 n2 dqp dqn vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XD vddq 0 p3 n3 dbp dbn vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
"""
RING += "".join(f"Cw_{n} {n} 0 {{cwire}}\n" for n in
                "p0 n0 p1 n1 p2 n2 p3 n3 dip din cki ckib tapp tapn rdp rdn dqp dqn dbp dbn".split())


class Ring:
    """One ngspice session of ring runs at the corner."""

    def __init__(self, corner, vdd, vcan0, vif):
        self.corner, self.vdd, self.vcan0, self.vif = corner, vdd, vcan0, vif

    def body(self, runs, name):
        ctl = [".control", "option method=trap"]
        for i, r in enumerate(runs):
            for k, b in enumerate(bits(r["band"])):
                ctl.append(f"alter vb{k} dc = {b * self.vdd:.4f}")
            ctl.append(f"alter vrep dc = {r.get('vrep', self.vcan0):.5f}")
            ctl.append(f"alter vq dc = {r.get('vddq', self.vdd):.5f}")
            ctl.append(f"alter vring dc = {r.get('vddring', zq.corner_value('vddring', self.corner)):.5f}")
            v0, v1 = r.get("vcl", (self.vcan0 - DV, self.vcan0 + DV))
            ctl.append(f"alter @vcl[pwl] = [ 0 {v0:.5f} {STEP_AT:.4e} {v0:.5f} "
                       f"{STEP_AT + 50e-12:.4e} {v1:.5f} ]")
            ctl.append(f"tran {TSTEP:g} {r.get('tstop', TSTOP):.4e} 0 {TSTEP:g}")
            ctl.append(f"wrdata {name}_{i}.txt v(p0)-v(n0) v(dip)-v(din) v(tapp)-v(tapn) "
                       "i(vifp) i(vifn)")
            ctl.append("destroy all")
        ctl += ["rusage all", ".endc"]
        vdd = self.vdd
        src = (RING.replace("{VDDQ}", f"{vdd:.5f}").replace("{VCTRL}", f"{vdd / 2:.5f}")
               .replace("{VCAN0}", f"{self.vcan0:.5f}").replace("{VREP}", f"{self.vcan0:.5f}")
               .replace("{VIF}", f"{self.vif:.5f}")
               .replace("{VCL0}", f"{self.vcan0:.5f}").replace("{VCL1}", f"{self.vcan0:.5f}")
               .replace("{STEP_AT}", f"{STEP_AT:.4e}").replace("{STEP_END}", f"{STEP_AT + 50e-12:.4e}")
               .replace("{B0}", "0").replace("{B1}", "0").replace("{B2}", "0").replace("{B3}", "0"))
        return zq.parents("zq_ring", "zq_rdelay") + src + "\n".join(ctl) + "\n"

    def run(self, runs, name):
        """Per run: read_ring's figures; and ngspice's ms a time point."""
        _, log, d = zq.run(self.body(runs, name), name, corner=self.corner)
        return [read_ring(d / f"{name}_{i}.txt", r, self.vdd, f"{name} run {i}")
                for i, r in enumerate(runs)], zq.ms_per_step(log)


def read_ring(path, r, vdd, what):
    """One ring run's waveform file (t, stage 0, the I cell's output, the
    tap, i(vifp), i(vifn)): dict(f, d_lo, d_hi (the I cell's delay in each
    window), i_dc (the mixer's mean output current ifp - ifn over whole LO
    periods of the first window, A), i_cm).  A ring that does not
    oscillate, or a frequency that moves between the windows, is an error."""
    t, cols = measure.read_wrdata(path)
    if len(cols) != 5:
        raise zq.SimError(f"{what}: {len(cols)} waveforms, expected 5")
    vin, vout, vlo, ip, inn = cols
    late = t >= SETTLE
    if not late.any() or np.ptp(vin[late]) < 0.6 * vdd or np.ptp(vout[late]) < 0.6 * vdd:
        raise zq.SimError(f"{what}: the ring does not oscillate")
    wa = (SETTLE, STEP_AT)
    wb = (STEP_AT + STEP_GAP, r.get("tstop", TSTOP))
    f = measure.frequency(t, vin, 0.0, *wa)
    res = dict(f=f, d_lo=cell_delay(t, vin, vout, *wa), d_hi=None)
    if wb[1] > wb[0] + 0.5 * WIN:
        fb = measure.frequency(t, vin, 0.0, *wb)
        if abs(fb / f - 1) > 0.01:
            raise zq.SimError(f"{what}: the ring's frequency moved {100 * (fb / f - 1):.2f} % "
                              "between the windows")
        res["d_hi"] = cell_delay(t, vin, vout, *wb)
    lo = measure.crossings(t, vlo, 0.0, "rise")
    lo = lo[(lo >= wa[0]) & (lo <= wa[1])]
    if len(lo) < 3:
        raise zq.SimError(f"{what}: fewer than two LO periods in the first window")
    sel = (t >= lo[0]) & (t <= lo[-1])
    span = t[sel][-1] - t[sel][0]
    # a voltage source's current is the current into its + node from the
    # circuit: the mixer's output into ifp is +i(vifp)
    res["i_dc"] = float(np.trapz((ip - inn)[sel], t[sel]) / span)
    res["i_cm"] = float(np.trapz((ip + inn)[sel] / 2, t[sel]) / span)
    return res


def op_run(body, name, corner, want=(), cells=None):
    """One .op deck: its printed figures.  An operating point that ngspice
    cannot find is an error that says so."""
    try:
        figs, log, d = zq.run(body, name, corner=corner, want=want, cells=cells)
    except zq.SimError as e:
        msg = str(e)
        if re.search(r"(?i)operating point could not|dc solution failed|op simulation\(s\) aborted|"
                     r"gmin stepping failed|source stepping failed", msg + _log_of(name)):
            raise zq.SimError(f"{name}: the .op does not converge ({msg[:200]})") from None
        raise
    return figs, log, d


def _log_of(name):
    p = zq.rundir(name) / f"{name}.log"
    return p.read_text() if p.exists() else ""


def cell_delay(t, vin, vout, t0, t1):
    """Mean delay from the ring stage's crossings to the I cell's (both edges)."""
    ds = []
    for edge in ("rise", "fall"):
        ti = measure.crossings(t, vin, 0.0, edge)
        to = measure.crossings(t, vout, 0.0, edge)
        for x in ti[(ti >= t0) & (ti <= t1)]:
            nxt = to[to > x]
            if len(nxt) and nxt[0] <= t1:
                ds.append(nxt[0] - x)
    if len(ds) < 4:
        raise zq.SimError("too few I-cell edges in a window")
    return float(np.mean(ds))


# ---------------------------------------------------------------- the operating point

def mixer_r(corner):
    """The mixer's series resistor (zq_mixer's Rp) at the corner, ohm: the
    Norton resistance of each IF node (its switches' few tens of ohms left
    out: the TIA's input is a virtual ground, so this only sets how the
    input's common mode follows)."""
    for line in (zq.ROOT / "analog" / "zq_mixer.sp").read_text().splitlines():
        w = line.split()
        if w and w[0] == "Rp":
            m = re.match(r"\{([\d.]+)([kK]?)\*rfac\}", w[3])
            if m:
                return float(m.group(1)) * (1e3 if m.group(2) else 1.0) * zq.corner_value("rfac", corner)
    raise zq.SimError("analog/zq_mixer.sp: no Rp {R*rfac} line")


# zq_bias, zq_vcref (hold low), zq_tia and zq_oscan as zq_core wires them;
# the mixer as a Norton source per IF node: the RF run's mean current, linear
# in vrep (the replica and mixer linearised: controlled sources of the bench,
# not of a cell), beside its resistance to the IF level the RF run held
PATH_OP = """
Vdd vdd{S} 0 {VDDQ}
Vhold hold{S} 0 0
Xbias{S} vdd{S} 0 vdd{S} nb{S} pb{S} zq_bias
Xvcr{S} nb{S} hold{S} vcan0{S} 0 zq_vcref
Xtia{S} vdd{S} 0 tiap{S} tian{S} top{S} ton{S} nb{S} zq_tia
Xosc{S} vdd{S} 0 top{S} ton{S} tiap{S} tian{S} nb{S} vrep{S} zq_oscan
Inp{S} 0 tiap{S} DC {IP0}
Inn{S} 0 tian{S} DC {IN0}
Gnp{S} 0 tiap{S} vrep{S} 0 {KP}
Gnn{S} 0 tian{S} vrep{S} 0 {KN}
Rnp{S} tiap{S} vifp{S} {RM}
Rnn{S} tian{S} vifp{S} {RM}
Vifp{S} vifp{S} 0 {VIF}
Cw_nb{S} nb{S} 0 {cwire}
Cw_vcan0{S} vcan0{S} 0 {cwire}
Cw_tiap{S} tiap{S} 0 {cwire}
Cw_tian{S} tian{S} 0 {cwire}
Cw_top{S} top{S} 0 {cwire}
Cw_ton{S} ton{S} 0 {cwire}
Cw_vrep{S} vrep{S} 0 {cwire}
"""


class Norton:
    """The mixer's output as the .op sees it: per IF node i = i0 + k (vrep -
    v0) into the node, and RM to vif.  i_dc is ifp - ifn, i_cm their mean."""

    def __init__(self, v0, i_dc, i_cm, k, rm, vif):
        self.v0, self.i_dc, self.i_cm, self.k, self.rm, self.vif = v0, i_dc, i_cm, k, rm, vif

    def predict(self, vrep):
        return self.i_dc + self.k * (vrep - self.v0)

    def lines(self, s=""):
        kp, kn = self.k / 2, -self.k / 2
        ip0 = self.i_cm + self.i_dc / 2 - kp * self.v0
        in0 = self.i_cm - self.i_dc / 2 - kn * self.v0
        return (PATH_OP.replace("{S}", s).replace("{IP0}", f"{ip0:.6e}").replace("{IN0}", f"{in0:.6e}")
                .replace("{KP}", f"{kp:.6e}").replace("{KN}", f"{kn:.6e}")
                .replace("{RM}", f"{self.rm:.3f}").replace("{VIF}", f"{self.vif:.6f}"))


OP_SHOW = ("v(vrep)", "v(top)", "v(ton)", "v(tiap)", "v(tian)", "v(nb)", "v(vcan0)",
           "v(xosc.c)", "v(xosc.x)", "v(xosc.y)")


def path_op(corner, vddq, norton, extra="", name="path_op", show=OP_SHOW):
    """One .op of the path closed through the Norton source: {node: V}."""
    body = norton.lines().replace("{VDDQ}", f"{vddq:.5f}") + extra + \
        ".option rshunt=1e12\n.control\nop\n" + \
        "".join(f"let op_{_vname(n)} = {n}\nprint op_{_vname(n)}\n" for n in show) + ".endc\n"
    figs, _, _ = op_run(body, name, corner, want=[f"op_{_vname(n)}" for n in show])
    return {n: figs[f"op_{_vname(n)}"] for n in show}


def _vname(n):
    return re.sub(r"\W", "_", n.replace("v(", "").replace(")", ""))


DVREP = 0.030            # V: the second RF run's vrep above vcan0, for the slope


def dc_closure(ring, corner, band, vddq, vif, first=None, log=print):
    """The path's operating point at a band: RF runs (vrep as the unknown)
    and .op's of the TIA and canceller closed through the Norton source, by
    a secant.  first: the band's sweep run (vrep = vcan0, quiet rail at
    vdd) when vddq is vdd.  Returns (op, norton, history)."""
    v0 = ring.vcan0
    short = dict(band=band, vddq=vddq, tstop=STEP_AT)
    runs = [] if first is not None else [dict(short, vrep=v0)]
    runs.append(dict(short, vrep=v0 + DVREP))
    res, _ = ring.run(runs, f"path_rf_b{band}_{int(round(vddq * 1000))}")
    a = first if first is not None else res[0]
    b = res[-1]
    k = (b["i_dc"] - a["i_dc"]) / DVREP
    if k <= 0:
        raise zq.SimError(f"band {band}: the mixer's current falls with vrep ({k * 1e6:.2f} uA/V): "
                          "the delay loop's sign is wrong")
    rm = mixer_r(corner)
    hist = [(v0, a["i_dc"]), (v0 + DVREP, b["i_dc"])]
    nort = Norton(v0 + DVREP, b["i_dc"], b["i_cm"], k, rm, vif)
    for it in range(SECANT_MAX):
        op = path_op(corner, vddq, nort, name=f"path_op_b{band}_{int(round(vddq * 1000))}_{it}")
        v = op["v(vrep)"]
        (r,), _ = ring.run([dict(short, vrep=v)], f"path_rf_b{band}_{int(round(vddq * 1000))}_{it}")
        pred = nort.predict(v)
        hist.append((v, r["i_dc"]))
        log(f"# band {band}, quiet rail {vddq:.4f} V: secant {it}: vrep {v:.4f} V, mixer "
            f"{r['i_dc'] * 1e6:.3f} uA against {pred * 1e6:.3f} uA linearised")
        if abs(r["i_dc"] - pred) < SECANT_TOL * 1e-6:
            return op, Norton(v, r["i_dc"], r["i_cm"], nort.k, rm, vif), hist
        if abs(v - nort.v0) > 1e-6:
            k = (r["i_dc"] - nort.i_dc) / (v - nort.v0)
        nort = Norton(v, r["i_dc"], r["i_cm"], k, rm, vif)
    raise zq.SimError(f"band {band}: the secant did not close in {SECANT_MAX} runs "
                      f"(history {[(round(x, 4), round(y * 1e6, 3)) for x, y in hist]})")


# ---------------------------------------------------------------- the stages

def bias_levels(corner, vddq):
    """nb (= vcan0 at DC) and the TIA's input level, by one .op of zq_bias,
    zq_vcref, zq_tia and zq_oscan with the mixer as its resistance to vdd/2
    and no current (the replica loop open: vrep on a source at nb's level is
    not needed, the integrator's output drives only vrep's gates)."""
    nort = Norton(0.0, 0.0, 0.0, 0.0, mixer_r(corner), vddq / 2)
    op = path_op(corner, vddq, nort, name="path_levels",
                 show=("v(nb)", "v(vcan0)", "v(tiap)", "v(tian)"))
    return op["v(nb)"], op["v(vcan0)"], (op["v(tiap)"] + op["v(tian)"]) / 2


def ring_sweep(ring, bands):
    """Stage 1: one run per band."""
    res, ms = ring.run([dict(band=b) for b in bands], "path_rings")
    out = {}
    for b, r in zip(bands, res):
        if r["d_hi"] is None:
            raise zq.SimError(f"band {b}: no second window")
        r["kd"] = (r["d_hi"] - r["d_lo"]) / (2 * DV)          # s/V (negative: faster)
        r["d0"] = (r["d_hi"] + r["d_lo"]) / 2
        out[b] = r
    return out, ms


def picks(sweep):
    """The band nearest each target frequency (the logic's pick among the
    two that bracket it is the nearer one)."""
    return {tg: min(sweep, key=lambda b: abs(sweep[b]["f"] - tg * 1e9)) for tg in TARGETS}


def run_bench(args):
    """Every stage at the process's corner: the figures."""
    raise zq.SimError("not written yet")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seeds", type=int, default=NSEEDS)
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    try:
        figs = run_bench(args)
    except (zq.SimError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for k, v in zq.cpu_figures().items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main()
