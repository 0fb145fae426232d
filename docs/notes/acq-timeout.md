# Logic: acquisition without a time-out; the lock check across a div_sel write

**What failed.** Review S4: zq_seq's ACQ waited for lock with no limit. A
static phase offset beyond the lock window's 20 ps (the pump's main and
replica devices mismatched, about 4 to 7 ps sigma of offset on a settled
offset of 7 to 11 ps) makes inwin chatter, lock never comes, and no STATUS
bit says so. Beside it, the model's lock_frequency check kept its 64-cycle
window across a div_sel write: the logic raises hold one ref cycle after the
write, and a window closing on the negedge in between compared the old
rate's ring with the new rate.

**Cause.** ACQ had no timer; the register map had no flag for a failed
acquisition (STATUS's 8 bits are all used). The model cleared the check's
state only when the loop opened, not when div_sel changed.

**Fix.** ACQ lasts at most T_ACQ = 1024 ref cycles (4.1 us), then restarts
through RESTART and START (band search), as the other restarts do. The
slowest acquisition in the fitted models is about 0.7 us (the model bench's
lock_us up to 2.13 us from reset, band search 1.344 us of it), 175 cycles,
so 1024 is about 6 times it; the tt logic bench measures 139. ACQ_TRIES = 4
time-outs in a row set ACQ_STAT.acq_fail (a new register, 0x09, write 1 to
clear; bits 3:1 read the count, saturating at 7), about 22 us at x16. Lock
and a register restart clear the count. The retries go on after the flag:
the cause may pass with temperature or supply, and software can stop them
with CTRL.start = 0. The cost is 62 cells (yosys synth of zq_logic, 2376 to
2438). The model clears lock_m, closed_lock, n_chk and its reference count on
any change of div_sel.

**Shown by.** The logic bench's case acq_timeout (fb +-100 ps from reset:
five time-outs of 1024 cycles, the flag after the 4th and not after the 3rd,
cleared and set again, lock with fb clean, no model assertion) and case
divsel_hold (the write timed to the model's window: on the model before the
fix lock_frequency fired, ring 4.0 GHz against 4.5 GHz; after it, no
assertion).
