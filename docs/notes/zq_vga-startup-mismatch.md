# zq_vga: one mismatch copy with a low gain 120 ns after the clock starts

**What failed.** benches/unit/vga_mm.sp at tt (24 copies, mmsig = 15 mV,
each with its own zq_bias, clock at 4 GHz from t = 0, the .op with the
clock stopped): G from +-1 mV over 120-130 ns read 11.53 mean but 1.92 in
one copy (g_sigma_pct 20.0); the nominal cell's reference is up by 54 to
58 ns at every corner (benches/unit/vga_gain.sp).

**Cause (not yet shown by a run).** The copy's switched-capacitor
reference had not started by 120 ns. The candidate is the start-up stack:
four 1-fin L=1280n devices at nb that sink a few tens of nA from the
mirror diode (made that small so that a fixed current does not spoil the
gain's proportion to the clock); with mmsig = 15 mV each device's
threshold spreads by 21 mV, and in weak inversion a stack with +3 sigma
carries about ten times less, so the reference's growth from the .op's
stopped state can take far longer.

**Fix (to do).** A start-up that shuts itself off once the reference runs
(as zq_bias's), so it can be strong; then the start-up time printed per
copy by vga_mm.sp. Until then the enable sequence must leave the
reference about a microsecond after the ring starts (the logic enables
cancellation after lock, about 2.8 us).
