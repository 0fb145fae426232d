#!/usr/bin/env python3
"""zq_pfd's inputs at fixed offsets: which time steps ngspice gets through.

    python3 benches/pfd_steps.py [--corner tt] [--tmax 5p] [--rc 5f] [--grid 10e-12] [--jobs 1]

zq_pfd alone, ref and fb 250 MHz pulses (20 ps edges) with fb offset from
ref by -45 to +19.5 ps in 0.5 ps steps (fb ahead is negative), five cycles
each, trap, largest time step --tmax; --rc C passes both inputs through
1 kohm onto C (5f: edges like a gate's output; without it the pulses'
corners reach the gates); --grid G puts breakpoints every G seconds from
0.1 ns before to 0.3 ns after each input edge (short steps there, up to
--tmax between the edges).  One ngspice run an
offset, one thread each; --jobs runs that many side by side.  Prints the
offsets at which ngspice stopped ("Timestep too small") and
stopped = N of the 130 runs.  A design run behind docs/notes/pfd-step-size.md,
not a signoff bench: a stopped run here is the finding, not an error.
"""
import argparse
import concurrent.futures as cf
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zq  # noqa: E402

OFFSETS = [k / 2 for k in range(-90, 40)]      # ps


def grid_source(edges, before, after, grid, tstop):
    """An unconnected PWL source whose points are breakpoints every `grid`
    seconds from `before` ahead of each edge time to `after` behind it:
    ngspice takes a short step after every breakpoint, so the steps stay
    short around the edges and grow up to the largest step between them."""
    pts = []
    for e in sorted(edges):
        t = max(e - before, pts[-1] + grid if pts else 0.0)
        while t < e + after:
            pts.append(t)
            t += grid
    pts = [t for t in pts if 0 < t < tstop]
    return "Vgrid grid 0 PWL(0 0 " + " ".join(f"{t:.6e} 0" for t in pts) + f" {tstop:.6e} 0)\n"


def deck(off_ps, tmax, rc, grid=0.0, rising_only=False):
    src = "refi" if rc else "ref"
    fsrc = "fbi" if rc else "fb"
    rc_lines = (f"Rr refi ref 1k\nCr ref 0 {rc}\nRf fbi fb 1k\nCf fb 0 {rc}\n" if rc else "")
    if grid:
        edges = [1e-9 + 4e-9 * k + d for k in range(5) for d in ((0,) if rising_only else (0, 2e-9))]
        rc_lines += grid_source(edges, 0.1e-9, 0.3e-9 + max(off_ps, 0) * 1e-12, grid, 20e-9)
    return f"""
Vdd vdd 0 {{vdd}}
Vref {src} 0 PULSE(0 {{vdd}} 1n 20p 20p 1.98n 4n)
Vfb {fsrc} 0 PULSE(0 {{vdd}} {1e-9 + off_ps * 1e-12:.6e} 20p 20p 1.98n 4n)
{rc_lines}Xpfd vdd 0 ref fb up upb dn dnb zq_pfd
Cu up 0 1f
Cd dn 0 1f
.option method=trap rshunt=1e10
.tran {tmax} 20n 0 {tmax} uic
.control
run
.endc
"""


def one(a):
    off_ps, tmax, rc, corner, grid, rising_only = a
    os.environ["SIGNOFF_CORNER"] = corner
    name = f"pfd_steps_{tmax}_{rc or 'ideal'}_{grid or 'nogrid'}{'r' if rising_only else ''}_{off_ps:+.1f}"
    try:
        zq.run(deck(off_ps, tmax, rc, grid, rising_only), name, cells=["zq_pfd"])
        return off_ps, ""
    except zq.SimError as e:
        if "Timestep too small" in str(e):
            return off_ps, "stopped"
        return off_ps, f"failed otherwise: {str(e)[:120]}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--tmax", default="5p")
    ap.add_argument("--rc", default="", help="input capacitance behind 1 kohm, e.g. 5f")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--rising-only", action="store_true",
                    help="with --grid: windows around the rising edges only")
    ap.add_argument("--grid", type=float, default=0.0,
                    help="breakpoints every GRID seconds from 0.1 ns before to 0.3 ns after each edge")
    a = ap.parse_args()
    jobs = [(o, a.tmax, a.rc, a.corner, a.grid, a.rising_only) for o in OFFSETS]
    with cf.ProcessPoolExecutor(a.jobs) as ex:
        res = list(ex.map(one, jobs))
    other = [(o, r) for o, r in res if r.startswith("failed")]
    for o, r in other:
        print(f"# offset {o:+.1f} ps: {r}", file=sys.stderr)
    stopped = [o for o, r in res if r == "stopped"]
    print("# stopped at fb - ref = " + " ".join(f"{o:+.1f}" for o in stopped) + " ps")
    print(f"stopped = {len(stopped)}")
    print(f"runs = {len(res)}")
    return 1 if other else 0


if __name__ == "__main__":
    sys.exit(main())
