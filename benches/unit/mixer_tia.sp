* zq_mixer + zq_tia (+ zq_oscan, as in the path): conversion from tap timing
* error to TIA output.  LO and RF are full-swing 4 GHz squares (15 ps edges),
* RF delayed by (90 + phi)/360 of a period; phi > 0 is a tap that runs fast
* (the phase across a fixed quarter-period delay grows with frequency,
* dphi = (pi/2) df/f).  The slope of vd = outp - outn, read between LO-cycle
* boundaries 0.25 and 1.25 ns (ripple cancels), against phi gives the
* conversion per ps of accumulated timing error: rate df/f = phi/90, so
* conv = d(slope)/d(phi/90) / 1000 in mV/ps.  RF sits at vdd/2 for the
* operating point (a static differential RF would put (vdd/2)/(R + Ron),
* several hundred uA, into the TIA).
* At phi = 0 the ripple at 2 x the LO frequency is printed at the TIA's
* inputs (if_ripple_mv) and outputs (out_ripple_mv, what the VGA's input
* pair sees), peak to peak over the last two LO cycles, and the largest
* forward bias of a switch PMOS's IF-side junction to its body (the body is
* tied to the RF-side terminal; jfwd_mv = max of v(ifp) - v(ap)).
* Time step 5 ps = 50 steps a cycle.  zq_oscan's 7 MHz high-pass lowers the
* slope by about 3 % in this window (exp(-0.75 ns / 21 ns)).
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Vlop lop 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
Vlon lon 0 pulse({vdd} 0 0 15p 15p 110p 250p)
Vsqp rsqp 0 pulse(0 1 62.5p 15p 15p 110p 250p)
Vsqn rsqn 0 pulse(1 0 62.5p 15p 15p 110p 250p)
Brfp rfpx 0 V = time < 1f ? {vdd/2} : {vdd}*v(rsqp)
Brfn rfnx 0 V = time < 1f ? {vdd/2} : {vdd}*v(rsqn)
Vmp rfpx rfp 0
Vmn rfnx rfn 0
Xm lop lon rfp rfn ip in 0 zq_mixer
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep nb zq_oscan
Cw_lop lop 0 {cwire}
Cw_lon lon 0 {cwire}
Cw_rfp rfp 0 {cwire}
Cw_rfn rfn 0 {cwire}
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
* zq_oscan's integrator output: no replica here, so the delay loop is open
Cw_vrep vrep 0 {cwire}
.control
* phi = 0 degrees
alter @vsqp[pulse] = [ 0 1 6.250000e-11 15e-12 15e-12 110e-12 250e-12 ]
alter @vsqn[pulse] = [ 1 0 6.250000e-11 15e-12 15e-12 110e-12 250e-12 ]
tran 5p 1.3n
let vd = v(op)-v(on)
meas tran va_p0 find vd at=0.25n
meas tran vb_p0 find vd at=1.25n
let slope_p0 = (vb_p0 - va_p0)*1000
print slope_p0
set s_p0 = "$&slope_p0"
let p_tia_osc_mw = 1000*mean(-i(Vdd)*v(vdd))
let p_mixer_mw = 1000*mean(i(Vmp)*v(rfpx) + i(Vmn)*v(rfnx))
let vdi = v(ip)-v(in)
meas tran vdi_max max vdi from=0.75n to=1.25n
meas tran vdi_min min vdi from=0.75n to=1.25n
let if_ripple_mv = 1000*(vdi_max - vdi_min)
meas tran vd_max max vd from=0.75n to=1.25n
meas tran vd_min min vd from=0.75n to=1.25n
let out_ripple_mv = 1000*(vd_max - vd_min)
let vjf = v(ip)-v(xm.ap)
meas tran vjf_max max vjf from=0.75n to=1.25n
let jfwd_mv = 1000*vjf_max
print p_tia_osc_mw p_mixer_mw if_ripple_mv out_ripple_mv jfwd_mv
rusage all
* phi = 1 degrees
alter @vsqp[pulse] = [ 0 1 6.319444e-11 15e-12 15e-12 110e-12 250e-12 ]
alter @vsqn[pulse] = [ 1 0 6.319444e-11 15e-12 15e-12 110e-12 250e-12 ]
tran 5p 1.3n
let vd = v(op)-v(on)
meas tran va_p1 find vd at=0.25n
meas tran vb_p1 find vd at=1.25n
let slope_p1 = (vb_p1 - va_p1)*1000
print slope_p1
set s_p1 = "$&slope_p1"
* phi = -1 degrees
alter @vsqp[pulse] = [ 0 1 6.180556e-11 15e-12 15e-12 110e-12 250e-12 ]
alter @vsqn[pulse] = [ 1 0 6.180556e-11 15e-12 15e-12 110e-12 250e-12 ]
tran 5p 1.3n
let vd = v(op)-v(on)
meas tran va_m1 find vd at=0.25n
meas tran vb_m1 find vd at=1.25n
let slope_m1 = (vb_m1 - va_m1)*1000
print slope_m1
set s_m1 = "$&slope_m1"
* phi = 5 degrees
alter @vsqp[pulse] = [ 0 1 6.597222e-11 15e-12 15e-12 110e-12 250e-12 ]
alter @vsqn[pulse] = [ 1 0 6.597222e-11 15e-12 15e-12 110e-12 250e-12 ]
tran 5p 1.3n
let vd = v(op)-v(on)
meas tran va_p5 find vd at=0.25n
meas tran vb_p5 find vd at=1.25n
let slope_p5 = (vb_p5 - va_p5)*1000
print slope_p5
set s_p5 = "$&slope_p5"
* phi = -5 degrees
alter @vsqp[pulse] = [ 0 1 5.902778e-11 15e-12 15e-12 110e-12 250e-12 ]
alter @vsqn[pulse] = [ 1 0 5.902778e-11 15e-12 15e-12 110e-12 250e-12 ]
tran 5p 1.3n
let vd = v(op)-v(on)
meas tran va_m5 find vd at=0.25n
meas tran vb_m5 find vd at=1.25n
let slope_m5 = (vb_m5 - va_m5)*1000
print slope_m5
set s_m5 = "$&slope_m5"
* conversion: slope per unit of df/f (= phi/90), in mV/ps
let conv5_mv_per_ps = ($s_p5 - $s_m5)/(10/90)/1000
let conv1_mv_per_ps = ($s_p1 - $s_m1)/(2/90)/1000
let lin_5_vs_1_pct = 100*(conv5_mv_per_ps/conv1_mv_per_ps - 1)
let asym_5_pct = 100*($s_p5 + $s_m5 - 2*$s_p0)/($s_p5 - $s_m5)
print conv5_mv_per_ps conv1_mv_per_ps lin_5_vs_1_pct asym_5_pct
.endc
