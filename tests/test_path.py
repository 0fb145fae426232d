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


def test_noise_run_that_wrote_no_output_is_an_error(tmp_path, monkeypatch):
    """A .noise run whose integrated plot was not written (or was written
    empty) is an error naming it, never a zero."""
    with pytest.raises(zq.SimError, match="wrote no onoise_total"):
        path.noise_groups(CASES / "empty.txt")

    def no_files(body, name, corner, want=(), cells=None):
        return {"g_ac": 10.0, "vn2": 1e-6}, "", tmp_path
    monkeypatch.setattr(path, "op_run", no_files)
    nort = path.Norton(0.36, 0.0, 0.0, 2e-3, 540.0, 0.35, 0.37)
    with pytest.raises(zq.SimError, match="wrote no output"):
        path.path_noise("tt", 0.7, nort, 2.7e9, 18, 4e9, name="nonoise")


def test_noise_parts_must_add_to_the_total(tmp_path):
    """Each device lands in one group, and the groups must add to the
    total: a device total missing from the listing is an error."""
    f = tmp_path / "total.txt"
    f.write_text("onoise_total = 1.0e-3\nonoise_total_r.xosc.rf = 2.0e-4\n"
                 "onoise_total_r.xosc.rf_thermal = 2.0e-4\nonoise_total_n.xmix.n1 = 3.0e-4\n"
                 "onoise_total_n.xmix.n1_id = 3.0e-4\n")
    with pytest.raises(zq.SimError, match="not the total"):
        path.noise_groups(f)
    f.write_text("onoise_total = 5.0e-4\nonoise_total_r.xosc.rf = 2.0e-4\n"
                 "onoise_total_n.xmix.n1 = 3.0e-4\nonoise_total_n.xmix.n1_id = 3.0e-4\n")
    tot, parts = path.noise_groups(f)
    assert tot == 5.0e-4 and parts["rf_cq"] == 2.0e-4 and parts["mixer"] == 3.0e-4


def test_band_change_whose_ring_does_not_oscillate_is_an_error():
    """The settle stage's ring runs (the neighbour band's operating point)
    read a ring that does not oscillate as an error, and no figure comes."""
    class StoppedRing:
        corner, vdd, vcan0, vif = "tt", 0.7, 0.37, 0.35

        def run(self, runs, name):
            return [path.read_ring(CASES / "path_rf_stopped.txt", r, 0.7, f"{name} run {i}")
                    for i, r in enumerate(runs)], 1.0
    sweep = {4: {"i_dc": 1e-6}, 5: {"i_dc": 5e-6}, 6: {"i_dc": 2e-6}}
    nort = path.Norton(0.36, 0.0, 0.0, 2e-3, 540.0, 0.35, 0.37)
    with pytest.raises(zq.SimError, match="does not oscillate"):
        path.settle_stage(StoppedRing(), "tt", 0.7, 0.35, sweep, 5, nort, 100e-6, (-0.01, 0.01),
                          log=lambda *a: None)


@pytest.mark.parametrize("reason", ["the noise run wrote no output", "does not oscillate"])
def test_bench_exits_non_zero_and_prints_no_figure(monkeypatch, capsys, reason):
    def failing(*a, **k):
        raise zq.SimError(f"path_settle: {reason}")
    monkeypatch.setattr(path, "run_bench", failing)
    monkeypatch.setattr(sys, "argv", ["path.py", "--corner", "tt"])
    with pytest.raises(SystemExit) as e:
        path.main()
    out = capsys.readouterr()
    assert e.value.code == 1 and reason in out.err
    assert " = " not in out.out


def test_linear_input_ends_interpolated():
    """lin_range: the stretch about zero where the gain stays at or above
    0.9 of its value there, each end interpolated between sweep points."""
    import numpy as np
    x = np.arange(-0.040, 0.0401, 0.004)
    y = 1.0 - (x / 0.05) ** 2          # 0.9 at +-15.8 mV
    lo, hi = path.lin_range(x, y)
    assert abs(lo + 0.0158) < 3e-4 and abs(hi - 0.0158) < 3e-4


def test_linear_input_beyond_the_sweep_is_an_error():
    """A gain that never leaves its 10 % band within the sweep gives no
    range (an error that says to widen the sweep), never the sweep's end."""
    import numpy as np
    x = np.arange(-0.040, 0.0401, 0.004)
    with pytest.raises(zq.SimError, match="widen"):
        path.lin_range(x, np.ones_like(x))


def test_ring_file_with_the_replica_column(tmp_path):
    """read_ring takes the replica's output as a sixth column (wrdata's
    time and value pairs) and still refuses a ring that does not oscillate."""
    import numpy as np
    a = np.loadtxt(CASES / "path_rf_stopped.txt", ndmin=2)
    six = tmp_path / "six.txt"
    np.savetxt(six, np.c_[a, a[:, 0], a[:, -1]])
    with pytest.raises(zq.SimError, match="does not oscillate"):
        path.read_ring(six, {"band": 0}, 0.7, "six columns")
