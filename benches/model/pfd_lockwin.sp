* pfd_lockwin: zq_pfd and zq_lockwin behind it, for the model's fit (benches/model.py).
* ref and fb at 250 MHz, 20 ps edges; fb = ref delayed by e (fb lags for e > 0),
* e = 0, +-8, +-16, +-24, +-32, +-40 ps, one PFD and lock window a case.
* Loads: 1 fF on each PFD output (the pump's switch gates), 1 fF on inwin.
* The PFD's DC state is bistable: the transient starts from zero (uic) and
* settles in the first cycle, as in pfd_reset.
* Read by benches/model.py from wrdata (pfd_lockwin.txt): the reset pulse of
* up and dn at e = 0 in the second cycle (the reference rises at 5 ns), and
* inwin at the second reference falling edge (7 ns) of every case: the
* window's thresholds (lockwin_hold checks the same sample, cycle 1).
.param tper=4n tr=20p
Vd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n {tr} {tr} {tper/2-tr} {tper})
Vf_e0 fb_e0 0 pulse(0 {vdd} 1000p {tr} {tr} {tper/2-tr} {tper})
Vf_p8 fb_p8 0 pulse(0 {vdd} 1008p {tr} {tr} {tper/2-tr} {tper})
Vf_m8 fb_m8 0 pulse(0 {vdd} 992p {tr} {tr} {tper/2-tr} {tper})
Vf_p16 fb_p16 0 pulse(0 {vdd} 1016p {tr} {tr} {tper/2-tr} {tper})
Vf_m16 fb_m16 0 pulse(0 {vdd} 984p {tr} {tr} {tper/2-tr} {tper})
Vf_p24 fb_p24 0 pulse(0 {vdd} 1024p {tr} {tr} {tper/2-tr} {tper})
Vf_m24 fb_m24 0 pulse(0 {vdd} 976p {tr} {tr} {tper/2-tr} {tper})
Vf_p32 fb_p32 0 pulse(0 {vdd} 1032p {tr} {tr} {tper/2-tr} {tper})
Vf_m32 fb_m32 0 pulse(0 {vdd} 968p {tr} {tr} {tper/2-tr} {tper})
Vf_p40 fb_p40 0 pulse(0 {vdd} 1040p {tr} {tr} {tper/2-tr} {tper})
Vf_m40 fb_m40 0 pulse(0 {vdd} 960p {tr} {tr} {tper/2-tr} {tper})
Xp_e0 vdd 0 ref fb_e0 up_e0 upb_e0 dn_e0 dnb_e0 zq_pfd
Xl_e0 vdd 0 up_e0 dn_e0 inwin_e0 zq_lockwin
Cup_e0 up_e0 0 1f
Cupb_e0 upb_e0 0 1f
Cdn_e0 dn_e0 0 1f
Cdnb_e0 dnb_e0 0 1f
Cinwin_e0 inwin_e0 0 1f
Xp_p8 vdd 0 ref fb_p8 up_p8 upb_p8 dn_p8 dnb_p8 zq_pfd
Xl_p8 vdd 0 up_p8 dn_p8 inwin_p8 zq_lockwin
Cup_p8 up_p8 0 1f
Cupb_p8 upb_p8 0 1f
Cdn_p8 dn_p8 0 1f
Cdnb_p8 dnb_p8 0 1f
Cinwin_p8 inwin_p8 0 1f
Xp_m8 vdd 0 ref fb_m8 up_m8 upb_m8 dn_m8 dnb_m8 zq_pfd
Xl_m8 vdd 0 up_m8 dn_m8 inwin_m8 zq_lockwin
Cup_m8 up_m8 0 1f
Cupb_m8 upb_m8 0 1f
Cdn_m8 dn_m8 0 1f
Cdnb_m8 dnb_m8 0 1f
Cinwin_m8 inwin_m8 0 1f
Xp_p16 vdd 0 ref fb_p16 up_p16 upb_p16 dn_p16 dnb_p16 zq_pfd
Xl_p16 vdd 0 up_p16 dn_p16 inwin_p16 zq_lockwin
Cup_p16 up_p16 0 1f
Cupb_p16 upb_p16 0 1f
Cdn_p16 dn_p16 0 1f
Cdnb_p16 dnb_p16 0 1f
Cinwin_p16 inwin_p16 0 1f
Xp_m16 vdd 0 ref fb_m16 up_m16 upb_m16 dn_m16 dnb_m16 zq_pfd
Xl_m16 vdd 0 up_m16 dn_m16 inwin_m16 zq_lockwin
Cup_m16 up_m16 0 1f
Cupb_m16 upb_m16 0 1f
Cdn_m16 dn_m16 0 1f
Cdnb_m16 dnb_m16 0 1f
Cinwin_m16 inwin_m16 0 1f
Xp_p24 vdd 0 ref fb_p24 up_p24 upb_p24 dn_p24 dnb_p24 zq_pfd
Xl_p24 vdd 0 up_p24 dn_p24 inwin_p24 zq_lockwin
Cup_p24 up_p24 0 1f
Cupb_p24 upb_p24 0 1f
Cdn_p24 dn_p24 0 1f
Cdnb_p24 dnb_p24 0 1f
Cinwin_p24 inwin_p24 0 1f
Xp_m24 vdd 0 ref fb_m24 up_m24 upb_m24 dn_m24 dnb_m24 zq_pfd
Xl_m24 vdd 0 up_m24 dn_m24 inwin_m24 zq_lockwin
Cup_m24 up_m24 0 1f
Cupb_m24 upb_m24 0 1f
Cdn_m24 dn_m24 0 1f
Cdnb_m24 dnb_m24 0 1f
Cinwin_m24 inwin_m24 0 1f
Xp_p32 vdd 0 ref fb_p32 up_p32 upb_p32 dn_p32 dnb_p32 zq_pfd
Xl_p32 vdd 0 up_p32 dn_p32 inwin_p32 zq_lockwin
Cup_p32 up_p32 0 1f
Cupb_p32 upb_p32 0 1f
Cdn_p32 dn_p32 0 1f
Cdnb_p32 dnb_p32 0 1f
Cinwin_p32 inwin_p32 0 1f
Xp_m32 vdd 0 ref fb_m32 up_m32 upb_m32 dn_m32 dnb_m32 zq_pfd
Xl_m32 vdd 0 up_m32 dn_m32 inwin_m32 zq_lockwin
Cup_m32 up_m32 0 1f
Cupb_m32 upb_m32 0 1f
Cdn_m32 dn_m32 0 1f
Cdnb_m32 dnb_m32 0 1f
Cinwin_m32 inwin_m32 0 1f
Xp_p40 vdd 0 ref fb_p40 up_p40 upb_p40 dn_p40 dnb_p40 zq_pfd
Xl_p40 vdd 0 up_p40 dn_p40 inwin_p40 zq_lockwin
Cup_p40 up_p40 0 1f
Cupb_p40 upb_p40 0 1f
Cdn_p40 dn_p40 0 1f
Cdnb_p40 dnb_p40 0 1f
Cinwin_p40 inwin_p40 0 1f
Xp_m40 vdd 0 ref fb_m40 up_m40 upb_m40 dn_m40 dnb_m40 zq_pfd
Xl_m40 vdd 0 up_m40 dn_m40 inwin_m40 zq_lockwin
Cup_m40 up_m40 0 1f
Cupb_m40 upb_m40 0 1f
Cdn_m40 dn_m40 0 1f
Cdnb_m40 dnb_m40 0 1f
Cinwin_m40 inwin_m40 0 1f
.control
tran 1p 7.2n 0 2p uic
set wr_singlescale
wrdata pfd_lockwin.txt v(ref) v(up_e0) v(dn_e0) v(inwin_e0) v(up_p8) v(dn_p8) v(inwin_p8) v(up_m8) v(dn_m8) v(inwin_m8) v(up_p16) v(dn_p16) v(inwin_p16) v(up_m16) v(dn_m16) v(inwin_m16) v(up_p24) v(dn_p24) v(inwin_p24) v(up_m24) v(dn_m24) v(inwin_m24) v(up_p32) v(dn_p32) v(inwin_p32) v(up_m32) v(dn_m32) v(inwin_m32) v(up_p40) v(dn_p40) v(inwin_p40) v(up_m40) v(dn_m40) v(inwin_m40)
rusage all
.endc
