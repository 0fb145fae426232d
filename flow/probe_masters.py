#!/usr/bin/env python3
"""Writes build/probe/probe_masters.gds (outside the repository): the asap7 platform's LVT flip-flop, latch, clock-gate, tie and control masters, each upright and mirrored, 5 um apart; --count REPORT prints the deck's markers per master and rule."""

import os
import re
import sys
from collections import Counter

import klayout.db as db

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBRARY = os.path.join(FLOW_HOME, "platforms/asap7/gds/asap7sc7p5t_28_L_220121a.gds")
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "probe",
                   "probe_masters.gds")
TOP = "probe_masters"
SUFFIX = "_ASAP7_75t_L"
SEQUENTIAL = re.compile(r"^(DFF|SDF|DHL|DLL|ICG)")   # flip-flops (SDF: scan), latches, clock gates
OTHERS = ["TIEHIx1", "TIELOx1", "INVx1", "NAND2x1",
          "AO211x2", "AND3x1", "OR3x1", "AOI21x1", "OAI21x1"]   # ties and the controls
PITCH = 5.0   # um between instances: the widest master (ICGx8DC) is 2.6 um


def build():
    ly = db.Layout()
    ly.read(LIBRARY)   # the library's own database unit (0.25 nm), as in the flow's GDS
    seq = sorted(c.name[:-len(SUFFIX)] for c in ly.each_cell()
                 if SEQUENTIAL.match(c.name))
    masters = seq + OTHERS
    top = ly.create_cell(TOP)
    um = 1 / ly.dbu
    for row, name in enumerate(masters):
        cell = ly.cell(name + SUFFIX)
        y = int(row * PITCH * um)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R0, 0, y)))
        # MX as in a flipped row: mirrored about the x axis, moved up by the cell's height
        top.insert(db.CellInstArray(cell.cell_index(),
                                    db.Trans(db.Trans.M0, int(PITCH * um), y + cell.bbox().top)))
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()
              and c.parent_cells() == 0]:
        c.delete()   # only the probed masters and the top cell are written
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    print(f"{len(masters)} masters ({len(seq)} sequential), {2 * len(masters)} instances -> "
          f"{os.path.normpath(OUT)}")
    for name in masters:
        print(" ", name)


def count(report):
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(report)
    per_cell, per_rule = Counter(), Counter()
    for item in r.each_item():
        cell = r.cell_by_id(item.cell_id())
        name = cell.name().replace(SUFFIX, "")
        rule = r.category_by_id(item.category_id()).name()
        per_cell[(name, cell.variant())] += 1
        per_rule[(name, rule)] += 1
    for (name, variant), n in sorted(per_cell.items()):
        print(f"cell {name} variant '{variant}' markers {n}")
    for (name, rule), n in sorted(per_rule.items()):
        print(f"rule {name} '{rule}' {n}")
    print(f"total {sum(per_cell.values())}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--count":
        count(sys.argv[2])
    elif len(sys.argv) == 1:
        build()
    else:
        sys.exit(__doc__)
