* zq_cp: up and down currents into a voltage source at out, out = 0.20 .. 0.50 V (DC).
* Xu has up on (up=1, upb=0) and dn off; Xd has dn on and up off; dum is held at out
* by an ideal source here (zq_cpamp's tracking is measured by cpamp_track.sp).
* Bias from zq_bias. Mismatch = (Iup - Idn) / mean, worst over out = 0.20 .. 0.50 V
* (mismatch_max_pct) and over the corner's control window 0.20 .. vdd - 0.20 V
* (mismatch_win_pct: to 0.465 V at ss, 0.535 V at ff).
Vd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Vo o 0 0.35
Vou ou o 0
Vod od o 0
Xu vdd 0 vdd 0 0 vdd ou o vdd nb pb zq_cp
Xd vdd 0 0 vdd vdd 0 od o vdd nb pb zq_cp
* en = 0 copy with up and dn both on: out must get no current
Voe oe o 0
Xe vdd 0 vdd 0 vdd 0 oe o 0 nb pb zq_cp
.nodeset v(nb)=0.37 v(pb)=0.3
.control
dc Vo 0.2 0.55 0.005
let wtop = v(vdd)[0] - 0.2
let iup = i(Vou)
let idn = -i(Vod)
let mm = 200*(iup-idn)/(iup+idn)
let mmabs = abs(mm)
meas dc mismatch_max_pct max mmabs from=0.2 to=0.5
meas dc mismatch_win_pct max mmabs from=0.2 to=$&wtop
meas dc icp_up_min find iup at=0.2
meas dc icp_up_mid find iup at=0.35
meas dc icp_dn_mid find idn at=0.35
meas dc ioff_max max i(Voe)
let icp_ua = 1e6*icp_up_mid
let icp_dn_ua = 1e6*icp_dn_mid
let en0_out_na = 1e9*ioff_max
print mismatch_max_pct mismatch_win_pct icp_ua icp_dn_ua en0_out_na
let dr = v(xu.r)-v(o)
let vg = v(xu.g)
print mm dr vg
.endc
