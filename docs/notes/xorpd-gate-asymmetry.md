# zq_xorpd: offset from the gate structure

**What failed (1).** With R1 = 10 to 20 kΩ, the complex gates' 2- and 3-deep
stacks (about 15 kΩ at 2 fins) divided against the averaging resistor. The gate
outputs averaged 0.20 V and 0.44 V instead of vdd/2. At zero skew with sel = 0,
the output was 8 mV, which is 0.6 ps. The RC network (slowest mode 12 ns) had
also not settled within 40 ns. Measured by benches/unit/xorpd_lin.sp at tt.
**Fix.** The gate devices went to 3 fins and R1 to 50 kΩ. The network is now
50 k, 20 fF, 30 k, 100 fF (slowest mode about 9 ns), and the bench runs for 60 ns.

**What failed (2).** The output was still +9.5 mV (0.73 ps) at exact quadrature
with sel = 0, while the ±3 ps cases read +48.6 and -29.5 mV.
**Cause.** XOR's output falls when Q switches its 3-stack, and Q drives the middle
device. XNOR's output falls when I switches its 3-stack, and I drove the top
device. Discharging from the top of the stack is slower than from the middle.
The two gates' pulse widths differed by about 1.5 ps a period.
**Fix.** In gate B's 3-stack, qp now sits on top and in in the middle, so each
gate's falling edge is triggered from the same position. The offset fell to
0.01 mV at tt, -0.04 mV at ss and 0.03 mV at ff (xorpd_lin, case 0, sel 0).
