"""The loop bench's lock rule (benches/loop.py first_lock): inwin sampled at
the reference's falling edges, lock at the first of n samples in a row."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


def test_lock_at_the_nth_sample_in_a_row():
    t = [4e-9 * k for k in range(100)]
    flag = [False] * 10 + [True] * 31 + [False] + [True] * 40 + [False] * 18
    # the run of 31 is one short; the run of 40 reaches 32 at index 42 + 31
    assert loop.first_lock(t, flag, 32) == pytest.approx(t[42 + 31])


def test_no_lock_when_no_run_is_long_enough():
    flag = ([True] * 31 + [False]) * 4
    t = list(range(len(flag)))
    assert loop.first_lock(t, flag, 32) is None
    assert loop.max_run(flag) == 31


def test_lengths_must_match():
    with pytest.raises(ValueError):
        loop.first_lock([0.0, 1.0], [True], 1)


def step_target(expr, **names):
    """Evaluate a pacing step-target expression (ngspice syntax) in Python."""
    import math
    ns = dict(min=min, max=max, abs=abs, sin=math.sin, asin=math.asin,
              u=lambda x: 1.0 if x > 0 else 0.0, **names)
    return eval(expr, {"__builtins__": {}}, ns)


def test_pacing_windows_cover_the_edges_and_nothing_between():
    T = 1 / loop.FREF
    rise, fall = loop.window_terms("(time-1e-9)*250e6", loop.WIN_REF)
    (rb, ra, sr), (fb, fa, sf) = loop.WIN_REF
    for k in range(3):
        e = 1e-9 + k * T
        for dt in (-rb, 0.0, ra / 2, ra):
            assert step_target(rise, time=e + dt) == pytest.approx(sr)
        for dt in (-fb, 0.0, fa):
            assert step_target(fall, time=e + T / 2 + dt) == pytest.approx(sf)
        # between the windows: the largest step
        for dt in (T / 4, 3 * T / 4):
            assert step_target(rise, time=e + dt) == pytest.approx(loop.PACE_TMAX)
            assert step_target(fall, time=e + dt) == pytest.approx(loop.PACE_TMAX)


def test_pacing_ramps_in_slowly_and_out_fast():
    # into a window the target falls by PACE_IN per second, after it rises by PACE_OUT
    rise, _ = loop.window_terms("(time-1e-9)*250e6", loop.WIN_REF)
    (rb, ra, sr), _ = loop.WIN_REF
    d = 50e-12
    assert step_target(rise, time=1e-9 - rb - d) == pytest.approx(sr + loop.PACE_IN * d)
    assert step_target(rise, time=1e-9 + ra + d) == pytest.approx(sr + loop.PACE_OUT * d)


def test_pacing_window_follows_a_phase_node():
    # fb's windows come from the stand-in's phase ph (cycles): an edge where
    # ph crosses an integer (rising) or a half (falling)
    rise, fall = loop.window_terms("v_ph", loop.WIN_FB)
    assert step_target(rise, v_ph=7.0) == pytest.approx(loop.WIN_FB[0][2])
    assert step_target(fall, v_ph=7.5) == pytest.approx(loop.WIN_FB[1][2])
    assert step_target(rise, v_ph=7.25) == pytest.approx(loop.PACE_TMAX)
    assert step_target(fall, v_ph=7.75) == pytest.approx(loop.PACE_TMAX)


def test_lock_point_inverts_the_table():
    vs = [0.2, 0.3, 0.4, 0.5]
    fs = [3.6e9, 3.9e9, 4.2e9, 4.4e9]
    v0, k = loop.lock_point(vs, fs)
    assert v0 == pytest.approx(0.3 + 0.1 / 3)
    assert k == pytest.approx(3e9)
    with pytest.raises(Exception):
        loop.lock_point(vs, [3.0e9, 3.1e9, 3.2e9, 3.3e9])


def test_fb_lags_from_the_phase():
    # ph rises at 250 MHz with fb's edges (integer ph) 12 ps after the
    # reference's edges at k x 4 ns
    t = [i * 1e-12 for i in range(0, 20001, 7)]
    ph = [(x - 12e-12) * 250e6 for x in t]
    lags = loop.fb_lags(np.array(t), np.array(ph), [4e-9, 8e-9, 12e-9])
    assert lags == pytest.approx([12e-12] * 3, abs=1e-15)


def test_step_agreement_on_the_compared_cycles_only():
    # the transistor response over STEP_POST cycles, the model's over MODEL_POST:
    # the difference is read over the first, the model's settled value over
    # its own last 25 cycles
    T = 1 / loop.FREF
    t_tr = np.arange(loop.STEP_POST) * T
    t_m = np.arange(loop.MODEL_POST) * T
    e_m = -100 * np.exp(-t_m / 50e-9) + 3.0           # settles to 3 ps
    r_tr = -100 * np.exp(-t_tr / 50e-9) + 2.0          # 2 ps above the model's settled value
    err, r_m = loop.step_agreement(t_tr, r_tr, t_m, e_m)
    assert err == pytest.approx(2.0, abs=1e-6)
    assert r_m[-1] == pytest.approx(0.0, abs=1e-6)


def test_run_lock_runs_side_by_side(monkeypatch, tmp_path):
    # the bench's orchestration with its runs replaced by stand-ins: the
    # settling, step and whole-core runs start once the band is known, each
    # in its own thread, and every run's figures reach the output
    import threading
    import time as _time
    started = {}

    together = threading.Barrier(3, timeout=10)

    def mark(name):
        # each run waits here until the other two have started: it passes
        # only when the three run at once
        started[name] = threading.current_thread().name
        together.wait()
    fit_done = threading.Event()

    def fake_fit(args, mdir):
        # the band first, the whole set a little later (model.fit_started)
        import concurrent.futures as cf
        band, params = cf.Future(), cf.Future()
        band.set_result(4)

        def finish():
            _time.sleep(0.05)
            fit_done.set()
            params.set_result({"BAND_4G": 4})
        threading.Thread(target=finish).start()
        return band, params
    T = 1 / loop.FREF
    ts = np.arange(loop.STEP_POST) * T
    monkeypatch.setattr(loop, "fit_params", fake_fit)
    monkeypatch.setattr(loop, "fit_ring", lambda band: ([0.2, 0.35, 0.5], [3.8e9, 4.1e9, 4.4e9], 9.0))
    monkeypatch.setattr(loop, "settle_run", lambda band, vs, fs, plot="":
                        (mark("settle"), {"band": band, "lock_ns": 600.0, "settle_ms_per_step": 2.0})[1])
    monkeypatch.setattr(loop, "step_run", lambda vs, fs:
                        (mark("step"), (ts, -100 * np.exp(-ts / 50e-9), 0.3,
                                        {"step_ms_per_step": 2.5}))[1])
    monkeypatch.setattr(loop.model, "step_response", lambda *a, **k:
                        (np.arange(loop.MODEL_POST) * T,
                         -100 * np.exp(-np.arange(loop.MODEL_POST) * T / 50e-9)))
    monkeypatch.setattr(loop, "core_in_lock", lambda band, v, k, p:
                        (mark("core"), {"core_ms_per_step": 20.0, "fit_seen": float(fit_done.is_set())})[1])
    monkeypatch.setattr(loop.zq, "rundir", lambda name: tmp_path / name)

    class Args:
        reuse_fit = ""
        plot = ""
        step_only = False
    out = loop.run_lock(Args())
    assert set(started) == {"settle", "step", "core"}
    assert len(set(started.values())) == 3          # three threads
    assert out["lock_ns"] == 600.0 and out["fit_seen"] == 1.0
    assert out["step_err_pct"] == pytest.approx(0.0, abs=1e-5)
    assert out["ms_per_step"] == 20.0
    assert "cpu_min" in out and "procs_max" in out


@pytest.mark.parametrize("corner,step", [("tt", 5e-12), ("ss", 5e-12), ("ff", 2e-12)])
def test_core_deck_step_and_its_rerun(monkeypatch, corner, step):
    # the whole-core deck's largest step at each corner (2 ps at ff, 5 ps
    # elsewhere), and the rerun after a stop (loop_core.run_core) finds the
    # .tran line's two step fields and halves both
    import loop_core
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert loop_core.core_step() == pytest.approx(step)
    body, leaf = loop_core.core_body(4, 0.30, 5e-9, None, {"vcan0": 0.30})
    h = loop_core.core_step()
    lines = [l for l in body.splitlines() if l.startswith(".tran")]
    # no uic: the operating point starts every node left out of .ic
    # (docs/notes/loop-core-start-op.md)
    assert lines == [f".tran {h:.3e} 5.0000e-09 0 {h:.3e}"]
    seen = {}

    def fake_run(b, name, cells=None):
        seen[name] = [l for l in b.splitlines() if l.startswith(".tran")][0]
        if name == "x":
            raise loop_core.zq.SimError("x: doAnalyses: TRAN:  Timestep too small; time = 2.1e-09")
        return {}, "", None
    monkeypatch.setattr(loop_core.zq, "run", fake_run)
    loop_core.run_core(body, "x", leaf)
    assert seen["x_fine"] == f".tran {h / 2:.3e} 5.0000e-09 0 {h / 2:.3e}"
