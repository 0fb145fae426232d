# zq_sacomp: latch on the StrongARM outputs gave a state-dependent offset

**What failed.** The first zq_sacomp hung a NAND SR latch directly on the
StrongARM outputs o1 and o2. In benches/unit/sacomp_res.sp at tt, q stayed at 1
in all eight windows (±1 mV, ±0.5 mV, swap 0 and 1). A probe run showed that o1
was still the side that fell with gp 0.5 mV below gn.
**Cause.** The NAND gates' input capacitance on o1 and on o2 depends on what the
latch holds (q and qb sit on the other input and on the drains). So the side
that won the last decision carries a different load. This acts as hysteresis
larger than 1 mV, with no mismatch at all.
**Fix.** o1 and o2 now each drive one minimum inverter. Both inverter outputs are
at 0 at every reset, so both loads are the same whatever the latch holds. The
inverters set a NOR SR latch. To stay within 26 devices, the swap inverter was
removed. Each internal input now has a PMOS switch (on at swap = 0) and an NMOS
switch (on at swap = 1), and the inputs sit at vdd/2 so that both device types
conduct. The reset devices on x1 and x2 were also removed: the cross pair
precharges x1 and x2. Result: every decision is right at tt, ss and ff
(sacomp_all_correct = 1).
