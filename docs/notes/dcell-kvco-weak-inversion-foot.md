# zq_dcell: Kvco fell to a sixth at the control window's foot (review R2)

**What failed.** The ring's only loop leg was Nsc (nmos, L=40n, 44 fins,
gate vc).  benches/osc.py's deck at tt, band 4, vctrl 0.20 to 0.50 V in
50 mV steps: 3.770, 3.797, 3.878, 4.025, 4.216, 4.410, 4.581 GHz, i.e.
Kvco by segment 0.53, 1.62, 2.94, 3.82, 3.89, 3.43 GHz/V against 3.38 at
vmid: 0.16 to 1.15 of the vmid value (target within +-30 %).

**Cause.** At vc = 0.20 V the leg is in weak inversion: its current, and with
it its gm, is a few per cent of what it is at vmid.  Shrinking the leg only
scales the whole curve; a source resistor would flatten the top, not lift
the foot.

**Fix.** A complement to the leg in every cell: Npi, a pmos from the cell's
rail into vsn with its gate on vc.  It sources current into vsn while vc is
low (vsg = vdd - vc, strong at the foot, off near the top), so the current
that the legs take from the signal devices is Nsc's minus Npi's, and its gm
adds where Nsc's is missing.  First sizing, Nsc 12 and Npi 12 fins (both
L=40n): tt band 4 Kvco 1.40 ... 1.68 GHz/V, 0.83 to 1.01 of vmid's; ss
0.82 to 1.02; but ff 0.69 to 1.01 (see dcell-kvco-short-leg-top.md).
Runs: the exploration decks in runs/ring/CORNER/x_* (not committed).
