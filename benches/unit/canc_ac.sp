* DR-4 and S1: the cancellation path from mixer current to the TIA output,
* to vrep and to vcan, with the slow delay loop closed.
* The mixer sits static (LO high, RF at vdd/2), so the TIA inputs see its
* resistors and IF capacitors as in operation; zq_tia; zq_oscan (its
* proportional pair with Cf: the high-pass pole; its integrator drives
* vrep); zq_vga at code 32 drives vcan into 5 fF.  vrep drives the vcan
* inputs of two idle k=4 zq_dcell (the replica's load).  The replica and
* the mixer in operation are linearised (a bench may use controlled
* sources, a cell may not): a differential current gmix (vrep - vcan0) into
* ip/in, gmix the slope of the mixer's mean current against vrep at the
* null of benches/unit/replica_loop_rf.sp in the corner's 4.0 GHz band
* (picked below from vdd).  Plus a DC current i0 (the mixer's DC at
* vrep = nb) for the range.
* Copy 1 (loop closed): an AC current (0.5 A into ip, 0.5 A out of in) into
* the TIA inputs as the mixer's output would.  Copy 2: the same circuit with the
* delay loop broken for AC at the linearised source's control (a 1 MH
* inductor keeps it closed at DC): its TIA response is the one without the
* delay loop (the high-pass pole f_hp, from the -3 dB point of the
* transimpedance), and -(vrep2 - vcan0) for 1 V at the break is the loop gain:
* the delay loop's unity-gain frequency f_u and phase margin.
* Figures: f_hp_mhz, rt_kohm (the transimpedance below the pole), f_u_mhz,
* pm_deg, ratio_hp_u = f_hp/f_u (>= 10 wanted), peak_db (the largest
* |closed/open| of the TIA response, i.e. 1/|1 + L|, over 0 dB: the delay
* loop's peaking), vrep_peak_db (|vrep / mixer current| over its value at
* 1 kHz), hf_peak_tia_db / hf_peak_db (above 60 MHz, as before),
* the range of vrep (vrep_lo, vrep_hi: the extremes reached while the TIA's
* output difference stays within 3 mV of its value at i0 = 0) and the
* noise of vrep and of the integrator's output c over 5-125 MHz (uV rms, and
* in fs of replica delay with the replica's ps/V kd at the null).
* gmix (uA/V) and kd (ps/V) by corner, from replica_loop_rf (band 5 / 2 / 10).
.param gtt=2102u gss=1207u gff=2668u
.param kdtt=170 kdss=138 kdff=155
.param gmix={vdd < 0.69 ? gss : (vdd > 0.72 ? gff : gtt)}
.param kdps={vdd < 0.69 ? kdss : (vdd > 0.72 ? kdff : kdtt)}
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Rm1 vdd vc0 {200k*rfac}
Rm2 vc0 0 {200k*rfac}
Vlop lop 0 {vdd}
Vlon lon 0 0
Vrf rf 0 {vdd/2}
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 {vdd}
Vlo lo 0 0
Vkd kdn 0 {kdps}
* vcan0 as zq_core makes it (the replica loop's references return to it)
Xvcr nb 0 vcz 0 vdd zq_vcref
* copy 1: the delay loop closed
Xm lop lon rf rf ip in 0 zq_mixer
Iin in ip dc 0 ac 0.5
Gp 0 ip vrep vcz {gmix/2}
Gn in 0 vrep vcz {gmix/2}
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep vcz zq_oscan
Xr1 vdd 0 vdd lo r1p r1n vc0 vc0 vrep 0 lo lo lo lo zq_dcell k=4
Xr2 vdd 0 r1p r1n r2p r2n vc0 vc0 vrep 0 lo lo lo lo zq_dcell k=4
Xv vdd 0 op on vcan vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl vcan 0 5f
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
Cw_vcan vcan 0 {cwire}
Cw_vrep vrep 0 {cwire}
Cw_r1p r1p 0 {cwire}
Cw_r1n r1n 0 {cwire}
Cw_r2p r2p 0 {cwire}
Cw_r2n r2n 0 {cwire}
* copy 2 (its own vcan0): the delay loop broken for AC at the source's
* control z, which follows vrep2 - vcan0 only at DC
Xm2 lop lon rf rf ip2 in2 0 zq_mixer
Iin2 in2 ip2 dc 0 ac 0.5
Xvcr2 nb 0 vcz2 0 vdd zq_vcref
Ed2 d2 0 vrep2 vcz2 1
Gp2 0 ip2 z 0 {gmix/2}
Gn2 in2 0 z 0 {gmix/2}
Lbrk d2 z 1e6
Cbrk z zt 1
Vt zt 0 dc 0 ac 0
Xt2 vdd 0 ip2 in2 op2 on2 nb zq_tia
Xo2 vdd 0 op2 on2 ip2 in2 nb vrep2 vcz2 zq_oscan
Xr3 vdd 0 vdd lo r3p r3n vc0 vc0 vrep2 0 lo lo lo lo zq_dcell k=4
Xr4 vdd 0 r3p r3n r4p r4n vc0 vc0 vrep2 0 lo lo lo lo zq_dcell k=4
Cw_ip2 ip2 0 {cwire}
Cw_in2 in2 0 {cwire}
Cw_op2 op2 0 {cwire}
Cw_on2 on2 0 {cwire}
Cw_vrep2 vrep2 0 {cwire}
Cw_r3p r3p 0 {cwire}
Cw_r3n r3n 0 {cwire}
Cw_r4p r4p 0 {cwire}
Cw_r4n r4n 0 {cwire}
.control
op
let in_cm = (v(ip)+v(in))/2
let out_cm = (v(op)+v(on))/2
let out_diff_mv = 1000*(v(op)-v(on))
let vcan_off_mv = 1000*(v(vcan)-v(vc0))
let vrep_v = v(vrep)
let vrep_nb_mv = 1000*(v(vrep)-v(nb))
let c_v = v(xo.c)
let nb_v = v(nb)
print in_cm out_cm out_diff_mv vcan_off_mv vrep_v vrep_nb_mv c_v nb_v
let kdv = v(kdn)
let vd0 = v(op)-v(on)
set kds = "$&kdv"
set vd0s = "$&vd0"
* the TIA with the proportional path only (copy 2, current in)
ac dec 50 1e3 1e10
let zo = v(op2)-v(on2)
let zdb = db(zo)
meas ac z0db find zdb at=1e4
let z3 = z0db - 3
meas ac f_hp when zdb=z3 fall=1
let f_hp_mhz = f_hp/1e6
let rt_kohm = 10^(z0db/20)/1000
* the closed response against it: 1/|1 + L|
let zc = v(op)-v(on)
let sdb = db(zc) - zdb
meas ac smax max sdb from=1e3 to=1e9
let peak_db = smax*(smax gt 0)
* vrep against the mixer current: the loop's low-pass, its peaking over
* its value at 1 kHz
let vrdb = db(v(vrep))
meas ac vr0 find vrdb at=1e3
meas ac vrmax max vrdb from=1e3 to=1e9
let vrep_peak_db = vrmax - vr0
print f_hp_mhz rt_kohm peak_db vrep_peak_db
* above 60 MHz: the TIA loop's and the VGA's peaking over the plateau
let h = v(vcan)
let n = mag(h)*frequency
meas ac nplat find n at=60e6
let nd = mag(zc)*frequency
meas ac ndplat find nd at=60e6
meas ac ndmax max nd from=60e6 to=1e10
let hf_peak_tia_db = 20*log10(ndmax/ndplat)
meas ac nhmax max n from=60e6 to=1e10
let hf_peak_db = 20*log10(nhmax/nplat)
let k_mv_per_ua_ns = ndplat*2*pi*1e-9*1e3*1e-6
print hf_peak_tia_db hf_peak_db k_mv_per_ua_ns
set fhps = "$&f_hp"
destroy all
* the loop gain at the break: 1 V in at zt, L = -(vrep2 - vcan0)
alter iin2 ac = 0
alter iin ac = 0
alter vt ac = 1
ac dec 50 1e3 1e9
let lg = -v(d2)
let ldb = db(lg)
meas ac f_u when ldb=0 fall=1
let lph = 180/pi*cph(lg)
meas ac ph_u find lph at=f_u
let pm_deg = 180 + ph_u
let f_u_mhz = f_u/1e6
meas ac l_10khz_db find ldb at=1e4
let ratio_hp_u = $fhps/f_u
print f_u_mhz pm_deg ratio_hp_u
destroy all
alter vt ac = 0
alter iin ac = 0.5
* noise of vrep and of the integrator's output c over 5-125 MHz, loop closed
noise v(vrep,vcz) iin dec 50 5e6 125e6
setplot noise2
let noise_vrep_uv = onoise_total*1e6
let fs_vrep = onoise_total*1e3*$kds
print noise_vrep_uv fs_vrep
setplot const
destroy all
noise v(xo.c,vcz) iin dec 50 5e6 125e6
setplot noise2
let noise_c_uv = onoise_total*1e6
let fs_c = onoise_total*1e3*$kds
print noise_c_uv fs_c
setplot const
destroy all
* the range: a DC current stepped each way (positive into ip: the replica
* too short, vrep falls); vrep's extremes while the TIA's output difference
* stays within 3 mV (and 1 mV) of its value with none
dc iin -1200u 1200u 4u
let dev = abs(v(op) - v(on) - $vd0s)
meas dc ineg when dev=0.003 fall=1
meas dc ipos when dev=0.003 rise=last
meas dc vrep_hi find v(vrep) at=ineg
meas dc vrep_lo find v(vrep) at=ipos
let ineg_ua = 2e6*ineg
let ipos_ua = 2e6*ipos
print vrep_lo vrep_hi ineg_ua ipos_ua
* the same within 1 mV
meas dc ineg1 when dev=0.001 fall=1
meas dc ipos1 when dev=0.001 rise=last
meas dc vrep_hi1 find v(vrep) at=ineg1
meas dc vrep_lo1 find v(vrep) at=ipos1
print vrep_lo1 vrep_hi1
.endc
