"""Run one block-level deck of benches/unit/ at one corner.

    python3 benches/unit.py NAME [--corner tt]

The deck is a body (circuit and .control, no models or cells); benches/zq.py
puts the corner's models, parameters and the leaf cells in front of it.
Prints the deck's `name = number` figures and its ms per time step when it
ran a transient.  Exits non-zero when the simulation fails.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zq  # noqa: E402

ap = argparse.ArgumentParser()
ap.add_argument("name")
ap.add_argument("--corner", default=None)
a = ap.parse_args()
if a.corner:
    import os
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
