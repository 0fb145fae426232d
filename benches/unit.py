"""Run one block-level deck of benches/unit/ at one corner.

    python3 benches/unit.py NAME [--corner tt] [--expect FIG=VALUE ...] [--tol 0.02]

The deck is a body (circuit and .control, no models or cells); benches/zq.py
puts the corner's models, parameters and the leaf cells in front of it.
Prints the deck's `name = number` figures and its ms per time step when it
ran a transient.  Exits non-zero when the simulation fails.

--expect FIG=VALUE (repeatable) makes it a check: every named figure must be
printed by the deck and lie within --tol (absolute) of VALUE; each that does
not prints `MISMATCH FIG = x (expected VALUE +- tol)` and the command exits 1
(a figure the deck did not print is a mismatch too, never a pass).  The
planted fault tests/faults/div789_decode_swap.patch is aimed at

    python3 benches/unit.py div_ratio --corner tt --expect div2_s00=2 \\
        --expect div789_s00=7 --expect div2_s01=2 --expect div789_s01=8 \\
        --expect div2_s10=2 --expect div789_s10=9

(zq_div2 into zq_div789 at each ratio code: divide by 2 and by 7, 8, 9).
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zq  # noqa: E402


def expectation(text):
    name, sep, value = text.partition("=")
    if not sep or not name.strip():
        raise argparse.ArgumentTypeError(f"--expect wants FIG=VALUE, got {text!r}")
    try:
        return name.strip().lower(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--expect {text!r}: {value!r} is not a number") from None


ap = argparse.ArgumentParser()
ap.add_argument("name")
ap.add_argument("--corner", default=None)
ap.add_argument("--expect", action="append", type=expectation, default=[], metavar="FIG=VALUE")
ap.add_argument("--tol", type=float, default=0.02, help="absolute tolerance of --expect")
a = ap.parse_args()
if a.corner:
    os.environ["SIGNOFF_CORNER"] = a.corner
body = (Path(zq.ROOT) / "benches" / "unit" / f"{a.name}.sp").read_text()
try:
    figs, log, d = zq.run(body, a.name, corner=a.corner)
except zq.SimError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
for k, v in figs.items():
    print(f"{k} = {v:.6g}")
if "Accepted timepoints" in log:
    print(f"ms_per_step = {zq.ms_per_step(log):.3f}")
print(f"# log and deck in {d}", file=sys.stderr)
bad = 0
for name, want in a.expect:
    got = figs.get(name)
    if got is None or not abs(got - want) <= a.tol:
        shown = "not printed by the deck" if got is None else f"{got:.6g}"
        print(f"MISMATCH {name} = {shown} (expected {want:g} +- {a.tol:g})")
        bad += 1
    else:
        print(f"# expected {name} = {want:g} +- {a.tol:g}: {got:.6g}")
sys.exit(1 if bad else 0)
