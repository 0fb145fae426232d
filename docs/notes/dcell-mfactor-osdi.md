# zq_rdelay: m=4 on an X line does not scale the OSDI FinFETs

**What failed.** A zq_dcell instantiated with m=4 driving 80 fF on each
output ran at 79.1 ps delay, against 29.6 ps for four parallel zq_dcell on
the same load, and drew 0.73 of their supply current
(benches/unit/dcell_mfactor.sp at tt, final cell).

**Cause.** ngspice multiplies the ideal capacitors of the subcircuit (the
band bank, the wire loads) by the instance's m but does not pass it to the
BSIM-CMG OSDI devices, so the "m=4" cell has four times the capacitance with
one cell's drive.

**Fix.** zq_rdelay builds each weight-4 stage from four zq_dcell in parallel
(shared inputs and outputs). It costs 4 x 22 devices a stage in simulation (198 devices for the
whole zq_rdelay);
each parallel cell draws its own mismatch, as real cells would. Any other
block that wants a scaled zq_dcell must do the same.

**Second fix (replaces the four parallel cells).** zq_dcell takes a size
parameter k: every fin count is {NFIN*k} (mismatch sigma sqrt(2/(NFIN*k))),
every capacitor {C*k*cfac}. One k=4 instance on 4 x 20 fF gives 29.49 ps
against 29.60 ps for four parallel k=1 cells and draws 0.996 of their supply
current (benches/unit/dcell_mfactor.sp at tt, which keeps the m=4 case:
79.15 ps, 0.73). zq_rdelay is now the unit tap buffer and two k=4 cells:
3 cells, 63 devices instead of 198. One k=4 cell draws one mismatch value a
device with a quarter of the unit sigma, as four parallel cells average to.
