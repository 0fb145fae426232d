# Cancellation enabled before the path's delay loop has settled

**What happened.** zq_seq raised cancel_en 16 ref cycles after lock and
started the I/Q correction 64 cycles (256 ns) later.  The review of the third
landing (T5) worked out that at tt about 0.7 mV of the replica's error is
left at lock (2.06 us), about 115 mV at vp - vn against the VGA's +-10 mV
input, with the delay loop's time constant tau = 0.48 / 0.98 / 0.32 us at
tt / ss / ff; each band change during band search moves the mixer's null by
up to 5.6 mV.  The slower delay loop of review T1 (tau about 10 / 20 / 7 us)
would leave almost the whole step at lock.

**Cause.** The sequence keyed cancellation to lock only.  The delay loop
settles from the last band change, which is band search's, and at a time
constant that has nothing to do with the PLL's; nothing in the logic waited
for it.

**Fix.** A wait counted in ref cycles from band search's end, in a register
(CANC_WAIT, 0x08, units of 256 ref cycles = 1.024 us; reset value the
localparam CANC_WAIT_RESET of rtl/zq_regs.sv, 100 = 102.4 us until the path's
designer sets it to about 5 tau at the slowest corner).  zq_seq leaves TRK
for CANCEL only after lock's 16 cycles and the wait; any restart clears the
count.  The logic bench's case canc_wait and the model bench's cancel run
show it (the datasheet's register section gives the figures).
