* S1, mismatch: the slow delay loop closed at its operating point, one
* seed a run (the seed from the run's header: SIGNOFF_SEED=N python3
* benches/unit.py replica_loop_mm --corner C; mmsig = 15 mV for 2 fins, every
* device's delvtrand as the cells draw it).  One netlist, so every device
* draws its value once for both parts:
*  part A: ring, loads, zq_rdelay and zq_mixer as in replica_loop_rf.sp
*   (the corner's 4.0 GHz band: tt 5, ss 2, ff 10), the mixer's outputs
*   held at part B's TIA input level, vrep = vcan0 + a source's offset;
*  part B: zq_tia and zq_oscan with a static zq_mixer (LO high, RF at
*   vdd/2: its resistors load the TIA's inputs as in operation) and, for
*   the replica and mixer, a linear source gnom (vrepb - nbb) into ip/in.
* At DC the integrator leaves the TIA's output difference at its OTA's
* offset, which takes a fixed differential current iinj from the mixer
* (the proportional pair's and the resistors' currents at that point):
* part B's .op gives iinj (= gnom (vrepb - nbb), whatever gnom) and the
* TIA's input level.  The loop's operating point is the vrep where part
* A's mean mixer current (four tap cycles after 1.6 ns) equals iinj: a
* run at a start offset near the nominal null of replica_loop_rf (-20 / 0 /
* -45 mV at tt / ss / ff), one at the step a nominal slope (1.2 / 0.5 /
* 1.5 uA/mV) gives, a secant step, and a last run there for the residual.
* Figures: vd_mv (the TIA's output difference at the operating point),
* iinj_ua, nb_a (vcan0's source level), vrep_v (absolute) and vrep_off_mv (from vcan0), the residual
* current after the secant (uA) and the replica's delay there (rising edges) against T/4.
.param mmsig=15m qr=1 vif={vdd/2}
.param gnom={vdd < 0.69 ? 640u : (vdd > 0.72 ? 1100u : 870u)}
.include $ROOT/analog/zq_ring.sp
.include $ROOT/analog/zq_rdelay.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd*qr}
Vrd vddrd 0 {vdd*qr}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
* vcan0 at the corner's nominal nb (zq_bias, benches/unit/bias_vcref.sp):
* zq_bias's own mismatch moves nb, and with it every vcan leg of ring and
* replica alike, by tens of mV (seeds 1-7 at ss: -113 to +45 mV); with no
* PLL here the ring's frequency would follow it, so the bias is held
* nominal and the seeds show the path's own mismatch
Vnb nb 0 {vdd < 0.69 ? 0.3771 : (vdd > 0.72 ? 0.3644 : 0.3693)}
Xvcr nb 0 vcan0 0 vddq zq_vcref
Cw_vcan0 vcan0 0 {cwire}
* vrep: vcan0 plus the offset under test
Vrep vrep vcan0 0
Cw_vrep vrep 0 {cwire}
Vifp ifp 0 {vif}
Vifn ifn 0 {vif}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XRD vddrd 0 p1 n1 tp tn op on vc vtrk vcan0 vrep b0 b1 b2 b3 zq_rdelay
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
Xmix tp tn op on ifp ifn 0 zq_mixer
Cw_p0 p0 0 {cwire}
Cw_n0 n0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_n3 n3 0 {cwire}
Cw_lp0 lp0 0 {cwire}
Cw_ln0 ln0 0 {cwire}
Cw_lp2 lp2 0 {cwire}
Cw_ln2 ln2 0 {cwire}
Cw_lp3 lp3 0 {cwire}
Cw_ln3 ln3 0 {cwire}
Cw_tp tp 0 {cwire}
Cw_tn tn 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
* part B
Vdb vddb 0 {vdd}
Ibb vddb nbb 10u
Nbub nbb nbb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nbb)=0.37
Vlop lopb 0 {vdd}
Vlon lonb 0 0
Vrfb rfb 0 {vdd/2}
Xmb lopb lonb rfb rfb ipb inb 0 zq_mixer
Gpb 0 ipb vrepb nbb {gnom/2}
Gnb inb 0 vrepb nbb {gnom/2}
Xtb vddb 0 ipb inb opb onb nbb zq_tia
Xob vddb 0 opb onb ipb inb nbb vrepb nbb zq_oscan
Vgn gn 0 {gnom}
Cw_ipb ipb 0 {cwire}
Cw_inb inb 0 {cwire}
Cw_opb opb 0 {cwire}
Cw_onb onb 0 {cwire}
Cw_vrepb vrepb 0 {cwire}
.control
option method=trap
* the corner from vddring: band, nominal null offset and slope
* (replica_loop_rf at mmsig = 0)
op
let vrg = v(vddring)
let vd_mv = 1000*(v(opb)-v(onb))
let iinj = v(gn)*(v(vrepb) - v(nbb))
let iinj_ua = iinj*1e6
let vcm = (v(ipb)+v(inb))/2
let vc0 = v(vcan0)
let vdq = v(vddq)
let nb_a = v(nb)
print vd_mv iinj_ua vcm nb_a
set vrv = "$&vrg"
set iis = "$&iinj_ua"
set vcms = "$&vcm"
set vc0s = "$&vc0"
set vdv = "$&vdq"
setplot const
let vr = $vrv
let vd = $vdv
let ii = $iis
let bb = 5
let dv0 = -0.02
let gn = 1.2
if vr < 0.69
 let bb = 2
 let dv0 = 0.0
 let gn = 0.5
end
if vr > 0.72
 let bb = 10
 let dv0 = -0.045
 let gn = 1.5
end
let x0 = vd*(bb - 2*floor(bb/2))
let x1 = vd*(floor(bb/2) - 2*floor(bb/4))
let x2 = vd*(floor(bb/4) - 2*floor(bb/8))
let x3 = vd*floor(bb/8)
alter vb0 dc = $&x0
alter vb1 dc = $&x1
alter vb2 dc = $&x2
alter vb3 dc = $&x3
alter vifp dc = $vcms
alter vifn dc = $vcms
let cur = vector(4)
let dvx = vector(4)
let dly = vector(4)
let qq = vector(4)
let j = 0
while j < 4
 if j eq 0
  let dv = dv0
 end
 if j eq 1
  let dv = dvx[0] + (ii - cur[0])/gn/1000
 end
 if j gt 1
  let dv = dvx[j-1] + (ii - cur[j-1])*(dvx[j-1] - dvx[j-2])/(cur[j-1] - cur[j-2])
 end
 let dvx[j] = dv
 alter vrep dc = $&dv
 tran 2.5p 3.2n 0 2.5p
 let dt = v(tp) - v(tn)
 let d1 = v(xrd.d1p) - v(xrd.d1n)
 let dq = v(op) - v(on)
 let dr = v(p0) - v(n0)
 let idf = i(vifp) - i(vifn)
 meas tran t1 when dr=0 rise=1 td=1.6n
 meas tran t2 when dr=0 rise=4 td=1.6n
 meas tran ta when dt=0 rise=1 td=1.6n
 meas tran tb when dt=0 rise=5 td=1.6n
 meas tran tr1 when d1=0 rise=1 td=ta
 meas tran tro when dq=0 rise=1 td=tr1
 meas tran im avg idf from=ta to=tb
 let cur[j] = im*1e6
 let dly[j] = (tro - ta)*1e12
 let qq[j] = (t2 - t1)/3/4*1e12
 let iu = im*1e6
 let dl = (tro - ta)*1e12
 echo "# step $&j vrep-vcan0 $&dv V: mixer $&iu uA (iinj $&ii uA), tap-to-out (rising) $&dl ps"
 destroy all
 let j = j + 1
end
let vrep_off_mv = dvx[3]*1000
let vrep_v = $vc0s + dvx[3]
let resid_ua = cur[3] - ii
let ratio_q = dly[3]/qq[3]
let band = bb
print band vrep_off_mv vrep_v resid_ua ratio_q
rusage all
.endc
