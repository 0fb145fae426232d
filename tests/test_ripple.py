"""The ripple bench's refusals (benches/ripple.py --analyse, which judges a
main run's folder as the bench judges its own run): a run whose step is
not the same throughout, a run whose ring does not oscillate, a run with
fewer than five whole ripple periods of edges after the settling, and a
folder with no waveform file exit non-zero with that reason and print no
figure.  The runs are written by tests/cases/make_cases.py (ripple_case)
into a temporary folder at the bench's own step and length."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_cases  # noqa: E402
import ripple  # noqa: E402

FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=", re.M)


def analyse(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py"), "--corner", "tt",
                           "--analyse", str(folder)], capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("kind, reason", [
    ("paced", "the step is not the same throughout"),
    ("flat", "does not oscillate"),
    ("short", "fewer than 5 whole ones"),
])
def test_bad_run_exits_non_zero_with_its_reason_and_no_figure(tmp_path, kind, reason):
    d = make_cases.ripple_case(tmp_path / kind, kind, ripple.T1, ripple.STEP, len(ripple.WAVES))
    p = analyse(d)
    assert p.returncode == 1, p.stdout + p.stderr
    assert reason in p.stderr, p.stderr
    assert not FIGURE.search(p.stdout), p.stdout


def test_missing_waveform_is_an_error(tmp_path):
    p = analyse(tmp_path)
    assert p.returncode == 1
    assert "no rip.txt" in p.stderr
    assert not FIGURE.search(p.stdout)


def test_a_step_that_changes_mid_run_is_refused():
    """check_run itself: a record at the bench's step whose steps shorten
    to 1.25 ps from 5 ns on (the old bench's pacing), and one whose step
    is longer than the bench's, are refused; the steady one passes."""
    import numpy as np
    t = np.arange(0, 20e-9, ripple.STEP)
    ripple.check_run(t, t[-1], "steady")
    paced = np.concatenate([np.arange(0, 5e-9, ripple.STEP), np.arange(5e-9, 20e-9, 1.25e-12)])
    with pytest.raises(ripple.zq.SimError, match="not the same throughout"):
        ripple.check_run(paced, paced[-1], "paced")
    long_ = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(ripple.zq.SimError, match="not the same throughout"):
        ripple.check_run(long_, long_[-1], "long")


def test_mean_takes_its_bounds_exactly_over_spiky_samples():
    # a 4 GHz train of narrow 400 uA spikes on a 30 nA level, sampled at
    # 2 ps with finer steps at each spike (as ngspice steps at the ring's
    # edges): the mean over whole ring cycles reads the level plus the
    # spikes' own mean, wherever the bounds fall between samples
    import numpy as np
    period, width, peak, level = 250e-12, 1e-12, 400e-6, 30e-9
    coarse = np.arange(0, 20e-9, 2e-12)
    fine = np.concatenate([k * period + np.linspace(-3e-12, 3e-12, 31) for k in range(1, 80)])
    t = np.unique(np.concatenate([coarse, fine]))
    v = level + peak * np.maximum(0, 1 - np.abs((t + period / 2) % period - period / 2) / width)
    want = level + peak * width / period
    for a in (1.0e-9 + 0.3e-12, 2.25e-9 + 1.1e-12, 5.0e-9 - 0.7e-12):
        b = a + 40 * period
        assert ripple.mean(t, v, a, b) == pytest.approx(want, rel=1e-3)


def test_slow_mean_takes_out_the_ripples_own_sine_in_each_half():
    # a level that steps by 10 nA at the window's half under a 200 nA sine
    # at the ripple's frequency and its second harmonic: over two and a
    # half periods a plain mean takes a share of the sine, slow_mean reads
    # each half's level within 0.5 nA
    import math
    import numpy as np
    w0, w1 = 10e-9, 10e-9 + ripple.WIN_PERIODS / ripple.F_RIPPLE
    half = (w0 + w1) / 2
    t = np.arange(0, 62e-9, 2e-12)
    wr = 2 * math.pi * ripple.F_RIPPLE
    v = np.where(t < half, 5e-9, 15e-9) + 200e-9 * np.sin(wr * (t - w0) + 0.4) + 30e-9 * np.cos(2 * wr * t)
    plain = ripple.mean(t, v, w0, half)
    assert abs(plain - 5e-9) > 10e-9
    assert ripple.slow_mean(t, v, w0, w1, w0, half) == pytest.approx(5e-9, abs=0.5e-9)
    assert ripple.slow_mean(t, v, w0, w1, half, w1) == pytest.approx(15e-9, abs=0.5e-9)
