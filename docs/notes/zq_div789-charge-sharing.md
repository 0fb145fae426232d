# zq_div789: divide-by-9 counted 8 (charge sharing in flop 0's feedback stage)

**What failed.** In the first netlist, with s1 s0 = 10 the counter divided by 8,
not 9, at tt (benches/unit/div789.sp: ratio9_2g25 = 8.00003, duty 50.2 %);
divide by 7 and 8 were right.

**Cause.** Flop 0's first stage carries the feedback gate
a0 = not (out + sel7·y2 + s1·y4) as a four-high pmos stack, and its clock
device sat at the top (at vdd). While clk = 1 that device is off, but when y4
fell right after the clock edge, the pmos on y4 turned on and joined a0 to the
stack's inner nodes, still charged to vdd: charge sharing lifted a0 from 0 to
the evaluate threshold, b0 partly discharged and y0 went to 1 a cycle early,
skipping the ninth state. Only the y4 term does this, since y4 is the one
stack input that changes in the same half cycle as the evaluation.

**Fix.** The clock pmos moved to the bottom of the stack, next to a0, so that
while clk = 1 it cuts a0 off from every inner node (the usual rule for dynamic
stages: the clocked device beside the dynamic node).

**Shown by.** benches/unit/div789.sp at tt after the change: ratio9_2g25 = 9,
edges9_2g25 = 9, duty9_2g25 = 44.6 % (4/9 expected), and at ss and ff (see
the datasheet rows).
