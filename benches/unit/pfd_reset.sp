* zq_pfd: reset pulse (ref and fb aligned) and up/dn widths for fb lagging 20 ps and 200 ps.
* Three PFDs side by side, ref and fb 250 MHz CMOS with 20 ps edges, outputs loaded
* by the pump's switch gates (about 1 fF each, modelled as 1 fF).
* Pulse widths are measured at vdd/2 on the second cycle (cycle 1 settles the states).
.param tper=4n tr=20p
Vd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n {tr} {tr} {tper/2-tr} {tper})
Vf0 fb0 0 pulse(0 {vdd} 1n {tr} {tr} {tper/2-tr} {tper})
Vf1 fb1 0 pulse(0 {vdd} 1.02n {tr} {tr} {tper/2-tr} {tper})
Vf2 fb2 0 pulse(0 {vdd} 1.2n {tr} {tr} {tper/2-tr} {tper})
X0 vdd 0 ref fb0 up0 upb0 dn0 dnb0 zq_pfd
X1 vdd 0 ref fb1 up1 upb1 dn1 dnb1 zq_pfd
X2 vdd 0 ref fb2 up2 upb2 dn2 dnb2 zq_pfd
C0a up0 0 1f
C0b upb0 0 1f
C0c dn0 0 1f
C0d dnb0 0 1f
C1a up1 0 1f
C1b upb1 0 1f
C1c dn1 0 1f
C1d dnb1 0 1f
C2a up2 0 1f
C2b upb2 0 1f
C2c dn2 0 1f
C2d dnb2 0 1f
* the PFD's DC state is bistable: the transient starts from zero (uic) and settles in the first cycle
.control
tran 1p 6n uic
let h = vdd/2
meas tran t_uprise when v(up0)=h rise=1 td=4.5n
meas tran t_upfall when v(up0)=h fall=1 td=4.5n
meas tran t_dnrise when v(dn0)=h rise=1 td=4.5n
meas tran t_dnfall when v(dn0)=h fall=1 td=4.5n
let reset_ps = 1e12*(min(vector(t_upfall),vector(t_dnfall)) - t_dnrise)
meas tran t_ubfall when v(upb0)=h fall=1 td=4.5n
meas tran t_ubrise when v(upb0)=h rise=1 td=4.5n
let upskew_rise_ps = 1e12*(t_ubfall - t_uprise)
let upskew_fall_ps = 1e12*(t_ubrise - t_upfall)
meas tran t_dbfall when v(dnb0)=h fall=1 td=4.5n
let dnskew_rise_ps = 1e12*(t_dbfall - t_dnrise)
let reset_up_ps = 1e12*(t_upfall - t_uprise)
let reset_dn_ps = 1e12*(t_dnfall - t_dnrise)
print reset_up_ps reset_dn_ps upskew_rise_ps upskew_fall_ps dnskew_rise_ps
meas tran a1 when v(up1)=h rise=1 td=4.5n
meas tran b1 when v(up1)=h fall=1 td=4.5n
meas tran c1 when v(dn1)=h rise=1 td=4.5n
meas tran d1 when v(dn1)=h fall=1 td=4.5n
let up20_ps = 1e12*(b1-a1)
let dn20_ps = 1e12*(d1-c1)
meas tran a2 when v(up2)=h rise=1 td=4.5n
meas tran b2 when v(up2)=h fall=1 td=4.5n
meas tran c2 when v(dn2)=h rise=1 td=4.5n
meas tran d2 when v(dn2)=h fall=1 td=4.5n
let up200_ps = 1e12*(b2-a2)
let dn200_ps = 1e12*(d2-c2)
print up20_ps dn20_ps up200_ps dn200_ps
rusage all
.endc
