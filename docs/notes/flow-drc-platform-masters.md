# Flow: the platform's standard-cell masters standing alone under its own DRC deck

**What was run** (2026-12-23 03:54 UTC, KLayout 0.30.8, on h/probe from
5cc5172). flow/probe_masters.py builds a layout from the platform's LVT
library ($FLOW_HOME/platforms/asap7/gds/asap7sc7p5t_28_L_220121a.gds, with
its database unit of 0.25 nm, the same as the flow's final GDS). The layout
has one top cell, probe_masters, and 42 masters, one to a row, 5 um apart.
Each master has one upright instance (R0) and one mirrored about the x axis
(MX, as in a flipped row) 5 um to its right. The masters are every
flip-flop, latch and clock gate of the library, listed from the GDS by name:
- DFF* (9) and the scan flip-flops SDFH* and SDFL* (8);
- the latches DHL* and DLL* (6);
- the clock gates ICG* (10), so 33 sequential masters;
- TIEHIx1 and TIELOx1;
- as controls INVx1, NAND2x1, AO211x2, AND3x1, OR3x1, AOI21x1 and OAI21x1.

The probe has no tap cells, no routing and no power grid.

The platform's deck ($FLOW_HOME/platforms/asap7/drc/asap7.lydrc) ran once,
with the arguments that the flow's `make drc` gives it for the final GDS. It
was held to one CPU, because the deck asks for threads(8):

```
python3 flow/probe_masters.py
taskset -c 7 klayout -zz -rd in_gds=$PWD/build/probe/probe_masters.gds \
    -rd report_file=$PWD/build/probe/probe_masters.lyrdb \
    -r $FLOW_HOME/platforms/asap7/drc/asap7.lydrc
python3 flow/probe_masters.py --count build/probe/probe_masters.lyrdb
```

Under /usr/bin/time the deck took 12.4 s user and 13.4 s wall time, 99 % of
one CPU, and exited with 0. The GDS and the report database stay in
build/probe/ and are not committed.

**How the report counts.** The deck runs hierarchically (deep). It reports
a master's markers under that master's cell name, once for each orientation
(variants r0 and m0). In every master, R0 and MX gave the same markers. The
table uses the rule names from the deck's rules, because some of its report
categories are named oddly:
- M1.S.2 is written under a blank category;
- the categories of LIG.LISD.S.7 and LIG.SDT.S.8 run the rule's name and
  its description together, because the deck's output call misses a comma.

The report holds 108 markers: 106 inside masters and 2 in the top cell.

| master | kind | markers (R0 + MX) | rules, each orientation |
|---|---|---|---|
| DFFASRHQNx1 | flip-flop, asynchronous set and reset | 8 (4 + 4) | V1.S.4 2, V0.S.1 1, LIG.SDT.S.8 1 |
| DFFHQNx1 | flip-flop | 4 (2 + 2) | LIG.S.4-5 1, V1.S.4 1 |
| DFFHQNx2 | flip-flop | 4 (2 + 2) | LIG.S.4-5 1, V1.S.4 1 |
| DFFHQNx3 | flip-flop | 4 (2 + 2) | LIG.S.4-5 1, V1.S.4 1 |
| DFFHQx4 | flip-flop | 4 (2 + 2) | LIG.S.4-5 1, V1.S.4 1 |
| DFFLQNx1 | flip-flop | 0 | none |
| DFFLQNx2 | flip-flop | 0 | none |
| DFFLQNx3 | flip-flop | 0 | none |
| DFFLQx4 | flip-flop | 0 | none |
| SDFHx1 | scan flip-flop | 4 (2 + 2) | M1.S.2 1, LIG.S.4-5 1 |
| SDFHx2 | scan flip-flop | 6 (3 + 3) | M1.S.2 2, LIG.S.4-5 1 |
| SDFHx3 | scan flip-flop | 6 (3 + 3) | M1.S.2 2, LIG.S.4-5 1 |
| SDFHx4 | scan flip-flop | 0 | none |
| SDFLx1 | scan flip-flop | 6 (3 + 3) | M1.S.2 2, LIG.S.4-5 1 |
| SDFLx2 | scan flip-flop | 6 (3 + 3) | M1.S.2 2, LIG.S.4-5 1 |
| SDFLx3 | scan flip-flop | 6 (3 + 3) | M1.S.2 2, LIG.S.4-5 1 |
| SDFLx4 | scan flip-flop | 0 | none |
| DHLx1 | latch | 2 (1 + 1) | M1.S.2 1 |
| DHLx2 | latch | 2 (1 + 1) | M1.S.2 1 |
| DHLx3 | latch | 2 (1 + 1) | M1.S.2 1 |
| DLLx1 | latch | 0 | none |
| DLLx2 | latch | 0 | none |
| DLLx3 | latch | 0 | none |
| ICGx1 | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx2 | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx2p67DC | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx3 | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx4 | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx4DC | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx5 | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx5p33DC | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx6p67DC | clock gate | 2 (1 + 1) | V0.S.1 1 |
| ICGx8DC | clock gate | 2 (1 + 1) | V0.S.1 1 |
| TIEHIx1 | tie | 10 (5 + 5) | LIG.LISD.S.7 4, V0.S.1 1 |
| TIELOx1 | tie | 10 (5 + 5) | LIG.LISD.S.7 4, V0.S.1 1 |
| INVx1 | control | 0 | none |
| NAND2x1 | control | 0 | none |
| AO211x2 | control | 2 (1 + 1) | GATE.ACTIVE.S.4 1 |
| AND3x1 | control | 0 | none |
| OR3x1 | control | 0 | none |
| AOI21x1 | control | 0 | none |
| OAI21x1 | control | 0 | none |
| probe_masters (top cell) | | 2 | ACTIVE.LUP.1 2 |

**The top cell's two markers** are ACTIVE.LUP.1, the latch-up rule: a MOS
device's active must lie within 30 um of a bulk contact in the same well or
substrate. Each marker is one polygon over the whole probe, which holds no
tap cell. Neither lies inside a master.

**Masters that carry none.** Nine of the 33 sequential masters carry none:
- the flip-flops DFFLQNx1, DFFLQNx2, DFFLQNx3 and DFFLQx4;
- the scan flip-flops SDFHx4 and SDFLx4;
- the latches DLLx1, DLLx2 and DLLx3.

Six controls also carry none: INVx1, NAND2x1, AND3x1, OR3x1, AOI21x1 and
OAI21x1.

**Conclusion for row flow_drc.** No: not every flip-flop, latch and
clock-gate master carries markers when it stands alone.
- 24 of the 33 carry 2 to 8 markers over the two orientations. These are all
  10 clock gates and 14 flip-flops and latches.
- 9 carry none: 6 flip-flops and 3 latches.
- Both tie cells carry 10 and AO211x2 carries 2.

So this run does not show that logic with registers cannot reach 0 markers
with this deck. It shows what 0 inside these masters needs: a layout that
uses none of the 24 marked sequential masters, neither tie cell, and not
AO211x2. It says nothing about the library's other combinational masters,
the routing or the power grid.

The design review's "Review of the third landing" gives figures for the
masters that it names: DFFHQNx1 4, DFFASRHQNx1 8, TIEHIx1 and TIELOx1 10
each, INVx1 and NAND2x1 none. This run agrees with those figures. It does not
agree with the review's statement that all 33 sequential masters are marked,
or with the same statement in the comment beside row flow_drc in the locked
limits.

Figures: the probe run of 2026-12-23 03:54 UTC above.
