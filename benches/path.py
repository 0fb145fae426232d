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
           seed), every copy's nodes started by .nodeset at one copy's .op
           with no mismatch, each VGA's switched capacitor as its mean
           resistance (its tail at the running current): each node against
           its range for every copy, at the 4.0 GHz pick; one .ac of every
           copy at 100 MHz: the copy's VGA gain at its own DC and its path
           gain (the pick's path gain times the copy's TIA-canceller-VGA
           response over the nominal copy's: review U4).
4. gain    for every band, the table's code (rtl/zq_regs.sv's generated
           reset table): the conversion in the band (zq_mixer + zq_tia +
           zq_oscan, full-swing squares at the band's frequency, the slope
           method of benches/unit/mixer_tia.sp) with the TIA's 2f ripple; G
           at 100 MHz into the I/Q cells' vcan inputs with the clock at each
           pick's frequency and that ripple on its inputs (a transient and a
           lock-in fit: .ac cannot run the switched reference); in the other
           bands the nearest pick's G times the band's f over the pick's and
           the band's tail units over the pick's (the reference's and the
           code's laws); kd from (1).  Path gain = |conv| x G x |kd|; its
           phase at 100 MHz against exact cancellation from the TIA and
           canceller's AC at the pick's operating point and the VGA's
           lock-in phase, the sign included (a path of the wrong sign reads
           180 degrees).  Each pick's VGA transient starts from its own DC
           state (an .op with its switched capacitor as its mean resistance:
           the servo at equilibrium, the reference at its running level).
           U4: the VGA's linear input, each side the narrower of (a) the DC
           input over which its incremental gain at 100 MHz (its servo at
           equilibrium) stays within 10 % of its value at zero (an .op and
           .ac per step of a DC sweep) and (b) the range ramp's (vo within
           its 10 % range, the servo too slow to act); the copies' DC at
           vp - vn at 3 sigma against a third of it; and the path's range in
           mixer current: the mean current that takes vp - vn to a third of
           it through the TIA and canceller's transresistance at 1 MHz, also
           as ppm of ring against replica (the pick's RF runs: the mixer's
           current and the replica's delay per V of vrep).
5. range   DR-7: the ring's supply sensitivity at the 4.0 GHz pick (two runs
           5 mV either side of vddring) gives the tap excursion for 5 mV at
           100 MHz; the I cell's delay at vcan0 +- the swing vcan keeps
           (the VGA's output range less the worst vo offset of (3)).
6. noise   .noise of vcan at the 4.0 GHz pick's operating point (the mixer
           static, the delay loop closed through the Norton's slope, the
           VGA at the table's code with its switched capacitor as its mean
           resistance), 100 kHz to 125 MHz, over the conversion and the
           VGA's gain at 100 MHz: ps rms at the I/Q cells at unity path gain
           (R8's line 0.8 ps), by source (T1: the bias, zq_vcref, Rf and Cq,
           the canceller's proportional pair, the integrator, the TIA, the
           mixer, the VGA, the rest) and where its spectrum peaks.
   enable  DR-4, in the twenty copies of (3): cancel_en rising at EN_AT
           from the .op (Co's far plate precharged), the VGA's clock held;
           vcan's step 100 ns later times the I cell's |kd|, ps.
7. settle  T5: the delay loop from the end of band search to cancellation
           on (the logic's reset wait, rtl/zq_regs.sv's CANC_WAIT_RESET) and
           1 us more, a transient of the TIA, canceller and bias with the
           mixer's Norton source moved into the 4.0 GHz pick's: from the
           loop's power-up state (vrep at vcan0) and from the neighbour
           band's null (its ring runs: a ring that does not oscillate is an
           error); vp - vn against the VGA's input range (vo's range over G).
   --phase-check: only the conversion's sign and the VGA's lock-in phase at
           3.9 GHz with the table's code (the planted fault's short test).

Bad input is an error with its reason, never a figure: a ring that does
not oscillate, an .op that does not converge, a secant that does not close,
a noise run that wrote no output, a transient that stopped early, a
missing figure (exit 1).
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
TSTEP = 5e-12                    # the rings' step; 4 ps at ff (5 ps stops ngspice there about
                                 # once a nanosecond: docs/notes/pfd-step-size.md)
TSTEP_FF = 4e-12
SETTLE = 1.0e-9                  # the ring's start and the kick, then read
WIN = 1.8e-9                     # each read window: three periods and more of band 15 at ss (1.9 GHz)
STEP_AT = SETTLE + WIN           # the I cell's vcan steps here
STEP_GAP = 0.3e-9
TSTOP = STEP_AT + STEP_GAP + WIN
DV = 0.020                       # the I cell's vcan either side of vcan0 for kd
SECANT_TOL = 0.5                 # uA: the linearised mixer current against the RF run's
SECANT_MAX = 4
NSEEDS = 20
MMSIG = 0.015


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
* (vc and vtrk: each run's levels by alter)
Vcan vcan0 0 {VCAN0}
Vcl vcanl 0 PWL(0 {VCL0} {STEP_AT} {VCL0} {STEP_END} {VCL1})
Vrep vrep 0 {VREP}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 {B0}
Vb1 b1 0 {B1}
Vb2 b2 0 {B2}
Vb3 b3 0 {B3}
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
* stage 0: the I buffer cell (at vcan0) and behind it the I cell (its own
* vcan) into zq_iqbuf at mid codes, as in zq_core
XIB vddq 0 p0 n0 bip bin vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XI vddq 0 bip bin dip din vc vtrk vcanl 0 b0 b1 b2 b3 zq_dcell
Vmd vmd 0 {vdd/2}
Vhi hi 0 {vdd}
XBI vddq 0 dip din cki ckib 0 0 0 0 0 hi 0 0 0 0 hi zq_iqbuf
* stage 1: the replica with its tap buffer, and the mixer with its outputs
* held at the TIA's input level (their currents are the mixer's output)
Xrd vddq 0 p1 n1 tapp tapn rdp rdn vc vtrk vcan0 vrep b0 b1 b2 b3 zq_rdelay
Xmix tapp tapn rdp rdn ifp ifn 0 zq_mixer
Vifp ifp 0 {VIF}
Vifn ifn 0 {VIF}
* stage 2: the Q buffer cell (the Q cell behind it left out: the buffer
* keeps it off the ring); stage 3: the divider buffer
XQ vddq 0 p2 n2 dqp dqn vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XD vddq 0 p3 n3 dbp dbn vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
"""
RING += "".join(f"Cw_{n} {n} 0 {{cwire}}\n" for n in
                "p0 n0 p1 n1 p2 n2 p3 n3 bip bin dip din cki ckib tapp tapn rdp rdn dqp dqn dbp dbn".split())


class Ring:
    """One ngspice session of ring runs at the corner."""

    def __init__(self, corner, vdd, vcan0, vif, step=None):
        self.corner, self.vdd, self.vcan0, self.vif = corner, vdd, vcan0, vif
        # one time step for every run of the session (the ripple bench's);
        # None: the bench's TSTEP (TSTEP_FF at ff)
        self.step = step

    def body(self, runs, name, step=None):
        ctl = [".control", "option method=trap"]
        for i, r in enumerate(runs):
            for k, b in enumerate(bits(r["band"])):
                ctl.append(f"alter vb{k} dc = {b * self.vdd:.4f}")
            ctl.append(f"alter vrep dc = {r.get('vrep', self.vcan0):.5f}")
            ctl.append(f"alter vc dc = {r.get('vctrl', self.vdd / 2):.5f}")
            ctl.append(f"alter vt dc = {r.get('vtrk', self.vdd / 2):.5f}")
            ctl.append(f"alter vq dc = {r.get('vddq', self.vdd):.5f}")
            ctl.append(f"alter vring dc = {r.get('vddring', zq.corner_value('vddring', self.corner)):.5f}")
            v0, v1 = r.get("vcl", (self.vcan0 - DV, self.vcan0 + DV))
            ctl.append(f"alter @vcl[pwl] = [ 0 {v0:.5f} {STEP_AT:.4e} {v0:.5f} "
                       f"{STEP_AT + 50e-12:.4e} {v1:.5f} ]")
            ts = step or self.base_step()
            ctl.append(f"tran {ts:g} {r.get('tstop', TSTOP):.4e} 0 {ts:g}")
            ctl.append(f"wrdata {name}_{i}.txt v(p0)-v(n0) v(dip)-v(din) v(tapp)-v(tapn) "
                       "i(vifp) i(vifn) v(rdp)-v(rdn)")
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

    def base_step(self):
        return self.step or (TSTEP_FF if self.corner == "ff" else TSTEP)

    def run(self, runs, name):
        """Per run: read_ring's figures; and ngspice's ms a time point.  A
        session that ngspice stops with "timestep too small" (this kit's
        model at a fast edge that a long step reaches; ngspice goes on with
        the session's next run) runs again the runs whose waveforms stop
        short, with RETRY_STEPS of the step, each shorter step once (not
        when the session has one step of its own: then it is an error)."""
        base = self.base_step()
        try:
            _, log, d = zq.run(self.body(runs, name), name, corner=self.corner)
            return [read_ring(d / f"{name}_{i}.txt", r, self.vdd, f"{name} run {i}")
                    for i, r in enumerate(runs)], zq.ms_per_step(log)
        except zq.SimError as e:
            if "timestep too small" not in str(e).lower() or self.step:
                raise
            d = zq.rundir(name)
        files = {i: d / f"{name}_{i}.txt" for i in range(len(runs))}
        ms = []
        try:
            ms.append(zq.ms_per_step((d / f"{name}.log").read_text()))
        except (OSError, zq.SimError):
            pass                 # the stopped session's timing, when it printed one
        for k, frac in enumerate(RETRY_STEPS):
            short = [i for i, r in enumerate(runs) if not _complete(files[i], r.get("tstop", TSTOP))]
            if not short:
                break
            ts = frac * base
            nm = f"{name}_short{k}"
            print(f"# {name}: runs {short} stopped at a fast edge; again with {ts * 1e12:.2f} ps steps",
                  file=sys.stderr)
            try:
                _, log, d2 = zq.run(self.body([runs[i] for i in short], nm, step=ts), nm, corner=self.corner)
                ms.append(zq.ms_per_step(log))
            except zq.SimError as e:
                if "timestep too small" not in str(e).lower():
                    raise
                d2 = zq.rundir(nm)
            for j, i in enumerate(short):
                files[i] = d2 / f"{nm}_{j}.txt"
        short = [i for i, r in enumerate(runs) if not _complete(files[i], r.get("tstop", TSTOP))]
        if short:
            raise zq.SimError(f"{name}: runs {short} stopped at a fast edge at every step down to "
                              f"{RETRY_STEPS[-1] * base * 1e12:.2f} ps")
        return [read_ring(files[i], r, self.vdd, f"{name} run {i}") for i, r in enumerate(runs)], \
            max(ms) if ms else float("nan")


RETRY_STEPS = (0.75, 0.6, 0.5)   # of the step, for the runs a session's stop cut short


def _complete(path, tstop):
    """The waveform file reaches the run's end (a stopped run's is cut)."""
    if not path.exists():
        return False
    try:
        t, _ = measure.read_wrdata(path)
    except measure.MeasureError:
        return False
    return len(t) > 10 and t[-1] >= tstop * (1 - 1e-6)


def read_ring(path, r, vdd, what):
    """One ring run's waveform file (t, stage 0, the I cell's output, the
    tap, i(vifp), i(vifn) and, when written, the replica's output): dict(f,
    d_lo, d_hi (the I cell's delay in each window), i_dc (the mixer's mean
    output current ifp - ifn over whole LO periods of the first window, A),
    i_cm, d_rep (the replica's delay from the tap in the first window, or
    None)).  A ring that does not oscillate, or a frequency that moves
    between the windows, is an error."""
    t, cols = measure.read_wrdata(path)
    if len(cols) not in (5, 6):
        raise zq.SimError(f"{what}: {len(cols)} waveforms, expected 5 or 6")
    vin, vout, vlo, ip, inn = cols[:5]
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
    res["i_dc"] = float(np.trapezoid((ip - inn)[sel], t[sel]) / span)
    res["i_cm"] = float(np.trapezoid((ip + inn)[sel] / 2, t[sel]) / span)
    res["d_rep"] = None
    if len(cols) == 6:
        try:
            res["d_rep"] = cell_delay(t, vlo, cols[5], *wa)
        except zq.SimError:
            pass             # too few replica edges: no figure rests on it (dc_closure's k_tau is None)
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
# in vrep - vcan0 (the replica's vcan legs against the ring's, which rest at
# vcan0: a level both share moves ring and replica alike, and within the
# loop's band the loop holds the ring's frequency and the replica follows
# vctrl_f; the replica and mixer linearised: controlled sources of the
# bench, not of a cell), beside its resistance to the IF level the RF run
# held
PATH_OP = """
Vdd{S} vdd{S} 0 {VDDQ}
Vhold{S} hold{S} 0 0
Xbias{S} vdd{S} 0 vdd{S} nb{S} pb{S} zq_bias
Xvcr{S} nb{S} hold{S} vcan0{S} 0 vdd{S} zq_vcref
Xtia{S} vdd{S} 0 tiap{S} tian{S} top{S} ton{S} nb{S} zq_tia
Xosc{S} vdd{S} 0 top{S} ton{S} tiap{S} tian{S} nb{S} vrep{S} vcan0{S} zq_oscan
Inp{S} 0 tiap{S} DC {IP0}
Inn{S} 0 tian{S} DC {IN0}
Gnp{S} 0 tiap{S} vrep{S} vcan0{S} {KP}
Gnn{S} 0 tian{S} vrep{S} vcan0{S} {KN}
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
    v0) into the node, and RM to vif.  i_dc is ifp - ifn, i_cm their mean.
    The deck's sources take vrep - vcan0 against v0 - vc0, vc0 the vcan0 of
    the RF runs (the .op's vcan0 equals it within microvolts)."""

    def __init__(self, v0, i_dc, i_cm, k, rm, vif, vc0):
        self.v0, self.i_dc, self.i_cm, self.k, self.rm, self.vif = v0, i_dc, i_cm, k, rm, vif
        self.vc0 = vc0
        self.k_tau = None        # the replica's delay per V of vrep, s/V (dc_closure's, when measured)

    def predict(self, vrep):
        return self.i_dc + self.k * (vrep - self.v0)

    def lines(self, s=""):
        kp, kn = self.k / 2, -self.k / 2
        ip0 = self.i_cm + self.i_dc / 2 - kp * (self.v0 - self.vc0)
        in0 = self.i_cm - self.i_dc / 2 - kn * (self.v0 - self.vc0)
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


DVREP = -0.015           # V: the second RF run's vrep from vcan0, for the slope (most nulls sit 10-25 mV below vcan0)


def dc_closure(ring, corner, band, vddq, vif, first=None, log=print, tol=SECANT_TOL, nmax=SECANT_MAX,
               k0=None):
    """The path's operating point at a band: RF runs (vrep as the unknown)
    and .op's of the TIA and canceller closed through the Norton source, by
    a secant.  first: the band's sweep run (vrep = vcan0, quiet rail at
    vdd) when vddq is vdd.  k0: the first slope (A/V) when first is None
    (the same band's slope at another rail: one RF run fewer; the secant
    then corrects it).  Returns (op, norton, history)."""
    v0 = ring.vcan0
    short = dict(band=band, vddq=vddq, tstop=STEP_AT)
    rm = mixer_r(corner)
    if first is None and k0 is not None:
        (a,), _ = ring.run([dict(short, vrep=v0)], f"path_rf_b{band}_{int(round(vddq * 1000))}")
        k, k_tau = k0, None
        hist = [(v0, a["i_dc"])]
        nort = Norton(v0, a["i_dc"], a["i_cm"], k, rm, vif, v0)
    else:
        runs = [] if first is not None else [dict(short, vrep=v0)]
        runs.append(dict(short, vrep=v0 + DVREP))
        res, _ = ring.run(runs, f"path_rf_b{band}_{int(round(vddq * 1000))}")
        a = first if first is not None else res[0]
        b = res[-1]
        k = (b["i_dc"] - a["i_dc"]) / DVREP
        # the replica's delay per V of vrep (s/V; None when a run did not
        # write the replica's output): with k, the mixer's current per s of
        # replica delay
        k_tau = ((b["d_rep"] - a["d_rep"]) / DVREP
                 if a.get("d_rep") is not None and b.get("d_rep") is not None else None)
        hist = [(v0, a["i_dc"]), (v0 + DVREP, b["i_dc"])]
        nort = Norton(v0 + DVREP, b["i_dc"], b["i_cm"], k, rm, vif, v0)
    if k <= 0:
        raise zq.SimError(f"band {band}: the mixer's current falls with vrep ({k * 1e6:.2f} uA/V): "
                          "the delay loop's sign is wrong")
    for it in range(nmax):
        op = path_op(corner, vddq, nort, name=f"path_op_b{band}_{int(round(vddq * 1000))}_{it}")
        v = op["v(vrep)"]
        (r,), _ = ring.run([dict(short, vrep=v)], f"path_rf_b{band}_{int(round(vddq * 1000))}_{it}")
        pred = nort.predict(v)
        hist.append((v, r["i_dc"]))
        log(f"# band {band}, quiet rail {vddq:.4f} V: secant {it}: vrep {v:.4f} V, mixer "
            f"{r['i_dc'] * 1e6:.3f} uA against {pred * 1e6:.3f} uA linearised")
        if abs(r["i_dc"] - pred) < tol * 1e-6:
            out = Norton(v, r["i_dc"], r["i_cm"], nort.k, rm, vif, v0)
            out.k_tau = k_tau
            return op, out, hist
        if abs(v - nort.v0) > 1e-6:
            k = (r["i_dc"] - nort.i_dc) / (v - nort.v0)
        nort = Norton(v, r["i_dc"], r["i_cm"], k, rm, vif, v0)
    raise zq.SimError(f"band {band}: the secant did not close to {tol:g} uA in {nmax} runs "
                      f"(history {[(round(x, 4), round(y * 1e6, 3)) for x, y in hist]})")


# ---------------------------------------------------------------- the stages

def bias_levels(corner, vddq):
    """nb (= vcan0 at DC) and the TIA's input level, by one .op of zq_bias,
    zq_vcref, zq_tia and zq_oscan with the mixer as its resistance to vdd/2
    and no current (the replica loop open: vrep on a source at nb's level is
    not needed, the integrator's output drives only vrep's gates)."""
    nort = Norton(0.0, 0.0, 0.0, 0.0, mixer_r(corner), vddq / 2, 0.0)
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


# the mixer static (LO high, RF at vdd / 2: each IF node sees one resistor
# and its switch, and the IF capacitors, as in operation; its commutated
# thermal noise keeps its density) beside the Norton's currents
STATIC_MIXER = """
Vlop lop 0 {VDDQ}
Vlon lon 0 0
Vrf rf 0 {VDDQ_2}
Xmix lop lon rf rf tiap tian 0 zq_mixer
"""


def path_ac(corner, vddq, nort, freqs=(100e6,), name="path_ac"):
    """The TIA and canceller from the mixer's current to the TIA's output
    difference at its operating point (the replica loop closed through the
    Norton's slope): per frequency (|H| ohm, arg(H j w) in degrees, i.e. the
    phase against an ideal integrator)."""
    body = nort.lines().replace("{VDDQ}", f"{vddq:.5f}")
    # the static mixer in the place of the Norton's resistors
    body = "\n".join(l for l in body.splitlines() if not re.match(r"(Rnp|Rnn|Vifp)\b", l))
    body += STATIC_MIXER.replace("{VDDQ_2}", f"{vddq / 2:.5f}").replace("{VDDQ}", f"{vddq:.5f}")
    body += "Iac tian tiap DC 0 AC 1\n"        # 1 A into tiap, out of tian
    ctl = [".option rshunt=1e12", ".control", "op"]
    for i, f in enumerate(freqs):
        ctl += [f"ac lin 1 {f:g} {f:g}", "let h = v(top)-v(ton)",
                f"let hmag_{i} = mag(h)", f"let hph_{i} = 180/pi*cph(h) + 90",
                f"print hmag_{i} hph_{i}", "destroy all"]
    ctl.append(".endc")
    figs, _, _ = op_run(body + "\n".join(ctl) + "\n", name, corner,
                        want=[f"hmag_{i}" for i in range(len(freqs))])
    return [(figs[f"hmag_{i}"], figs[f"hph_{i}"]) for i in range(len(freqs))]


# the VGA as zq_core wires it (the table's code, enabled; its ring-rate
# clock static in an .op: the switched-capacitor reference then carries no
# current, so the .op gives the VGA's DC servo's equilibrium, which holds vo
# at vcan0 whatever the tail's current), vcan into the I and Q cells' vcan
# inputs (two idle zq_dcell)
VGA_OP = """
Xvga{S} vdd{S} 0 top{S} ton{S} vcan{S} vcan0{S} {G} vdd{S} nb{S} vdd{S} 0 zq_vga
Xdi{S} vdd{S} 0 vdd{S} 0 dip{S} din{S} vmd{S} vmd{S} vcan{S} 0 0 0 0 0 zq_dcell
Xdq{S} vdd{S} 0 0 vdd{S} dqp{S} dqn{S} vmd{S} vmd{S} vcan{S} 0 0 0 0 0 zq_dcell
Rmd1{S} vdd{S} vmd{S} {1k*rfac}
Rmd2{S} vmd{S} 0 {1k*rfac}
Cw_vcan{S} vcan{S} 0 {cwire}
Cw_dip{S} dip{S} 0 {cwire}
Cw_din{S} din{S} 0 {cwire}
Cw_dqp{S} dqp{S} 0 {cwire}
Cw_dqn{S} dqn{S} 0 {cwire}
"""


def vga_lines(code, s="", cells=True):
    """The VGA's lines at a code (and the I/Q cells' vcan inputs as its
    load unless cells is False: an .op needs no capacitive load)."""
    g = " ".join(f"vdd{s}" if (code >> k) & 1 else "0" for k in range(6))
    lines = VGA_OP.replace("{G}", g).replace("{S}", s).splitlines()
    if not cells:
        lines = [l for l in lines if not re.match(r"(Xd[iq]|Rmd|Cw_d[iq])", l)]
    return "\n".join(lines) + "\n"


EN_AT = 2e-9             # cancel_en rises (the copies' transient)
EN_READ = 100e-9         # vcan's step read this long after


def mm_copies(corner, vddq, nort, code, n, nb, rng, f_clk):
    """Stage 3: n copies of the TIA, canceller and VGA (each drawing its own
    delvtrand, mmsig = MMSIG) closed through the same Norton source, nb and
    vcan0 from one source at the nominal level (zq_bias's own mismatch moves
    the ring's, the replica's and the I/Q cells' vcan0 alike, and the loop
    and the replica follow it: not this bench's part).  One .op, its nodes
    started at one copy's .op with no mismatch; vrep's
    range rng is the nominal circuit's (path_range: the integrator's output
    swing, which a few mV of offset does not move).  Returns per copy a dict
    of node voltages and the range (vrep_lo, vrep_hi).  Then DR-4: the same copies from the .op
    (cancel_en low: Co's far plate precharged, vcan at its rest) with
    cancel_en rising at EN_AT; vcan's step 100 ns later (en_step) and 2 ns
    later.  The VGA's clock is held here (an .op cannot run its switched
    reference, and a clock in twenty copies would cost the bench its CPU
    line), every switch open, and the switched capacitor is replaced by its
    mean resistance at f_clk, 1 / (2 Csc f_clk), from its node rp to vss,
    as in the noise stage (review U4; before, the tail carried no current
    and vo sat where the servo had nothing to take out): the tail carries
    the running current, the input pair sits at the copy's own DC (vp - vn,
    the TIA's outputs) and vo at the servo's equilibrium with the pair's and
    the mirror's offsets; the enable's step comes from the switches and the
    precharge network.  And one .ac at FM of every
    copy at once (each its own unit current into its TIA's inputs): hvo,
    the copy's vo per A of mixer current (TIA, canceller and VGA at the
    copy's DC), and vd, the TIA's output difference per A.  The VGA's gain
    is read at vo (en is low at the .op, the enable transient's start; vcan
    follows vo through Co at FM alike in every copy).  Per copy: g_vga =
    hvo / vd, g_ratio = g_vga over the nominal copy's, and h_ratio = hvo
    over the nominal copy's hvo (the same deck at mmsig = 0)."""
    csc = vga_csc() * zq.corner_value("cfac", corner)
    rsc = 1 / (2 * csc * f_clk)

    def copy(i):
        sfx = f"_{i}"
        b = nort.lines(sfx).replace("{VDDQ}", f"{vddq:.5f}")
        # nb from a source; no zq_bias in the copies
        b = "\n".join(l for l in b.splitlines() if not l.startswith(f"Xbias{sfx}")
                      and not l.startswith(f"Cw_nb{sfx}"))
        vl = vga_lines(code, sfx, cells=False)
        if f" vdd{sfx} nb{sfx} vdd{sfx} 0 zq_vga" not in vl:
            raise zq.SimError("mm_copies: the VGA's instance line is not VGA_OP's (en, nb, ckp, ckn)")
        return [b, f"Vnb{sfx} nb{sfx} 0 {nb:.6f}\n",
                vl.replace(f" vdd{sfx} nb{sfx} vdd{sfx} 0 zq_vga", f" ensw nb{sfx} 0 0 zq_vga"),
                f"Rsceq{sfx} xvga{sfx}.rp 0 {rsc:.4e}\n",
                f"Iac{sfx} tian{sfx} tiap{sfx} DC 0 AC 1\n"]

    def ac_lines(idx):
        out = [f"ac lin 1 {FM:g} {FM:g}"]
        for i in idx:
            out += [f"let hvo_{i} = mag(v(xvga_{i}.vo))", f"let vd_{i} = mag(v(top_{i})-v(ton_{i}))",
                    f"print hvo_{i} vd_{i}"]
        return out
    vddn = zq.corner_value("vdd", corner)
    ensw = f"Vensw ensw 0 PWL(0 0 {EN_AT:.4e} 0 {EN_AT + 50e-12:.4e} {vddn:.5f})\n"
    # every copy's nodes start Newton at one nominal copy's operating point
    # (mmsig = 0, one .op): without it the twenty copies' .op at ff found no
    # solution (NaN from the first iterate; docs/notes/path-mm-op-nodeset.md)
    nom = copy(0) + [ensw]
    figs, _, _ = op_run(".param mmsig=0\n" + "\n".join(nom) + ".option rshunt=1e12\n"
                        ".control\nop\nprint all\n" + "\n".join(ac_lines([0])) + "\n.endc\n",
                        "path_mm_nominal", corner, want=("hvo_0", "vd_0"))
    hvo_nom, vd_nom = figs.pop("hvo_0"), figs.pop("vd_0")
    start = {k: v for k, v in figs.items()
             if "#" not in k and re.search(r"_0(\.|$)", k)
             and not re.match(r"(vdd|nb|hold|vifp)_0$", k)}    # sources' nodes left out
    if not {"vrep_0", "top_0", "xvga_0.vo"} <= set(start):
        raise zq.SimError("path_mm_nominal: the nominal copy's .op lacks vrep, top or the VGA's vo")
    body = [f".param mmsig={MMSIG}"]
    for i in range(n):
        body += copy(i)
    body.append(ensw)
    sets = ["v(%s)=%.6f" % (re.sub(r"_0(?=\.|$)", f"_{i}", k), v) for i in range(n)
            for k, v in sorted(start.items())]
    body += [".nodeset " + " ".join(sets[j:j + 8]) + "\n" for j in range(0, len(sets), 8)]
    ctl = [".option rshunt=1e12", ".control", "op"]
    for i in range(n):
        for node in ("vrep", "top", "ton", "vcan", "vcan0", "xvga.vo", "xvga.vint", "xosc.c"):
            nm = node.replace("xvga.", f"xvga_{i}.") .replace("xosc.", f"xosc_{i}.")
            if "." not in node:
                nm = f"{node}_{i}"
            tag = node.replace(".", "_")
            ctl.append(f"let mm_{tag}_{i} = v({nm})")
            ctl.append(f"print mm_{tag}_{i}")
    ctl += ac_lines(range(n))
    # DR-4: cancel_en from 0 to 1 at EN_AT; vcan's step 100 ns later
    ctl.append(f"tran 50p {EN_AT + EN_READ + 1e-9:.4e} 0 0.5n")
    for i in range(n):
        ctl.append(f"meas tran en_b_{i} find v(vcan_{i}) at={EN_AT - 0.1e-9:.4e}")
        ctl.append(f"meas tran en_a_{i} find v(vcan_{i}) at={EN_AT + EN_READ:.4e}")
        ctl.append(f"meas tran en_p_{i} find v(vcan_{i}) at={EN_AT + 2e-9:.4e}")
        ctl.append(f"let en_step_{i} = en_a_{i} - en_b_{i}")
        ctl.append(f"let en_step2_{i} = en_p_{i} - en_b_{i}")
        ctl.append(f"print en_step_{i} en_step2_{i}")
    ctl.append(".endc")
    figs, log, d = op_run("\n".join(body) + "\n".join(ctl) + "\n", "path_mm", corner,
                          want=[f"mm_vrep_{i}" for i in range(n)] + [f"hvo_{i}" for i in range(n)])
    out = []
    for i in range(n):
        r = {k: figs[f"mm_{k}_{i}"] for k in ("vrep", "top", "ton", "vcan", "vcan0",
                                              "xvga_vo", "xvga_vint", "xosc_c")}
        r["g_vga"] = figs[f"hvo_{i}"] / figs[f"vd_{i}"]
        r["g_ratio"] = r["g_vga"] / (hvo_nom / vd_nom)
        r["h_ratio"] = figs[f"hvo_{i}"] / hvo_nom
        r["en_step"] = figs[f"en_step_{i}"]
        r["en_step_2ns"] = figs[f"en_step2_{i}"]
        r["vrep_lo"], r["vrep_hi"] = rng
        out.append(r)
    return out


def vrep_range(isw, vrep, vd, tol=0.003):
    """The extremes of vrep over the contiguous stretch around zero extra
    current where the TIA's output difference stays within tol of its value
    there (the integrator still in its linear range)."""
    i0 = int(np.argmin(np.abs(isw)))
    ok = np.abs(vd - vd[i0]) <= tol
    lo = hi = i0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    if lo == 0 or hi == len(ok) - 1:
        raise zq.SimError("vrep's range reaches the end of the current sweep: widen it")
    seg = vrep[lo:hi + 1]
    return float(seg.min()), float(seg.max())


# ---------------------------------------------------------------- the gain

FM = 100e6               # the modulation: the path's gain and phase at 100 MHz
RT_F = 1e6               # the TIA and canceller's transresistance for a mean-current error (U4):
                         # above the delay loop's unity gain (8-26 kHz), under the high-pass (5-10 MHz)
T_EDGE = 15e-12          # 10-90 % edge of the LO and RF squares

# the mixer driven by ideal squares at the band's frequency (tanh edges), RF
# behind LO by TD + DM sin(2 pi FM t) (the conversion deck takes DM = 0)
SQUARES = """
Blop lop 0 V = {VDDQ}*0.5*(1+tanh({K}*sin(2*pi*{F}*time)))
Blon lon 0 V = {VDDQ}*0.5*(1-tanh({K}*sin(2*pi*{F}*time)))
Brfp rfp 0 V = {VDDQ}*0.5*(1+tanh({K}*sin(2*pi*{F}*(time-{TD}-{DM}*sin(2*pi*{FM}*time)))))
Brfn rfn 0 V = {VDDQ}*0.5*(1-tanh({K}*sin(2*pi*{F}*(time-{TD}-{DM}*sin(2*pi*{FM}*time)))))
"""


def squares(f, td, dm, vddq):
    k = 2.2 / (2 * math.pi * f * T_EDGE)
    return (SQUARES.replace("{VDDQ}", f"{vddq:.5f}").replace("{K}", f"{k:.4f}")
            .replace("{F}", f"{f:.6e}").replace("{TD}", f"{td:.6e}").replace("{DM}", f"{dm:.4e}")
            .replace("{FM}", f"{FM:.4e}"))


def path_range(corner, vddq, nort, name="path_range"):
    """vrep's range at an operating point: an extra differential current
    swept into the TIA's inputs (the loop closed through the Norton
    source); vrep's extremes while the TIA's output difference stays within
    3 mV of its value with none (the integrator still linear)."""
    body = nort.lines().replace("{VDDQ}", f"{vddq:.5f}") + \
        "Gx tian tiap vsw 0 1\nVsw vsw 0 0\n.option rshunt=1e12\n.control\n" + \
        "dc vsw -2m 2m 10u\n" + f"wrdata {name}.txt v(vrep) v(top)-v(ton)\n.endc\n"
    _, _, d = op_run(body, name, corner)
    sw, (vr, vd) = measure.read_wrdata(d / f"{name}.txt")
    return vrep_range(sw, vr, vd)


# the path's noise by source: each device of the noise deck in one group, by
# its instance and, inside zq_oscan, by its part; a device that no group
# names is "rest" (the sum of every device's part must equal the total)
NOISE_GROUPS = (
    ("bias", lambda i, d: i == "xbias"),
    ("vcref", lambda i, d: i == "xvcr"),
    ("rf_cq", lambda i, d: i == "xosc" and d == "rf"),
    ("oscan_prop", lambda i, d: i == "xosc" and d in ("np1", "np2", "npt", "ra1", "ra2", "rb1", "rb2",
                                                        "rdcp", "rdcn")),
    ("integrator", lambda i, d: i == "xosc"),
    ("tia", lambda i, d: i == "xtia"),
    ("mixer", lambda i, d: i == "xmix"),
    ("vga", lambda i, d: i == "xvga"),
)
NOISE_GENS = r"_(id|1overf|corl|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$"
NOISE_F = (1e5, 125e6)   # the jitter row's band


def noise_groups(path):
    """The integrated noise plot's `print all` (V^2 under sqrnoise): the
    total and each group's share, from the devices' own totals."""
    tot, parts = None, {}
    for line in path.read_text().splitlines():
        m = re.match(r"\s*onoise_total(\S*)\s*=\s*(\S+)", line)
        if not m:
            continue
        key, val = m.group(1), float(m.group(2))
        if key == "":
            tot = val
        elif re.match(r"_[a-z]\.[\w.]+$", key) and not re.search(NOISE_GENS, key):
            parts[key[1:]] = val
    if tot is None or not parts:
        raise zq.SimError(f"{path.name}: the noise run wrote no onoise_total")
    out = {g: 0.0 for g, _ in NOISE_GROUPS}
    out["rest"] = 0.0
    for dev, v in parts.items():
        w = dev.split(".")
        inst, name = (w[1], w[-1]) if len(w) >= 3 else ("", w[-1])
        g = next((g for g, f in NOISE_GROUPS if f(inst, name)), "rest")
        out[g] += v
    if abs(sum(out.values()) - tot) > 1e-3 * tot:
        raise zq.SimError(f"{path.name}: the devices' noise adds to {sum(out.values()):.4g} V^2, "
                          f"not the total {tot:.4g}")
    return tot, out


def path_noise(corner, vddq, nort, conv, code, f_clk, name="path_noise"):
    """The path's own timing noise at the I/Q cells, ps rms, and its parts
    by source: .noise of vcan from 100 kHz to 125 MHz at the operating point
    (the mixer static: LO high, RF at vdd / 2, each IF node on one resistor
    and its switch, as in operation; the replica loop closed through the
    Norton's slope; the VGA at the table's code into the I/Q cells' vcan
    inputs), over |conv| x G, G the same deck's gain from the TIA's output
    difference to vcan at 100 MHz: the noise at the I/Q cells at unity path
    gain.  An .op cannot run the VGA's switched-capacitor reference, so the
    deck holds its clock low (every switch open) and puts the capacitors'
    mean resistance at f_clk, 1 / (2 Csc f_clk), from its node rp to vss: the
    same unit current; the reference's own switching noise is not in it.
    Returns (ps, {group: ps}, peak MHz, peak fs/sqrt(Hz))."""
    body = nort.lines().replace("{VDDQ}", f"{vddq:.5f}")
    body = "\n".join(l for l in body.splitlines() if not re.match(r"(Rnp|Rnn|Vifp)\b", l))
    body += STATIC_MIXER.replace("{VDDQ_2}", f"{vddq / 2:.5f}").replace("{VDDQ}", f"{vddq:.5f}")
    vl = vga_lines(code)
    if " vdd nb vdd 0 zq_vga" not in vl:
        raise zq.SimError("path_noise: the VGA's instance line is not VGA_OP's (en, nb, ckp, ckn)")
    body += vl.replace(" vdd nb vdd 0 zq_vga", " vdd nb 0 0 zq_vga")
    csc = vga_csc() * zq.corner_value("cfac", corner)
    body += f"Rsceq xvga.rp 0 {1 / (2 * csc * f_clk):.4e}\n"
    body += "Iac tian tiap DC 0 AC 1\n"
    ctl = f""".option rshunt=1e12
.control
op
ac lin 1 {FM:g} {FM:g}
let g_ac = mag(v(vcan)/(v(top)-v(ton)))
print g_ac
set sqrnoise
noise v(vcan) Iac dec 40 {NOISE_F[0]:g} {NOISE_F[1]:g} 1
print all > {name}_total.txt
let vn2 = onoise_total
print vn2
setplot noise1
wrdata {name}_spec.txt onoise_spectrum
.endc
"""
    figs, _, d = op_run(body + ctl, name, corner, want=("g_ac", "vn2"))
    if not (d / f"{name}_total.txt").exists() or not (d / f"{name}_spec.txt").exists():
        raise zq.SimError(f"{name}: the noise run wrote no output")
    tot, parts = noise_groups(d / f"{name}_total.txt")
    ref = abs(conv) * figs["g_ac"]                          # V at vcan per s at the cells
    f, (sp,) = measure.read_wrdata(d / f"{name}_spec.txt")
    if len(f) < 10 or not np.all(np.isfinite(sp)):
        raise zq.SimError(f"{name}: the noise spectrum is missing or not finite")
    k = int(np.argmax(sp))
    return (math.sqrt(tot) / ref, {g: math.sqrt(v) / ref for g, v in parts.items()},
            f[k] / 1e6, math.sqrt(sp[k]) / ref * 1e15)


def vga_csc():
    """zq_vga's switched capacitor CSC (its .param line), F."""
    m = re.search(r"\.param\s+CSC\s*=\s*([\d.]+)f", (zq.ROOT / "analog" / "zq_vga.sp").read_text())
    if not m:
        raise zq.SimError("analog/zq_vga.sp: no .param CSC=...f line")
    return float(m.group(1)) * 1e-15


# the band change (review T5): the path at a band's operating point, the
# mixer's Norton source moved over 1 ns from T_BAND to another band's (the
# last band change of band search), the delay loop settling; sw, a PWL
# source (its corners are breakpoints), weighs the two: the .op sees sw = 0
BAND_STEP = """
Vsw sw 0 PWL(0 0 {TB} 0 {TB1} 1)
Bnp 0 tiap I = (1-v(sw))*({IPA} + {KPA}*(v(vrep)-v(vcan0))) + v(sw)*({IPB} + {KPB}*(v(vrep)-v(vcan0)))
Bnn 0 tian I = (1-v(sw))*({INA} + {KNA}*(v(vrep)-v(vcan0))) + v(sw)*({INB} + {KNB}*(v(vrep)-v(vcan0)))
"""
T_BAND = 0.1e-6          # the band changes here
SETTLE_AFTER = 1e-6      # vp - vn read again this long after cancellation on


def canc_wait_s():
    """The logic's wait from the last band change to cancellation on, s:
    rtl/zq_seq.sv's reset value of CANC_WAIT (in units of 256 reference
    cycles of 4 ns)."""
    text = (zq.ROOT / "rtl" / "zq_regs.sv").read_text() + (zq.ROOT / "rtl" / "zq_seq.sv").read_text()
    m = re.search(r"CANC_WAIT_RESET\s*=\s*8'd(\d+)", text)
    if not m:
        raise zq.SimError("rtl/: no CANC_WAIT_RESET = 8'dN (the wait before cancellation on)")
    return int(m.group(1)) * 256 * 4e-9


def band_settle(corner, vddq, nort_a, nort_b, t_on, name="path_settle"):
    """vp - vn from the band change (band a's operating point, band b's
    mixer from T_BAND) to t_on after it and SETTLE_AFTER more: (vp - vn at
    t_on, at t_on + SETTLE_AFTER, its largest magnitude, vrep - vcan0 just
    before the change and at the end), V."""
    def coeffs(n):
        kp, kn = n.k / 2, -n.k / 2
        return (n.i_cm + n.i_dc / 2 - kp * (n.v0 - n.vc0), kp,
                n.i_cm - n.i_dc / 2 - kn * (n.v0 - n.vc0), kn)
    ipa, kpa, ina, kna = coeffs(nort_a)
    ipb, kpb, inb, knb = coeffs(nort_b)
    body = nort_a.lines().replace("{VDDQ}", f"{vddq:.5f}")
    body = "\n".join(l for l in body.splitlines() if not re.match(r"(Inp|Inn|Gnp|Gnn)\b", l)) + "\n"
    body += (BAND_STEP.replace("{TB}", f"{T_BAND:.4e}").replace("{TB1}", f"{T_BAND + 1e-9:.4e}")
             .replace("{IPA}", f"{ipa:.6e}").replace("{KPA}", f"{kpa:.6e}")
             .replace("{INA}", f"{ina:.6e}").replace("{KNA}", f"{kna:.6e}")
             .replace("{IPB}", f"{ipb:.6e}").replace("{KPB}", f"{kpb:.6e}")
             .replace("{INB}", f"{inb:.6e}").replace("{KNB}", f"{knb:.6e}"))
    t_end = T_BAND + t_on + SETTLE_AFTER
    ctl = f""".option rshunt=1e12
.control
option method=gear
tran 1n {t_end:.4e} 0 20n
wrdata {name}.txt v(top)-v(ton) v(vrep)-v(vcan0)
rusage all
.endc
"""
    _, log, d = op_run(body + ctl, name, corner)
    t, (vd, vr) = measure.read_wrdata(d / f"{name}.txt")
    if t[-1] < t_end * (1 - 1e-6):
        raise zq.SimError(f"{name}: the transient stopped at {t[-1] * 1e6:.3f} us of {t_end * 1e6:.3f}")
    at = lambda x: float(np.interp(x, t, vd))            # noqa: E731
    before = float(np.interp(T_BAND * 0.99, t, vr))
    return (at(T_BAND + t_on), at(T_BAND + t_on + SETTLE_AFTER), float(np.abs(vd).max()),
            before, float(vr[-1]), zq.ms_per_step(log))


def settle_stage(ring, corner, vdd, vif, sweep, b4, nort4, t_on, vin, log=print):
    """Stage 7 (T5): the delay loop from the end of band search into the
    4.0 GHz pick b4, two cases: (start) the loop still at its power-up state,
    vrep at vcan0 (band search and lock take about 2 us of its tens of us),
    and (band) the last band change, from the neighbour whose mixer current
    at vrep = vcan0 differs most from b4's, settled at that band's null (its
    operating point by RF runs and the secant: its ring must oscillate).
    Each a transient of band_settle with the logic's wait t_on.  vin: the
    VGA's input range (low, high), V.  Returns (figures, ms a time point)."""
    nbrs = [b for b in (b4 - 1, b4 + 1) if b in sweep]
    if not nbrs:
        raise zq.SimError(f"band {b4}: no neighbour band in the sweep for the band change")
    bn = max(nbrs, key=lambda b: abs(sweep[b]["i_dc"] - sweep[b4]["i_dc"]))
    _, nort_n, _ = dc_closure(ring, corner, bn, vdd, vif, first=sweep[bn], log=log)
    start = Norton(nort4.vc0, 0.0, nort4.i_cm, nort4.k, nort4.rm, nort4.vif, nort4.vc0)
    null = lambda n: n.v0 - n.vc0 - n.i_dc / n.k         # noqa: E731  vrep - vcan0 where the mixer's current is 0
    figs = dict(settle_band_from=bn, settle_wait_us=t_on * 1e6, settle_vin_lo_mv=1000 * vin[0],
                settle_vin_hi_mv=1000 * vin[1])
    uses, ms = [], []
    for tag, na in (("start", start), ("band", nort_n)):
        v_on, v_1us, v_max, vr0, vr1, m = band_settle(corner, vdd, na, nort4, t_on, name=f"path_settle_{tag}")
        ms.append(m)
        u_on, u_1us = use(v_on, 0.0, *vin), use(v_1us, 0.0, *vin)
        uses += [u_on, u_1us]
        log(f"# settle ({tag}) into band {b4}: null {1000 * null(na):+.2f} -> {1000 * null(nort4):+.2f} mV "
            f"(vrep - vcan0 {1000 * vr0:+.2f} -> {1000 * vr1:+.2f} mV); vp - vn {1000 * v_on:+.3f} mV at "
            f"cancellation on ({t_on * 1e6:.1f} us), {1000 * v_1us:+.3f} mV 1 us later, at most "
            f"{1000 * v_max:.1f} mV; the VGA's input range {1000 * vin[0]:+.2f} .. {1000 * vin[1]:+.2f} mV")
        figs.update({f"settle_{tag}_step_mv": 1000 * (null(nort4) - null(na)),
                     f"settle_{tag}_vd_on_mv": 1000 * v_on, f"settle_{tag}_vd_1us_mv": 1000 * v_1us,
                     f"settle_{tag}_vd_max_mv": 1000 * v_max})
    figs["settle_use_max"] = max(uses)
    return figs, max(ms)


# ---------------------------------------------------------------- the VGA's gain

# the VGA decks' load: the I and Q cells' vcan inputs at mid controls
VGA_LOAD = """Vmd md 0 {VDD_2}
Xdi vdd 0 vdd 0 dip din md md vcan 0 0 0 0 0 zq_dcell
Xdq vdd 0 0 vdd dqp dqn md md vcan 0 0 0 0 0 zq_dcell
Cw_vcan vcan 0 {cwire}
Cw_vc0 vc0 0 {cwire}
Cw_dip dip 0 {cwire}
Cw_din din 0 {cwire}
Cw_dqp dqp 0 {cwire}
Cw_dqn dqn 0 {cwire}
"""

VGA_T = """
Vdd vdd 0 {VDD}
Vnb nb 0 {NB}
Vhold hold 0 0
Xvcr nb hold vc0 0 vdd zq_vcref
Vcm cm 0 {CM}
* the TIA's output as the VGA sees it: a small 100 MHz difference from T0
* on, and the mixer's 2f ripple of the conversion deck on both inputs
Bd vd 0 V = time < {T0} ? 0 : time < {TR} ? {AMP}*sin(2*pi*{FM}*(time-{T0})) : time < {TR}+{TRR} ? {RAMP}*(time-{TR})/{TRR} : time < {TR}+3*{TRR} ? {RAMP}*(1-(time-{TR}-{TRR})/{TRR}) : -{RAMP}
Brp inp 0 V = v(cm) + 0.5*v(vd) + {RP}*sin(2*pi*{F2}*time)
Brn inn 0 V = v(cm) - 0.5*v(vd) + {RN}*sin(2*pi*{F2}*time + {PH2})
{GCODE}
Ven en 0 {VDD}
* the ring-rate clock; at t = 0 both phases high (the .op: the reference's
* capacitor node then sits near its running level, so it starts in a few ns)
Vckp ckp 0 pulse({VDD} 0 {TH2} {TE} {TE} {TH} {T})
Vckn ckn 0 pulse({VDD} 0 0 {TE} {TE} {TH} {T})
Xv vdd 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb ckp ckn zq_vga
"""
VGA_T += VGA_LOAD
VGA_AMP = 1e-3
VGA_T0 = 15e-9           # after a start from a settled run's end (its reference nodes)
VGA_T0_DC = 20e-9        # after a start from the VGA's own DC state (vga_dc_gain): G within 0.1 %
                         # of its value 100 ns later at tt and ss (G still rises 3 % over the first 15 ns)
VGA_T0_RETRY = 40e-9     # once more when that start's rate was too far
VGA_IC = ("rp", "pm", "nr", "nbl", "nbb", "xa", "xb", "vint", "vf")
VGA_WIN = 1 / FM         # two lock-in windows of one 100 MHz cycle (each within 5 % of the other)
VGA_SETTLED = 0.05       # the windows' gains agree within 5 % (the 2f ripple leaks a few %), else the bench fails


VGA_T0_COLD = 60e-9      # the first run: the reference from its .op (B: 95 % of its current by 55 ns)


VGA_TRR = 10e-9          # the range ramp: 0 to +VGA_RAMP, down to -VGA_RAMP, 10 ns a leg
VGA_RAMP = 0.040

# Review U4: the VGA at a DC input difference, its servo at its equilibrium
# (an .op), its switched capacitor as its mean resistance at the clock's
# rate (the noise stage's way) so that its tail carries the running
# current; the incremental gain at FM from the input difference to vo
VGA_DC = """
Vdd vdd 0 {VDD}
Vnb nb 0 {NB}
Vhold hold 0 0
Xvcr nb hold vc0 0 vdd zq_vcref
Vcm cm 0 {CM}
Vd vd 0 DC 0 AC 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
{GCODE}
Ven en 0 {VDD}
Xv vdd 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb 0 0 zq_vga
Rsceq xv.rp 0 {RSC}
"""
VGA_DC += VGA_LOAD
VGA_DC_MAX = 0.040       # V: the DC input difference swept to +-this
VGA_DC_STEP = 0.004      # (the gain's crossing of VGA_LIN interpolated: within 0.2 mV of a 2 mV step's)
VGA_LIN = 0.9            # the linear input: the incremental gain within 10 % of its value at zero


def vga_dc_gain(corner, vdd, nb, cm, f_clk, code, name="path_vga_dc", sweep=True):
    """The VGA's incremental gain at FM against a DC input difference vd
    (its servo recentring vo, its tail at the running current: VGA_DC), at
    the code and the clock's rate.  Returns (vd, g, vo - vcan0, vint, the
    nodes VGA_IC at vd = 0): arrays over -VGA_DC_MAX .. +VGA_DC_MAX; with
    sweep False only the nodes at vd = 0 (the .op: a VGA transient's start,
    its servo at equilibrium and its reference at its running level)."""
    csc = vga_csc() * zq.corner_value("cfac", corner)
    gl = "".join(f"Vg{k} g{k} 0 {((code >> k) & 1) * vdd:.4f}\n" for k in range(6))
    body = (VGA_DC.replace("{VDD}", f"{vdd:.5f}").replace("{VDD_2}", f"{vdd / 2:.5f}")
            .replace("{NB}", f"{nb:.6f}").replace("{CM}", f"{cm:.6f}").replace("{GCODE}", gl)
            .replace("{RSC}", f"{1 / (2 * csc * f_clk):.4e}"))
    n = int(round(VGA_DC_MAX / VGA_DC_STEP))
    vds = [k * VGA_DC_STEP for k in range(-n, n + 1)]
    ctl = [".option rshunt=1e12", ".control", "op"]
    ctl += [f"let ic_{m} = v(xv.{m})" for m in VGA_IC if m not in ("xa", "xb")]
    ctl += [f"print ic_{m}" for m in VGA_IC if m not in ("xa", "xb")]
    ic_want = [f"ic_{m}" for m in VGA_IC if m not in ("xa", "xb")]
    if not sweep:
        figs, _, _ = op_run(body + "\n".join(ctl + [".endc"]) + "\n", name, corner, want=ic_want)
        return None, None, None, None, {m: figs[f"ic_{m}"] for m in VGA_IC if m not in ("xa", "xb")}
    ctl += [f"dc vd {-VGA_DC_MAX:g} {VGA_DC_MAX:g} {VGA_DC_STEP:g}",
            f"wrdata {name}.txt v(xv.vo)-v(vc0) v(xv.vint)"]
    for k, v in enumerate(vds):
        ctl += [f"alter vd dc = {v:.5f}", f"ac lin 1 {FM:g} {FM:g}",
                f"let gdc_{k} = mag(v(xv.vo))", f"print gdc_{k}", "destroy"]
    ctl.append(".endc")
    want = [f"gdc_{k}" for k in range(len(vds))] + ic_want
    figs, _, d = op_run(body + "\n".join(ctl) + "\n", name, corner, want=want)
    sw, (vo, vint) = measure.read_wrdata(d / f"{name}.txt")
    g = np.array([figs[f"gdc_{k}"] for k in range(len(vds))])
    if len(sw) != len(vds):
        raise zq.SimError(f"{name}: the DC sweep wrote {len(sw)} points, not {len(vds)}")
    ic = {m: figs[f"ic_{m}"] for m in VGA_IC if m not in ("xa", "xb")}
    return np.array(vds), g, vo, vint, ic


def lin_range(x, y, frac=VGA_LIN):
    """The contiguous stretch of x about x = 0 where y stays at or above
    frac of y(0), its ends interpolated linearly: (low, high).  An end that
    the sweep does not reach is an error (widen it)."""
    i0 = int(np.argmin(np.abs(x)))
    lim = frac * y[i0]
    ends = []
    for step in (-1, +1):
        i = i0
        while 0 <= i + step < len(x) and y[i + step] >= lim:
            i += step
        j = i + step
        if not 0 <= j < len(x):
            raise zq.SimError("the VGA's gain stays within its linear range over the whole DC sweep: widen it")
        ends.append(float(x[i] + (x[j] - x[i]) * (y[i] - lim) / (y[i] - y[j])))
    return ends[0], ends[1]


def vga_gain(corner, vdd, nb, cm, f_clk, code, ripple=(0.0, 0.0, 0.0), name="path_vga", ic=None,
             ramp=False, t0=None):
    """G at FM into the I/Q cells' vcan inputs and its phase (degrees), the
    clock at f_clk, the input pair seeing the TIA's 2f ripple (ripple:
    amplitude on inp, on inn, and inn's phase against inp, from the
    conversion deck); a transient and a lock-in fit over two windows."""
    T = 1.0 / f_clk
    te = T / 10             # the divider buffer's edges in zq_core: about 20 ps
    gl = "".join(f"Vg{k} g{k} 0 {((code >> k) & 1) * vdd:.4f}\n" for k in range(6))
    T0 = t0 if t0 else (VGA_T0 if ic else VGA_T0_COLD)
    tr = T0 + 2 * VGA_WIN
    t1 = tr + (3 * VGA_TRR if ramp else 0.0)
    body = (VGA_T.replace("{VDD}", f"{vdd:.5f}").replace("{VDD_2}", f"{vdd / 2:.5f}")
            .replace("{NB}", f"{nb:.6f}").replace("{CM}", f"{cm:.6f}")
            .replace("{T0}", f"{T0:.4e}").replace("{TRR}", f"{VGA_TRR:.4e}").replace("{TR}", f"{tr:.4e}")
            .replace("{RAMP}", f"{VGA_RAMP:g}").replace("{AMP}", f"{VGA_AMP:g}").replace("{FM}", f"{FM:.4e}")
            .replace("{RP}", f"{ripple[0]:.5e}").replace("{RN}", f"{ripple[1]:.5e}")
            .replace("{PH2}", f"{ripple[2]:.5f}").replace("{F2}", f"{2 * f_clk:.6e}")
            .replace("{GCODE}", gl).replace("{TE}", f"{te:.4e}").replace("{TH}", f"{T / 2 - te:.4e}")
            .replace("{TH2}", f"{T / 2:.4e}").replace("{T}", f"{T:.4e}"))
    if ic:
        body += ".ic " + " ".join(f"v(xv.{n})={v:.6f}" for n, v in ic.items()) + "\n"
    ctl = f""".control
option method=trap
tran 2p {t1:.4e} 0 8p
wrdata {name}.txt v(vcan) v(xv.vo) v(vd) v(vc0)
""" + "".join(f"let e_{n} = v(xv.{n})[length(v(xv.{n}))-1]\nprint e_{n}\n" for n in VGA_IC) + \
        "rusage all\n.endc\n"
    figs, log, d = zq.run(body + ctl, name, corner=corner, want=[f"e_{n}" for n in VGA_IC])
    t, (vcan, vo, vdin, vc0) = measure.read_wrdata(d / f"{name}.txt")
    out = []
    w = 2 * math.pi * FM
    for k in range(2):
        t0 = T0 + k * VGA_WIN
        tg = np.linspace(t0, t0 + VGA_WIN, 2000, endpoint=False)
        yg = np.interp(tg, t, vcan)
        m = np.c_[np.sin(w * (tg - T0)), np.cos(w * (tg - T0)), np.ones_like(tg), tg - t0]
        c = np.linalg.lstsq(m, yg, rcond=None)[0]
        out.append((math.hypot(c[0], c[1]) / VGA_AMP, math.degrees(math.atan2(c[1], c[0]))))
    if abs(out[1][0] / out[0][0] - 1) > VGA_SETTLED:
        raise zq.SimError(f"{name}: G not settled ({out[0][0]:.4g} then {out[1][0]:.4g})")
    tg = np.linspace(T0, T0 + 2 * VGA_WIN, 4000, endpoint=False)
    yg = np.interp(tg, t, vcan)
    m = np.c_[np.sin(w * (tg - T0)), np.cos(w * (tg - T0)), np.ones_like(tg), tg - T0]
    c = np.linalg.lstsq(m, yg, rcond=None)[0]
    out[1] = (math.hypot(c[0], c[1]) / VGA_AMP, math.degrees(math.atan2(c[1], c[0])))
    rng = None
    if ramp:
        # vo against the input over the ramp (its mean over each clock
        # cycle): the range where the incremental gain stays within 10 % of
        # the small-signal G, as (low, high) about vcan0
        sel = t >= tr + 0.5 * VGA_TRR
        tt, x, y = t[sel], vdin[sel], vo[sel]
        nb_ = max(8, int((tt[-1] - tt[0]) * f_clk))
        edges = np.linspace(tt[0], tt[-1], nb_ + 1)
        xm = np.array([x[(tt >= a) & (tt < b)].mean() for a, b in zip(edges[:-1], edges[1:])])
        ym = np.array([y[(tt >= a) & (tt < b)].mean() for a, b in zip(edges[:-1], edges[1:])])
        order = np.argsort(xm)
        xm, ym = xm[order], ym[order]
        gi = np.gradient(ym, xm)
        ok = gi >= 0.9 * out[1][0]
        i0 = int(np.argmin(np.abs(xm)))
        lo = hi = i0
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        while hi < len(ok) - 1 and ok[hi + 1]:
            hi += 1
        c0 = float(np.mean(vc0[sel]))
        # vo's range about vcan0, and the input difference at its ends
        rng = (float(ym[lo]) - c0, float(ym[hi]) - c0, float(xm[lo]), float(xm[hi]))
    return out[1][0], out[1][1], {n: figs[f"e_{n}"] for n in VGA_IC}, rng, zq.ms_per_step(log)


CONV = """
Vdd vdd 0 {VDD}
Vnb nb 0 {NB}
Xmix lop lon rfp rfn tiap tian 0 zq_mixer
Xtia vdd 0 tiap tian top ton nb zq_tia
Xosc vdd 0 top ton tiap tian nb vrep nb zq_oscan
Cw_vrep vrep 0 {cwire}
Cw_tiap tiap 0 {cwire}
Cw_tian tian 0 {cwire}
Cw_top top 0 {cwire}
Cw_ton ton 0 {cwire}
"""


def conversion(corner, f, vdd, nb, phi=1.0, name="path_conv"):
    """V of outp - outn per s of accumulated tap timing error at f (the
    slope method of benches/unit/mixer_tia.sp: RF (90 +- phi) degrees behind
    LO, the slope of the TIA's output difference over four LO cycles against
    the rate phi/90), and the TIA outputs' 2f ripple (amplitudes and inn's
    phase against inp) and common mode."""
    T = 1.0 / f
    # one deck per sign (the squares are B-sources of fixed delay)
    slopes, rip = [], None
    for tag, p in (("p", +phi), ("m", -phi)):
        body = squares(f, T / 4 * (1 + p / 90), 0.0, vdd) + CONV.replace("{VDD}", f"{vdd:.5f}").replace("{NB}", f"{nb:.6f}") + f"""
.control
option method=trap
tran {T / 50:.4e} {5 * T + 1e-12:.6e} 0 {T / 50:.4e}
wrdata {name}_{tag}.txt v(top) v(ton)
.endc
"""
        _, _, d = zq.run(body, f"{name}_{tag}", corner=corner)
        t, (vp, vn) = measure.read_wrdata(d / f"{name}_{tag}.txt")
        va = np.interp([T, 5 * T], t, vp - vn)
        slopes.append((va[1] - va[0]) / (4 * T))
        if tag == "p":
            sel = (t >= 3 * T) & (t <= 5 * T)
            w2 = 4 * math.pi * f
            tt = t[sel]
            out = []
            for y in (vp[sel], vn[sel]):
                mm = np.c_[np.sin(w2 * tt), np.cos(w2 * tt), np.ones_like(tt), tt - tt[0]]
                c = np.linalg.lstsq(mm, y, rcond=None)[0]
                out.append((math.hypot(c[0], c[1]), math.atan2(c[1], c[0]), c[2]))
            rip = (out[0][0], out[1][0], out[1][1] - out[0][1], (out[0][2] + out[1][2]) / 2)
    conv = (slopes[0] - slopes[1]) / (2 * phi / 90)       # V/s per unit rate = V per s
    return conv, rip


DSUP = 0.005             # V: vddring either side of its level for the supply sensitivity
RIPPLE = 0.005           # V at 100 MHz on vddring (the ripple row's case)


def vcan_reach(ring, band, sweep_run, swing):
    """DR-7 at a band: the ring's supply sensitivity (vddring +- DSUP, the
    I cell's vcan held at vcan0) gives the tap's excursion for RIPPLE at
    100 MHz (the frequency error integrated: |ksup| RIPPLE / (2 pi 100 MHz));
    the I cell's delay at vcan0 - swing and vcan0 + swing against its delay
    at vcan0 (the sweep run's mean of +-DV) gives its reach.  Returns a
    dict of figures (s, 1/V)."""
    vr = zq.corner_value("vddring", ring.corner)
    v0 = ring.vcan0
    # (the supply runs need only the first window's frequency: they stop there)
    runs = [dict(band=band, vddring=vr + DSUP, vcl=(v0, v0), tstop=STEP_AT),
            dict(band=band, vddring=vr - DSUP, vcl=(v0, v0), tstop=STEP_AT),
            dict(band=band, vcl=(v0 - swing, v0 + swing))]
    res, ms = ring.run(runs, f"path_reach_b{band}")
    f0 = sweep_run["f"]
    ksup = (res[0]["f"] - res[1]["f"]) / (2 * DSUP) / f0                # 1/V
    exc = abs(ksup) * RIPPLE / (2 * math.pi * 100e6)                    # s, peak
    d0 = sweep_run["d0"]
    slow, fast = res[2]["d_lo"] - d0, d0 - res[2]["d_hi"]
    reach = min(slow, fast)
    return dict(ksup_pct_per_v=100 * ksup, tap_excursion_ps=exc * 1e12, vcan_swing_v=swing,
                reach_slow_ps=slow * 1e12, reach_fast_ps=fast * 1e12,
                vcan_ratio=reach / (1.5 * exc)), ms


PATH_NODES = ("tiap", "tian", "top", "ton", "vrep", "vcan")
PATH_INSIDE = ("xtia", "xosc", "xvga")


def core_path_op(corner, band, vctrl, code, log=print, tol=SECANT_TOL, nmax=SECANT_MAX, step=None):
    """The path's operating point for a whole-core run (the loop bench; the
    ripple bench): the secant's closure at the band and vctrl (vtrk at
    vdd/2, the quiet rail at vdd), then one .op of the TIA, canceller and
    VGA at the code with every node printed (tol, nmax: dc_closure's; the
    ripple bench closes to 0.02 uA, review T2; step: the ring runs' one
    time step, the ripple bench's).  Returns {node: V} under
    zq_core's names (PATH_NODES and the nodes inside PATH_INSIDE)."""
    vdd = zq.corner_value("vdd", corner)
    nb, vcan0, vif = bias_levels(corner, vdd)
    ring = Ring(corner, vdd, vcan0, vif, step=step)
    (first,), _ = ring.run([dict(band=band, vctrl=vctrl, tstop=STEP_AT)], "path_core_rf0")
    ring_v = RingAt(ring, vctrl)
    _, nort, _ = dc_closure(ring_v, corner, band, vdd, vif, first=first, log=log, tol=tol, nmax=nmax)
    body = nort.lines().replace("{VDDQ}", f"{vdd:.5f}") + vga_lines(code) + \
        ".option rshunt=1e12\n.control\nop\nprint all\n.endc\n"
    figs, _, _ = op_run(body, "path_core_op", corner)
    out = {n: v for n, v in figs.items()
           if n in PATH_NODES or ("." in n and n.split(".")[0] in PATH_INSIDE)}
    if not set(PATH_NODES) <= set(out):
        raise zq.SimError(f"core_path_op: the .op lacks {set(PATH_NODES) - set(out)}")
    return out


class RingAt:
    """A Ring whose runs all take one vctrl (and vtrk at vdd/2)."""

    def __init__(self, ring, vctrl):
        self.ring, self.vctrl = ring, vctrl
        self.corner, self.vdd, self.vcan0, self.vif = ring.corner, ring.vdd, ring.vcan0, ring.vif

    def run(self, runs, name):
        return self.ring.run([dict(r, vctrl=self.vctrl) for r in runs], name)


def code_units(code):
    """zq_vga's code law: tail units (24 + m)(1 + 4/3 e), m = code[4:0], e = code[5]."""
    return (24 + (code & 31)) * (1 + 4.0 / 3.0 * ((code >> 5) & 1))


def use(v, center, lo, hi):
    """How much of a node's range its level takes, from the center toward
    the end on its side (0 at the center, 1 at the end)."""
    if v >= center:
        return (v - center) / (hi - center) if hi > center else math.inf
    return (center - v) / (center - lo) if center > lo else math.inf


def run_bench(args):
    """Every stage at the process's corner: the figures."""
    corner = zq.corner_name()
    vdd = zq.corner_value("vdd", corner)
    figs = {}
    ms = []
    log = lambda *a: print(*a, file=sys.stderr)   # noqa: E731
    table = vga_table()

    # 1. levels and rings
    nb, vcan0, vif = bias_levels(corner, vdd)
    ring = Ring(corner, vdd, vcan0, vif)
    bands = args.bands if args.bands else list(range(16))
    sweep, m = ring_sweep(ring, bands)
    ms.append(m)
    pk = picks(sweep)
    for b in bands:
        r = sweep[b]
        log(f"# band {b:2d}: {r['f'] / 1e9:.4f} GHz, I cell {r['d0'] * 1e12:.2f} ps, kd "
            f"{r['kd'] * 1e12:.2f} ps/V, mixer {r['i_dc'] * 1e6:+.2f} uA at vrep = vcan0")
    for tg, b in pk.items():
        figs[f"band_{tg:.1f}".replace(".", "p")] = b
    figs["vcan0_v"] = vcan0

    # 2. the operating point at each pick (and the quiet rail +-5 % at 4.0 GHz)
    uses = []
    ops = {}
    for tg, b in pk.items():
        cases = [(vdd, sweep[b])] + ([(0.95 * vdd, None), (1.05 * vdd, None)] if tg == 4.0 else [])
        for vq, first in cases:
            vc0q, vifq = (vcan0, vif) if first is not None else bias_levels(corner, vq)[1:]
            rq = ring if first is not None else Ring(corner, vq, vc0q, vifq)
            k0 = None if first is not None else ops[(b, vdd)][1].k      # the same band's slope at vdd
            op, nort, _ = dc_closure(rq, corner, b, vq, vifq, first=first, log=log, k0=k0)
            lo, hi = path_range(corner, vq, nort, name=f"path_range_b{b}_{int(round(vq * 1000))}")
            u = use(op["v(vrep)"], vc0q, lo, hi)
            tag = f"b{b}_{int(round(100 * vq / vdd))}"
            log(f"# {tg} GHz band {b}, quiet rail {vq:.4f} V: vrep {op['v(vrep)']:.4f} V "
                f"({1000 * (op['v(vrep)'] - vc0q):+.1f} mV from vcan0), range {lo:.3f}-{hi:.3f} V, "
                f"use {100 * u:.1f} %; TIA out {1000 * (op['v(top)'] - op['v(ton)']):+.2f} mV; mixer "
                f"{nort.i_dc * 1e6:+.3f} uA at the null, {sweep[b]['i_dc'] * 1e6 if first else float('nan'):+.2f} uA "
                "at vrep = vcan0")
            figs[f"vrep_mv_{tag}"] = 1000 * (op["v(vrep)"] - vc0q)
            figs[f"vrep_use_{tag}"] = u
            uses.append(u)
            ops[(b, vq)] = (op, nort, vc0q, lo, hi)
    b4 = pk[4.0]
    op4, nort4 = ops[(b4, vdd)][:2]

    # 3. mismatch at the 4.0 GHz pick
    mm = mm_copies(corner, vdd, nort4, table[b4], args.seeds, nb, ops[(b4, vdd)][3:5], sweep[b4]["f"])
    vr = np.array([c["vrep"] - c["vcan0"] for c in mm])
    vdm = np.array([c["top"] - c["ton"] for c in mm])
    vom = np.array([c["xvga_vo"] - c["vcan0"] for c in mm])
    mm_use = [use(c["vrep"], c["vcan0"], c["vrep_lo"], c["vrep_hi"]) for c in mm]
    figs.update(mm_vrep_mean_mv=1000 * vr.mean(), mm_vrep_sigma_mv=1000 * vr.std(ddof=1),
                mm_vrep_use_max=max(mm_use), mm_tia_out_sigma_mv=1000 * vdm.std(ddof=1),
                mm_tia_out_max_mv=1000 * np.abs(vdm).max(),
                mm_vo_sigma_mv=1000 * vom.std(ddof=1), mm_vo_max_mv=1000 * np.abs(vom).max())
    # the worst case: the extreme pick or rail, shifted by the seeds' mean
    # and 3 sigma of their spread
    nominal_mm = op4["v(vrep)"] - vcan0
    worst = []
    for (b, vq), (op, nort, vc0q, lo, hi) in ops.items():
        for sgn in (+1, -1):
            v = op["v(vrep)"] + (vr.mean() - nominal_mm) + sgn * 3 * vr.std(ddof=1)
            worst.append(use(v, vc0q, lo, hi))
    figs["dc_use_3sigma"] = max(worst)
    uses += mm_use

    # 4. gain and phase at 100 MHz, every band, the table's code: the
    # conversion in each band (with the TIA's 2f ripple), G at 100 MHz with
    # the clock at each pick's frequency and that ripple on its inputs (G
    # follows the clock: between and beyond the picks G is the nearest
    # pick's times f over its f, the law the switched reference makes), the
    # I cell's ps/V from (1); the phase from the TIA and canceller's AC at
    # the pick's operating point and the VGA's lock-in phase
    gains, phases = [], []
    # U4: the VGA at the 4.0 GHz pick against a DC input difference (its
    # servo at equilibrium, its tail at the running current, the input at
    # the path's operating point): the incremental gain's range
    cm4 = (op4["v(top)"] + op4["v(ton)"]) / 2
    vds, gdc, _, _, _ = vga_dc_gain(corner, vdd, nb, cm4, sweep[b4]["f"], table[b4])
    lin_dc = lin_range(vds, gdc)
    gpk = {}
    convs = {}
    vo_rng = vin_ramp = None
    for tg in (4.0, 3.5, 4.5):
        b = pk[tg]
        f = sweep[b]["f"]
        conv, rip = conversion(corner, f, vdd, nb, name=f"path_conv_b{b}")
        convs[b] = (conv, rip)
        # the VGA from its own DC state at this pick's clock and input level
        # (its servo at equilibrium with the tail at its running current: a
        # start from the .op's stopped clock leaves the servo where the tail
        # was off, vo up to 0.19 V from vcan0 through the windows)
        ic = vga_dc_gain(corner, vdd, nb, rip[3], f, table[b], name=f"path_vga_op_b{b}", sweep=False)[4]
        try:
            g, gph, _, rng, m = vga_gain(corner, vdd, nb, rip[3], f, table[b], ripple=rip[:3],
                                         ic=ic, name=f"path_vga_b{b}", ramp=(b == b4), t0=VGA_T0_DC)
        except zq.SimError as e:
            if "not settled" not in str(e):
                raise
            log(f"# {e}: again with {VGA_T0_RETRY * 1e9:.0f} ns to settle")
            g, gph, _, rng, m = vga_gain(corner, vdd, nb, rip[3], f, table[b], ripple=rip[:3],
                                         ic=ic, name=f"path_vga2_b{b}", t0=VGA_T0_RETRY,
                                         ramp=(b == b4))
        ms.append(m)
        if rng is not None:
            vo_rng, vin_ramp = rng[:2], rng[2:]
        freqs = (FM, RT_F) if b == b4 else (FM,)
        hs = path_ac(corner, vdd, ops[(b, vdd)][1], freqs=freqs, name=f"path_ac_b{b}")
        hph = hs[0][1]
        if b == b4:
            rt4 = hs[1][0] / 2     # per A of i_dc = ifp - ifn (Iac: 1 A into tiap, 1 A out of tian)
        gpk[b] = (f, g, gph, hph)
        log(f"# pick {tg} GHz band {b}: G {g:.3f} ({gph:+.1f} deg) at {f / 1e9:.3f} GHz, TIA and "
            f"canceller {hph:+.1f} deg against an integrator; 2f ripple {1000 * rip[0]:.1f} mV")
    figs["vo_range_lo_mv"], figs["vo_range_hi_mv"] = 1000 * vo_rng[0], 1000 * vo_rng[1]
    # U4: the VGA's linear input, each side the narrower of the DC sweep's
    # (the servo recentring vo; the input pair's gm falls) and the range
    # ramp's (vo within its range: the servo too slow to act)
    lin = (max(lin_dc[0], vin_ramp[0]), min(lin_dc[1], vin_ramp[1]))
    figs.update(vga_lin_dc_lo_mv=1000 * lin_dc[0], vga_lin_dc_hi_mv=1000 * lin_dc[1],
                vga_lin_ramp_lo_mv=1000 * vin_ramp[0], vga_lin_ramp_hi_mv=1000 * vin_ramp[1],
                vga_lin_lo_mv=1000 * lin[0], vga_lin_hi_mv=1000 * lin[1])
    # the DC at vp - vn over the copies at 3 sigma against a third of it
    m_, s_ = vdm.mean(), vdm.std(ddof=1)
    figs.update(mm_tia_out_mean_mv=1000 * m_, mm_tia_out_3s_lo_mv=1000 * (m_ - 3 * s_),
                mm_tia_out_3s_hi_mv=1000 * (m_ + 3 * s_),
                tia_out_3sigma_use=max(use(m_ + 3 * s_, 0.0, lin[0] / 3, lin[1] / 3),
                                       use(m_ - 3 * s_, 0.0, lin[0] / 3, lin[1] / 3)))
    # the path's range in mixer current: the mean current error i_dc
    # (ifp - ifn; slower than the high-pass, faster than the delay loop: the
    # TIA and canceller's transresistance at RT_F) that takes vp - vn to a
    # third of the linear input, each side; and as ppm of ring against
    # replica: the replica's delay error that the mixer reads as that
    # current (the 4.0 GHz pick's RF runs: the mixer's current and the
    # replica's delay per V of vrep) over a quarter period
    irng = (lin[0] / 3 / rt4, lin[1] / 3 / rt4)
    if nort4.k_tau is None or nort4.k_tau == 0:
        raise zq.SimError(f"band {b4}: the RF runs gave no replica delay per V of vrep")
    s_per_a = abs(nort4.k_tau / nort4.k)                # s of replica delay per A of mixer current
    figs.update(canc_rt_kohm=rt4 / 1000, canc_i_range_lo_na=1e9 * irng[0], canc_i_range_hi_na=1e9 * irng[1],
                mixer_na_per_fs=1e-6 / s_per_a,
                canc_i_range_ppm=1e6 * min(-irng[0], irng[1]) * s_per_a * 4 * sweep[b4]["f"])
    conv4 = None
    for b in bands:
        f = sweep[b]["f"]
        conv, rip = convs[b] if b in convs else conversion(corner, f, vdd, nb, name=f"path_conv_b{b}")
        near = min(gpk, key=lambda x: abs(gpk[x][0] - f))
        fp, gp, gph, hph = gpk[near]
        # the nearest pick's G, times f over its f (the reference's law) and
        # the band's tail units over the pick's (the code law)
        g = gp * f / fp * code_units(table[b]) / code_units(table[near])
        kd = sweep[b]["kd"]
        sign = 1.0 if conv * kd > 0 else -1.0
        gain = abs(conv) * g * abs(kd) * sign
        ph = gph + hph + (0.0 if gain > 0 else 180.0)
        ph = (ph + 180.0) % 360.0 - 180.0
        gains.append(abs(gain))
        phases.append(ph)
        log(f"# band {b:2d} ({f / 1e9:.3f} GHz), code {table[b]}: conversion {abs(conv) * 1e-9:.3f} "
            f"mV/ps, G {g:.3f}{'' if b in gpk else ' (from band ' + str(near) + ')'}, kd "
            f"{kd * 1e12:.2f} ps/V: path gain {abs(gain):.3f}, phase {ph:+.1f} deg")
        figs[f"gain_b{b}"] = abs(gain)
        figs[f"phase_b{b}"] = ph
        if b == b4:
            conv4 = abs(conv)
    figs.update(gain_min=min(gains), gain_max=max(gains),
                phase_max_deg=max(abs(x) for x in phases))
    # U4: every copy's VGA gain at its own DC (g_vga, at vo, and over the
    # nominal copy's) and its path gain at 100 MHz: the 4.0 GHz pick's path
    # gain times the copy's TIA-canceller-VGA response over the nominal
    # copy's (one .ac of all copies, mm_copies), at the copy's own DC
    pg = []
    for i, c in enumerate(mm):
        figs[f"mm_g_vga_{i}"] = c["g_vga"]
        figs[f"mm_g_ratio_{i}"] = c["g_ratio"]
        figs[f"mm_path_gain_{i}"] = figs[f"gain_b{b4}"] * c["h_ratio"]
        pg.append(figs[f"mm_path_gain_{i}"])
    # the part of it that the DC at vp - vn takes alone: the nominal VGA's
    # incremental gain (the DC sweep) at each copy's vp - vn over its value
    # at zero
    comp = np.interp(vdm, vds, gdc) / np.interp(0.0, vds, gdc)
    figs.update(mm_g_ratio_min=min(c["g_ratio"] for c in mm), mm_path_gain_min=min(pg),
                mm_path_gain_max=max(pg), mm_dc_gain_loss_max_pct=100 * (1 - float(comp.min())))

    # DR-7: the swing vcan keeps (vo's range less the worst vo offset of
    # the copies), the I cell's reach over it against the tap's excursion
    swing = min(vo_rng[1] - max(0.0, vom.max()), -vo_rng[0] + min(0.0, vom.min()))
    reach, m = vcan_reach(ring, b4, sweep[b4], swing)
    ms.append(m)
    figs.update(reach)
    # vo (the copies' servo equilibrium) against its range, the TIA's
    # output difference against the VGA's linear input (vo's range over G)
    g4 = gpk[b4][1]
    figs["vo_use_max"] = max(use(x, 0.0, vo_rng[0], vo_rng[1]) for x in vom)
    figs["tia_out_use_max"] = max(use(x * g4, 0.0, vo_rng[0], vo_rng[1]) for x in vdm)
    figs["vcan_use_max"] = max(use(c["vcan"] - c["vcan0"], 0.0, -swing, swing) for c in mm) if swing > 0 else math.inf
    uses += [figs["vo_use_max"], figs["vcan_use_max"]]
    figs["dc_use_max"] = max(uses)
    # DR-4: the enable's step at ck_i through the I cell's ps/V
    steps = np.array([c["en_step"] for c in mm])
    figs["en_step_max_mv"] = 1000 * float(np.abs(steps).max())
    figs["en_step_max_ps"] = float(np.abs(steps).max()) * abs(sweep[b4]["kd"]) * 1e12
    figs["en_step_2ns_max_mv"] = 1000 * float(np.abs([c["en_step_2ns"] for c in mm]).max())

    # 6. noise (R8, T1): the total and its parts by source
    nz, parts, fpk, dpk = path_noise(corner, vdd, nort4, conv4, table[b4], sweep[b4]["f"])
    figs["noise_ps"] = nz * 1e12
    for g, v in parts.items():
        figs[f"noise_{g}_ps"] = v * 1e12
    figs["noise_peak_mhz"], figs["noise_peak_fs_rthz"] = fpk, dpk

    # 7. the band change (T5): vp - vn at cancellation on and 1 us later
    # against the VGA's input range (vo's range over G)
    st, m = settle_stage(ring, corner, vdd, vif, sweep, b4, nort4, canc_wait_s(), lin, log=log)
    ms.append(m)
    figs.update(st)
    figs["ms_per_step"] = max(ms)
    return figs


def phase_check(band=5, f=3.9e9, limit=15.0):
    """The path's sign and phase at 100 MHz from the VGA's side alone: the
    conversion at f (its sign), the VGA's lock-in phase with its clock at f
    and the table's code of the band (the short own test of the planted
    fault tests/faults/vga_polarity.patch).  Prints the figures; a phase
    over limit, or a conversion of the wrong sign, is a failure (exit 1)."""
    corner = zq.corner_name()
    vdd = zq.corner_value("vdd", corner)
    nb, vcan0, vif = bias_levels(corner, vdd)
    conv, rip = conversion(corner, f, vdd, nb, name="path_chk_conv")
    ic = vga_dc_gain(corner, vdd, nb, rip[3], f, vga_table()[band], name="path_chk_vga_op", sweep=False)[4]
    g, gph, _, _, m = vga_gain(corner, vdd, nb, rip[3], f, vga_table()[band], ripple=rip[:3],
                               name="path_chk_vga", ic=ic, t0=VGA_T0_DC)
    ph = (gph + (0.0 if conv < 0 else 180.0) + 180.0) % 360.0 - 180.0
    print(f"conv_mv_per_ps = {conv * 1e-9:.5g}")
    print(f"vga_gain = {g:.5g}")
    print(f"vga_phase_deg = {gph:.5g}")
    print(f"path_phase_deg = {ph:.5g}")
    if abs(ph) > limit:
        msg = (f"PATH PHASE {ph:.1f} degrees at 100 MHz (at most {limit:g}): the path corrects "
               "the wrong way")
        print(msg)
        print(f"error: {msg}", file=sys.stderr)
        sys.exit(1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--phase-check", action="store_true",
                    help="only the VGA's sign and phase at 100 MHz at 3.9 GHz (the planted "
                         "fault's short test)")
    ap.add_argument("--seeds", type=int, default=NSEEDS)
    ap.add_argument("--bands", type=int, nargs="*", default=None,
                    help="the bands whose gain is checked (default all 16)")
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    if args.phase_check:
        try:
            phase_check()
        except (zq.SimError, measure.MeasureError) as e:
            print(f"error: {e}", file=sys.stderr)
            sys.exit(2)
        return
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
