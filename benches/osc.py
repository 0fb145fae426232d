"""osc bench: the ring with its loads, at one corner.

    python3 benches/osc.py [--corner tt] [--plot [PNG]]

The ring (analog/zq_ring.sp, four zq_dcell on vddring) with one k=1 zq_dcell
input on every stage (quiet rail, the ring's band and vc, vcan at vcan0) and
the wire load of every net; stage 1's is zq_rdelay's tap cell with what it
drives in zq_core (zq_rdelay's k=4 cells, zq_mixer, zq_tia, zq_oscan).
vcan0 is made as in zq_core: zq_bias on the quiet rail, its nb through
zq_vcref.  All figures come from ngspice runs made here:

  tune    every band at five vctrl points from 0.20 V to vdd - 0.20 V (vtrk
          at vmid), at the corner's temperature: fmin_ghz, fmax_ghz,
          overlap_min_pct, the tuning plot with --plot; Kvco of every
          segment of every band against the band's Kvco at vmid
          (kvco_all_min_ratio, kvco_all_max_ratio).
  kvco    the bands the logic picks for 3.5, 4.0 and 4.5 GHz at the corner's
          temperature at seven points over the window: Kvco of each 1/6 of
          the window, kvco_min_ghz_per_v and kvco_max_ghz_per_v over those
          bands, and kvco_min_ratio, kvco_max_ratio against each band's
          value at vmid (the slope over vmid +- 1/6 of the window) (R2).
  temps   every band at vmid, at 0 C and 105 C (the corner's process and
          supply): the band the logic picks for 3.5, 4.0 and 4.5 GHz.
  reach   each picked band at the other temperature end with vctrl and vtrk
          both at their low ends and both at their high ends: hold_margin_pct.
  k       the 4.0 GHz band at the corner's temperature: vddring +-10 mV
          (ksup_pct_per_v, tap_excursion_ps), vctrl +-50 mV (kvco_ghz_per_v),
          vtrk at its range ends (ktrk_pct), the four stage delays (d0_ps ..
          d3_ps) and the ring's power (ring_mw); the quiet rail vddq +-10 mV
          with vctrl and vtrk held (they sit on the loop filter's and the
          tracking integrator's capacitors in lock), the ring's sensitivity
          to vdd (R3): kvdd_pct_per_v from a step at 0.2 ns, read over
          1.4-4 ns while vcan0 sits on zq_vcref's filter (pole below 1 MHz):
          through the loads and the bias, as a ripple above the loop's
          bandwidth sees it; kvdd_dc_pct_per_v settled, through vcan0 = nb
          as well (slow: the loop removes it); the settled figure with vctrl
          and vtrk at vdd/2 (hold, band search) as a comment.
  vcan    one zq_dcell (the load on stage 0, loaded itself by one zq_dcell
          input) at vcan0 and vcan0 +-0.15 V: vcan_range_ps, vcan_ratio.
  start   power-up with a supply ramp, no kick, no .ic, bands 0 and 15 at
          both window ends: start_ns_max.

Frequencies come from interpolated crossings of v(p0) - v(n0) over the last
cycles of each transient (trap, 5 ps steps, 50 a cycle at 4 GHz).  A run that
fails or a waveform that does not oscillate raises: never a zero.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import zq  # noqa: E402

TSTEP = 5e-12          # 50 steps a cycle at 4 GHz
TUNE_STOP = 4.0e-9     # kick at 10 ps; a 1.6 GHz ring (band 15 at ss) gives 4 cycles after 1.4 ns
SETTLE = 1.4e-9        # frequencies are read after this
START_STOP = 6e-9      # power-up runs
RAMP = 100e-12         # supply ramp of the power-up runs
TSTEP_VDD = 0.2e-9     # the fast vdd step (dvdd_fast runs)
TARGETS = (3.5, 4.0, 4.5)   # GHz
NCOUNT = 64            # reference cycles of the logic's count


class NoOsc(zq.SimError):
    pass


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
Xvcr nb hold vcb 0 zq_vcref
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
* on every stage.  Stages 0, 2 and 3 drive a bare cell: in zq_core the I and
* Q cells (their zq_iqbuf and receivers behind) and the divider buffer (the
* dividers behind) load the ring the same to 0.01 % (runs of the ring with
* zq_core's loads, docs/notes/osc-deck-core-loads.md).  Stage 1 drives
* zq_rdelay with the mixer, TIA and offset canceller it drives, as in
* zq_core: its tap cell, loaded by a k=4 cell and the mixer's LO, makes the
* ring 0.34 / 0.47 / 0.19 % faster at tt / ss / ff than a bare cell did.
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcanl 0 b0 b1 b2 b3 zq_dcell
Xrd vddq 0 p1 n1 lp1 ln1 rdp rdn vc vtrk vcan0 b0 b1 b2 b3 zq_rdelay
Xmix lp1 ln1 rdp rdn tiap tian 0 zq_mixer
Xtia vddq 0 tiap tian top ton nb zq_tia
Xosc vddq 0 top ton tiap tian nb zq_oscan
Cw_rdp rdp 0 {cwire}
Cw_rdn rdn 0 {cwire}
Cw_tiap tiap 0 {cwire}
Cw_tian tian 0 {cwire}
Cw_top top 0 {cwire}
Cw_ton ton 0 {cwire}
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
    the bias), dvcanl (offset of the stage-0 load's vcan alone), vcan (vcan0
    forced to this absolute level instead).  Returns the waveform arrays per
    run and ms/step.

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
        ctl.append(f"tran {TSTEP:g} {tstop:g} 0 {TSTEP:g}")
        vecs = "v(p0,n0) v(p1,n1) v(p2,n2) v(p3,n3) i(vring)"
        if "dvcanl" in r:
            vecs += " v(lp0,ln0)"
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
        if t is None or t[-1] < 0.999 * tstop:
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


def cell_delay(t, cols, settle=SETTLE):
    """Delay of the load cell on stage 0 (v(p0,n0) to v(lp0,ln0)), both edges."""
    ds = []
    for rising in (True, False):
        ti = crossings(t, cols[0], rising)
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
    msps = []

    # ---- tune: every band over the window at the corner's temperature
    vcs = [wlo, (wlo + vmid) / 2, vmid, (vmid + whi) / 2, whi]
    runs = [dict(band=b, vc=v) for b in range(16) for v in vcs]
    res, ms = session("osc_tune", runs, corner, cv)
    msps.append(ms)
    F = {}
    for r, (t, c) in zip(runs, res):
        F[(r["band"], round(r["vc"], 4))] = freq(t, c, f"band {r['band']} vc {r['vc']:.3f}", vdd)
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

    # ---- kvco: the bands for 3.5, 4.0, 4.5 GHz at seven points (R2)
    kbands = sorted({b for tg in TARGETS for b in pick_band(mid, tg * 1e9)})
    vk = [float(v) for v in np.linspace(wlo, whi, 7)]
    runs = [dict(band=b, vc=v) for b in kbands for v in vk if round(v, 4) not in
            (round(wlo, 4), round(vmid, 4), round(whi, 4))]
    res, ms = session("osc_kvco", runs, corner, cv)
    msps.append(ms)
    for r, (t, c) in zip(runs, res):
        F[(r["band"], round(r["vc"], 4))] = freq(t, c, f"band {r['band']} vc {r['vc']:.3f}", vdd)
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

    # ---- temps: band search at either temperature end
    tends = (0.0, 105.0)
    runs = [dict(band=b, temp=T) for T in tends for b in range(16)]
    res, ms = session("osc_temps", runs, corner, cv)
    msps.append(ms)
    FT = {}
    for r, (t, c) in zip(runs, res):
        FT[(r["temp"], r["band"])] = freq(t, c, f"band {r['band']} at {r['temp']:g} C", vdd)
    cases = []
    for T in tends:
        other = tends[1] if T == tends[0] else tends[0]
        for tg in TARGETS:
            for b in pick_band({b: FT[(T, b)] for b in range(16)}, tg * 1e9):
                cases.append((T, tg, b, other))
    # ---- reach: the picked band at the other end, both control ends
    keys = sorted({(o, b) for (_, _, b, o) in cases})
    runs = []
    for (o, b) in keys:
        runs.append(dict(band=b, temp=o, vc=wlo, vtrk=tlo))
        runs.append(dict(band=b, temp=o, vc=whi, vtrk=thi))
    res, ms = session("osc_reach", runs, corner, cv)
    msps.append(ms)
    R = {}
    for r, (t, c) in zip(runs, res):
        R[(r["temp"], r["band"], r["vc"] > vmid)] = freq(
            t, c, f"band {r['band']} at {r['temp']:g} C, vc {r['vc']:.2f} vtrk {r['vtrk']:.2f}", vdd)
    margins = []
    for (T, tg, b, o) in cases:
        flo, fhi = R[(o, b, False)], R[(o, b, True)]
        m = 100 * min(tg * 1e9 - flo, fhi - tg * 1e9) / (tg * 1e9)
        margins.append(m)
        print(f"# hold: search at {T:g} C, {tg} GHz -> band {b}; at {o:g} C reach "
              f"{flo / 1e9:.3f} .. {fhi / 1e9:.3f} GHz, margin {m:.2f} %")

    # ---- k: the 4.0 GHz band at the corner's temperature
    b4 = pick_band(mid, 4.0e9)[0]
    f4 = mid[b4]
    dv, dc = 0.010, 0.050
    runs = [dict(band=b4), dict(band=b4, dvring=+dv), dict(band=b4, dvring=-dv),
            dict(band=b4, vc=vmid + dc), dict(band=b4, vc=vmid - dc),
            dict(band=b4, vtrk=tlo), dict(band=b4, vtrk=thi),
            dict(band=b4, dvdd=+dv), dict(band=b4, dvdd=-dv),
            dict(band=b4, dvdd_fast=+dv), dict(band=b4, dvdd_fast=-dv),
            dict(band=b4, dvdd=+dv, vc=vmid + dv / 2, vtrk=vmid + dv / 2),
            dict(band=b4, dvdd=-dv, vc=vmid - dv / 2, vtrk=vmid - dv / 2)]
    res, ms = session("osc_k", runs, corner, cv)
    msps.append(ms)
    fk = [freq(t, c, f"4 GHz band {b4} run {i}", vdd) for i, (t, c) in enumerate(res)]
    ksup = 100 * (fk[1] - fk[2]) / (2 * dv) / fk[0]          # %/V
    tap_exc = abs(ksup / 100) * 5e-3 / (2 * np.pi * 100e6)   # s, magnitude (ksup may be negative)
    kvco = (fk[3] - fk[4]) / (2 * dc) / 1e9                   # GHz/V
    ktrk_lo = 100 * (fk[0] - fk[5]) / fk[0]
    ktrk_hi = 100 * (fk[6] - fk[0]) / fk[0]
    kvdd_dc = 100 * (fk[7] - fk[8]) / (2 * dv) / fk[0]        # %/V, settled; vctrl and vtrk held
    kvdd = 100 * (fk[9] - fk[10]) / (2 * dv) / fk[0]          # %/V, vcan0 on its filter
    kvdd_hold = 100 * (fk[11] - fk[12]) / (2 * dv) / fk[0]    # %/V, settled, vctrl = vtrk = vdd/2
    t0, c0 = res[0]
    dl = stage_delays(t0, c0)
    late = t0 >= SETTLE
    ring_mw = -1e3 * cv["vddring"] * np.mean(c0[4][late])

    # ---- vcan: one cell's delay against vcan
    runs = [dict(band=b4, dvcanl=x) for x in (0.0, -0.15, +0.15)]
    res, ms = session("osc_vcan", runs, corner, cv, extra=VCAN_LOAD)
    msps.append(ms)
    dcl = [cell_delay(t, c) for (t, c) in res]
    vcan_range = min(abs(dcl[1] - dcl[0]), abs(dcl[2] - dcl[0]))
    vcan_ratio = vcan_range / (1.5 * tap_exc)

    # ---- start: power-up, no kick
    runs = [dict(band=b, vc=v) for b in (0, 15) for v in (wlo, whi)]
    res, ms = session("osc_start", runs, corner, cv, tstop=START_STOP, power_up=True)
    msps.append(ms)
    st = [start_time(t, c, vdd) for (t, c) in res]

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
        print(f"#   Kvco (GHz/V) by sixth of the window: " + " ".join(f"{x:.2f}" for x in seg)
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
                vcan_range_ps=vcan_range * 1e12, vcan_ratio=vcan_ratio, ms_per_step=max(msps))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    try:
        main()
    except zq.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
