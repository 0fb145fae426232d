"""The path bench's refusals (benches/path.py): an RF run whose ring does
not oscillate and an .op that does not converge are errors that say so, and
the bench exits non-zero with the reason; and the table it checks is the
one the logic resets to."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import path  # noqa: E402
import zq  # noqa: E402


def test_ring_that_does_not_oscillate_is_an_error():
    with pytest.raises(zq.SimError, match="does not oscillate"):
        path.read_ring(CASES / "path_rf_stopped.txt", {"band": 0}, 0.7, "stopped ring")


def test_op_that_does_not_converge_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    body = (CASES / "op_noconv.cir").read_text()
    with pytest.raises(zq.SimError, match="does not converge"):
        path.op_run(body, "noconv", "tt", cells=[])


def test_bench_exits_non_zero_with_the_reason(tmp_path, monkeypatch, capsys):
    def stopped(*a, **k):
        path.read_ring(CASES / "path_rf_stopped.txt", {"band": 0}, 0.7, "path_rings run 0")
    monkeypatch.setattr(path, "run_bench", stopped)
    monkeypatch.setattr(sys, "argv", ["path.py", "--corner", "tt"])
    with pytest.raises(SystemExit) as e:
        path.main()
    assert e.value.code == 1
    assert "does not oscillate" in capsys.readouterr().err


def test_table_is_the_logic_reset_table():
    """path.vga_table() reads the sixteen codes the logic resets to."""
    codes = path.vga_table()
    assert len(codes) == 16 and all(0 <= c <= 63 for c in codes)
    text = (ROOT / "rtl" / "zq_regs.sv").read_text()
    assert "VGA_TABLE_RESET[6*i +: 6]" in text


def test_table_is_the_generators():
    """rtl/zq_regs.sv's generated block is what model/vga_table.py writes
    from the model (its --check exits 1 on any difference), and the
    generator reads no corner's parameter set."""
    p = subprocess.run([sys.executable, str(ROOT / "model" / "vga_table.py"), "--check"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    src = (ROOT / "model" / "vga_table.py").read_text()
    assert "model/params" not in src and "zq_params" not in src


def test_table_check_catches_a_hand_edit(tmp_path, monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location("vga_table", ROOT / "model" / "vga_table.py")
    vt = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(vt)
    regs = tmp_path / "zq_regs.sv"
    regs.write_text((ROOT / "rtl" / "zq_regs.sv").read_text().replace("6'd", "6'd1", 1))
    monkeypatch.setattr(vt, "REGS", regs)
    monkeypatch.setattr(sys, "argv", ["vga_table.py", "--check"])
    with pytest.raises(SystemExit) as e:
        vt.main()
    assert e.value.code == 1
