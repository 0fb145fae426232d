* pfd_lockwin: zq_pfd and zq_lockwin behind it, for the model's fit (benches/model.py).
* ref and fb at 250 MHz, 20 ps edges; fb = ref delayed by e (fb lags for e > 0),
* one PFD and lock window a case. The CASES line holds the cases benches/model.py
* asks for (the lines below, written once for each e): first e = 0, +-16 and
* +-24 ps; then, only where the window's edge is not between 16 and 24 ps,
* +-8 or +-32 and +-40 ps in a second run (the thresholds come out as from
* all eleven cases at once, at a third to a half of the time steps' cost).
*   Vf_E fb_E 0 pulse(0 {vdd} {1n + e} {tr} {tr} {tper/2-tr} {tper})
*   Xp_E vdd 0 ref fb_E up_E upb_E dn_E dnb_E zq_pfd
*   Xl_E vdd 0 up_E dn_E inwin_E zq_lockwin
*   and 1 fF on up_E, upb_E, dn_E, dnb_E, inwin_E  (E = e0, p16, m16, ...)
* Loads: 1 fF on each PFD output (the pump's switch gates), 1 fF on inwin.
* The PFD's DC state is bistable: the transient starts from zero (uic) and
* settles in the first cycle, as in pfd_reset.
* Read by benches/model.py from wrdata (pfd_lockwin.txt, v(ref) then up, dn, inwin of
* each case in the CASES line's order): the reset pulse of
* up and dn at e = 0 in the second cycle (the reference rises at 5 ns), and
* inwin at the second reference falling edge (7 ns) of every case: the
* window's thresholds (lockwin_hold checks the same sample, cycle 1).
.param tper=4n tr=20p
Vd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n {tr} {tr} {tper/2-tr} {tper})
$CASES
.control
tran 1p 7.2n 0 2p uic
set wr_singlescale
wrdata pfd_lockwin.txt v(ref) $WRVECS
rusage all
.endc
