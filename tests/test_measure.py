"""benches/measure.py on the synthetic waveforms of tests/cases/make_cases.py."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as mc
import measure as m

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLI = [sys.executable, str(ROOT / "benches" / "measure.py")]
LEVEL = mc.LEVEL


def load(name):
    return m.read_wrdata(CASES / name)


def cli(*args):
    return subprocess.run(CLI + [str(a) for a in args], capture_output=True, text=True)


def figure_lines(text):
    return [l for l in text.splitlines() if " = " in l]


# ---------------------------------------------------------------- quadrature

@pytest.mark.parametrize("name, skew_ps", [("quad_q_late_3ps.txt", +3.0),
                                           ("quad_q_early_3ps.txt", -3.0)])
def test_quad_known_skew_both_orders(name, skew_ps):
    t, (vi, vq) = load(name)
    q = m.quad_error(t, vi, t, vq, LEVEL, mc.T_IQ)
    assert q.rise_ps == pytest.approx(skew_ps, abs=0.05)
    assert q.fall_ps == pytest.approx(skew_ps, abs=0.05)
    assert q.worst_ps == pytest.approx(skew_ps, abs=0.05)
    assert q.n_rise >= 4 and q.n_fall >= 4


def test_quad_period_from_i_when_not_given():
    t, (vi, vq) = load("quad_q_late_3ps.txt")
    assert m.quad_error(t, vi, t, vq, LEVEL).rise_ps == pytest.approx(3.0, abs=0.05)


def test_quad_dr5_duty_mismatch_splits_the_edges():
    """DR-5: I 49 %, Q 51 %, zero mean skew at 4.5 GHz: each edge is off by
    (d_Q - d_I) x T/2 = 0.02 x 111.1 ps = 2.22 ps, opposite signs, and the
    mean (what an XOR detector sees) is zero."""
    t, (vi, vq) = load("dr5_i49_q51.txt")
    q = m.quad_error(t, vi, t, vq, LEVEL, mc.T_IQ)
    each = 0.02 * mc.T_IQ / 2 * 1e12
    assert each == pytest.approx(2.22, abs=0.01)
    assert q.rise_ps == pytest.approx(-each, abs=0.05)
    assert q.fall_ps == pytest.approx(+each, abs=0.05)
    assert abs(q.worst_ps) == pytest.approx(each, abs=0.05)
    assert (q.rise_ps + q.fall_ps) / 2 == pytest.approx(0.0, abs=0.05)


def test_quad_wrong_period_is_an_error():
    t, (vi, vq) = load("quad_q_late_3ps.txt")
    with pytest.raises(m.MeasureError):
        m.quad_error(t, vi, t, vq, LEVEL, 1 / 3.5e9)


def test_quad_flat_q_is_an_error():
    t, (vi, vq) = load("quad_q_late_3ps.txt")
    with pytest.raises(m.MeasureError):
        m.quad_error(t, vi, t, np.full_like(vq, 0.1), LEVEL, mc.T_IQ)


# ---------------------------------------------------------------- duty

def test_duty_40_pct():
    t, (v,) = load("duty_40.txt")
    assert m.duty(t, v, LEVEL) == pytest.approx(40.0, abs=0.05)


def test_duty_of_the_dr5_clocks():
    t, (vi, vq) = load("dr5_i49_q51.txt")
    assert m.duty(t, vi, LEVEL) == pytest.approx(49.0, abs=0.05)
    assert m.duty(t, vq, LEVEL) == pytest.approx(51.0, abs=0.05)


# ---------------------------------------------------------------- frequency

def test_frequency_sine():
    t, (v,) = load("freq_sine_4g.txt")
    assert m.frequency(t, v, LEVEL) == pytest.approx(mc.SINE_F, rel=1e-4)


def test_frequency_square():
    t, (v,) = load("freq_square_3g5.txt")
    assert m.frequency(t, v, LEVEL) == pytest.approx(mc.SQUARE_F, rel=1e-6)


def test_frequency_window():
    t, (v,) = load("freq_square_3g5.txt")
    T = 1 / mc.SQUARE_F
    assert m.frequency(t, v, LEVEL, t0=2 * T, t1=6.5 * T) == pytest.approx(mc.SQUARE_F, rel=1e-6)


def test_frequency_window_without_edges_is_an_error():
    t, (v,) = load("freq_square_3g5.txt")
    with pytest.raises(m.MeasureError, match="no rising crossing"):
        m.frequency(t, v, LEVEL, t0=1.0, t1=2.0)


# ---------------------------------------------------------------- jitter

def test_pp_jitter_sinusoidal_modulation_with_frequency_offset():
    t, (v,) = load("jitter_sinmod.txt")
    e = m.crossings(t, v, LEVEL, "rise")
    assert len(e) == mc.JIT_N * mc.JIT_M + 1
    # The offset is really there: against the nominal grid the edges drift
    # by more than three times the modulation.
    raw = e - e[0] - np.arange(len(e)) / mc.JIT_F
    assert raw.max() - raw.min() > 3 * mc.JIT_AMP * 2
    assert m.pp_jitter(e) == pytest.approx(2 * mc.JIT_AMP, abs=0.01e-12)


def test_pp_jitter_removes_a_straight_line_exactly():
    k = np.arange(50)
    assert m.pp_jitter(1e-9 + k * 251.3e-12) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, np.nan, 3e-9, 4e-9]])
def test_pp_jitter_bad_edges(edges):
    with pytest.raises(m.MeasureError):
        m.pp_jitter(edges)


# ---------------------------------------------------------------- crossings

def test_crossings_interpolate_linearly_and_alternate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.7, 0.35, 0.0, 0.7])
    assert m.crossings(t, v, 0.35, "rise") == pytest.approx([0.5, 3.5])
    assert m.crossings(t, v, 0.35, "fall") == pytest.approx([2.0])
    assert m.crossings(t, v, 0.35, "both") == pytest.approx([0.5, 2.0, 3.5])


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "flat.txt", "short.txt", "nan.txt"])
@pytest.mark.parametrize("what", ["freq", "duty"])
def test_bad_waveforms_raise(name, what):
    fn = {"freq": m.frequency, "duty": m.duty}[what]
    with pytest.raises(m.MeasureError):
        t, vs = load(name)
        fn(t, vs[0], LEVEL)


def test_missing_file_message():
    with pytest.raises(m.MeasureError, match="no such waveform file"):
        load("missing.txt")


def test_flat_waveform_message():
    t, (v,) = load("flat.txt")
    with pytest.raises(m.MeasureError, match="flat"):
        m.frequency(t, v, LEVEL)


# ---------------------------------------------------------------- command line

def test_cli_quad_prints_figures():
    p = cli(CASES / "quad_q_early_3ps.txt", "--what", "quad", "--level", LEVEL, "--period", mc.T_IQ)
    assert p.returncode == 0, p.stderr
    figs = dict(l.split(" = ") for l in figure_lines(p.stdout))
    assert float(figs["quad_rise_ps"]) == pytest.approx(-3.0, abs=0.05)
    assert float(figs["quad_fall_ps"]) == pytest.approx(-3.0, abs=0.05)
    assert float(figs["quad_err_ps"]) == pytest.approx(-3.0, abs=0.05)


def test_cli_duty_freq_jitter_with_corner_level():
    """No --level: vdd/2 of the corner from the locked table (0.35 V at tt)."""
    p = cli(CASES / "duty_40.txt", "--what", "duty", "--corner", "tt")
    assert p.returncode == 0, p.stderr
    assert float(p.stdout.split("duty_pct = ")[1]) == pytest.approx(40.0, abs=0.05)
    p = cli(CASES / "freq_square_3g5.txt", "--what", "freq", "--level", LEVEL)
    assert float(p.stdout.split("freq_ghz = ")[1]) == pytest.approx(3.5, rel=1e-6)
    p = cli(CASES / "jitter_sinmod.txt", "--what", "jitter", "--level", LEVEL)
    assert float(p.stdout.split("pp_jitter_ps = ")[1]) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("name", ["missing.txt", "flat.txt", "empty.txt", "nan.txt"])
@pytest.mark.parametrize("what", ["freq", "duty", "jitter", "quad"])
def test_cli_bad_input_exits_nonzero_without_figures(name, what):
    p = cli(CASES / name, "--what", what, "--level", LEVEL)
    assert p.returncode != 0
    assert "error" in p.stderr and len(p.stderr.strip()) > 10
    assert figure_lines(p.stdout) == []


def test_pp_jitter_line_fit_reads_an_odd_sine_high():
    """The defined measurement (straight line removed over whole ripple
    periods) reads a sine that is odd about the record's centre about 7 %
    high over 10 periods: the line takes part of the sine's slope.  An even
    (cosine) modulation reads exactly 2 x amplitude.  See
    docs/notes/measure-line-fit-ripple-bias.md."""
    k = np.arange(8 * 10 + 1)
    odd = m.pp_jitter(k * 250e-12 + 1e-12 * np.sin(2 * np.pi * k / 8))
    even = m.pp_jitter(k * 250e-12 + 1e-12 * np.cos(2 * np.pi * (k - 40) / 8))
    assert even == pytest.approx(2e-12, abs=1e-16)
    assert odd == pytest.approx(2.148e-12, abs=0.002e-12)


# the odd sine that docs/notes/measure-line-fit-ripple-bias.md replaced: a
# sine from phase 0 over ten whole ripple periods, eight edges a period
ODD_K = np.arange(8 * 10 + 1)
ODD_F = 1 / (8 * 250e-12)


def test_pp_jitter_ripple_reads_the_odd_sine_exactly():
    """The joint fit (line and sine at the ripple's frequency, only the line
    removed) reads the odd sine that a line alone reads 2.15 A as 2 A."""
    e = ODD_K * 250e-12 + 1e-12 * np.sin(2 * np.pi * ODD_K / 8)
    r = m.pp_jitter_ripple(e, ODD_F)
    assert r.pp == pytest.approx(2e-12, abs=0.001e-12)
    assert r.amp == pytest.approx(1e-12, rel=1e-3)
    assert r.periods == 10 and r.n == 81
    assert r.amp_first == pytest.approx(r.amp_second, rel=1e-3)


@pytest.mark.parametrize("ppm", [-2000, 1000])
def test_pp_jitter_ripple_with_a_frequency_offset(ppm):
    """Edges 1000 to 2000 ppm off the ripple's multiple: the line takes the
    offset and the sine's amplitude stays A, whatever its phase; pp is the
    spread of the sine where the edges sample it (eight a period: 2 A when
    an edge sits on each peak, down to 2 A cos(pi / 8) between)."""
    T = 250e-12 * (1 + ppm * 1e-6)
    for ph in (0.0, 0.7, 2.0):
        s = 1e-12 * np.sin(2 * np.pi * ODD_K * T * ODD_F + ph)
        r = m.pp_jitter_ripple(3e-9 + ODD_K * T + s, ODD_F)
        assert r.amp == pytest.approx(1e-12, rel=1e-3)
        assert r.pp == pytest.approx(np.ptp(s[:r.n]), abs=0.01e-12)


def test_pp_jitter_ripple_unsettled_halves_differ():
    """A sine whose amplitude grows over the record: the halves' fitted
    amplitudes tell it."""
    e = ODD_K * 250e-12 + 1e-12 * (0.5 + ODD_K / 80) * np.sin(2 * np.pi * ODD_K / 8)
    r = m.pp_jitter_ripple(e, ODD_F)
    assert r.amp_second > 1.5 * r.amp_first


def _garbled():
    e = ODD_K * 250e-12 + 1e-12 * np.sin(2 * np.pi * ODD_K / 8)
    return {
        "missing edge": np.delete(e, 40),
        "doubled edge": np.insert(e, 40, e[40] + 1e-13),
        "NaN": np.where(ODD_K == 33, np.nan, e),
        "backwards": np.r_[e[:20], e[19] - 1e-12, e[21:]],
        "four periods": e[:8 * 4 + 1],
        "empty": e[:0],
    }


@pytest.mark.parametrize("what", list(_garbled()))
def test_pp_jitter_ripple_garbled_record_is_an_error(what):
    with pytest.raises(m.MeasureError):
        m.pp_jitter_ripple(_garbled()[what], ODD_F)


def test_reads_wrdata_singlescale_and_header(tmp_path):
    f = tmp_path / "w.txt"
    t = np.arange(0, 3e-9, 1e-12)
    v = np.where((t * 4e9) % 1 < 0.5, 0.7, 0.0)
    f.write_text("time v(a) v(b)\n" + "".join(f"{a:.9e} {b:.4e} {b:.4e}\n" for a, b in zip(t, v)))
    tt, vs = m.read_wrdata(f)
    assert len(vs) == 2 and np.allclose(tt, t, rtol=0, atol=1e-20)
    assert m.frequency(tt, vs[1], 0.35) == pytest.approx(4e9, rel=1e-3)


@pytest.mark.skipif(__import__("shutil").which("ngspice") is None, reason="ngspice not installed")
def test_reads_ngspice_wrdata():
    """A real wrdata file: two 4 GHz pulses, the second 40 % duty and 50 ps late."""
    import zq
    body = """
V1 a 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)
V2 b 0 PULSE(0 {vdd} 150p 20p 20p 80p 250p)
R1 a 0 1k
R2 b 0 1k
.control
tran 1p 3n
wrdata wr_test.txt v(a) v(b)
.endc
"""
    _, _, d = zq.run(body, "test_wrdata", corner="tt", cells=[])
    t, (va, vb) = m.read_wrdata(d / "wr_test.txt")
    assert m.frequency(t, va, 0.35) == pytest.approx(4e9, rel=1e-4)
    assert m.duty(t, va, 0.35) == pytest.approx(50.0, abs=0.05)
    assert m.duty(t, vb, 0.35) == pytest.approx(40.0, abs=0.05)
    q = m.quad_error(t, va, t, vb, 0.35, 250e-12)   # b is 50 ps late, T/4 = 62.5 ps
    assert q.rise_ps == pytest.approx(-12.5, abs=0.05)
    assert q.fall_ps == pytest.approx(-12.5 - 25.0, abs=0.05)
