# Swap lpf: the run stopped in a stand-in, not in the filter

**What failed.** The loop with zq_bias and zq_lpf from analog/ and every other
block a stand-in (runs/tt/loopx_swap_zq_lpf, tt, 500 ns) stopped at 184.07 ns:
"Timestep too small; timestep = 6.25e-24: trouble with node xcore.xbi.rp".
Up to the stop the loop was in lock: vctrl 0.300 to 0.301 V, fb, ck_i and
the reference normal.

**Cause.** xbi.rp is inside the I buffer's stand-in (an ideal behavioural
voltage source into 100 ohm and 100 fF), the same failure as the ring
stand-in's outputs (docs/notes/behav-ring-outputs.md). The filter cell is
two hold switches and ideal R and C; it does not touch that node.

**Fix.** zq_iqbuf's stand-in is a Norton source now. The filter itself is
shown in the next, cumulative row of docs/swaps.md (cp and cpamp swapped,
transistor lpf and bias still in).
