# zq_iqbuf: operating point fails on floating switch nodes

**What failed.** The first zq_iqbuf (switched capacitors whose switch node
floats when the switch is off) gave no operating point: "Dynamic gmin stepping
failed ... source stepping failed", NaN on every node (benches/unit/iqbuf_trim.sp
at tt). Cutting the cell down showed that one off switch node, a 4-fin NMOS between
a high node and a capacitor, was enough to make it fail. 1- to 3-fin
switches in the same place converged. `.options rshunt` did not help.

**Cause.** The only DC path to such a node is the off device's leakage. With the
BSIM-CMG OSDI model, Newton's method does not converge on it from the
all-zero start, and whether it fails depends on small details such as the fin count.

**Fix.** Every switch node now has a 1 GΩ resistor `{1g*rfac}` to its own rail
(to vss for NMOS switches and to vdd for PMOS switches). Its time constant with the
capacitor is over 100 µs, so it has no effect at 4 GHz. The operating point now
converges at tt, ss and ff in every deck that includes the cell
(iqbuf_trim, iqbuf_dnl).
