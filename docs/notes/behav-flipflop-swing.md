# Behavioural divider: flip-flop swing decayed to vdd/2

**What failed.** The loop bench on stand-ins only (benches/loop.py with every
block in --behav, tt, 400 ns) never finished: ngspice ran more than 10
minutes, and the lead's earlier runs aborted with "Timestep too small ...
trouble with node p0/n0" a few ns after the divider was released. In a 30 ns
copy of the deck (runs/behav_dbg/d30b.sp) the ÷2 output d2q swung 0.04 to
0.69 V at its first edge, 0.25 to 0.45 V eight cycles later; zq_div789 saw
that as a clock stuck mid-rail and fb stopped after one edge.

**Cause.** zqb_dff (benches/behav/common.inc) was two linear track-and-holds:
the master copied d, the slave copied the master, and both gates opened at
the same clock threshold. Around each clock edge both stages were partly on,
so each edge lost a few per cent of the swing, and nothing restored it: a
divide-by-two (D = not Q) is then a linear loop with gain below one and
decays to vdd/2. There every flip-flop is transparent, the counter's
feedback through the tanh logic (slope 10) rings at picosecond periods, and
the time step collapses; ngspice names whatever node it last failed on.

**Fix.** Each stage now tracks the restored level vdd·zqs(input) of its
input (a sigmoid with a slope of 10, so each stage regenerates the logic
levels), and the stages open at different thresholds: the master tracks only
while clk < 0.35 vdd, the slave only while clk > 0.65 vdd (zqt in
common.inc). The sigmoids' reference is floored at 50 mV, so vdd = 0 at
power-up does not divide by zero. The same 30 ns deck (runs/behav_dbg/d30c.sp)
then has d2q going rail to rail, 0 to 0.700 V, on every cycle, and fb edges
every 4.8 ns from 16.4 ns.

The stand-ins' other hard comparisons of clock signals went the same way:
zq_xorpd now reads I and Q through the shared sigmoid, and zq_sacomp's
gain of 10^4 is now 10^3.
