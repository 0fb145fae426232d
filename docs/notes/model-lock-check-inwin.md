# Model: the locked-frequency assertion never checked

**What failed.** With the planted fault's divider ratios (÷7 and ÷9
exchanged; tests/test_model.py, case model_div_swapped.json) the model locked
x14 to 4.5 GHz, the logic raised lock, and zq_core_m's lock_frequency
assertion did not fire.

**Cause.** The assertion measured the mean ring frequency over 64 reference
cycles after inwin had held for 32, but restarted whenever inwin fell. When
the logic releases hold_trk after lock, the tracking integrator moves the
ring (its leg is about six times as strong as vctrl's: 8.8 GHz/V of vtrk
against 1.5 GHz/V at tt), and the pump then carries a static phase error of
50 to 65 ps while vtrk settles, beyond the lock window's 20 ps. inwin fell
about 40 cycles after lock and the 64-cycle window never closed.

**Fix.** Once inwin has held for 32 cycles, the check runs every 64 cycles
for as long as the loop stays closed (hold = 0, cp_en = 1), whatever inwin
does; vctrl_window likewise.

**Shown by.** tests/test_model.py::test_swapped_divider_fires_the_lock_frequency_assertion
(ASSERT FAIL zq_core_m.lock_frequency, ring 4.5 GHz against 3.5 GHz), and the
planted fault on a copy of the tree (runs/model/faultcopy).
