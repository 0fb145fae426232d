# Planted fault div789_decode_swap not counted as caught

**Failed:** in the CI run of 7c6f1f9 the faults check failed on
div789_decode_swap: "no item of spec:lock_time went from pass to fail".
The fault did act. On the faulty copy the model's lock_frequency assertion
fired at every corner: x14 locked to 4.5 GHz, x18 to 3.5 GHz.

**Cause:** benches/model.py then exited 1 and printed no lock_us. signoff
counts a bench that exits with an error as a run with no value. An error is
not a failing row, and a crash is no catch.

**Fix (bench):** a rate that never locks at rate x f_ref (no lock, or the
assertion) is no failure of the bench's own runs. The bench now prints the
failures as comments and `lock_us` as the lock run's length after reset
release (5.9 us), a lower bound. It exits 0, so row lock_time fails on a
figure. Checked on a copy with the patch at tt: the bench printed
lock_us = 5.9 and the four assertion lines (runs/lead/fc.out). Failed
simulations and failed fits still exit non-zero.
