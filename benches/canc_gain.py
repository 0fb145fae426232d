"""Gain of the cancellation path at one corner (review R6, S2).

    python3 benches/canc_gain.py [--corner tt] [--target 4.0 ...] [--bands B ...]
        [--table C0 .. C15 | --code 32] [--vcan0 core|vmid|nb|V]

vcan0 (the rest level of every vcan leg and the VGA's reference) is taken
as zq_core makes it (default): the bias unit's gate nb of zq_bias at the
corner when zq_core joins nb and vcan0 through a resistor or zq_vcref,
else vdd/2.

The path gain is the product of three factors, each measured here by an
ngspice run at the corner (benches/zq.py), in each checked band at that
band's ring frequency at the corner:

  conv  zq_mixer + zq_tia (+ zq_oscan): TIA output difference per ps of
        accumulated tap timing error (mV/ps); LO and RF full-swing squares,
        RF (90 + phi) degrees behind LO, phi = +-1 degree; the slope of
        outp - outn over four LO cycles against the rate of timing error
        phi/90 (as benches/unit/mixer_tia.sp at 4 GHz).
  G     zq_vga at the band's table code, its ring-rate clock (ckp / ckn,
        zq_core's divider-buffer outputs) at the band's frequency: gain from
        inp - inn to vcan at 100 MHz and its phase, by a transient (a 1 mV
        100 MHz difference from 110 ns, after the switched-capacitor
        reference has started from the .op's stopped state) and a lock-in
        fit over two windows of 20 ns that must agree within 1 % (.ac
        cannot see a switched reference); vcan loaded by the vcan inputs of
        the two I/Q zq_dcell, nb from zq_bias (as in zq_core).  The clock's
        ripple on vcan is the peak-to-peak left after the fit (mV, and in ps
        at the I cell: x |kd|).
  kd    one zq_dcell's delay against vcan around vcan0 (ps/V): the ring with
        its loads (as benches/unit/dcell_vcan.sp) in the band; the load cell
        on stage 0 has its own vcan at vcan0 +- 20 mV.

path = |conv| x G x |kd| / 1000.  A fast ring (tap early) makes the TIA
output fall (conv < 0), the VGA takes vcan down (G > 0, phase near 0) and the
cell slows (kd < 0): the product conv x kd must be negative, else the bench
raises; a VGA whose output is inverted reads a phase near 180 degrees.

Figures per checked band (suffix _bN): f_ghz, code, conv_mv_per_ps,
kd_ps_per_v, cell_delay_ps, g, g_per_ghz, vga_ph_deg, path_gain, ripple_mv,
ripple_ps, vga_idd_ua, and unity_code_law (the code whose gain by the code
law, (24 + m)(1 + 4/3 e) units, from the one measured code, is nearest to
unity: an estimate, printed as such).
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
XB0 vddq 0 p0 n0 bp0 bn0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL0 vddq 0 bp0 bn0 lp0 ln0 vc vtrk vcanl 0 b0 b1 b2 b3 zq_dcell
XL1 vddq 0 p1 n1 lp1 ln1 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XLL vddq 0 lp0 ln0 llp lln vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
"""
RING += "".join(f"Cw_{n} {n} 0 {{cwire}}\n" for n in
                "p0 n0 p1 n1 p2 n2 p3 n3 bp0 bn0 lp0 ln0 lp1 ln1 lp2 ln2 lp3 ln3 llp lln".split())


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
Xo vdd 0 op on ip in nb vrep nb zq_oscan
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
* a small 100 MHz difference from T_SIN on (the reference has started by then)
Vd vd 0 dc 0 sin(0 {AMP} 100meg {T_SIN})
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
{GCODE}
* the ring-rate clock (zq_core: the divider buffer's outputs dbp / dbn), full
* swing, edges of an eighth of the half period
Vckp ckp 0 pulse(0 {vdd} 0 {TE} {TE} {TH} {T})
Vckn ckn 0 pulse({vdd} 0 0 {TE} {TE} {TH} {T})
* the VGA on a supply of its own, for its current
Vdv vddv 0 {vdd}
Xv vddv 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb ckp ckn zq_vga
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
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
"""
VGA_AMP = 1e-3       # V: the 100 MHz difference at the VGA's input
VGA_TSIN = 110e-9    # its start: the switched-capacitor reference has started
                     # by then at every corner from the .op's stopped state
VGA_WIN = 20e-9      # two lock-in windows of two 100 MHz cycles each after it
VGA_SETTLED = 0.01   # the two windows' gains agree within 1 %, else the reference
                     # has not settled and the bench fails


def lockin(t, y, f, t0, t1, tsin):
    """Amplitude and phase (degrees, against sin(2 pi f (t - tsin))) of y over
    [t0, t1] (a whole number of cycles), with a mean and a slope fitted beside."""
    tg = np.linspace(t0, t1, 2000, endpoint=False)
    yg = np.interp(tg, t, y)
    w = 2 * np.pi * f * (tg - tsin)
    m = np.c_[np.sin(w), np.cos(w), np.ones_like(w), tg - t0]
    c = np.linalg.lstsq(m, yg, rcond=None)[0]
    return float(np.hypot(c[0], c[1])), float(np.degrees(np.arctan2(c[1], c[0]))), yg - m @ c


def vga_tran(corner, vdd, vcan0, band, f_clk, code, f_sig=100e6, tag=""):
    """G (vcan per volt of inp - inn) and its phase at 100 MHz into the I/Q
    cells' vcan inputs, the clock at f_clk, by a transient and a lock-in
    fit (.ac cannot see a switched reference); the clock's ripple on vcan
    (peak-to-peak after the fit, mV) and the VGA's supply current (uA)."""
    T = 1.0 / f_clk
    te = T / 16
    gl = "".join(f"Vg{k} g{k} 0 {((code >> k) & 1) * vdd:.4f}\n" for k in range(6))
    ctl = [".control", "option method=trap"]
    for k, b in enumerate(bits(band)):
        ctl.append(f"alter vb{k} dc = {b * vdd:.4f}")
    tstop = VGA_TSIN + 2 * VGA_WIN
    ctl.append(f"tran {min(5e-12, te):.4e} {tstop:.4e} 0 {min(5e-12, te):.4e}")
    name = f"canc_gain_vga{tag}"
    ctl.append(f"wrdata {name}.txt v(vcan) i(vdv)")
    ctl += ["rusage all", ".endc"]
    body = (VGA.replace("{VCAN0}", f"{vcan0:.5f}").replace("{AMP}", f"{VGA_AMP:g}")
            .replace("{T_SIN}", f"{VGA_TSIN:.4e}").replace("{GCODE}", gl)
            .replace("{TE}", f"{te:.4e}").replace("{TH}", f"{T / 2 - te:.4e}")
            .replace("{T}", f"{T:.4e}") + "\n".join(ctl) + "\n")
    _, log, d = zq.run(body, name, corner=corner)
    t, cols = measure.read_wrdata(d / f"{name}.txt")
    vcan, idd = cols[0], -cols[1]
    out = []
    for k in range(2):
        t0 = VGA_TSIN + k * VGA_WIN
        a, ph, res = lockin(t, vcan, f_sig, t0, t0 + VGA_WIN, VGA_TSIN)
        out.append((a / VGA_AMP, ph, 1e3 * float(np.ptp(res))))
    if abs(out[1][0] / out[0][0] - 1) > VGA_SETTLED:
        raise zq.SimError(f"{name}: G not settled ({out[0][0]:.4g} then {out[1][0]:.4g})")
    m = t >= VGA_TSIN
    iav = float(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]))
    return out[1][0], out[1][1], out[1][2], 1e6 * iav, zq.ms_per_step(log)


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


def units(code):
    """zq_vga's code law in tail units: (24 + m)(1 + 4/3 e), m = g4..g0, e = g5
    (codes 0..31: 24..55 units, 32..63: 56..128.3)."""
    return (24 + (code & 31)) * (1 + 4.0 / 3.0 * (code >> 5))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--target", type=float, nargs="+", default=[4.0],
                    help="GHz: check the band nearest to each (default 4.0)")
    ap.add_argument("--bands", type=int, nargs="+", default=None,
                    help="check these bands instead (at their frequency at the corner)")
    ap.add_argument("--table", type=int, nargs=16, default=None, metavar="CODE",
                    help="the gain table, one code per band 0..15")
    ap.add_argument("--code", type=int, default=32, help="one code for every band (no --table)")
    ap.add_argument("--vcan0", default="core",
                    help="vcan0: 'core' (as zq_core makes it, the default), 'vmid' "
                         "(vdd/2), 'nb' (the bias unit's gate) or a value in V")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = zq.corner_name()
    vdd = zq.corner_value("vdd", corner)
    table = a.table if a.table else [a.code] * 16
    if any(not 0 <= c <= 63 for c in table):
        raise zq.SimError(f"table codes must lie in 0..63: {table}")
    src = a.vcan0
    if src == "core":
        src = vcan0_source()
    if src == "vmid":
        vcan0 = vdd / 2
    elif src == "nb":
        vcan0 = bias_nb(corner)
    else:
        vcan0 = float(src)
    print(f"# corner {corner}: vdd {vdd} V, vcan0 {vcan0:.4f} V ({src}); table {table}")

    # ---- bands: ring frequency at vmid
    bands = list(range(16))
    res, ms = ring_session("canc_gain_bands", [dict(band=b) for b in bands], corner, vdd, vcan0)
    fb = {b: f for b, (f, _) in zip(bands, res)}
    for b in bands:
        print(f"# band {b:2d}: {fb[b] / 1e9:.4f} GHz")
    if a.bands:
        picks = sorted(set(a.bands))
    else:
        picks = sorted({min(bands, key=lambda x: abs(fb[x] - tg * 1e9)) for tg in a.target})

    # ---- kd: one cell's delay against vcan in each checked band
    runs = []
    for b in picks:
        runs += [dict(band=b, vcanl=vcan0 + x) for x in (-DV, 0.0, +DV, -0.15, +0.15)]
    res, ms2 = ring_session("canc_gain_kd", runs, corner, vdd, vcan0)
    figs = {}
    ms3 = 0.0
    print("# band  f_GHz  code  conv_mV/ps  kd_ps/V  G(100MHz)  phase_deg  path_gain  "
          "ripple_mV ripple_ps  idd_uA")
    for i, b in enumerate(picks):
        d = [x[1] for x in res[5 * i:5 * i + 5]]
        f = res[5 * i + 1][0]
        kd = (d[2] - d[0]) / (2 * DV) * 1e12          # ps/V (negative: faster)
        conv = conversion(corner, f, vdd)             # mV/ps (negative)
        code = table[b]
        g, ph, rip, idd, msv = vga_tran(corner, vdd, vcan0, b, f, code, tag=f"_b{b}")
        ms3 = max(ms3, msv)
        if np.sign(conv) * np.sign(kd) <= 0:
            raise zq.SimError(f"path sign wrong: conv {conv:.3g} mV/ps, kd {kd:.3g} ps/V")
        path = abs(conv) * g * abs(kd) / 1000.0
        # G per unit of the code law, and the code the law puts at unity (an
        # estimate from this one measured code, printed as such)
        gu = g / units(code)
        law = np.array([abs(conv) * gu * units(c) * abs(kd) / 1000.0 for c in range(64)])
        u = int(np.argmin(abs(law - 1.0)))
        sfx = f"_b{b}"
        print(f"#  {b:2d}  {f / 1e9:.4f}  {code:2d}   {conv:8.4f}  {kd:7.2f}  {g:8.3f}  "
              f"{ph:7.2f}   {path:6.3f}   {rip:6.3f}  {rip * abs(kd) / 1000:6.3f}  {idd:6.1f}")
        print(f"#      cell delay {d[1] * 1e12:.2f} ps at vcan0, {d[3] * 1e12:.2f} / "
              f"{d[4] * 1e12:.2f} ps at -/+0.15 V; law: unity near code {u}")
        figs.update({f"f_ghz{sfx}": f / 1e9, f"code{sfx}": code, f"conv_mv_per_ps{sfx}": conv,
                     f"kd_ps_per_v{sfx}": kd, f"cell_delay_ps{sfx}": d[1] * 1e12,
                     f"g{sfx}": g, f"g_per_ghz{sfx}": g / (f / 1e9), f"vga_ph_deg{sfx}": ph,
                     f"path_gain{sfx}": path, f"ripple_mv{sfx}": rip,
                     f"ripple_ps{sfx}": rip * abs(kd) / 1000, f"vga_idd_ua{sfx}": idd,
                     f"unity_code_law{sfx}": u})
    figs["ms_per_step"] = max(ms, ms2, ms3)
    for k, v in figs.items():
        print(f"{k} = {v:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (zq.SimError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
