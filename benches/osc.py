"""osc bench: the ring with its loads, at one corner.

    python3 benches/osc.py [--corner tt] [--plot [PNG]]

The ring (analog/zq_ring.sp, four zq_dcell on vddring) with one k=1 zq_dcell
input on every stage (quiet rail, the ring's band and vc, vcan at vcan0) and
the wire load of every net; stage 1's is zq_rdelay's tap cell with what it
drives in zq_core (zq_rdelay's k=4 cells, zq_mixer, zq_tia, zq_oscan).
vcan0 is made as in zq_core: zq_bias on the quiet rail, its nb through
zq_vcref.  All figures come from ngspice runs made here, in four rounds.
Each run is an ngspice process of its own (a run after another in the same
process can start from a different operating point path,
docs/notes/osc-op-start-path.md); a round's runs go side by side in
threads, as many at once as zq's machine-wide slots allow:

  1. start   power-up with a supply ramp, no kick, no .ic, bands 0 and 15 at
             both window ends, 2.5 ns: start_ns_max.  Beside them the
             anchors: bands 0 and 15 at the window's foot and at vmid (tune
             runs), whose periods, taken as linear in band and in vctrl, set
             the lengths of round 2.
  2. tune    every band at five vctrl points from 0.20 V to vdd - 0.20 V
             (vtrk at vmid), at the corner's temperature: fmin_ghz, fmax_ghz,
             overlap_min_pct, the tuning plot with --plot; Kvco of every
             segment of every band against the band's Kvco at vmid
             (kvco_all_min_ratio, kvco_all_max_ratio).  The 4.0 GHz band's
             vmid run gives the stage delays (d0_ps .. d3_ps) and the ring's
             power (ring_mw, over whole periods).  Beside them the band
             nearest 4 GHz at vmid at each temperature end that is not the
             corner's own (tt both, ss 0 C, ff 105 C): its ratio to the
             corner's temperature predicts every band at that end.
  3. kvco    the bands the logic picks for 3.5, 4.0 and 4.5 GHz at the
             corner's temperature at seven points over the window: Kvco of
             each 1/6 of the window, kvco_min_ghz_per_v and kvco_max_ghz_per_v
             over those bands, and kvco_min_ratio, kvco_max_ratio against each
             band's value at vmid (the slope over vmid +- 1/6 of the window)
             (R2).
     k       the 4.0 GHz band at the corner's temperature: vddring +-10 mV
             (ksup_pct_per_v, tap_excursion_ps), vctrl +-50 mV
             (kvco_ghz_per_v; at vdd = 0.7 V these are two of the kvco runs),
             vtrk at its range ends (ktrk_pct); the quiet rail vddq +-10 mV
             with vctrl and vtrk held (they sit on the loop filter's and the
             tracking integrator's capacitors in lock), the ring's
             sensitivity to vdd (R3): kvdd_pct_per_v from a step at 0.2 ns,
             read over 1.4-4 ns while vcan0 sits on zq_vcref's filter (pole
             below 1 MHz): through the loads and the bias, as a ripple above
             the loop's bandwidth sees it; kvdd_dc_pct_per_v settled, through
             vcan0 = nb as well (slow: the loop removes it); the settled
             figure with vctrl and vtrk at vdd/2 (hold, band search) as a
             comment.
     vcan    one zq_dcell (the load on stage 0, loaded itself by one zq_dcell
             input) at vcan0 and vcan0 +-0.15 V: vcan_range_ps, vcan_ratio.
     temps   at each temperature end (the corner's process and supply), at
             vmid, the two bands around each of 3.5, 4.0 and 4.5 GHz that the
             ratio predicts; at the corner's own temperature the tune's vmid
             runs are those runs (the same deck and run).  A pair that does
             not straddle the logic's count is widened by one band a further
             round until it does; the pick then follows from the bands run
             as from all 16 (bands ordered by frequency, checked on the bands
             run).
  4. reach   each picked band at the other temperature end with vctrl and
             vtrk both at their low ends and both at their high ends:
             hold_margin_pct.

Two kinds of run.  The eight runs of ksup, kvdd, kvdd_dc and the hold
comment are differences of two runs 10 mV apart (6.7e-4 of the frequency at
tt for ksup); they run 4 ns (TUNE_STOP) and are read as before, the last
three periods of v(p0) - v(n0) after 1.4 ns (freq), so their figures are
the numbers of the 4 ns bench.  Every other run is short: READ_FROM and a
window of READ_PERIODS + 1 periods of the frequency it is expected to have,
at F_GUARD of it (less where the expectation is rougher), and at least
READ_MIN (1.2 ns for the reach runs' low ends, which set hold_margin_pct).
It is read from READ_FROM on by freq_edges: all eight edges of the four
stage outputs, each giving whole periods over the time between its first
and last crossing (measure.py's definition of frequency), the mean of the
eight.  A short run
that shows too few periods, periods that differ by more than 1 %, or eight
readings more than 1 % apart is rerun at twice its length (at most 4 ns);
one at 4 ns that still fails raises.  A short run reads the ring in its
first nanosecond, where the fast bands still run up to 2e-3 faster than at
4 ns (docs/notes/osc-bench-cpu-line.md).  Steps: trap, 5 ps (50 a cycle at
4 GHz).  The operating point is ngspice's default: the ring starts from it,
and a different path to the same point moves the figures
(docs/notes/osc-op-start-path.md).  A run that fails or a waveform that does
not oscillate raises: never a zero.  At the end: ms_per_step (each
process's transient time a time point, weighted by its time points),
cpu_min and procs_max (zq.cpu_figures: the CPU minutes of all the bench's
ngspice processes, and the most that ran at once).
"""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import zq  # noqa: E402

TSTEP = 5e-12          # 50 steps a cycle at 4 GHz
TUNE_STOP = 4.0e-9     # kick at 10 ps; a 1.6 GHz ring (band 15 at ss) gives 4 cycles after 1.4 ns
SETTLE = 1.4e-9        # frequencies are read after this (freq(): the 4 ns runs)
START_STOP = 2.5e-9    # power-up runs (start-up 0.2-0.4 ns at tt, ss and ff)
RAMP = 100e-12         # supply ramp of the power-up runs
TSTEP_VDD = 0.2e-9     # the fast vdd step (dvdd_fast runs)
TARGETS = (3.5, 4.0, 4.5)   # GHz
NCOUNT = 64            # reference cycles of the logic's count
READ_FROM = 0.25e-9    # the short runs' edges are read from here on
READ_PERIODS = 1       # whole periods each of the eight edge signals must show
READ_MIN = 0.6e-9      # and the window at least this long (the fast bands' first nanosecond)
F_GUARD = 0.95         # a short run's length is set for this share of its expected frequency
OP_POINTS = 100        # an operating point costs about as much as this many time points (order of the runs only)


class NoOsc(zq.SimError):
    pass


class ShortRun(NoOsc):
    """A short run that shows too few settled periods: rerun at TUNE_STOP."""


def corner_values(corner):
    return dict(vdd=zq.corner_value("vdd", corner), vddring=zq.corner_value("vddring", corner),
                temp=zq.corner_value("temp", corner))


def bits(band):
    return [(band >> k) & 1 for k in range(4)]


RING = """
.include $ROOT/analog/zq_ring.sp
.include $ROOT/analog/zq_rdelay.sp
Vring vddring 0 {RINGSRC}
Vq vddq 0 {QSRC}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
* vcan0 as zq_core makes it (review R3): the bias unit's gate nb through
* zq_vcref (filtered below 1 MHz, hold low as in lock; high in the power-up
* runs, as at start), the bias on the quiet rail, so a step of vddq reaches
* the ring through the loads and vcan0 as it does in the core
Xb vddq 0 vddq nb pb zq_bias
Vh hold 0 {HOLDSRC}
Xvcr nb hold vcb 0 vddq zq_vcref
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
Vcan vcan0 vcb 0
Rcs vcan0 vcs 1e12
Vcs vcs 0 0
Vcl vcanl vcan0 0
Cw_vcb vcb 0 {cwire}
Cw_vcan0 vcan0 0 {cwire}
Cw_vcanl vcanl 0 {cwire}
Vk kick 0 {KICK}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
* the loads, on the quiet rail, as zq_core has them: one k=1 zq_dcell input
* on every stage.  Stages 2 and 3 drive a bare cell: in zq_core the Q buffer
* cell (the Q cell, zq_iqbuf and receivers behind) and the divider buffer
* (the dividers behind) load the ring the same to 0.01 % (runs of the ring
* with zq_core's loads, docs/notes/osc-deck-core-loads.md); stage 0 drives
* the I buffer cell with the I cell behind it, whose vcan the vcan runs
* move.  Stage 1 drives zq_rdelay with the mixer, TIA and offset canceller it drives, as in
* zq_core: its tap cell, loaded by a k=4 cell and the mixer's LO, makes the
* ring 0.34 / 0.47 / 0.19 % faster at tt / ss / ff than a bare cell did.
* stage 0: the I buffer cell at vcan0, as in zq_core, and behind it the I
* cell on its own vcan (vcanl), whose delay the vcan runs read
XB0 vddq 0 p0 n0 bp0 bn0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL0 vddq 0 bp0 bn0 lp0 ln0 vc vtrk vcanl 0 b0 b1 b2 b3 zq_dcell
Cw_bp0 bp0 0 {cwire}
Cw_bn0 bn0 0 {cwire}
Xrd vddq 0 p1 n1 lp1 ln1 rdp rdn vc vtrk vcan0 vcan0 b0 b1 b2 b3 zq_rdelay
Xmix lp1 ln1 rdp rdn tiap tian 0 zq_mixer
Xtia vddq 0 tiap tian top ton nb zq_tia
Xosc vddq 0 top ton tiap tian nb vrepo vcan0 zq_oscan
Cw_rdp rdp 0 {cwire}
Cw_rdn rdn 0 {cwire}
Cw_tiap tiap 0 {cwire}
Cw_tian tian 0 {cwire}
Cw_top top 0 {cwire}
Cw_ton ton 0 {cwire}
* the replica's k=4 cells sit at vcan0 here (vrep tied to it): zq_oscan's
* integrator output drives only its wire
Cw_vrepo vrepo 0 {cwire}
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
Cw_p0 p0 0 {cwire}
Cw_n0 n0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_n3 n3 0 {cwire}
Cw_lp0 lp0 0 {cwire}
Cw_ln0 ln0 0 {cwire}
Cw_lp1 lp1 0 {cwire}
Cw_ln1 ln1 0 {cwire}
Cw_lp2 lp2 0 {cwire}
Cw_ln2 ln2 0 {cwire}
Cw_lp3 lp3 0 {cwire}
Cw_ln3 ln3 0 {cwire}
"""
# the vcan deck loads the measured cell's output with one more cell input
VCAN_LOAD = """
XLL vddq 0 lp0 ln0 llp lln vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
Cw_llp llp 0 {cwire}
Cw_lln lln 0 {cwire}
"""


def session(name, runs, corner, cv, tstop=TUNE_STOP, power_up=False, extra="", cells=None,
            tight=False):
    """One ngspice session: one transient per run dict.  Keys: band; vc and
    vtrk (V, default vdd/2); dvring (step of vddring) and dvdd (step of the
    quiet rail vddq: the loads and the bias that makes vcan0); temp; dvcan
    (offset of vcan0 at every ring stage and load, from its level made by
    the bias), dvcanl (offset of the I cell's vcan alone, behind stage 0's
    buffer), vcan (vcan0 forced to this absolute level instead); tstop
    (this run's length, else the session's).  Returns the waveform arrays
    per run and ms/step.

    ngspice sometimes stops a fast transient with "Timestep too small" (the
    fastest bands at ff).  Such a run is never read: its waveform is short,
    and it is rerun once in a second session with chgtol=1e-16 (about three
    times the steps); a second failure raises."""
    if power_up:
        ring = RING.replace("{RINGSRC}", f"pwl(0 0 {RAMP:g} {{vddring}})") \
                   .replace("{QSRC}", f"pwl(0 0 {RAMP:g} {{vdd}})").replace("{KICK}", "0") \
                   .replace("{HOLDSRC}", f"pwl(0 0 {RAMP:g} {{vdd}})")
    else:
        ring = RING.replace("{RINGSRC}", "{vddring}").replace("{QSRC}", "pwl(0 {vdd} 1 {vdd})") \
                   .replace("{KICK}", "pulse(0 {vdd} 10p 10p 10p 50p 1)").replace("{HOLDSRC}", "0")
    ctl = [".control", "option method=trap"]
    if tight:
        ctl.append("option chgtol=1e-16")
    stops = [r.get("tstop", tstop) for r in runs]
    for i, r in enumerate(runs):
        for k, b in enumerate(bits(r["band"])):
            ctl.append(f"alter vb{k} dc = {b * cv['vdd']:.4f}")
        ctl.append(f"alter vc dc = {r.get('vc', cv['vdd'] / 2):.4f}")
        ctl.append(f"alter vt dc = {r.get('vtrk', cv['vdd'] / 2):.4f}")
        ctl.append(f"alter vcl dc = {r.get('dvcanl', 0.0):.5f}")
        ctl.append(f"alter vcan dc = {r.get('dvcan', 0.0):.5f}")
        ctl.append(f"alter vcs dc = {r.get('vcan', 0.0):.5f}")
        ctl.append(f"alter rcs = {1e-3 if 'vcan' in r else 1e12:g}")
        if not power_up:
            ctl.append(f"alter vring dc = {cv['vddring'] + r.get('dvring', 0.0):.5f}")
            # dvdd: vddq at vdd + dvdd from the operating point on (settled);
            # dvdd_fast: vddq steps from vdd to vdd + dvdd_fast at TSTEP_VDD,
            # while vcan0 sits on its filter (pole below 1 MHz)
            v0 = cv['vdd'] + r.get('dvdd', 0.0)
            v1 = v0 + r.get('dvdd_fast', 0.0)
            ctl.append(f"alter @vq[pwl] = [ 0 {v0:.5f} {TSTEP_VDD:g} {v0:.5f} {TSTEP_VDD + 20e-12:g} {v1:.5f} 1 {v1:.5f} ]")
        ctl.append(f"option temp = {r.get('temp', cv['temp']):g}")
        ctl.append(f"tran {TSTEP:g} {stops[i]:g} 0 {TSTEP:g}")
        vecs = "v(p0,n0) v(p1,n1) v(p2,n2) v(p3,n3) i(vring)"
        if "dvcanl" in r:
            vecs += " v(lp0,ln0) v(bp0,bn0)"
        ctl.append(f"wrdata w{i}.txt {vecs}")
        ctl.append("destroy all")
    ctl += ["rusage all", ".endc"]
    body = ring + extra + "\n".join(ctl) + "\n"
    ok = () if tight else ("Timestep too small", "simulation(s) aborted",
                           "incomplete or empty netlist", "no such vector")
    d = zq.rundir(name)
    for f in d.glob("w*.txt"):
        f.unlink()
    try:
        figs, log, d = zq.run(body, name, cells=cells, ok_fail=ok)
    except zq.SimError:
        # ngspice exits 1 when the last transient of a session aborts; accept
        # that only when every complaint in the log is one of the above
        if tight:
            raise
        log = (d / f"{name}.log").read_text()
        other = [l for l in log.splitlines() if zq._BAD.search(l) and not any(x in l for x in ok)]
        if other:
            raise
    out, bad = [], []
    for i in range(len(runs)):
        f = d / f"w{i}.txt"
        t, cols = zq.read_raw_columns(f) if f.exists() and f.stat().st_size else (None, None)
        if t is None or t[-1] < 0.999 * stops[i]:
            if tight:
                raise zq.SimError(f"{name}: run {i} ({runs[i]}) stopped early")
            bad.append(i)
        out.append((t, cols))
    msps = [zq.ms_per_step(log)]
    if bad:
        print(f"# {name}: {len(bad)} run(s) stopped early, rerun with chgtol=1e-16", file=sys.stderr)
        res2, ms2 = session(name + "_tight", [runs[i] for i in bad], corner, cv, tstop,
                            power_up, extra, cells, tight=True)
        for i, r in zip(bad, res2):
            out[i] = r
        msps.append(ms2)
    return out, max(msps)


def crossings(t, v, rising=True):
    """Interpolated zero crossings of v (benches/measure.py)."""
    return measure.crossings(t, v, 0.0, "rise" if rising else "fall")


def freq(t, cols, what, vswing, settle=SETTLE):
    """Ring frequency (Hz) from the last cycles of v(p0) - v(n0)."""
    v = cols[0]
    late = t >= settle
    if late.sum() < 10 or np.ptp(v[late]) < 0.6 * vswing:
        raise NoOsc(f"{what}: no oscillation (p0 - n0 swing {np.ptp(v[late]) if late.any() else 0:.3f} V)")
    tc = crossings(t, v)
    tc = tc[tc >= settle]
    if len(tc) < 4:
        raise NoOsc(f"{what}: fewer than three cycles after {settle * 1e9:.1f} ns")
    per = np.diff(tc)
    if np.ptp(per[-3:]) > 0.01 * per[-1]:
        raise NoOsc(f"{what}: period not settled ({per * 1e12})")
    return 1.0 / per[-3:].mean()


def freq_edges(t, cols, what, vswing, t0=READ_FROM, nper=READ_PERIODS):
    """Ring frequency (Hz) read on all eight edges of the four stage outputs
    (columns 0-3, rising and falling) from t0 on: each gives its whole
    periods over the time between its first and last crossing (measure.py's
    definition of frequency); the mean of the eight.  Each needs nper whole
    periods, its periods within 1 % of each other, and the eight readings
    within 1 % of each other, else ShortRun."""
    late = t >= t0
    fs = []
    for k in range(4):
        v = cols[k]
        if late.sum() < 10 or np.ptp(v[late]) < 0.6 * vswing:
            raise ShortRun(f"{what}: no full swing on stage {k} after {t0 * 1e9:.2f} ns "
                           f"({np.ptp(v[late]) if late.any() else 0:.3f} V)")
        for rising in (True, False):
            tc = crossings(t, v, rising)
            tc = tc[tc >= t0]
            if len(tc) < nper + 1:
                raise ShortRun(f"{what}: fewer than {nper} periods of stage {k} after {t0 * 1e9:.2f} ns")
            per = np.diff(tc)
            if np.ptp(per) > 0.01 * per.mean():
                raise ShortRun(f"{what}: period of stage {k} not settled ({per * 1e12})")
            fs.append((len(tc) - 1) / (tc[-1] - tc[0]))
    if np.ptp(fs) > 0.01 * np.mean(fs):
        raise ShortRun(f"{what}: the eight edge readings differ by more than 1 % ({np.array(fs) / 1e9} GHz)")
    return float(np.mean(fs))


def stage_delays(t, cols, settle=SETTLE):
    """Delay of each stage from its input crossing to its output crossing (s).
    Stage 0 takes stage 3 crossed: its input edge is stage 3's opposite edge."""
    out = []
    for k in range(4):
        vin = cols[(k - 1) % 4] * (-1 if k == 0 else 1)
        vout = cols[k]
        ds = []
        for rising in (True, False):
            ti = crossings(t, vin, rising)
            to = crossings(t, vout, rising)
            ti = ti[ti >= settle]
            for x in ti[:-1]:
                nxt = to[to > x]
                if len(nxt):
                    ds.append(nxt[0] - x)
        out.append(np.mean(ds))
    return out


def ring_power(t, cols, vddring, settle=SETTLE):
    """The ring's power (W) from vddring: its current averaged over the whole
    periods of v(p0) - v(n0) after settle (first to last rising crossing)."""
    tc = crossings(t, cols[0])
    tc = tc[tc >= settle]
    if len(tc) < 2:
        raise NoOsc("ring power: no whole period")
    m = (t >= tc[0]) & (t <= tc[-1])
    i = np.trapezoid(cols[4][m], t[m]) / (t[m][-1] - t[m][0])
    return -vddring * i


def cell_delay(t, cols, settle=SETTLE):
    """Delay of the I cell behind stage 0's buffer (v(bp0,bn0) to
    v(lp0,ln0)), both edges."""
    ds = []
    for rising in (True, False):
        ti = crossings(t, cols[6], rising)
        to = crossings(t, cols[5], rising)
        for x in ti[ti >= settle][:-1]:
            nxt = to[to > x]
            if len(nxt):
                ds.append(nxt[0] - x)
    if not ds:
        raise NoOsc("vcan: no load cell edges")
    return float(np.mean(ds))


def start_time(t, cols, vswing):
    """Time from the start of the supply ramp to the first time |p0 - n0|
    reaches 90 % of its final amplitude (the last nanosecond's)."""
    v = cols[0]
    late = t > t[-1] - 1.0e-9
    amp = 0.5 * np.ptp(v[late])
    if 2 * amp < 0.6 * vswing:
        raise NoOsc(f"power-up: no oscillation (final swing {2 * amp:.3f} V)")
    hit = np.where(np.abs(v) >= 0.9 * amp)[0]
    return t[hit[0]]


def pick_band(fs_mid, target):
    """The logic's rule: counts of fb edges over 64 reference cycles, i.e.
    floor(64 f / target); the nearer of the two bracketing bands by count.
    Bands ordered by frequency (band 0 fastest).  Returns the candidates
    (two when the counts tie; both are then judged)."""
    cnt = {b: np.floor(NCOUNT * f / target) for b, f in fs_mid.items()}
    above = [b for b in cnt if cnt[b] >= NCOUNT]
    below = [b for b in cnt if cnt[b] < NCOUNT]
    if not above:
        return [min(cnt, key=lambda b: -cnt[b])]
    if not below:
        return [min(cnt, key=lambda b: cnt[b])]
    hi = min(above, key=lambda b: cnt[b])     # slowest band at or above
    lo = max(below, key=lambda b: cnt[b])     # fastest band below
    dh, dl = cnt[hi] - NCOUNT, NCOUNT - cnt[lo]
    if dh < dl:
        return [hi]
    if dl < dh:
        return [lo]
    return [hi, lo]


# ---------------------------------------------------------------- rounds of runs

def short_stop(f_expected, guard=F_GUARD, wmin=READ_MIN):
    """A short run's length (s): READ_FROM and a window of READ_PERIODS + 1
    periods at guard times the expected frequency, at least wmin, on the
    5 ps grid."""
    t = READ_FROM + max(wmin, (READ_PERIODS + 1) / (guard * f_expected))
    return min(TUNE_STOP, math.ceil(t / TSTEP) * TSTEP)


def _points(r):
    return r.get("tstop", TUNE_STOP) / TSTEP + OP_POINTS


def run_round(label, groups, corner, cv):
    """Run every group's runs, each run in its own ngspice process (a
    session of one run), all side by side in threads, longest first; each
    process takes one of zq's machine-wide slots.  One run a process: ngspice
    starts a run's operating point from the run before it in a session, and
    at ss that moved where the ring's start went (docs/notes/
    osc-op-start-path.md); alone, a run is the same whatever runs beside it.
    groups: list of dicts with runs and optionally extra, power_up, name.
    Returns, per group, the (t, cols) list in the order of its runs, and
    (ms/step, time points) of every process."""
    jobs = []
    for gi, g in enumerate(groups):
        for i in range(len(g["runs"])):
            jobs.append((gi, [i], f"osc_{label}_{g.get('name', gi)}_{i}", g))
    jobs.sort(key=lambda j: -_points(groups[j[0]]["runs"][j[1][0]]))

    def one(job):
        gi, idx, name, g = job
        res, ms = session(name, [g["runs"][i] for i in idx], corner, cv,
                          power_up=g.get("power_up", False), extra=g.get("extra", ""))
        return gi, idx, res, ms

    out = [[None] * len(g["runs"]) for g in groups]
    msps = []
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), zq.slot_count()))) as ex:
        for gi, idx, res, ms in ex.map(one, jobs):
            for i, r in zip(idx, res):
                out[gi][i] = r
            msps.append((ms, sum(len(r[0]) for r in res)))
    return out, msps


def read_round(label, groups, corner, cv, what, vdd):
    """run_round, then each run read: groups with read="last3" by freq (the
    4 ns runs), read="none" not at all, the others by freq_edges from
    READ_FROM.  A short run that shows too few settled periods is rerun at
    twice its length (at most TUNE_STOP) in a further round (label + "_a",
    "_aa", ...) and read the same way; one at TUNE_STOP that still fails
    raises.  Returns per group the frequencies and the (t, cols) lists, and
    run_round's (ms/step, time points) list."""
    res, msps = run_round(label, groups, corner, cv)
    freqs = [[None] * len(g["runs"]) for g in groups]
    runs = [list(g["runs"]) for g in groups]
    todo = [list(range(len(g["runs"]))) for g in groups]
    while True:
        again = [[] for _ in groups]
        for gi, g in enumerate(groups):
            for i in todo[gi]:
                t, c = res[gi][i]
                r = runs[gi][i]
                if g.get("read") == "last3":
                    freqs[gi][i] = freq(t, c, what(r), vdd)
                    continue
                if g.get("read") == "none":
                    continue
                try:
                    freqs[gi][i] = freq_edges(t, c, what(r), vdd)
                except ShortRun as e:
                    if r.get("tstop", TUNE_STOP) >= TUNE_STOP:
                        raise
                    runs[gi][i] = dict(r, tstop=min(TUNE_STOP, 2 * r["tstop"]))
                    print(f"# {label}: {e}; rerun at {runs[gi][i]['tstop'] * 1e9:.3g} ns", file=sys.stderr)
                    again[gi].append(i)
        if not any(again):
            return freqs, res, msps
        label += "_a"
        g2 = [dict(g, runs=[runs[gi][i] for i in a]) for gi, (g, a) in enumerate(zip(groups, again))]
        res2, ms2 = run_round(label, g2, corner, cv)
        msps += ms2
        for gi, a in enumerate(again):
            for j, i in enumerate(a):
                res[gi][i] = res2[gi][j]
        todo = again


def resolve_pick(fs, target):
    """The logic's pick at one temperature end from the bands run so far
    (fs: band -> Hz).  Returns (candidates, None) when the bands run decide
    it as all 16 would (bands ordered by frequency), else (None, band to run
    next)."""
    cnt = {b: np.floor(NCOUNT * f / target) for b, f in fs.items()}
    bs = sorted(cnt)
    for x, y in zip(bs, bs[1:]):
        if y == x + 1 and not fs[x] > fs[y]:
            raise zq.SimError(f"bands {x} and {y} out of order at a temperature end")
    above = [b for b in bs if cnt[b] >= NCOUNT]
    below = [b for b in bs if cnt[b] < NCOUNT]
    if not above:
        # every band run is below: band 0 decides, else the next faster band
        return ([0], None) if 0 in cnt else (None, min(bs) - 1)
    if not below:
        return ([15], None) if 15 in cnt else (None, max(bs) + 1)
    hi = max(above)                 # slowest band run at or above
    if hi + 1 not in cnt:
        return None, hi + 1
    return pick_band({b: fs[b] for b in bs}, target), None


def quick(corner, cv, band=8):
    """The sizing run list (prints '#' lines only, no figures): bands 0 and 15
    at the window ends and vmid; one band at the vtrk ends, at 0 and 105 C,
    at vddring +-10 mV and with every vcan at vcan0 +-0.15 V (ring average)."""
    vdd = cv["vdd"]
    vm = vdd / 2
    runs = [dict(band=0, vc=0.2), dict(band=0, vc=vm), dict(band=0, vc=vdd - 0.2),
            dict(band=15, vc=0.2), dict(band=15, vc=vm), dict(band=15, vc=vdd - 0.2),
            dict(band=band), dict(band=band, vtrk=0.05), dict(band=band, vtrk=vdd - 0.05),
            dict(band=band, temp=0), dict(band=band, temp=105),
            dict(band=band, dvring=0.01), dict(band=band, dvring=-0.01),
            dict(band=band, dvcan=-0.15), dict(band=band, dvcan=+0.15)]
    res, ms = session("osc_quick", runs, corner, cv)
    fs = [freq(t, c, str(r), vdd) for r, (t, c) in zip(runs, res)]
    for r, f, (t, c) in zip(runs, fs, res):
        pw = -1e3 * cv["vddring"] * np.mean(c[4][t >= SETTLE])
        print(f"# {r}: {f / 1e9:.3f} GHz, ring {pw:.3f} mW")
    fb = fs[6]
    s = (fs[11] - fs[12]) / 0.02 / fb
    td = 1 / fb / 8
    print(f"# band {band}: vtrk ends {100 * (fs[7] / fb - 1):.1f} % / {100 * (fs[8] / fb - 1):.1f} %, "
          f"0 C {100 * (fs[9] / fb - 1):.1f} %, 105 C {100 * (fs[10] / fb - 1):.1f} %, "
          f"supply {100 * s:.1f} %/V; ring-average cell delay {td * 1e12:.1f} ps, "
          f"vcan -0.15 V: +{(1 / fs[13] / 8 - td) * 1e12:.1f} ps, +0.15 V: -{(td - 1 / fs[14] / 8) * 1e12:.1f} ps")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--plot", nargs="?", const="", default=None,
                    help="write the tuning plot (default docs/plots/tuning_CORNER.png)")
    ap.add_argument("--quick", action="store_true", help="the sizing run list only, no figures")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = zq.corner_name()
    cv = corner_values(corner)
    vdd = cv["vdd"]
    vmid = vdd / 2
    if a.quick:
        quick(corner, cv)
        return
    wlo, whi = 0.20, vdd - 0.20
    tlo, thi = 0.05, vdd - 0.05
    tends = (0.0, 105.0)
    msps = []

    def what(r):
        s = f"band {r['band']} vc {r.get('vc', vmid):.3f}"
        for k in ("vtrk", "temp", "dvring", "dvdd", "dvdd_fast", "dvcanl"):
            if k in r:
                s += f" {k} {r[k]:g}"
        return s

    # ---- round 1: start (power-up, no kick; bands 0 and 15 at the window
    # ends) and the anchors of every later run's length: bands 0 and 15 at
    # the window's foot and at vmid (tune points), their lengths for the
    # slowest each can be at any corner (band 0 2.5 GHz, band 15 1.5 GHz)
    sruns = [dict(band=b, vc=v, tstop=START_STOP) for b in (0, 15) for v in (wlo, whi)]
    aruns = [dict(band=b, vc=v, tstop=short_stop(2.5e9 if b == 0 else 1.5e9, 1.0)) for b in (0, 15) for v in (wlo, vmid)]
    (_, fa), (rs, ra), ms = read_round("r1", [dict(name="start", runs=sruns, power_up=True, read="none"),
                                             dict(name="anchor", runs=aruns)], corner, cv, what, vdd)
    msps += ms
    st = [start_time(t, c, vdd) for (t, c) in rs]
    per0 = {(r["band"], r["vc"]): 1.0 / f for r, f in zip(aruns, fa)}

    def f_expect(b, v):
        """Period linear in band and in vctrl between the anchors (run
        lengths only)."""
        x = (v - wlo) / (vmid - wlo)
        p0 = per0[(0, wlo)] + x * (per0[(0, vmid)] - per0[(0, wlo)])
        p15 = per0[(15, wlo)] + x * (per0[(15, vmid)] - per0[(15, wlo)])
        return 1.0 / (p0 + (p15 - p0) * b / 15)

    # ---- round 2, tune: every band over the window at the corner's
    # temperature; and the band nearest 4 GHz at vmid at either temperature
    # end (0 to 105 C moves the ring by about 12 % at ss: lengths for 0.8 of
    # the expectation)
    vcs = [wlo, (wlo + vmid) / 2, vmid, (vmid + whi) / 2, whi]
    truns = [dict(band=b, vc=v, tstop=short_stop(f_expect(b, v))) for b in range(16) for v in vcs
             if not (b in (0, 15) and v in (wlo, vmid))]
    bp = min(range(16), key=lambda b: abs(f_expect(b, vmid) - 4.0e9))
    # an end at the corner's own temperature (ss 105 C, ff 0 C) is the tune's
    # vmid runs themselves: the same deck and run
    pends = [T for T in tends if T != cv["temp"]]
    pruns = [dict(band=bp, temp=T, tstop=short_stop(f_expect(bp, vmid), 0.8)) for T in pends]
    (ft, fp), (rt, _), ms = read_round("tune", [dict(name="tune", runs=truns),
                                               dict(name="tprobe", runs=pruns)], corner, cv, what, vdd)
    msps += ms
    truns, ft, rt = aruns + truns, fa + ft, ra + rt
    F = {}
    for r, f in zip(truns, ft):
        F[(r["band"], round(r["vc"], 4))] = f
    lo = {b: F[(b, round(wlo, 4))] for b in range(16)}
    mid = {b: F[(b, round(vmid, 4))] for b in range(16)}
    hi = {b: F[(b, round(whi, 4))] for b in range(16)}
    for b in range(16):
        if not lo[b] < mid[b] < hi[b]:
            raise zq.SimError(f"band {b}: frequency not rising with vctrl")
    fmin = min(lo.values())
    fmax = max(hi.values())
    overlaps, halfspan = [], []
    for b in range(15):
        step = mid[b] - mid[b + 1]
        if step <= 0:
            raise zq.SimError(f"bands {b} and {b + 1} out of order")
        overlaps.append(100 * (hi[b + 1] - lo[b]) / step)
    for b in range(16):
        halfspan.append(100 * min(hi[b] - mid[b], mid[b] - lo[b]) / mid[b])
    # half a step + one count + 1 %, each band against its neighbours' steps
    hs_need = []
    for b in range(16):
        steps = [100 * (mid[x] - mid[x + 1]) / mid[b] for x in (b - 1, b) if 0 <= x < 15]
        hs_need.append(max(steps) / 2 + 100 / NCOUNT + 1)
    hs_margin = min(h - n for h, n in zip(halfspan, hs_need))
    # Kvco of every band: each quarter of the window against the slope over
    # vmid +- a quarter of the window
    kv_all = {}
    for b in range(16):
        fb_ = [F[(b, round(v, 4))] for v in vcs]
        seg = np.diff(fb_) / np.diff(vcs) / 1e9
        k0 = (fb_[3] - fb_[1]) / (vcs[3] - vcs[1]) / 1e9
        kv_all[b] = (seg, k0)
    kv_all_min = min(min(seg) / k0 for seg, k0 in kv_all.values())
    kv_all_max = max(max(seg) / k0 for seg, k0 in kv_all.values())
    # the 4.0 GHz band's vmid run: stage delays and the ring's power
    b4 = pick_band(mid, 4.0e9)[0]
    f4 = mid[b4]
    t0, c0 = rt[next(i for i, r in enumerate(truns) if r["band"] == b4 and r["vc"] == vmid)]
    dl = stage_delays(t0, c0, settle=READ_FROM)
    ring_mw = 1e3 * ring_power(t0, c0, cv["vddring"], settle=READ_FROM)
    # each temperature end predicted from the probe band's ratio
    ratio = {T: 1.0 for T in tends if T not in pends}
    FT = {(T, b): mid[b] for T in tends if T not in pends for b in range(16)}
    ratio.update({T: f / mid[bp] for T, f in zip(pends, fp)})
    FT.update({(T, bp): f for T, f in zip(pends, fp)})

    def f_curve(b, v):
        """The band's measured curve, interpolated (run lengths only)."""
        return float(np.interp(v, vcs, [F[(b, round(x, 4))] for x in vcs]))

    def temp_runs(need):
        return [dict(band=b, temp=T, tstop=short_stop(mid[b] * ratio[T], 0.9)) for (T, b) in sorted(need)]

    # ---- round 3: kvco, k, vcan, and each temperature end's predicted pairs
    kbands = sorted({b for tg in TARGETS for b in pick_band(mid, tg * 1e9)})
    vk = [float(v) for v in np.linspace(wlo, whi, 7)]
    kruns = [dict(band=b, vc=v, tstop=short_stop(f_curve(b, v))) for b in kbands for v in vk
             if round(v, 4) not in (round(wlo, 4), round(vmid, 4), round(whi, 4))]
    dv, dc = 0.010, 0.050
    # the differences of two runs 10 mV apart: 4 ns, read as before (freq)
    lruns = [dict(band=b4, dvring=+dv), dict(band=b4, dvring=-dv),
             dict(band=b4, dvdd=+dv), dict(band=b4, dvdd=-dv),
             dict(band=b4, dvdd_fast=+dv), dict(band=b4, dvdd_fast=-dv),
             dict(band=b4, dvdd=+dv, vc=vmid + dv / 2, vtrk=vmid + dv / 2),
             dict(band=b4, dvdd=-dv, vc=vmid - dv / 2, vtrk=vmid - dv / 2)]
    # vctrl +-50 mV: a kvco run where it is one (vdd = 0.7 V: 0.30 and 0.40 V);
    # vtrk at its low end: about 20 % down (lengths for 0.75 of f4)
    have = set(F) | {(r["band"], round(r["vc"], 4)) for r in kruns}
    kvc = [v for v in (vmid + dc, vmid - dc) if (b4, round(v, 4)) not in have]
    kshort = [dict(band=b4, vc=v, tstop=short_stop(f_curve(b4, v))) for v in kvc] + \
             [dict(band=b4, vtrk=tlo, tstop=short_stop(0.75 * f4, 1.0)),
              dict(band=b4, vtrk=thi, tstop=short_stop(f4))]
    vruns = [dict(band=b4, dvcanl=x, tstop=short_stop(f4, 0.9)) for x in (0.0, -0.15, +0.15)]
    need = set()
    for T in tends:
        pred = {b: mid[b] * ratio[T] for b in range(16)}
        for tg in TARGETS:
            up = [b for b in range(16) if np.floor(NCOUNT * pred[b] / (tg * 1e9)) >= NCOUNT]
            h = max(up) if up else 0
            need |= {(T, b) for b in (h, h + 1) if 0 <= b < 16 and (T, b) not in FT}
    pr = temp_runs(need)
    (fkv, fl, fks, _, fpr), (_, _, _, rv, _), ms = read_round(
        "r3", [dict(name="kvco", runs=kruns), dict(name="klong", runs=lruns, read="last3"),
               dict(name="k", runs=kshort), dict(name="vcan", runs=vruns, extra=VCAN_LOAD),
               dict(name="temps", runs=pr)], corner, cv, what, vdd)
    msps += ms
    for r, f in zip(kruns + kshort[:len(kvc)], fkv + fks[:len(kvc)]):
        F[(r["band"], round(r["vc"], 4))] = f
    fks = fks[len(kvc):]
    for r, f in zip(pr, fpr):
        FT[(r["temp"], r["band"])] = f

    # ---- kvco: the bands for 3.5, 4.0, 4.5 GHz at seven points (R2)
    kv_fine = {}
    for b in kbands:
        fb_ = [F[(b, round(v, 4))] for v in vk]
        if any(y <= x for x, y in zip(fb_, fb_[1:])):
            raise zq.SimError(f"band {b}: frequency not rising with vctrl ({fb_})")
        seg = np.diff(fb_) / np.diff(vk) / 1e9
        k0 = (fb_[4] - fb_[2]) / (vk[4] - vk[2]) / 1e9
        kv_fine[b] = (fb_, seg, k0)
    kvco_min = min(min(x[1]) for x in kv_fine.values())
    kvco_max = max(max(x[1]) for x in kv_fine.values())
    kvco_min_ratio = min(min(x[1]) / x[2] for x in kv_fine.values())
    kvco_max_ratio = max(max(x[1]) / x[2] for x in kv_fine.values())

    # ---- k: the 4.0 GHz band at the corner's temperature
    ksup = 100 * (fl[0] - fl[1]) / (2 * dv) / f4           # %/V
    tap_exc = abs(ksup / 100) * 5e-3 / (2 * np.pi * 100e6)   # s, magnitude (ksup may be negative)
    kvco = (F[(b4, round(vmid + dc, 4))] - F[(b4, round(vmid - dc, 4))]) / (2 * dc) / 1e9   # GHz/V
    ktrk_lo = 100 * (f4 - fks[0]) / f4
    ktrk_hi = 100 * (fks[1] - f4) / f4
    kvdd_dc = 100 * (fl[2] - fl[3]) / (2 * dv) / f4          # %/V, settled; vctrl and vtrk held
    kvdd = 100 * (fl[4] - fl[5]) / (2 * dv) / f4             # %/V, vcan0 on its filter
    kvdd_hold = 100 * (fl[6] - fl[7]) / (2 * dv) / f4        # %/V, settled, vctrl = vtrk = vdd/2

    # ---- vcan: one cell's delay against vcan
    dcl = [cell_delay(t, c, settle=READ_FROM) for (t, c) in rv]
    vcan_range = min(abs(dcl[1] - dcl[0]), abs(dcl[2] - dcl[0]))
    vcan_ratio = vcan_range / (1.5 * tap_exc)

    # ---- temps: band search at either temperature end; a pair that does not
    # straddle the count is widened by one band a round
    k = 0
    while True:
        need = set()
        picks = {}
        for T in tends:
            fs = {b: f for (TT, b), f in FT.items() if TT == T}
            for tg in TARGETS:
                cand, nxt = resolve_pick(fs, tg * 1e9)
                if cand is None:
                    need.add((T, nxt))
                else:
                    picks[(T, tg)] = cand
        if not need:
            break
        k += 1
        pr = temp_runs(need)
        (fpr,), _, ms = read_round(f"temps{k}", [dict(name="temps", runs=pr)], corner, cv, what, vdd)
        msps += ms
        for r, f in zip(pr, fpr):
            FT[(r["temp"], r["band"])] = f
    cases = []
    for T in tends:
        other = tends[1] if T == tends[0] else tends[0]
        for tg in TARGETS:
            for b in picks[(T, tg)]:
                cases.append((T, tg, b, other))

    # ---- round 4, reach: the picked band at the other end, both control ends
    keys = sorted({(o, b) for (_, _, b, o) in cases})
    rruns = []
    for (o, b) in keys:
        # lengths: the band at that end times what the window's end and
        # vtrk's end (the k runs, 4.0 GHz band) make of vmid
        fo = FT.get((o, b), mid[b] * ratio[o])
        # (the low ends set the margin: read over at least 1.2 ns)
        rruns.append(dict(band=b, temp=o, vc=wlo, vtrk=tlo,
                          tstop=short_stop(fo * lo[b] / mid[b] * fks[0] / f4, 0.85, 1.2e-9)))
        # (0.7 for the high ends: at ff three of them came out over 0.85)
        rruns.append(dict(band=b, temp=o, vc=whi, vtrk=thi, tstop=short_stop(fo * hi[b] / mid[b] * fks[1] / f4, 0.7)))
    (frr,), _, ms = read_round("reach", [dict(name="reach", runs=rruns)], corner, cv, what, vdd)
    msps += ms
    R = {}
    for r, f in zip(rruns, frr):
        R[(r["temp"], r["band"], r["vc"] > vmid)] = f
    margins = []
    for (T, tg, b, o) in cases:
        flo, fhi = R[(o, b, False)], R[(o, b, True)]
        m = 100 * min(tg * 1e9 - flo, fhi - tg * 1e9) / (tg * 1e9)
        margins.append(m)
        print(f"# hold: search at {T:g} C, {tg} GHz -> band {b}; at {o:g} C reach "
              f"{flo / 1e9:.3f} .. {fhi / 1e9:.3f} GHz, margin {m:.2f} %")
    print("# temperature ends, bands run: " + "; ".join(
        f"{T:g} C: " + " ".join(f"{b}:{FT[(T, b)] / 1e9:.3f}" for b in sorted(b for (TT, b) in FT if TT == T))
        for T in tends) + " GHz")

    if a.plot is None and os.environ.get("SIGNOFF_DIR"):
        # in a signoff run the plot goes into the run's folder, so the
        # README's plot can be the CI run's (docs/results.py copies it)
        a.plot = str(Path(os.environ["SIGNOFF_DIR"]) / f"tuning_{corner}.png")
    if a.plot is not None:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5.5, 4), dpi=100)
        for b in range(16):
            vv = vk if b in kv_fine else vcs
            ax.plot(vv, [F[(b, round(v, 4))] / 1e9 for v in vv], "-", lw=2 if b in kv_fine else 1,
                    color=plt.cm.viridis(b / 15))
        for tg in TARGETS:
            ax.axhline(tg, color="0.6", lw=0.6, ls="--")
        ax.set_xlabel("vctrl (V)")
        ax.set_ylabel("ring frequency (GHz)")
        ax.set_title(f"zq_ring with loads, {corner}: bands 0 (top) to 15; Kvco {kvco_min:.2f}-"
                     f"{kvco_max:.2f} GHz/V in bands {', '.join(map(str, kbands))} (thick)", fontsize=8)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        out = Path(a.plot) if a.plot else zq.ROOT / "docs" / "plots" / f"tuning_{corner}.png"
        fig.savefig(out)
        print(f"# plot: {out}")

    for b in range(16):
        print(f"# band {b:2d}: {lo[b] / 1e9:.3f} {mid[b] / 1e9:.3f} {hi[b] / 1e9:.3f} GHz, "
              f"half-span {halfspan[b]:.2f} % (need {hs_need[b]:.2f})")
    for b in range(16):
        seg, k0 = kv_all[b]
        print(f"# band {b:2d} Kvco (GHz/V) by quarter of the window: " + " ".join(f"{x:.2f}" for x in seg)
              + f"; at vmid {k0:.2f}; ratio {min(seg) / k0:.2f} .. {max(seg) / k0:.2f}")
    for b, (fb_, seg, k0) in kv_fine.items():
        print(f"# kvco band {b:2d} (GHz at {', '.join(f'{v:.3f}' for v in vk)} V): "
              + " ".join(f"{x / 1e9:.3f}" for x in fb_))
        print("#   Kvco (GHz/V) by sixth of the window: " + " ".join(f"{x:.2f}" for x in seg)
              + f"; at vmid {k0:.2f}; ratio {min(seg) / k0:.2f} .. {max(seg) / k0:.2f}")
    print(f"# 4.0 GHz band {b4}: f {f4 / 1e9:.4f} GHz; vtrk ends {ktrk_lo:.1f} % down, {ktrk_hi:.1f} % up")
    print(f"# supply sensitivity, 4.0 GHz band: vddring {ksup:.1f} %/V; vdd {kvdd:.1f} %/V within 4 ns "
          f"of a step (loads and bias, vcan0 on its filter; vctrl and vtrk held), {kvdd_dc:.1f} %/V "
          f"settled (through vcan0 = nb as well), {kvdd_hold:.1f} %/V settled in hold "
          f"(vctrl = vtrk = vdd/2 as well)")
    print(f"# vcan cell delay: {dcl[0] * 1e12:.2f} ps at vcan0, {dcl[1] * 1e12:.2f} at -0.15, {dcl[2] * 1e12:.2f} at +0.15")
    print("# start-up (ns): " + " ".join(f"{x * 1e9:.2f}" for x in st))
    print(f"# half-span margin (worst band, against half a step + one count + 1 %): {hs_margin:.2f} %")
    print(f"# ring power at the 4.0 GHz band (vddring): {ring_mw:.3f} mW")
    figs = dict(fmin_ghz=fmin / 1e9, fmax_ghz=fmax / 1e9, overlap_min_pct=min(overlaps),
                hold_margin_pct=min(margins), ksup_pct_per_v=ksup, tap_excursion_ps=tap_exc * 1e12,
                kvco_ghz_per_v=kvco, kvco_min_ghz_per_v=kvco_min, kvco_max_ghz_per_v=kvco_max,
                kvco_min_ratio=kvco_min_ratio, kvco_max_ratio=kvco_max_ratio,
                kvco_all_min_ratio=kv_all_min, kvco_all_max_ratio=kv_all_max,
                kvdd_pct_per_v=kvdd, kvdd_dc_pct_per_v=kvdd_dc, ring_mw=ring_mw, ktrk_pct=min(ktrk_lo, ktrk_hi),
                d0_ps=dl[0] * 1e12, d1_ps=dl[1] * 1e12, d2_ps=dl[2] * 1e12, d3_ps=dl[3] * 1e12,
                start_ns_max=max(st) * 1e9,
                vcan_range_ps=vcan_range * 1e12, vcan_ratio=vcan_ratio,
                ms_per_step=sum(m * n for m, n in msps) / sum(n for m, n in msps))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    for k, v in zq.cpu_figures().items():
        print(f"{k} = {v:.4g}")



if __name__ == "__main__":
    try:
        main()
    except zq.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
