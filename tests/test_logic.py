"""The logic (rtl/): its reset test, the logic bench's refusal of an unknown
case name, and synthesis by yosys without latches.

Each test runs the tool itself, in one of the machine's process slots
(zq.run_slot); a missing tool fails the test (a check that can't run is never
a pass).  Run folders are under runs/logic/pytest.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import zq  # noqa: E402  (the machine-wide process slots)

RUN = ROOT / "runs" / "logic" / "pytest"
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found: this check cannot run"
    return path


def test_rtl_present():
    names = {p.stem for p in RTL}
    for m in ("zq_logic", "zq_rstsync", "zq_seq", "zq_bandsearch", "zq_fbcount",
              "zq_lockdet", "zq_regs", "zq_iqcal", "zq_watchdog"):
        assert m in names, f"rtl/{m}.sv missing"


def test_reset_test_passes():
    """tb/zq_logic_reset_tb.sv: no X or Z at any output at any ref edge."""
    RUN.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    c = zq.run_slot([iverilog, "-g2012", "-o", "reset.vvp", *map(str, RTL),
                        str(ROOT / "tb" / "zq_logic_reset_tb.sv")],
                       cwd=RUN, capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = zq.run_slot([vvp, "-n", "reset.vvp"], cwd=RUN, capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-3000:]
    assert "reset test: PASS" in out, out[-3000:]


def test_reset_test_catches_an_unknown_output():
    """The reset test itself: an unknown strap (rate = x1) makes div_sel
    unknown in reset, and the test must fail with a non-zero exit."""
    RUN.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    src = (ROOT / "tb" / "zq_logic_reset_tb.sv").read_text()
    bad = src.replace("logic [1:0] rate = 2'b01;", "logic [1:0] rate = 2'bx1;")
    assert bad != src, "the reset test's strap line changed: update this test"
    (RUN / "reset_x_tb.sv").write_text(bad)
    c = zq.run_slot([iverilog, "-g2012", "-o", "reset_x.vvp", *map(str, RTL), "reset_x_tb.sv"],
                       cwd=RUN, capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = zq.run_slot([vvp, "-n", "reset_x.vvp"], cwd=RUN, capture_output=True, text=True)
    assert r.returncode != 0
    assert "reset test: FAIL" in r.stdout


def test_unknown_case_name_fails_in_the_bench():
    """benches/logic.py refuses a case name the bench does not have."""
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--case", "no_such_case"],
                       cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=str(RUN / "bench")))
    assert r.returncode != 0
    assert "unknown case name" in r.stdout
    assert re.search(r"^failures = [1-9]", r.stdout, re.M)


def test_unknown_case_name_fails_in_the_testbench():
    """tb/zq_logic_tb.sv itself: +case=NAME unknown gives failures = 1 and a
    non-zero exit (compiled against the committed tt parameters)."""
    RUN.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    params = ROOT / "model" / "params" / "tt"
    assert (params / "zq_params.svh").exists(), "model/params/tt/zq_params.svh missing"
    c = zq.run_slot([iverilog, "-g2012", "-I", str(params), "-o", "tb.vvp",
                        str(ROOT / "tb" / "zq_logic_tb.sv"),
                        *map(str, sorted((ROOT / "model").glob("*.sv"))), *map(str, RTL)],
                       cwd=RUN, capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = zq.run_slot([vvp, "-n", "tb.vvp", "+case=no_such_case"], cwd=RUN,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "unknown case name: no_such_case" in r.stdout
    assert "failures = 1" in r.stdout


def test_yosys_synthesis_without_latches():
    """yosys -p "read_slang rtl/*.sv --top zq_logic; synth -top zq_logic"."""
    RUN.mkdir(parents=True, exist_ok=True)
    yosys = _tool("yosys")
    script = f"read_slang {' '.join(map(str, RTL))} --top zq_logic; synth -top zq_logic; stat"
    r = zq.run_slot([yosys, "-p", script], cwd=RUN, capture_output=True, text=True)
    out = r.stdout + r.stderr
    (RUN / "yosys.log").write_text(out)
    assert r.returncode == 0, out[-3000:]
    stat = out[out.rfind("Printing statistics"):]
    assert "zq_logic" in stat
    assert not re.search(r"\$_?DLATCH|\$dlatch|\$sr\b|\$_SR_", stat, re.I), "latch in the netlist"
    assert re.search(r"\$_DFF", stat), "no flip-flop in the netlist"


def _ports(text, module):
    """The port declarations of a module, in order: (direction, range, name)."""
    m = re.search(rf"module\s+{module}\s*(?:#\(.*?\))?\s*\((.*?)\);", text, re.S)
    assert m, f"module {module} not found"
    body = re.sub(r"//[^\n]*", "", m.group(1))
    return re.findall(r"(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)", body)


def test_gate_level_wrapper_has_the_rtl_ports():
    """tb/zq_logic_gl.sv stands for rtl/zq_logic.sv around the flow's netlist:
    the same ports, in the same order, of the same widths."""
    rtl = _ports((ROOT / "rtl" / "zq_logic.sv").read_text(), "zq_logic")
    gl = _ports((ROOT / "tb" / "zq_logic_gl.sv").read_text(), "zq_logic")
    assert len(rtl) == 34, rtl
    assert gl == rtl


def test_gate_level_run_without_a_netlist_fails():
    """benches/logic.py --gates with no netlist fails (no figure)."""
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--gates",
                        str(RUN / "no_such_netlist.v"), "--case", "lock14"],
                       cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=str(RUN / "gates")))
    assert r.returncode != 0
    assert "no gate-level netlist" in r.stderr
    assert "failures =" not in r.stdout


def _regs_header():
    """rtl/zq_regs.sv's register map: {address: name} from its header."""
    text = (ROOT / "rtl" / "zq_regs.sv").read_text()
    head = text[:text.index("module zq_regs")]
    return {int(a, 16): n for a, n in
            re.findall(r"^//\s+0x([0-9A-F]{2})(?:\s+to\s+0x[0-9A-F]{2})?\s+(\w+)", head, re.M)}


def test_register_map_of_the_rtl_and_the_datasheet():
    """The register map: rtl/zq_regs.sv's header, its read and write decode
    and the datasheet's register table name the same addresses; CANC_WAIT
    (review T5) at 0x08, 8 bits, its reset value CANC_WAIT_RESET the same in
    the datasheet; ACQ_STAT (review S4) at 0x09, acq_fail write-1-to-clear."""
    regs = (ROOT / "rtl" / "zq_regs.sv").read_text()
    hdr = _regs_header()
    assert hdr == {0x00: "CTRL", 0x01: "BAND", 0x02: "STATUS", 0x03: "TRIM_DT_I",
                   0x04: "TRIM_SK_I", 0x05: "TRIM_DT_Q", 0x06: "TRIM_SK_Q", 0x07: "SEQ",
                   0x08: "CANC_WAIT", 0x09: "ACQ_STAT", 0x10: "VGA_TABLE"}, hdr
    body = regs[regs.index("module zq_regs"):]
    # every single address of the header is decoded for reads (VGA_TABLE by reg_addr[4])
    for a in (a for a in hdr if a < 0x10):
        assert re.search(rf"5'h{a:02x}: reg_rdata <=", body), f"address 0x{a:02X} not read"
    assert re.search(r"5'h08: canc_wait <= reg_wdata;", body)
    assert re.search(r"5'h08: reg_rdata <= canc_wait;", body)
    # ACQ_STAT (review S4): acq_fail at bit 0, write 1 to clear
    assert re.search(r"5'h09: reg_rdata <= \{4'h0, acq_tries, acq_st\};", body)
    assert re.search(r"reg_addr == 5'h09 && reg_wdata\[0\]\) acq_st <= 1'b0;", body)
    m = re.search(r"localparam logic \[7:0\] CANC_WAIT_RESET = 8'd(\d+);", regs)
    assert m, "rtl/zq_regs.sv: no CANC_WAIT_RESET"
    reset = int(m.group(1))
    assert re.search(r"canc_wait\s+<= CANC_WAIT_RESET;", body)
    ds = (ROOT / "docs" / "datasheet.md").read_text()
    names = {}
    for a, b, n in re.findall(r"^\| 0x([0-9A-F]{2})(?:-0x([0-9A-F]{2}))? \| ([\w, \[\].]+?) \|", ds, re.M):
        each = [x.split("[")[0].strip() for x in n.split(",")]
        lo = int(a, 16)
        hi = int(b, 16) if b else lo
        if len(each) == hi - lo + 1:          # one name an address (TRIM_*)
            names.update({lo + i: x for i, x in enumerate(each)})
        else:                                 # one name for the range (VGA_TABLE[0..15])
            names[lo] = each[0]
    assert names == hdr, names
    row = next(l for l in ds.splitlines() if l.startswith("| 0x08 | CANC_WAIT |"))
    assert row.split("|")[6].strip().startswith(str(reset)), row

