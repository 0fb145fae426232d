"""The ripple bench's refusals (benches/ripple.py --analyse, which judges a
run folder's waveforms as the bench judges its own run): a run whose ring
does not oscillate, and a run with fewer than five whole ripple periods of
edges after the settling, exit non-zero with that reason and print no
figure."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=", re.M)


def analyse(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py"), "--corner", "tt",
                           "--analyse", str(folder)], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case, reason", [
    ("ripple_flat", "does not oscillate"),
    ("ripple_short", "fewer than 5 whole ones"),
])
def test_bad_run_exits_non_zero_with_its_reason_and_no_figure(case, reason):
    p = analyse(CASES / case)
    assert p.returncode == 1, p.stdout + p.stderr
    assert reason in p.stderr
    assert not FIGURE.search(p.stdout), p.stdout


def test_missing_waveform_is_an_error(tmp_path):
    (tmp_path / "rip_fast.txt").write_text((CASES / "ripple_short" / "rip_fast.txt").read_text())
    p = analyse(tmp_path)
    assert p.returncode == 1
    assert "no rip_slow.txt" in p.stderr
    assert not FIGURE.search(p.stdout)
