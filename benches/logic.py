#!/usr/bin/env python3
"""Bench logic: the RTL bench (signoff row logic, figure logic.failures, max 0).

    python3 benches/logic.py [--case NAME ...] [--params DIR] [--jobs 2]
    python3 benches/logic.py --gates NETLIST     the same on the flow's gates

A command bench with no corners: the logic is RTL, on which no transistor
corner bears.  Steps, in its own run folder ($SIGNOFF_DIR, else runs/logic/bench):
 1. The reset test: iverilog -g2012 rtl/*.sv tb/zq_logic_reset_tb.sv, run
    with vvp; any X or Z at an output at a ref edge fails it (1 failure).
 2. The self-checking bench: iverilog -g2012 with model/params/tt on -I (the
    committed tt set of the fitted models) and tb/zq_logic_tb.sv, model/*.sv,
    rtl/*.sv, compiled once; each case (all of tb/zq_logic_tb.sv's cases, or
    those named with --case) runs as its own vvp process, two at a time, the
    longest first (the results print in the bench's order).  The model runs
    at a 200 ps time step (DT_PS; its default is 10 ps), 20 steps a ref
    cycle: the logic's checks are counts of ref cycles and fb edges, fb's
    edges are placed inside a step by the model's interpolation, and the
    loop's crossover (about 4 MHz) spans over 1000 steps.  Against the 50 ps
    step used before, every case passes with the same checks and the printed
    figures moved by at most 0.4 %, at a third of the CPU time
    (docs/notes/logic-bench-cpu-line.md).
With --gates NETLIST (make gl): the flow's gate-level netlist and the ASAP7
cells' Verilog models in the place of rtl/, through tb/zq_logic_gl.sv (which
says what of the RTL's insides the bench reads there); run folder
runs/logic/gates.
Prints every case's result and each failed check, then `failures = N` (the
sum of the failed checks of the reset test and of every case) and the failing
cases by name, then cpu_min and procs_max (zq.cpu_figures()), the simulated
time of the cases that passed and the CPU ms of one model time step over
them (ms_per_step).  Exits non-zero when a compile fails, a run ends without
its `failures =` line or with an error, or a case name is unknown; failed
checks themselves exit 0 (the figure carries them).
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import zq  # noqa: E402  (the machine-wide process slots)

TB = ROOT / "tb" / "zq_logic_tb.sv"
RESET_TB = ROOT / "tb" / "zq_logic_reset_tb.sv"
DT_PS = 200.0
# the cases that simulate longest (about 135, 108, 100, 100, 40, 36, 27, 25, 18, 16 us)
LONGEST = ("canc_wait", "fb_jitter", "trk_hi", "trk_lo", "step_lol", "acq_timeout", "divsel_hold",
           "vddring_step", "ref_stop", "cmp_offset")


class BenchError(RuntimeError):
    """A compile or a run that failed: no figure."""


def cases_of_tb():
    """The case names, as tb/zq_logic_tb.sv lists them (names = '{...} in fill_names)."""
    text = TB.read_text()
    m = re.search(r"names\s*=\s*'\{(.*?)\};", text, re.S)
    if not m:
        raise BenchError(f"{TB}: no case list (string names[...])")
    return re.findall(r'"(\w+)"', m.group(1))


def run(cmd, cwd, log):
    p = zq.run_slot(cmd, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(" ".join(map(str, cmd)) + "\n" + p.stdout + p.stderr)
    return p


STDCELL = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "verilog" / "stdcell"
GL_WRAPPER = ROOT / "tb" / "zq_logic_gl.sv"


def gate_sources(rundir, netlist):
    """The gate-level design in the place of rtl/: the flow's netlist with its
    module renamed zq_logic_gates, tb/zq_logic_gl.sv (module zq_logic around
    it), and the ASAP7 cells' Verilog models.  The platform has the models
    of the RVT cells only (asap7sc7p5t_*_RVT_*.v, names ending _R); the LVT
    cells of the netlist (_L) are the same functions, so a run-time copy
    with the names' ending changed is written into the run folder (nothing
    of the kit is committed)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no gate-level netlist (run the flow first: make flow)")
    text, n = re.subn(r"^module\s+zq_logic\b", "module zq_logic_gates", netlist.read_text(),
                      count=1, flags=re.M)
    if n != 1:
        raise BenchError(f"{netlist}: no module zq_logic")
    (rundir / "zq_logic_gates.v").write_text(text)
    models = sorted(STDCELL.glob("asap7sc7p5t_*_RVT_*.v"))
    if not models:
        raise BenchError(f"{STDCELL}: no ASAP7 cell models (asap7sc7p5t_*_RVT_*.v)")
    lvt = []
    for m in models:
        lvt.append(f"// {m.name}, cell names _R -> _L (benches/logic.py --gates)\n"
                   + re.sub(r"(_ASAP7_75t)_R\b", r"\1_L", m.read_text()))
    (rundir / "asap7_cells_lvt.v").write_text("\n".join(lvt))
    return [rundir / "zq_logic_gates.v", GL_WRAPPER, rundir / "asap7_cells_lvt.v"]


def compile_all(rundir, params, dt_ps=DT_PS, gates=None):
    srcs = gate_sources(rundir, gates) if gates else sorted((ROOT / "rtl").glob("*.sv"))
    models = sorted((ROOT / "model").glob("*.sv"))
    if not srcs:
        raise BenchError("rtl/: no sources")
    if not models:
        raise BenchError("model/: no sources")
    if not (Path(params) / "zq_params.svh").exists():
        raise BenchError(f"{params}/zq_params.svh missing: the model has no parameters")
    p = run(["iverilog", "-g2012", "-o", "reset.vvp", *map(str, srcs), str(RESET_TB)],
            rundir, rundir / "compile_reset.log")
    if p.returncode != 0:
        raise BenchError("reset test does not compile:\n" + p.stdout + p.stderr)
    p = run(["iverilog", "-g2012", f"-Pzq_logic_tb.DT_PS={dt_ps}",
             "-I", str(params), "-o", "logic.vvp", str(TB), *map(str, models), *map(str, srcs)],
            rundir, rundir / "compile_logic.log")
    if p.returncode != 0:
        raise BenchError("logic bench does not compile:\n" + p.stdout + p.stderr)


def reset_test(rundir):
    p = run(["vvp", "-n", "reset.vvp"], rundir, rundir / "reset.log")
    out = p.stdout + p.stderr
    line = next((l for l in out.splitlines() if l.startswith("reset test:")), None)
    if line is None:
        raise BenchError("reset test ended without its verdict:\n" + out[-2000:])
    print(line)
    if "PASS" in line and p.returncode == 0:
        return 0
    for l in out.splitlines():
        if l.startswith("X/Z"):
            print("  " + l)
    return 1


def one_case(rundir, name):
    p = run(["vvp", "-n", "logic.vvp", f"+case={name}"], rundir, rundir / f"case_{name}.log")
    out = p.stdout + p.stderr
    m = re.search(r"^failures = (\d+)$", out, re.M)
    if m is None or p.returncode != 0 or "VVP ERROR" in out:
        return name, None, out
    return name, int(m.group(1)), out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--case", action="append", help="run only this case (repeatable)")
    ap.add_argument("--params", default=str(ROOT / "model" / "params" / "tt"),
                    help="folder of zq_params.svh (default model/params/tt)")
    ap.add_argument("--jobs", type=int, default=2, help="simulations at once (at most 2)")
    ap.add_argument("--dt-ps", type=float, default=DT_PS, help=f"the model's time step (default {DT_PS:g})")
    ap.add_argument("--gates", metavar="NETLIST",
                    help="the flow's gate-level netlist in the place of rtl/ (tb/zq_logic_gl.sv around it)")
    args = ap.parse_args()

    default = ROOT / "runs" / "logic" / ("gates" if args.gates else "bench")
    rundir = Path(os.environ.get("SIGNOFF_DIR") or default).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    known = cases_of_tb()
    names = args.case or known
    unknown = [n for n in names if n not in known]
    if unknown:
        print(f"unknown case name(s): {' '.join(unknown)} (cases: {' '.join(known)})")
        print("failures = 1")
        return 2

    compile_all(rundir, Path(args.params).resolve(), args.dt_ps,
                Path(args.gates).resolve() if args.gates else None)
    failures = reset_test(rundir)
    failing = ["reset"] if failures else []
    jobs = max(1, min(2, args.jobs))
    # the longest cases first, so that two at a time end together; the
    # results print in the bench's own order
    order = sorted(names, key=lambda n: LONGEST.index(n) if n in LONGEST else len(LONGEST))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        done = dict(zip(order, ex.map(lambda n: one_case(rundir, n), order)))
    results = [done[n] for n in names]
    broken = []
    for name, n, out in results:
        for l in out.splitlines():
            # the case's result, its misses and its main numbers; the I/Q
            # searches' pass codes only for a case that failed
            if l.startswith(("case ", "  MISS", "ASSERT FAIL", "  lock ", "  band search ended",
                             "  trk_", "  relocked", "  loss of lock", "  ready again",
                             "  ref cycles from", "  cancel_en ", "  CANC_WAIT", "  acq ",
                             "  div_sel ")) \
                    or "codes dt_i" in l or "while loop_open = 1" in l \
                    or (l.startswith("  iqcal") and n != 0):
                print(l)
        if n is None:
            broken.append(name)
            print(f"case {name}: the run failed (see {rundir / f'case_{name}.log'}):")
            print("\n".join(out.splitlines()[-15:]))
            continue
        failures += n
        if n:
            failing.append(name)
    if broken:
        print(f"runs that failed: {' '.join(broken)}")
        return 1
    print(f"failures = {failures}")
    cpu = zq.cpu_figures()
    for k, v in cpu.items():
        print(f"{k} = {v:.4g}")
    # the cost of one model time step: CPU over the steps of every case that
    # printed its simulated time (a failed case prints none)
    us = sum(float(m.group(1)) for _, _, out in results
             for m in re.finditer(r"^case \w+: pass \(([\d.]+) us simulated\)", out, re.M))
    if us > 0:
        print(f"us_simulated = {us:.4g}")
        print(f"ms_per_step = {cpu['cpu_min'] * 60e3 / (us * 1e6 / args.dt_ps):.4g}")
    if failing:
        print(f"failing cases: {' '.join(failing)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, FileNotFoundError) as e:
        print(f"logic bench: {e}", file=sys.stderr)
        sys.exit(1)
