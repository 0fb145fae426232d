"""The flow bench's report reading (benches/flow.py): bad input fails.

The reports are the case files tests/cases/flow_*: a corner's timing report
of flow/report.tcl, the detailed router's log lines, the DRC deck's report
database (read with --deck).  A report with a section missing, or a line that does not parse,
fails the bench with a non-zero exit and that section's name; no flow runs
here (--read takes a finished run's folder).
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def _work(tmp_path, fast="flow_timing_slow.rpt", route=True, deck=True):
    """A run folder laid out as flow/flow.sh leaves build/flow."""
    w = tmp_path / "flow"
    (w / "logs" / flow.RESULT).mkdir(parents=True)
    (w / "reports" / flow.RESULT).mkdir(parents=True)
    shutil.copy(CASES / "flow_timing_slow.rpt", w / "zq_timing_slow.rpt")
    shutil.copy(CASES / fast, w / "zq_timing_fast.rpt")
    if route:
        shutil.copy(CASES / "flow_route.log", w / "logs" / flow.RESULT / "5_2_route.log")
    if deck:
        shutil.copy(CASES / "flow_drc.lyrdb", w / "reports" / flow.RESULT / "6_drc.lyrdb")
    return w


def _bench(work, *extra):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--read", str(work),
                           *extra], cwd=ROOT, capture_output=True, text=True)


def test_reader_takes_a_whole_report(tmp_path):
    """The good case files read: the worse corner, the router's last count
    plus the deck's markers."""
    work = _work(tmp_path)
    fig = flow.read_reports(work)
    assert fig["setup_slack_ns"] == pytest.approx(1.2345)
    assert fig["hold_slack_ns"] == pytest.approx(0.0213)
    assert fig["route_drc_violations"] == 0      # the last pass's count, not the first
    assert fig["drc_violations"] == 0
    assert "drc_deck_markers" not in fig
    fig = flow.read_reports(work, deck=True)
    assert fig["drc_deck_markers"] == 2
    assert fig["drc_violations"] == 2


def test_missing_hold_section_names_it():
    text = (CASES / "flow_timing_fast_no_hold.rpt").read_text()
    with pytest.raises(flow.ReportError, match=r"section 'hold' missing"):
        flow.read_timing(text, "flow_timing_fast_no_hold.rpt")


def test_bench_fails_on_a_missing_section(tmp_path):
    r = _bench(_work(tmp_path, fast="flow_timing_fast_no_hold.rpt"))
    assert r.returncode != 0
    assert "section 'hold' missing" in r.stderr
    assert "setup_slack_ns" not in r.stdout and "hold_slack_ns" not in r.stdout


def test_bench_fails_on_an_unparsed_line(tmp_path):
    r = _bench(_work(tmp_path, fast="flow_timing_fast_unparsed.rpt"))
    assert r.returncode != 0
    assert "section 'hold': unparsed line" in r.stderr


def test_bench_fails_without_the_router_report(tmp_path):
    r = _bench(_work(tmp_path, route=False))
    assert r.returncode != 0
    assert "section 'route drc' missing" in r.stderr


def test_bench_fails_without_the_deck_report(tmp_path):
    r = _bench(_work(tmp_path, deck=False), "--deck")
    assert r.returncode != 0
    assert "section 'deck drc' missing" in r.stderr


def test_bench_prints_the_figures(tmp_path):
    r = _bench(_work(tmp_path))
    assert r.returncode == 0, r.stderr
    assert "setup_slack_ns = 1.2345" in r.stdout
    assert "hold_slack_ns = 0.0213" in r.stdout
    assert "drc_violations = 0" in r.stdout
    r = _bench(_work(tmp_path / "deck"), "--deck")
    assert r.returncode == 0, r.stderr
    assert "drc_violations = 2" in r.stdout
