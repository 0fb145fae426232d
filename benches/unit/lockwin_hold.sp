* zq_lockwin: held lock-window result behind a zq_pfd, ref and fb at 250 MHz.
* One zq_pfd + zq_lockwin per case; fb = ref delayed by a constant error e
* (e > 0: fb lags, the up pulse is the longer one). Cases e = 0, +-10 ps
* (inwin must read 1), +-40 and +-500 ps (must read 0), and +-20, +-30 ps to
* locate the threshold (no requirement). Case 'step': e = +500 ps for two
* cycles, then 0: inwin must recover at the next comparison.
* inwin is sampled as the logic does, on ref's falling edge, 2 ns after each
* ref rising edge (ref rises at 1 ns + k 4 ns), cycles k = 0..5.
* Figures: lw_CASE_cK = v(inwin)/vdd at sample k; wmax_CASE_ps = the longer of
* the up and dn pulses in cycle 3; lockwin_errors = samples of cycles 1..5 on
* the wrong side of vdd/2 for the required cases (0 wanted).
* Loads: 1 fF on each PFD output (pump switch gates), 1 fF on inwin (logic input).
* The PFD's DC point is bistable (docs/notes/pfd-dc-operating-point.md): uic.
.param tper=4n tr=20p
Vd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n {tr} {tr} {tper/2-tr} {tper})
Vf_e0 fb_e0 0 pulse(0 {vdd} 1000p {tr} {tr} {tper/2-tr} {tper})
Vf_p10 fb_p10 0 pulse(0 {vdd} 1010p {tr} {tr} {tper/2-tr} {tper})
Vf_m10 fb_m10 0 pulse(0 {vdd} 990p {tr} {tr} {tper/2-tr} {tper})
Vf_p20 fb_p20 0 pulse(0 {vdd} 1020p {tr} {tr} {tper/2-tr} {tper})
Vf_m20 fb_m20 0 pulse(0 {vdd} 980p {tr} {tr} {tper/2-tr} {tper})
Vf_p30 fb_p30 0 pulse(0 {vdd} 1030p {tr} {tr} {tper/2-tr} {tper})
Vf_m30 fb_m30 0 pulse(0 {vdd} 970p {tr} {tr} {tper/2-tr} {tper})
Vf_p40 fb_p40 0 pulse(0 {vdd} 1040p {tr} {tr} {tper/2-tr} {tper})
Vf_m40 fb_m40 0 pulse(0 {vdd} 960p {tr} {tr} {tper/2-tr} {tper})
Vf_p500 fb_p500 0 pulse(0 {vdd} 1500p {tr} {tr} {tper/2-tr} {tper})
Vf_m500 fb_m500 0 pulse(0 {vdd} 500p {tr} {tr} {tper/2-tr} {tper})
Vf_step fb_step 0 pwl(0 0 1.500n 0 1.520n {vdd} 3.500n {vdd} 3.520n 0 5.500n 0 5.520n {vdd} 7.500n {vdd} 7.520n 0 9.000n 0 9.020n {vdd} 11.000n {vdd} 11.020n 0 13.000n 0 13.020n {vdd} 15.000n {vdd} 15.020n 0 17.000n 0 17.020n {vdd} 19.000n {vdd} 19.020n 0 21.000n 0 21.020n {vdd} 23.000n {vdd} 23.020n 0)
Xp_e0 vdd 0 ref fb_e0 up_e0 upb_e0 dn_e0 dnb_e0 zq_pfd
Xl_e0 vdd 0 up_e0 dn_e0 inwin_e0 zq_lockwin
Cup_e0 up_e0 0 1f
Cupb_e0 upb_e0 0 1f
Cdn_e0 dn_e0 0 1f
Cdnb_e0 dnb_e0 0 1f
Cinwin_e0 inwin_e0 0 1f
Xp_p10 vdd 0 ref fb_p10 up_p10 upb_p10 dn_p10 dnb_p10 zq_pfd
Xl_p10 vdd 0 up_p10 dn_p10 inwin_p10 zq_lockwin
Cup_p10 up_p10 0 1f
Cupb_p10 upb_p10 0 1f
Cdn_p10 dn_p10 0 1f
Cdnb_p10 dnb_p10 0 1f
Cinwin_p10 inwin_p10 0 1f
Xp_m10 vdd 0 ref fb_m10 up_m10 upb_m10 dn_m10 dnb_m10 zq_pfd
Xl_m10 vdd 0 up_m10 dn_m10 inwin_m10 zq_lockwin
Cup_m10 up_m10 0 1f
Cupb_m10 upb_m10 0 1f
Cdn_m10 dn_m10 0 1f
Cdnb_m10 dnb_m10 0 1f
Cinwin_m10 inwin_m10 0 1f
Xp_p20 vdd 0 ref fb_p20 up_p20 upb_p20 dn_p20 dnb_p20 zq_pfd
Xl_p20 vdd 0 up_p20 dn_p20 inwin_p20 zq_lockwin
Cup_p20 up_p20 0 1f
Cupb_p20 upb_p20 0 1f
Cdn_p20 dn_p20 0 1f
Cdnb_p20 dnb_p20 0 1f
Cinwin_p20 inwin_p20 0 1f
Xp_m20 vdd 0 ref fb_m20 up_m20 upb_m20 dn_m20 dnb_m20 zq_pfd
Xl_m20 vdd 0 up_m20 dn_m20 inwin_m20 zq_lockwin
Cup_m20 up_m20 0 1f
Cupb_m20 upb_m20 0 1f
Cdn_m20 dn_m20 0 1f
Cdnb_m20 dnb_m20 0 1f
Cinwin_m20 inwin_m20 0 1f
Xp_p30 vdd 0 ref fb_p30 up_p30 upb_p30 dn_p30 dnb_p30 zq_pfd
Xl_p30 vdd 0 up_p30 dn_p30 inwin_p30 zq_lockwin
Cup_p30 up_p30 0 1f
Cupb_p30 upb_p30 0 1f
Cdn_p30 dn_p30 0 1f
Cdnb_p30 dnb_p30 0 1f
Cinwin_p30 inwin_p30 0 1f
Xp_m30 vdd 0 ref fb_m30 up_m30 upb_m30 dn_m30 dnb_m30 zq_pfd
Xl_m30 vdd 0 up_m30 dn_m30 inwin_m30 zq_lockwin
Cup_m30 up_m30 0 1f
Cupb_m30 upb_m30 0 1f
Cdn_m30 dn_m30 0 1f
Cdnb_m30 dnb_m30 0 1f
Cinwin_m30 inwin_m30 0 1f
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
Xp_p500 vdd 0 ref fb_p500 up_p500 upb_p500 dn_p500 dnb_p500 zq_pfd
Xl_p500 vdd 0 up_p500 dn_p500 inwin_p500 zq_lockwin
Cup_p500 up_p500 0 1f
Cupb_p500 upb_p500 0 1f
Cdn_p500 dn_p500 0 1f
Cdnb_p500 dnb_p500 0 1f
Cinwin_p500 inwin_p500 0 1f
Xp_m500 vdd 0 ref fb_m500 up_m500 upb_m500 dn_m500 dnb_m500 zq_pfd
Xl_m500 vdd 0 up_m500 dn_m500 inwin_m500 zq_lockwin
Cup_m500 up_m500 0 1f
Cupb_m500 upb_m500 0 1f
Cdn_m500 dn_m500 0 1f
Cdnb_m500 dnb_m500 0 1f
Cinwin_m500 inwin_m500 0 1f
Xp_step vdd 0 ref fb_step up_step upb_step dn_step dnb_step zq_pfd
Xl_step vdd 0 up_step dn_step inwin_step zq_lockwin
Cup_step up_step 0 1f
Cupb_step upb_step 0 1f
Cdn_step dn_step 0 1f
Cdnb_step dnb_step 0 1f
Cinwin_step inwin_step 0 1f
.control
tran 1p 23.2n 0 5p uic
let vdd0 = v(vdd)[0]
let h = vdd0/2
let errs = 0
meas tran lw_e0_c0 find v(inwin_e0) at=3n
let lw_e0_c0 = lw_e0_c0/vdd0
meas tran lw_e0_c1 find v(inwin_e0) at=7n
let lw_e0_c1 = lw_e0_c1/vdd0
meas tran lw_e0_c2 find v(inwin_e0) at=11n
let lw_e0_c2 = lw_e0_c2/vdd0
meas tran lw_e0_c3 find v(inwin_e0) at=15n
let lw_e0_c3 = lw_e0_c3/vdd0
meas tran lw_e0_c4 find v(inwin_e0) at=19n
let lw_e0_c4 = lw_e0_c4/vdd0
meas tran lw_e0_c5 find v(inwin_e0) at=23n
let lw_e0_c5 = lw_e0_c5/vdd0
print lw_e0_c0 lw_e0_c1 lw_e0_c2 lw_e0_c3 lw_e0_c4 lw_e0_c5
let errs = errs + (lw_e0_c1 lt 0.5)
let errs = errs + (lw_e0_c2 lt 0.5)
let errs = errs + (lw_e0_c3 lt 0.5)
let errs = errs + (lw_e0_c4 lt 0.5)
let errs = errs + (lw_e0_c5 lt 0.5)
meas tran ur_e0 when v(up_e0)=h rise=1 td=12.5n
meas tran uf_e0 when v(up_e0)=h fall=1 td=ur_e0
meas tran dr_e0 when v(dn_e0)=h rise=1 td=12.5n
meas tran df_e0 when v(dn_e0)=h fall=1 td=dr_e0
let wu = uf_e0-ur_e0
let wd = df_e0-dr_e0
let wmax_e0_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_e0_ps
meas tran lw_p10_c0 find v(inwin_p10) at=3n
let lw_p10_c0 = lw_p10_c0/vdd0
meas tran lw_p10_c1 find v(inwin_p10) at=7n
let lw_p10_c1 = lw_p10_c1/vdd0
meas tran lw_p10_c2 find v(inwin_p10) at=11n
let lw_p10_c2 = lw_p10_c2/vdd0
meas tran lw_p10_c3 find v(inwin_p10) at=15n
let lw_p10_c3 = lw_p10_c3/vdd0
meas tran lw_p10_c4 find v(inwin_p10) at=19n
let lw_p10_c4 = lw_p10_c4/vdd0
meas tran lw_p10_c5 find v(inwin_p10) at=23n
let lw_p10_c5 = lw_p10_c5/vdd0
print lw_p10_c0 lw_p10_c1 lw_p10_c2 lw_p10_c3 lw_p10_c4 lw_p10_c5
let errs = errs + (lw_p10_c1 lt 0.5)
let errs = errs + (lw_p10_c2 lt 0.5)
let errs = errs + (lw_p10_c3 lt 0.5)
let errs = errs + (lw_p10_c4 lt 0.5)
let errs = errs + (lw_p10_c5 lt 0.5)
meas tran ur_p10 when v(up_p10)=h rise=1 td=12.5n
meas tran uf_p10 when v(up_p10)=h fall=1 td=ur_p10
meas tran dr_p10 when v(dn_p10)=h rise=1 td=12.5n
meas tran df_p10 when v(dn_p10)=h fall=1 td=dr_p10
let wu = uf_p10-ur_p10
let wd = df_p10-dr_p10
let wmax_p10_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_p10_ps
meas tran lw_m10_c0 find v(inwin_m10) at=3n
let lw_m10_c0 = lw_m10_c0/vdd0
meas tran lw_m10_c1 find v(inwin_m10) at=7n
let lw_m10_c1 = lw_m10_c1/vdd0
meas tran lw_m10_c2 find v(inwin_m10) at=11n
let lw_m10_c2 = lw_m10_c2/vdd0
meas tran lw_m10_c3 find v(inwin_m10) at=15n
let lw_m10_c3 = lw_m10_c3/vdd0
meas tran lw_m10_c4 find v(inwin_m10) at=19n
let lw_m10_c4 = lw_m10_c4/vdd0
meas tran lw_m10_c5 find v(inwin_m10) at=23n
let lw_m10_c5 = lw_m10_c5/vdd0
print lw_m10_c0 lw_m10_c1 lw_m10_c2 lw_m10_c3 lw_m10_c4 lw_m10_c5
let errs = errs + (lw_m10_c1 lt 0.5)
let errs = errs + (lw_m10_c2 lt 0.5)
let errs = errs + (lw_m10_c3 lt 0.5)
let errs = errs + (lw_m10_c4 lt 0.5)
let errs = errs + (lw_m10_c5 lt 0.5)
meas tran ur_m10 when v(up_m10)=h rise=1 td=12.5n
meas tran uf_m10 when v(up_m10)=h fall=1 td=ur_m10
meas tran dr_m10 when v(dn_m10)=h rise=1 td=12.5n
meas tran df_m10 when v(dn_m10)=h fall=1 td=dr_m10
let wu = uf_m10-ur_m10
let wd = df_m10-dr_m10
let wmax_m10_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_m10_ps
meas tran lw_p20_c0 find v(inwin_p20) at=3n
let lw_p20_c0 = lw_p20_c0/vdd0
meas tran lw_p20_c1 find v(inwin_p20) at=7n
let lw_p20_c1 = lw_p20_c1/vdd0
meas tran lw_p20_c2 find v(inwin_p20) at=11n
let lw_p20_c2 = lw_p20_c2/vdd0
meas tran lw_p20_c3 find v(inwin_p20) at=15n
let lw_p20_c3 = lw_p20_c3/vdd0
meas tran lw_p20_c4 find v(inwin_p20) at=19n
let lw_p20_c4 = lw_p20_c4/vdd0
meas tran lw_p20_c5 find v(inwin_p20) at=23n
let lw_p20_c5 = lw_p20_c5/vdd0
print lw_p20_c0 lw_p20_c1 lw_p20_c2 lw_p20_c3 lw_p20_c4 lw_p20_c5
meas tran ur_p20 when v(up_p20)=h rise=1 td=12.5n
meas tran uf_p20 when v(up_p20)=h fall=1 td=ur_p20
meas tran dr_p20 when v(dn_p20)=h rise=1 td=12.5n
meas tran df_p20 when v(dn_p20)=h fall=1 td=dr_p20
let wu = uf_p20-ur_p20
let wd = df_p20-dr_p20
let wmax_p20_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_p20_ps
meas tran lw_m20_c0 find v(inwin_m20) at=3n
let lw_m20_c0 = lw_m20_c0/vdd0
meas tran lw_m20_c1 find v(inwin_m20) at=7n
let lw_m20_c1 = lw_m20_c1/vdd0
meas tran lw_m20_c2 find v(inwin_m20) at=11n
let lw_m20_c2 = lw_m20_c2/vdd0
meas tran lw_m20_c3 find v(inwin_m20) at=15n
let lw_m20_c3 = lw_m20_c3/vdd0
meas tran lw_m20_c4 find v(inwin_m20) at=19n
let lw_m20_c4 = lw_m20_c4/vdd0
meas tran lw_m20_c5 find v(inwin_m20) at=23n
let lw_m20_c5 = lw_m20_c5/vdd0
print lw_m20_c0 lw_m20_c1 lw_m20_c2 lw_m20_c3 lw_m20_c4 lw_m20_c5
meas tran ur_m20 when v(up_m20)=h rise=1 td=12.5n
meas tran uf_m20 when v(up_m20)=h fall=1 td=ur_m20
meas tran dr_m20 when v(dn_m20)=h rise=1 td=12.5n
meas tran df_m20 when v(dn_m20)=h fall=1 td=dr_m20
let wu = uf_m20-ur_m20
let wd = df_m20-dr_m20
let wmax_m20_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_m20_ps
meas tran lw_p30_c0 find v(inwin_p30) at=3n
let lw_p30_c0 = lw_p30_c0/vdd0
meas tran lw_p30_c1 find v(inwin_p30) at=7n
let lw_p30_c1 = lw_p30_c1/vdd0
meas tran lw_p30_c2 find v(inwin_p30) at=11n
let lw_p30_c2 = lw_p30_c2/vdd0
meas tran lw_p30_c3 find v(inwin_p30) at=15n
let lw_p30_c3 = lw_p30_c3/vdd0
meas tran lw_p30_c4 find v(inwin_p30) at=19n
let lw_p30_c4 = lw_p30_c4/vdd0
meas tran lw_p30_c5 find v(inwin_p30) at=23n
let lw_p30_c5 = lw_p30_c5/vdd0
print lw_p30_c0 lw_p30_c1 lw_p30_c2 lw_p30_c3 lw_p30_c4 lw_p30_c5
meas tran ur_p30 when v(up_p30)=h rise=1 td=12.5n
meas tran uf_p30 when v(up_p30)=h fall=1 td=ur_p30
meas tran dr_p30 when v(dn_p30)=h rise=1 td=12.5n
meas tran df_p30 when v(dn_p30)=h fall=1 td=dr_p30
let wu = uf_p30-ur_p30
let wd = df_p30-dr_p30
let wmax_p30_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_p30_ps
meas tran lw_m30_c0 find v(inwin_m30) at=3n
let lw_m30_c0 = lw_m30_c0/vdd0
meas tran lw_m30_c1 find v(inwin_m30) at=7n
let lw_m30_c1 = lw_m30_c1/vdd0
meas tran lw_m30_c2 find v(inwin_m30) at=11n
let lw_m30_c2 = lw_m30_c2/vdd0
meas tran lw_m30_c3 find v(inwin_m30) at=15n
let lw_m30_c3 = lw_m30_c3/vdd0
meas tran lw_m30_c4 find v(inwin_m30) at=19n
let lw_m30_c4 = lw_m30_c4/vdd0
meas tran lw_m30_c5 find v(inwin_m30) at=23n
let lw_m30_c5 = lw_m30_c5/vdd0
print lw_m30_c0 lw_m30_c1 lw_m30_c2 lw_m30_c3 lw_m30_c4 lw_m30_c5
meas tran ur_m30 when v(up_m30)=h rise=1 td=12.5n
meas tran uf_m30 when v(up_m30)=h fall=1 td=ur_m30
meas tran dr_m30 when v(dn_m30)=h rise=1 td=12.5n
meas tran df_m30 when v(dn_m30)=h fall=1 td=dr_m30
let wu = uf_m30-ur_m30
let wd = df_m30-dr_m30
let wmax_m30_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_m30_ps
meas tran lw_p40_c0 find v(inwin_p40) at=3n
let lw_p40_c0 = lw_p40_c0/vdd0
meas tran lw_p40_c1 find v(inwin_p40) at=7n
let lw_p40_c1 = lw_p40_c1/vdd0
meas tran lw_p40_c2 find v(inwin_p40) at=11n
let lw_p40_c2 = lw_p40_c2/vdd0
meas tran lw_p40_c3 find v(inwin_p40) at=15n
let lw_p40_c3 = lw_p40_c3/vdd0
meas tran lw_p40_c4 find v(inwin_p40) at=19n
let lw_p40_c4 = lw_p40_c4/vdd0
meas tran lw_p40_c5 find v(inwin_p40) at=23n
let lw_p40_c5 = lw_p40_c5/vdd0
print lw_p40_c0 lw_p40_c1 lw_p40_c2 lw_p40_c3 lw_p40_c4 lw_p40_c5
let errs = errs + (lw_p40_c1 gt 0.5)
let errs = errs + (lw_p40_c2 gt 0.5)
let errs = errs + (lw_p40_c3 gt 0.5)
let errs = errs + (lw_p40_c4 gt 0.5)
let errs = errs + (lw_p40_c5 gt 0.5)
meas tran ur_p40 when v(up_p40)=h rise=1 td=12.5n
meas tran uf_p40 when v(up_p40)=h fall=1 td=ur_p40
meas tran dr_p40 when v(dn_p40)=h rise=1 td=12.5n
meas tran df_p40 when v(dn_p40)=h fall=1 td=dr_p40
let wu = uf_p40-ur_p40
let wd = df_p40-dr_p40
let wmax_p40_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_p40_ps
meas tran lw_m40_c0 find v(inwin_m40) at=3n
let lw_m40_c0 = lw_m40_c0/vdd0
meas tran lw_m40_c1 find v(inwin_m40) at=7n
let lw_m40_c1 = lw_m40_c1/vdd0
meas tran lw_m40_c2 find v(inwin_m40) at=11n
let lw_m40_c2 = lw_m40_c2/vdd0
meas tran lw_m40_c3 find v(inwin_m40) at=15n
let lw_m40_c3 = lw_m40_c3/vdd0
meas tran lw_m40_c4 find v(inwin_m40) at=19n
let lw_m40_c4 = lw_m40_c4/vdd0
meas tran lw_m40_c5 find v(inwin_m40) at=23n
let lw_m40_c5 = lw_m40_c5/vdd0
print lw_m40_c0 lw_m40_c1 lw_m40_c2 lw_m40_c3 lw_m40_c4 lw_m40_c5
let errs = errs + (lw_m40_c1 gt 0.5)
let errs = errs + (lw_m40_c2 gt 0.5)
let errs = errs + (lw_m40_c3 gt 0.5)
let errs = errs + (lw_m40_c4 gt 0.5)
let errs = errs + (lw_m40_c5 gt 0.5)
meas tran ur_m40 when v(up_m40)=h rise=1 td=12.5n
meas tran uf_m40 when v(up_m40)=h fall=1 td=ur_m40
meas tran dr_m40 when v(dn_m40)=h rise=1 td=12.5n
meas tran df_m40 when v(dn_m40)=h fall=1 td=dr_m40
let wu = uf_m40-ur_m40
let wd = df_m40-dr_m40
let wmax_m40_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_m40_ps
meas tran lw_p500_c0 find v(inwin_p500) at=3n
let lw_p500_c0 = lw_p500_c0/vdd0
meas tran lw_p500_c1 find v(inwin_p500) at=7n
let lw_p500_c1 = lw_p500_c1/vdd0
meas tran lw_p500_c2 find v(inwin_p500) at=11n
let lw_p500_c2 = lw_p500_c2/vdd0
meas tran lw_p500_c3 find v(inwin_p500) at=15n
let lw_p500_c3 = lw_p500_c3/vdd0
meas tran lw_p500_c4 find v(inwin_p500) at=19n
let lw_p500_c4 = lw_p500_c4/vdd0
meas tran lw_p500_c5 find v(inwin_p500) at=23n
let lw_p500_c5 = lw_p500_c5/vdd0
print lw_p500_c0 lw_p500_c1 lw_p500_c2 lw_p500_c3 lw_p500_c4 lw_p500_c5
let errs = errs + (lw_p500_c1 gt 0.5)
let errs = errs + (lw_p500_c2 gt 0.5)
let errs = errs + (lw_p500_c3 gt 0.5)
let errs = errs + (lw_p500_c4 gt 0.5)
let errs = errs + (lw_p500_c5 gt 0.5)
meas tran ur_p500 when v(up_p500)=h rise=1 td=12.5n
meas tran uf_p500 when v(up_p500)=h fall=1 td=ur_p500
meas tran dr_p500 when v(dn_p500)=h rise=1 td=12.5n
meas tran df_p500 when v(dn_p500)=h fall=1 td=dr_p500
let wu = uf_p500-ur_p500
let wd = df_p500-dr_p500
let wmax_p500_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_p500_ps
meas tran lw_m500_c0 find v(inwin_m500) at=3n
let lw_m500_c0 = lw_m500_c0/vdd0
meas tran lw_m500_c1 find v(inwin_m500) at=7n
let lw_m500_c1 = lw_m500_c1/vdd0
meas tran lw_m500_c2 find v(inwin_m500) at=11n
let lw_m500_c2 = lw_m500_c2/vdd0
meas tran lw_m500_c3 find v(inwin_m500) at=15n
let lw_m500_c3 = lw_m500_c3/vdd0
meas tran lw_m500_c4 find v(inwin_m500) at=19n
let lw_m500_c4 = lw_m500_c4/vdd0
meas tran lw_m500_c5 find v(inwin_m500) at=23n
let lw_m500_c5 = lw_m500_c5/vdd0
print lw_m500_c0 lw_m500_c1 lw_m500_c2 lw_m500_c3 lw_m500_c4 lw_m500_c5
let errs = errs + (lw_m500_c1 gt 0.5)
let errs = errs + (lw_m500_c2 gt 0.5)
let errs = errs + (lw_m500_c3 gt 0.5)
let errs = errs + (lw_m500_c4 gt 0.5)
let errs = errs + (lw_m500_c5 gt 0.5)
meas tran ur_m500 when v(up_m500)=h rise=1 td=12.5n
meas tran uf_m500 when v(up_m500)=h fall=1 td=ur_m500
meas tran dr_m500 when v(dn_m500)=h rise=1 td=12.5n
meas tran df_m500 when v(dn_m500)=h fall=1 td=dr_m500
let wu = uf_m500-ur_m500
let wd = df_m500-dr_m500
let wmax_m500_ps = 1e12*(wu+wd+abs(wu-wd))/2
print wmax_m500_ps
meas tran lw_step_c0 find v(inwin_step) at=3n
let lw_step_c0 = lw_step_c0/vdd0
meas tran lw_step_c1 find v(inwin_step) at=7n
let lw_step_c1 = lw_step_c1/vdd0
meas tran lw_step_c2 find v(inwin_step) at=11n
let lw_step_c2 = lw_step_c2/vdd0
meas tran lw_step_c3 find v(inwin_step) at=15n
let lw_step_c3 = lw_step_c3/vdd0
meas tran lw_step_c4 find v(inwin_step) at=19n
let lw_step_c4 = lw_step_c4/vdd0
meas tran lw_step_c5 find v(inwin_step) at=23n
let lw_step_c5 = lw_step_c5/vdd0
print lw_step_c0 lw_step_c1 lw_step_c2 lw_step_c3 lw_step_c4 lw_step_c5
let errs = errs + (lw_step_c1 gt 0.5)
let errs = errs + (lw_step_c2 lt 0.5)
let errs = errs + (lw_step_c3 lt 0.5)
let errs = errs + (lw_step_c4 lt 0.5)
let errs = errs + (lw_step_c5 lt 0.5)
let lockwin_errors = errs
print lockwin_errors
rusage all
.endc
