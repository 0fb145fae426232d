"""Edge measurements on waveforms written by ngspice `wrdata`.

Importable by the benches and a command line tool:

    python3 benches/measure.py FILE --what freq|duty|jitter|quad [options]

prints `name = number` lines.  Times are in seconds in and out of every
function except quad_error and the CLI's figures, which are in ps, GHz or %.

Definitions (architecture, section "Benches", paragraph "Measurements"):
- an edge time is the crossing of a level (vdd/2 for the benches), linearly
  interpolated between the two samples on either side of it;
- frequency is the number of whole periods over the time between the first
  and the last rising crossing in a window;
- peak-to-peak jitter is the spread of the edge times after the least-squares
  straight line of edge time against edge index is removed; under a supply
  ripple (pp_jitter_ripple) the line is fitted together with a sine at the
  ripple's frequency over whole ripple periods and only the line removed;
- duty is the high time over the period, over whole cycles (rising crossing
  to rising crossing);
- quadrature error is t(Q) - t(I) - T/4, rising and falling edges separately;
  each Q edge is paired with the I edge that precedes it by about T/4.

Bad input is an error, never a figure: a missing or empty file, NaNs, a time
axis that runs backwards, a flat waveform, fewer than two whole cycles, or a
window with no edges raise MeasureError, and the command line exits non-zero
with the message on stderr and prints no figure.
"""
import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


QuadError = namedtuple("QuadError", "rise_ps fall_ps worst_ps n_rise n_fall")


# ---------------------------------------------------------------- reading

def read_wrdata(path):
    """Read an ngspice `wrdata` file -> (t, [v1, v2, ...]).

    wrdata writes each vector beside its own scale (t v1 t v2 ...); with
    `set wr_singlescale` it writes one scale (t v1 v2 ...).  Both are read:
    the file is taken as pairs when its column count is even and every
    second column equals the first.  Comment lines (# or *) and a header line
    of vector names (`set wr_vecnames`) are skipped.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    ncol = None
    for lineno, line in enumerate(p.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s[0] in "#*":
            continue
        parts = s.split()
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            if not rows:          # a header line of vector names
                continue
            raise MeasureError(f"{path}:{lineno}: not a number in {s[:60]!r}")
        if ncol is None:
            ncol = len(vals)
            if ncol < 2:
                raise MeasureError(f"{path}:{lineno}: one column, expected t v [...]")
        elif len(vals) != ncol:
            raise MeasureError(f"{path}:{lineno}: {len(vals)} columns, expected {ncol}")
        rows.append(vals)
    if not rows:
        raise MeasureError(f"{path}: empty waveform file")
    a = np.array(rows, dtype=float)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: NaN or infinite samples")
    t = a[:, 0]
    tol = 1e-18 + 1e-12 * np.max(np.abs(t))
    pairs = ncol % 2 == 0 and all(np.allclose(a[:, i], t, rtol=0, atol=tol)
                                  for i in range(2, ncol, 2))
    vs = [a[:, i] for i in range(1, ncol, 2)] if pairs else [a[:, i] for i in range(1, ncol)]
    for v in vs:
        _check(t, v, str(path))
    return t, vs


def _check(t, v, what="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{what}: time and value arrays differ in shape {t.shape} {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{what}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    return t, v


# ---------------------------------------------------------------- edges

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses `level`, linearly interpolated.

    A sample counts as high when v >= level, so rising and falling crossings
    alternate exactly even when a sample sits on the level.  Returns a sorted
    array (possibly empty: callers that need edges check the count).
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _check(t, v)
    if not math.isfinite(level):
        raise MeasureError("level is not a finite number")
    hi = v >= level
    i = np.nonzero(hi[1:] != hi[:-1])[0]
    rising = ~hi[i]                        # low before, high after
    v0, v1, t0, t1 = v[i], v[i + 1], t[i], t[i + 1]
    tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if edge == "rise":
        return tc[rising]
    if edge == "fall":
        return tc[~rising]
    return tc


def _window(times, t0, t1):
    times = np.asarray(times, dtype=float)
    lo = -np.inf if t0 is None else t0
    hi = np.inf if t1 is None else t1
    if lo >= hi:
        raise MeasureError(f"empty window: t0 = {t0} is not before t1 = {t1}")
    return times[(times >= lo) & (times <= hi)]


def _need_cycles(rises, what, n=2):
    if len(rises) == 0:
        raise MeasureError(f"{what}: no rising crossing (flat waveform or window with no edges)")
    if len(rises) < n + 1:
        raise MeasureError(f"{what}: {len(rises) - 1} whole cycle(s), need at least {n}")


def frequency(t, v, level, t0=None, t1=None):
    """Mean frequency in Hz over [t0, t1]: whole periods between the first
    and the last rising crossing in the window over the time between them."""
    r = _window(crossings(t, v, level, "rise"), t0, t1)
    _need_cycles(r, "frequency")
    return (len(r) - 1) / (r[-1] - r[0])


def pp_jitter(edge_times):
    """Peak-to-peak of edge times (s) about their least-squares straight line
    against edge index, which takes out the mean period and any frequency
    offset."""
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or e.size < 3:
        raise MeasureError(f"jitter: {e.size} edges, need at least 3")
    if not np.all(np.isfinite(e)):
        raise MeasureError("jitter: NaN edge times")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("jitter: edge times not increasing")
    k = np.arange(e.size, dtype=float)
    # Fit about the centres so the result does not lose digits to t ~ ns.
    kc, ec = k - k.mean(), e - e.mean()
    slope = np.dot(kc, ec) / np.dot(kc, kc)
    res = ec - slope * kc
    return float(res.max() - res.min())


RippleJitter = namedtuple("RippleJitter", "pp amp phase amp_first amp_second periods n "
                          "resid_pp z z_first z_second")


def _line_sine(e, k, w, x0=None):
    """Least squares of edge times e against a + b k + c cos(w x) + s sin(w x),
    x = e - x0 (x0 the first edge unless given; k and e about their
    centres): (a, b, c, s), the residual without the line, and the residual
    without the line and the sine."""
    kc, ec = k - k.mean(), e - e.mean()
    x = e - (e[0] if x0 is None else x0)
    m = np.c_[np.ones_like(kc), kc, np.cos(w * x), np.sin(w * x)]
    coef, *_ = np.linalg.lstsq(m, ec, rcond=None)
    return coef, ec - coef[0] - coef[1] * kc, ec - m @ coef


def _half_sine(e, k, w, x0):
    """The sine at w (as a phasor c - j s of cos(w (t - x0))) fitted over a
    half of the record, with a line and the sine's second and third
    harmonics beside it: a half holds no whole number of ripple periods
    when the record's is odd, so a harmonic of the response (a cell that
    compresses) would leak into a sine fitted alone."""
    kc, ec = k - k.mean(), e - e.mean()
    x = e - x0
    cols = [np.ones_like(kc), kc]
    for h in (1, 2, 3):
        cols += [np.cos(h * w * x), np.sin(h * w * x)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), ec, rcond=None)
    return complex(coef[2], -coef[3])


def pp_jitter_ripple(edge_times, f_ripple, min_periods=5, origin=None):
    """Peak-to-peak jitter of edge times (s) under a supply ripple at
    f_ripple (Hz), as the architecture defines it: the best straight line
    against edge index fitted together with a sine at f_ripple, and only the
    line removed (a line alone takes part of a sine that is odd about the
    record's centre: docs/notes/measure-line-fit-ripple-bias.md).  The
    record is cut to the largest whole number of ripple periods from its
    first edge, which must be at least min_periods.  Returns RippleJitter:
    pp (s), the fitted sine's amplitude (s) and phase (rad, of
    cos(w (t - e0) + phase)), the amplitude fitted over each half of the
    record alone (with its second and third harmonics beside it: _half_sine;
    the halves' agreement shows a settled run), the periods used and the
    number of edges; the residual's pp once the sine is removed
    as well (the record's own floor); the sine as a phasor z = c - j s of
    cos(w (t - origin)) over the record and over each half (origin: the
    first edge unless given, the same for all three, so that two records'
    phasors with one origin compare)."""
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or e.size < 3:
        raise MeasureError(f"ripple jitter: {e.size} edges, need at least 3")
    if not np.all(np.isfinite(e)):
        raise MeasureError("ripple jitter: NaN edge times")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("ripple jitter: edge times not increasing")
    if not (f_ripple > 0 and math.isfinite(f_ripple)):
        raise MeasureError(f"ripple jitter: ripple frequency {f_ripple} is not a positive number")
    periods = int(math.floor((e[-1] - e[0]) * f_ripple * (1 + 1e-9)))
    if periods < min_periods:
        raise MeasureError(f"ripple jitter: the record spans {(e[-1] - e[0]) * f_ripple:.2f} "
                           f"ripple periods, need {min_periods} whole ones")
    e = e[e <= e[0] + periods / f_ripple * (1 + 1e-9)]
    step = np.diff(e)
    if step.size >= 2 and (step.max() > 1.5 * np.median(step) or step.min() < 0.5 * np.median(step)):
        raise MeasureError("ripple jitter: the edge record has a gap or a doubled edge "
                           f"(periods {step.min() * 1e12:.2f} to {step.max() * 1e12:.2f} ps)")
    w = 2 * math.pi * f_ripple
    k = np.arange(e.size, dtype=float)
    x0 = e[0] if origin is None else float(origin)
    coef, res, rest = _line_sine(e, k, w, x0)
    amp = math.hypot(coef[2], coef[3])
    phase = math.atan2(-coef[3], coef[2])
    halves, zs = [], []
    for sel in (e <= e[0] + 0.5 * periods / f_ripple, e >= e[0] + 0.5 * periods / f_ripple):
        if sel.sum() < 16:
            raise MeasureError("ripple jitter: fewer than 16 edges in a half of the record")
        c = _half_sine(e[sel], k[sel], w, x0)
        halves.append(abs(c))
        zs.append(c)
    return RippleJitter(float(res.max() - res.min()), amp, phase, halves[0], halves[1],
                        periods, int(e.size), float(rest.max() - rest.min()),
                        complex(coef[2], -coef[3]), zs[0], zs[1])


def duty(t, v, level, t0=None, t1=None):
    """Duty cycle in percent: high time over period, over the whole cycles
    between the first and the last rising crossing in [t0, t1]."""
    t, v = _check(t, v)
    r = _window(crossings(t, v, level, "rise"), t0, t1)
    _need_cycles(r, "duty")
    f = crossings(t, v, level, "fall")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        fa = f[(f > a) & (f < b)]
        if len(fa) != 1:
            raise MeasureError(f"duty: {len(fa)} falling crossings in the cycle at {a:.6g} s")
        high += fa[0] - a
    return 100.0 * high / (r[-1] - r[0])


def quad_error(tI, vI, tQ, vQ, level, period=None, t0=None, t1=None):
    """Quadrature error t(Q) - t(I) - T/4 in ps, rising and falling edges
    separately, each the mean over the Q edges in [t0, t1].

    Each Q edge is paired with the I edge of the same direction nearest to
    t(Q) - T/4; only Q edges whose target t(Q) - T/4 lies between the first
    and the last such I edge are used, so every pairing has an I edge on both
    sides and is unambiguous for errors up to +-T/2.  T is `period` (s), or
    I's measured period when None; a `period` more than 5 % off I's measured
    period is an error.  Returns QuadError(rise_ps, fall_ps, worst_ps, n_rise,
    n_fall), worst_ps being the one of larger magnitude, sign kept.
    """
    tI, vI = _check(tI, vI, "I")
    tQ, vQ = _check(tQ, vQ, "Q")
    rI = crossings(tI, vI, level, "rise")
    rQ = crossings(tQ, vQ, level, "rise")
    _need_cycles(rI, "quad I")
    _need_cycles(rQ, "quad Q")
    tmeas = (rI[-1] - rI[0]) / (len(rI) - 1)
    T = tmeas if period is None else float(period)
    if not (T > 0 and math.isfinite(T)):
        raise MeasureError(f"quad: period {period} is not a positive number")
    if abs(T / tmeas - 1) > 0.05:
        raise MeasureError(f"quad: period {T:.6g} s is not I's measured period {tmeas:.6g} s")
    out = {}
    for edge in ("rise", "fall"):
        eI = crossings(tI, vI, level, edge)
        eQ = _window(crossings(tQ, vQ, level, edge), t0, t1)
        target = eQ - T / 4
        ok = (target >= eI[0]) & (target <= eI[-1]) if len(eI) else np.zeros(len(eQ), bool)
        target = target[ok]
        if target.size == 0:
            raise MeasureError(f"quad: no {edge} edge of Q with an I edge about T/4 before it")
        j = np.searchsorted(eI, target)
        j = np.clip(j, 1, len(eI) - 1)
        left, right = eI[j - 1], eI[j]
        near = np.where(target - left <= right - target, left, right)
        err = target - near
        out[edge] = (1e12 * float(err.mean()), int(err.size))
    rise, fall = out["rise"][0], out["fall"][0]
    worst = rise if abs(rise) >= abs(fall) else fall
    return QuadError(rise, fall, worst, out["rise"][1], out["fall"][1])


# ---------------------------------------------------------------- command line

def _default_level(corner):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import zq  # noqa: E402
    return zq.corner_value("vdd", corner) / 2


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("file")
    ap.add_argument("--what", required=True, choices=("freq", "duty", "jitter", "quad"))
    ap.add_argument("--level", type=float, default=None,
                    help="crossing level in V (default vdd/2 of the corner)")
    ap.add_argument("--corner", default=None, help="corner for the default level")
    ap.add_argument("--col", type=int, default=1,
                    help="vector to measure, 1-based (I for quad)")
    ap.add_argument("--qcol", type=int, default=2, help="Q's vector for quad, 1-based")
    ap.add_argument("--edge", default="rise", choices=("rise", "fall"),
                    help="edges for jitter")
    ap.add_argument("--period", type=float, default=None, help="T in s for quad")
    ap.add_argument("--t0", type=float, default=None)
    ap.add_argument("--t1", type=float, default=None)
    a = ap.parse_args(argv)
    try:
        level = a.level if a.level is not None else _default_level(a.corner)
        t, vs = read_wrdata(a.file)

        def vec(n):
            if not 1 <= n <= len(vs):
                raise MeasureError(f"{a.file}: no vector {n} (file has {len(vs)})")
            return vs[n - 1]

        v = vec(a.col)
        figs = []
        if a.what == "freq":
            figs.append(("freq_ghz", frequency(t, v, level, a.t0, a.t1) / 1e9))
        elif a.what == "duty":
            figs.append(("duty_pct", duty(t, v, level, a.t0, a.t1)))
        elif a.what == "jitter":
            e = _window(crossings(t, v, level, a.edge), a.t0, a.t1)
            if e.size == 0:
                raise MeasureError("jitter: no edges in the window (flat waveform?)")
            figs.append(("pp_jitter_ps", 1e12 * pp_jitter(e)))
        else:
            q = quad_error(t, v, t, vec(a.qcol), level, a.period, a.t0, a.t1)
            figs += [("quad_rise_ps", q.rise_ps), ("quad_fall_ps", q.fall_ps),
                     ("quad_err_ps", q.worst_ps)]
    except MeasureError as e:
        print(f"measure: error: {e}", file=sys.stderr)
        return 1
    for name, val in figs:
        if not math.isfinite(val):
            print(f"measure: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, val in figs:
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
