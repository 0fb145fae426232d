"""Gain of the cancellation path at one corner (review R6).

    python3 benches/canc_gain.py [--corner tt] [--target 4.0 ...] [--vcan0 core|vmid|nb|V]

vcan0 (the rest level of every vcan leg and the VGA's reference) is taken
as zq_core makes it (default): the bias unit's gate nb of zq_bias at the
corner when zq_core joins nb and vcan0 through a resistor, else vdd/2.

The path gain is the product of three factors, each measured here by an
ngspice run at the corner (benches/zq.py):

  conv  zq_mixer + zq_tia (+ zq_oscan): TIA output difference per ps of
        accumulated tap timing error (mV/ps), at the ring frequency of the
        picked band; LO and RF full-swing squares, RF (90 + phi) degrees
        behind LO, phi = +-1 degree; the slope of outp - outn over four LO
        cycles against the rate of timing error phi/90 (as
        benches/unit/mixer_tia.sp at 4 GHz).
  G     zq_vga, every code 0..63: gain from inp - inn to vcan at 100 MHz,
        vcan loaded by the vcan inputs of the two I/Q zq_dcell and nb from
        zq_bias (as in zq_core); the DC gain at the amplifier output vo
        beside it.
  kd    one zq_dcell's delay against vcan around vcan0 (ps/V): the ring with
        its loads (as benches/unit/dcell_vcan.sp) in the band that the
        nearest ring frequency at vctrl = vtrk = vmid puts at the target;
        the load cell on stage 0 has its own vcan at vcan0 +- 20 mV.

path(code) = |conv| x G(code) x |kd| / 1000.  A fast ring (tap early) makes
the TIA output fall (conv < 0), the VGA takes vcan down (G > 0) and the cell
slows (kd < 0): the product conv x G x kd must be positive, else the deck
raises.  unity_code is the first code whose path gain reaches 1 (with the
fractional code, linear in the gain between the two codes, beside it); a
corner where no code reaches 1, or where code 0 is already over 1, prints
the factors but no unity_code and exits non-zero, and so does a G that does
not rise with every code.

Figures per target band (suffix _3p5, _4p0, _4p5): band, f_ghz, conv, kd,
the cell's delay at vcan0, G and path gain at codes 0, 8, 16 .. 56, 63,
unity_code (and unity_code_frac), the step of the path gain from the code
below unity to unity (step_pct), and the room the table has below and
above unity (range_down = path(unity)/path(0), range_up =
path(63)/path(unity)).  A '#' table lists every code.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import zq  # noqa: E402

TSTEP = 5e-12
TSTOP = 4.2e-9     # band 15 at ss (1.6 GHz) gives four cycles after SETTLE
SETTLE = 1.4e-9
DV = 0.020          # vcan step either side of vcan0 for kd
SHOW = (0, 8, 16, 24, 32, 40, 48, 56, 63)

RING = """
.include $ROOT/analog/zq_ring.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
Vcan vcan0 0 {VCAN0}
Vcl vcanl 0 {VCAN0}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcanl 0 b0 b1 b2 b3 zq_dcell
XL1 vddq 0 p1 n1 lp1 ln1 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XLL vddq 0 lp0 ln0 llp lln vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
"""
RING += "".join(f"Cw_{n} {n} 0 {{cwire}}\n" for n in
                "p0 n0 p1 n1 p2 n2 p3 n3 lp0 ln0 lp1 ln1 lp2 ln2 lp3 ln3 llp lln".split())


def bits(band):
    return [(band >> k) & 1 for k in range(4)]


def ring_session(name, runs, corner, vdd, vcan0):
    """One ngspice session, one transient per run (band, vcanl).  Returns,
    per run, (frequency of p0 - n0, delay of the load cell on stage 0)."""
    ctl = [".control", "option method=trap"]
    for i, r in enumerate(runs):
        for k, b in enumerate(bits(r["band"])):
            ctl.append(f"alter vb{k} dc = {b * vdd:.4f}")
        ctl.append(f"alter vcl dc = {r.get('vcanl', vcan0):.5f}")
        ctl.append(f"tran {TSTEP:g} {TSTOP:g} 0 {TSTEP:g}")
        ctl.append(f"wrdata {name}_{i}.txt v(p0)-v(n0) v(lp0)-v(ln0)")
        ctl.append("destroy all")
    ctl += ["rusage all", ".endc"]
    body = RING.replace("{VCAN0}", f"{vcan0:.5f}") + "\n".join(ctl) + "\n"
    _, log, d = zq.run(body, name, corner=corner)
    out = []
    for i, r in enumerate(runs):
        t, cols = measure.read_wrdata(d / f"{name}_{i}.txt")
        vin, vout = cols[0], cols[1]
        late = t >= SETTLE
        if np.ptp(vin[late]) < 0.6 * vdd or np.ptp(vout[late]) < 0.6 * vdd:
            raise zq.SimError(f"{name} run {i} ({r}): no oscillation")
        tc = measure.crossings(t, vin, 0.0, "rise")
        tc = tc[tc >= SETTLE]
        if len(tc) < 4:
            raise zq.SimError(f"{name} run {i}: fewer than three cycles")
        per = np.diff(tc)
        if np.ptp(per[-3:]) > 0.01 * per[-1]:
            raise zq.SimError(f"{name} run {i}: period not settled")
        ds = []
        for edge in ("rise", "fall"):
            ti = measure.crossings(t, vin, 0.0, edge)
            to = measure.crossings(t, vout, 0.0, edge)
            for x in ti[ti >= SETTLE][:-1]:
                nxt = to[to > x]
                if len(nxt):
                    ds.append(nxt[0] - x)
        if len(ds) < 4:
            raise zq.SimError(f"{name} run {i}: too few load-cell edges")
        out.append((1.0 / per[-3:].mean(), float(np.mean(ds))))
    return out, zq.ms_per_step(log)


CONV = """
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Vlop lop 0 pulse(0 {vdd} 0 15p 15p {TH} {T})
Vlon lon 0 pulse({vdd} 0 0 15p 15p {TH} {T})
Vsqp rsqp 0 pulse(0 1 {TD} 15p 15p {TH} {T})
Vsqn rsqn 0 pulse(1 0 {TD} 15p 15p {TH} {T})
Brfp rfpx 0 V = time < 1f ? {vdd/2} : {vdd}*v(rsqp)
Brfn rfnx 0 V = time < 1f ? {vdd/2} : {vdd}*v(rsqn)
Vmp rfpx rfp 0
Vmn rfnx rfn 0
Xm lop lon rfp rfn ip in 0 zq_mixer
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep zq_oscan
Cw_lop lop 0 {cwire}
Cw_lon lon 0 {cwire}
Cw_rfp rfp 0 {cwire}
Cw_rfn rfn 0 {cwire}
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
* zq_oscan's integrator output: no replica here, so the delay loop is open
Cw_vrep vrep 0 {cwire}
"""


def conversion(corner, f, vdd, phi=1.0):
    """mV of outp - outn per ps of accumulated tap timing error at f."""
    T = 1.0 / f
    th = T / 2 - 15e-12
    ctl = [".control"]
    for tag, p in (("p", +phi), ("m", -phi)):
        td = T / 4 * (1 + p / 90)
        ctl.append(f"alter @vsqp[pulse] = [ 0 1 {td:.6e} 15e-12 15e-12 {th:.6e} {T:.6e} ]")
        ctl.append(f"alter @vsqn[pulse] = [ 1 0 {td:.6e} 15e-12 15e-12 {th:.6e} {T:.6e} ]")
        ctl.append(f"tran {T / 50:.4e} {5 * T + 1e-12:.6e}")
        ctl.append("let vd = v(op)-v(on)")
        ctl.append(f"meas tran va_{tag} find vd at={T:.6e}")
        ctl.append(f"meas tran vb_{tag} find vd at={5 * T:.6e}")
        ctl.append(f"let slope_{tag} = (vb_{tag} - va_{tag})/{4 * T:.6e}")
        ctl.append(f"print slope_{tag}")
        ctl.append("destroy all" if tag == "p" else "rusage all")
    ctl.append(".endc")
    body = (CONV.replace("{T}", f"{T:.6e}").replace("{TH}", f"{th:.6e}")
            .replace("{TD}", f"{T / 4:.6e}") + "\n".join(ctl) + "\n")
    figs, _, _ = zq.run(body, "canc_gain_conv", corner=corner, want=("slope_p", "slope_m"))
    # slope in V/s per unit rate of timing error (phi/90) = V per s of timing
    dslope = (figs["slope_p"] - figs["slope_m"]) / (2 * phi / 90)
    return dslope * 1e3 * 1e-12     # mV/ps


VGA = """
Vdd vdd 0 {vdd}
* nb from zq_bias, as in zq_core: the bias current's corner spread is part of G
Xb vdd 0 vdd nb pb zq_bias
Vc0 vc0 0 {VCAN0}
Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
* the VGA on a supply of its own, for its current
Vdv vddv 0 {vdd}
Xv vddv 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb zq_vga
* the load of vcan in zq_core: the vcan inputs of the I and Q delay cells
Vhi hi 0 {vdd}
Vmd md 0 {vdd/2}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xdi vdd 0 hi 0 dip din md md vcan 0 b0 b1 b2 b3 zq_dcell
Xdq vdd 0 0 hi dqp dqn md md vcan 0 b0 b1 b2 b3 zq_dcell
Cw_vcan vcan 0 {cwire}
Cw_dip dip 0 {cwire}
Cw_din din 0 {cwire}
Cw_dqp dqp 0 {cwire}
Cw_dqn dqn 0 {cwire}
"""


def vga_codes(corner, vdd, vcan0, band, f_ac=100e6):
    """G at 100 MHz into the I/Q cells' vcan inputs, and the DC gain at vo,
    for every code.  Returns two arrays of 64."""
    ctl = [".control"]
    for k, b in enumerate(bits(band)):
        ctl.append(f"alter vb{k} dc = {b * vdd:.4f}")
    for code in range(64):
        for k in range(6):
            ctl.append(f"alter vg{k} dc = {((code >> k) & 1) * vdd:.4f}")
        ctl.append("dc vd -1m 1m 1m")
        ctl.append(f"let gdc_{code} = (v(xv.vo)[2]-v(xv.vo)[0])/2m")
        ctl.append(f"print gdc_{code}")
        ctl.append(f"ac lin 1 {f_ac:g} {f_ac:g}")
        ctl.append(f"let gac_{code} = mag(v(vcan))")
        ctl.append(f"print gac_{code}")
        ctl.append("destroy all")
    ctl.append("op")
    ctl.append("let idd_ua = -1e6*i(Vdv)")
    ctl.append("print idd_ua")
    ctl.append(".endc")
    body = VGA.replace("{VCAN0}", f"{vcan0:.5f}") + "\n".join(ctl) + "\n"
    figs, _, _ = zq.run(body, "canc_gain_vga", corner=corner,
                        want=[f"gac_{c}" for c in range(64)])
    gdc = np.array([figs[f"gdc_{c}"] for c in range(64)])
    gac = np.array([figs[f"gac_{c}"] for c in range(64)])
    return gdc, gac, figs["idd_ua"]


def vcan0_source():
    """How zq_core makes vcan0: 'nb' when a resistor or zq_vcref joins nb
    and vcan0 (the bias unit's gate through an RC: at DC, nb), 'vmid' when
    the cells take vmid."""
    core = (zq.ROOT / "analog" / "zq_core.sp").read_text()
    for line in core.splitlines():
        w = line.split()
        if len(w) >= 3 and w[0][:1].upper() == "R" and {w[1], w[2]} == {"nb", "vcan0"}:
            return "nb"
        if w and w[0][:1].upper() == "X" and w[-1] == "zq_vcref" and "nb" in w and "vcan0" in w:
            return "nb"
    if "zq_vga" in core and " vcan vmid " in core:
        return "vmid"
    raise zq.SimError("zq_core.sp: cannot tell where vcan0 comes from (use --vcan0)")


def bias_nb(corner):
    """The bias unit's gate voltage nb of zq_bias at the corner (V)."""
    body = "Vdd vdd 0 {vdd}\nXb vdd 0 vdd nb pb zq_bias\nCw_nb nb 0 {cwire}\n" \
           ".control\nop\nlet vnb = v(nb)\nprint vnb\n.endc\n"
    figs, _, _ = zq.run(body, "canc_gain_nb", corner=corner, want=("vnb",))
    return figs["vnb"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--target", type=float, nargs="+", default=[4.0], help="GHz")
    ap.add_argument("--vcan0", default="core",
                    help="vcan0: 'core' (as zq_core makes it, the default), 'vmid' "
                         "(vdd/2), 'nb' (the bias unit's gate) or a value in V")
    ap.add_argument("--bands", type=int, nargs="+", default=None,
                    help="bands to search (default all 16)")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = zq.corner_name()
    vdd = zq.corner_value("vdd", corner)
    src = a.vcan0
    if src == "core":
        src = vcan0_source()
    if src == "vmid":
        vcan0 = vdd / 2
    elif src == "nb":
        vcan0 = bias_nb(corner)
    else:
        vcan0 = float(src)
    print(f"# corner {corner}: vdd {vdd} V, vcan0 {vcan0:.4f} V ({src})")

    # ---- bands: ring frequency at vmid
    bands = a.bands if a.bands else list(range(16))
    res, ms = ring_session("canc_gain_bands", [dict(band=b) for b in bands], corner, vdd, vcan0)
    fb = {b: f for b, (f, _) in zip(bands, res)}
    for b in bands:
        print(f"# band {b:2d}: {fb[b] / 1e9:.4f} GHz")
    picks = []
    for tg in a.target:
        b = min(bands, key=lambda x: abs(fb[x] - tg * 1e9))
        picks.append((tg, b))

    # ---- kd: one cell's delay against vcan in each picked band
    runs = []
    for _, b in picks:
        runs += [dict(band=b, vcanl=vcan0 + x) for x in (-DV, 0.0, +DV, -0.15, +0.15)]
    res, ms2 = ring_session("canc_gain_kd", runs, corner, vdd, vcan0)
    vga_cache = {}
    figs = {}
    fails = []
    for i, (tg, b) in enumerate(picks):
        d = [x[1] for x in res[5 * i:5 * i + 5]]
        f = res[5 * i + 1][0]
        kd = (d[2] - d[0]) / (2 * DV) * 1e12          # ps/V (negative: faster)
        conv = conversion(corner, f, vdd)             # mV/ps (negative)
        if b not in vga_cache:
            vga_cache[b] = vga_codes(corner, vdd, vcan0, b)
        gdc, gac, idd = vga_cache[b]
        sign = np.sign(conv) * np.sign(kd)
        if sign <= 0:
            raise zq.SimError(f"path sign wrong: conv {conv:.3g} mV/ps, kd {kd:.3g} ps/V")
        path = abs(conv) * gac * abs(kd) / 1000.0
        if np.any(np.diff(gac) <= 0):
            bad = [c + 1 for c in range(63) if gac[c + 1] <= gac[c]]
            fails.append(f"{tg} GHz: G not monotonic at codes {bad}")
        sfx = "_" + f"{tg:.1f}".replace(".", "p")
        print(f"# {tg} GHz: band {b}, ring {f / 1e9:.4f} GHz; cell delay {d[1] * 1e12:.2f} ps "
              f"at vcan0, {d[3] * 1e12:.2f} / {d[4] * 1e12:.2f} ps at -/+0.15 V")
        print(f"# conv {conv:.4f} mV/ps, kd {kd:.2f} ps/V; VGA supply {idd:.1f} uA (code 63)")
        print("# code  G(vo, DC)  G(vcan, 100 MHz)  path gain")
        for c in range(64):
            print(f"#  {c:2d}   {gdc[c]:7.3f}   {gac[c]:7.3f}   {path[c]:6.3f}")
        figs.update({f"band{sfx}": b, f"f_ghz{sfx}": f / 1e9, f"conv_mv_per_ps{sfx}": conv,
                     f"kd_ps_per_v{sfx}": kd, f"cell_delay_ps{sfx}": d[1] * 1e12})
        for c in SHOW:
            figs[f"g_c{c}{sfx}"] = gac[c]
        for c in SHOW:
            figs[f"path_c{c}{sfx}"] = path[c]
        if path[0] >= 1 or path[-1] < 1:
            fails.append(f"{tg} GHz: path gain {path[0]:.3f} at code 0, {path[-1]:.3f} "
                         "at code 63: unity not inside the range")
            continue
        u = int(np.argmax(path >= 1.0))
        uf = (u - 1) + (1 - path[u - 1]) / (path[u] - path[u - 1])
        step = 100 * (path[u] / path[u - 1] - 1)
        figs[f"unity_code{sfx}"] = u
        figs[f"unity_code_frac{sfx}"] = uf
        figs[f"step_pct{sfx}"] = step
        figs[f"range_down{sfx}"] = path[u] / path[0]
        figs[f"range_up{sfx}"] = path[63] / path[u]
    figs["ms_per_step"] = max(ms, ms2)
    for k, v in figs.items():
        print(f"{k} = {v:.5g}")
    if fails:
        raise zq.SimError("; ".join(fails))


if __name__ == "__main__":
    try:
        main()
    except (zq.SimError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
