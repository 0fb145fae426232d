#!/usr/bin/env python3
"""Bench flow: the logic's OpenROAD flow (rows flow_setup, flow_hold, flow_drc).

    python3 benches/flow.py                 run flow/flow.sh, then read its reports
    python3 benches/flow.py --deck          the same with the platform's KLayout
                                            DRC deck on the GDS (make flow-deck)
    python3 benches/flow.py --read DIR [--deck]
                                            only read the reports of a finished
                                            run kept in DIR (its build/flow)

A command bench with no corners: flow/flow.sh times its own slow and fast
corners and runs once.  The flow runs in flow/flow.sh's stages, each holding
as many of the machine's process slots (zq.slots) as it has threads: the
front end (synthesis to clock trees) on one thread; the routers on
ROUTE_THREADS threads, since the detailed router is most of the flow's time
and would otherwise end the CI run alone on one core; the final report and
GDS on one; then the DRC deck (one core) and the two timing sessions side by
side.  Each stage's output goes to build/flow_<stage>.log.  From its reports
under build/flow:
  zq_timing_slow.rpt, zq_timing_fast.rpt  (flow/report.tcl: sections
      "== setup" and "== hold", each with worst_slack_ns and
      violating_endpoints; the routed layout with its extracted parasitics)
  logs/asap7/zq_logic/base/5_2_route.log  (the detailed router's last
      "Number of violations = N": its check of the routed layout against
      the technology's rules)
  reports/asap7/zq_logic/base/6_drc.lyrdb (with --deck only: the platform's
      KLayout DRC deck on the final GDS, one <item> a marker)
it prints, as `name = number`:
  setup_slack_ns, hold_slack_ns   the worse of the slow and the fast corner
  setup_slack_slow_ns ... hold_slack_fast_ns, and the violating endpoints
  unconstrained_endpoints_slow ... max_capacitance_violations_fast
      (section "== constraints": check_setup's unconstrained endpoints, the
      Liberty's slew and capacitance limits)
  drc_violations                  the router's violations on the routed
                                  result (with --deck plus the deck's markers)
  route_drc_violations, drc_deck_markers (--deck)
  cpu_min, wall_min, procs_max    the flow's cost (every process of it;
                                  procs_max counts the slots held at once,
                                  one a thread)
A report, or a section of one, that is missing or that does not parse fails
the bench (exit 1) and names it; so does a flow that exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import zq  # noqa: E402  (the machine-wide process slots)

CORNERS = ("slow", "fast")
# each section of a corner's timing report and the keys it must hold
SECTIONS = {
    "setup": ("worst_slack_ns", "violating_endpoints"),
    "hold": ("worst_slack_ns", "violating_endpoints"),
    "constraints": ("unconstrained_endpoints", "max_slew_violations",
                    "max_capacitance_violations"),
}
RESULT = Path("asap7") / "zq_logic" / "base"


class ReportError(RuntimeError):
    """A report or a section of it that is missing or does not parse."""


_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_timing(text, where):
    """The sections of one corner's timing report: {section: {key: value}}.

    Every section of SECTIONS must be there (a line "== NAME"), holding each
    of its keys as `key = number`; any other line inside a section is an
    unparsed line.  Raises ReportError naming the section."""
    found, cur = {}, None
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if s.startswith("=="):
            cur = s[2:].strip()
            if cur in found:
                raise ReportError(f"{where}: section '{cur}' twice (line {n})")
            found[cur] = {}
            continue
        m = _LINE.match(s)
        if cur is None or m is None:
            raise ReportError(f"{where}: section '{cur or '(none)'}': unparsed line {n}: {s!r}")
        found[cur][m.group(1)] = float(m.group(2))
    for sec, keys in SECTIONS.items():
        if sec not in found:
            raise ReportError(f"{where}: section '{sec}' missing")
        for k in keys:
            if k not in found[sec]:
                raise ReportError(f"{where}: section '{sec}': {k} missing")
    return found


def read_route_drc(text, where):
    """The detailed router's violations on the routed result: the last
    'Number of violations = N' of its log (it prints one after each pass)."""
    hits = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not hits:
        raise ReportError(f"{where}: section 'route drc' missing (no 'Number of violations = N')")
    return int(hits[-1])


def read_deck_drc(text, where):
    """Markers of the KLayout DRC deck: the <item>s of its report database."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"{where}: section 'deck drc' unparsed: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{where}: section 'deck drc' missing (no report-database with <items>)")
    return len(items.findall("item"))


def read_file(path, section):
    if not path.is_file():
        raise ReportError(f"{path}: section '{section}' missing (no report)")
    return path.read_text(errors="replace")


def read_reports(work, deck=False):
    """Every figure of the bench from a run's folder (build/flow)."""
    work = Path(work)
    fig = {}
    for c in CORNERS:
        p = work / f"zq_timing_{c}.rpt"
        t = read_timing(read_file(p, f"timing {c}"), p)
        for sec in ("setup", "hold"):
            fig[f"{sec}_slack_{c}_ns"] = t[sec]["worst_slack_ns"]
            fig[f"{sec}_violating_endpoints_{c}"] = t[sec]["violating_endpoints"]
        for k, v in t["constraints"].items():
            fig[f"{k}_{c}"] = v
    for sec in ("setup", "hold"):
        fig[f"{sec}_slack_ns"] = min(fig[f"{sec}_slack_{c}_ns"] for c in CORNERS)
    p = work / "logs" / RESULT / "5_2_route.log"
    fig["route_drc_violations"] = read_route_drc(read_file(p, "route drc"), p)
    fig["drc_violations"] = fig["route_drc_violations"]
    if deck:
        p = work / "reports" / RESULT / "6_drc.lyrdb"
        fig["drc_deck_markers"] = read_deck_drc(read_file(p, "deck drc"), p)
        fig["drc_violations"] += fig["drc_deck_markers"]
    return fig


# threads of the routing stage: the detailed router's passes split over the
# block's regions; four of the machine's eight slots leave the other benches
# room while they still run (the flow started 9.1 and 14.6 minutes into
# signoff's run in the CI runs of fbb1334 and ccc1cd1, the routers some 3 to
# 6 minutes later)
ROUTE_THREADS = 4


def run_stage(stage, threads=1):
    """flow/flow.sh STAGE holding `threads` slots; (stage, exit code, log)
    if it failed, else None."""
    log = ROOT / "build" / f"flow_{stage}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with zq.slots(threads) as n, open(log, "w") as f:
        p = subprocess.run(["sh", str(ROOT / "flow" / "flow.sh"), stage], cwd=ROOT,
                           stdout=f, stderr=subprocess.STDOUT,
                           env=dict(os.environ, NUM_CORES=str(n)))
    return (stage, p.returncode, log) if p.returncode != 0 else None


def run_flow(deck):
    """Every stage in order, the deck and the timing side by side at the
    end; the first failure, or None."""
    for stage, threads in (("front", 1), ("route", ROUTE_THREADS), ("finish", 1)):
        failed = run_stage(stage, threads)
        if failed:
            return failed
    last = ["timing"] + (["deck"] if deck else [])
    with ThreadPoolExecutor(len(last)) as pool:
        done = list(pool.map(run_stage, last))
    return next((f for f in done if f), None)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--read", metavar="DIR", help="only read the reports in DIR (no flow run)")
    ap.add_argument("--deck", action="store_true",
                    help="run (or read) the platform's KLayout DRC deck too")
    args = ap.parse_args()

    if args.read:
        work = Path(args.read)
    else:
        work = ROOT / "build" / "flow"
        t0 = time.time()
        failed = run_flow(args.deck)
        wall = (time.time() - t0) / 60.0
        if failed:
            stage, code, log = failed
            tail = log.read_text(errors="replace").splitlines()[-20:]
            print("\n".join(tail))
            print(f"flow bench: flow/flow.sh {stage} exit {code} (log: {log})", file=sys.stderr)
            return 1
    try:
        fig = read_reports(work, args.deck)
    except ReportError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        return 1
    for k in ("setup_slack_ns", "hold_slack_ns", "drc_violations",
              "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
              "hold_slack_fast_ns", "setup_violating_endpoints_slow",
              "setup_violating_endpoints_fast", "hold_violating_endpoints_slow",
              "hold_violating_endpoints_fast", "route_drc_violations", "drc_deck_markers",
              *(f"{k}_{c}" for c in CORNERS for k in SECTIONS["constraints"])):
        if k not in fig:
            continue
        v = fig[k]
        print(f"{k} = {v:.4f}" if k.endswith("_ns") else f"{k} = {int(v)}")
    if not args.read:
        for k, v in zq.cpu_figures().items():
            print(f"{k} = {v:.4g}")
        print(f"wall_min = {wall:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
