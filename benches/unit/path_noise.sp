* Note (after zq_vga's switched-capacitor reference, clocked by the ring):
* an .op or .ac cannot run that reference, so the VGA here (its clock held,
* ckp = vdd, ckn = 0) has almost no tail current, and the g100 and the
* VGA's share below no longer describe it; the figures quoted in zq_mixer's
* and zq_tia's headers are from the resistor-referenced VGA.  The path
* bench (benches/path.py) takes the path's noise at the TIA's output over
* the conversion instead.
* Timing noise that the cancellation path adds at the I/Q cells, 100 kHz to
* 125 MHz at 4.0 GHz (the architecture's jitter budget gives the path 0.8 ps
* rms), with its breakdown by source.  One circuit, three analyses:
*  1. conversion (as benches/unit/mixer_tia.sp, with the VGA on the TIA's
*     outputs as in the path): LO and RF full-swing 4 GHz squares, RF
*     (90 +- 1) degrees behind LO; the slope of outp - outn over four LO
*     cycles against the rate of timing error phi/90 gives conv_mv_per_ps;
*  2. AC: the VGA's gain g100 from outp - outn to vcan at 100 MHz, at code 32
*     into 5 fF;
*  3. .noise at vcan from the operating point, where the mixer sits static
*     (LO low, RF at vdd/2: the sources' values at t = 0): each resistor on
*     one IF node through its switches, as in operation; commutation by +-1
*     keeps a white source's density.
* Referral: at unity path gain (conv x G x the I/Q cell's ps/V = 1 at
* 100 MHz) the cell's ps/V is 1/(|conv| g100), so the path's timing noise
* is path_noise_ps = vn(vcan)/(|conv| g100), vn integrated from 100 kHz to
* 125 MHz.  Signal and noise currents into the TIA pass the same band-pass
* (the canceller's 5-10 MHz high-pass and its slow integrator), so no other
* weighting enters.  tia_ps is the TIA output difference alone over conv in
* the same band, tia_1m_ps the same from 1 MHz (the earlier block figure of
* tia_noise.sp with mixer_tia.sp).
* Breakdown (ps; each source's part of the same integral, their squares add
* to the total's): ngspice's noise analysis with pts_per_summary = 1 gives a
* contribution per device and generator, onoise_total_DEVICE_GENERATOR (under
* sqrnoise in V^2), summed here over each device's generators (BSIM-CMG: id,
* 1overf, igd, igs, rd, rs; the rest read zero) and over the devices of each
* group: the mixer's resistors and switches; the TIA's input pair; its
* stage-1 loads with the cross-coupled pair, the common-mode sense resistors
* R1/R2 and Rt; its second stage with R3/R4 and Rz; the canceller's
* proportional pair with its ladder and DC returns; its integrator (Rin,
* Rin2 and the amplifier); Rbp; the bench's bias and vcan0 divider; and the
* VGA as the rest of the total (every device not named above: a device
* missing from a list lands there, and a negative rest stops the deck).
* Device names are those of the cells; a renamed device stops the deck
* ("RHS invalid"), never a silent zero.  The VGA sits at code 32, not at
* the corner's unity code; its part is small against the others.
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Rm1 vdd vc0 {200k*rfac}
Rm2 vc0 0 {200k*rfac}
Cm vc0 0 {2p*cfac}
Vlop lop 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
Vlon lon 0 pulse({vdd} 0 0 15p 15p 110p 250p)
Vsqp rsqp 0 pulse(0 1 62.5p 15p 15p 110p 250p)
Vsqn rsqn 0 pulse(1 0 62.5p 15p 15p 110p 250p)
Brfp rfpx 0 V = time < 1f ? {vdd/2} : {vdd}*v(rsqp)
Brfn rfnx 0 V = time < 1f ? {vdd/2} : {vdd}*v(rsqn)
Vmp rfpx rfp 0
Vmn rfnx rfn 0
Xm lop lon rfp rfn ip in 0 zq_mixer
Iacp 0 ip dc 0 ac 0.5
Iacn in 0 dc 0 ac 0.5
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep nb zq_oscan
Cw_vrep vrep 0 {cwire}
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 {vdd}
Xv vdd 0 op on vcan vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl vcan 0 5f
Cw_lop lop 0 {cwire}
Cw_lon lon 0 {cwire}
Cw_rfp rfp 0 {cwire}
Cw_rfn rfn 0 {cwire}
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
Cw_vcan vcan 0 {cwire}
.control
* 1. conversion, phi = +1 and -1 degree
alter @vsqp[pulse] = [ 0 1 6.319444e-11 15e-12 15e-12 110e-12 250e-12 ]
alter @vsqn[pulse] = [ 1 0 6.319444e-11 15e-12 15e-12 110e-12 250e-12 ]
tran 5p 1.3n
let vd = v(op)-v(on)
meas tran va_p1 find vd at=0.25n
meas tran vb_p1 find vd at=1.25n
let slope_p1 = (vb_p1 - va_p1)*1000
set s_p1 = "$&slope_p1"
let idd_ua = 1e6*mean(-i(Vdd))
set s_idd = "$&idd_ua"
rusage all
alter @vsqp[pulse] = [ 0 1 6.180556e-11 15e-12 15e-12 110e-12 250e-12 ]
alter @vsqn[pulse] = [ 1 0 6.180556e-11 15e-12 15e-12 110e-12 250e-12 ]
tran 5p 1.3n
let vd = v(op)-v(on)
meas tran va_m1 find vd at=0.25n
meas tran vb_m1 find vd at=1.25n
let slope_m1 = (vb_m1 - va_m1)*1000
set s_m1 = "$&slope_m1"
let conv_mv_per_ps = ($s_p1 - $s_m1)/(2/90)/1000
set s_conv = "$&conv_mv_per_ps"
print conv_mv_per_ps
* supply current of TIA, canceller and VGA over the RF run (with the bench's
* 10 uA bias and 1.75 uA divider)
let idd_path_ua = $s_idd
print idd_path_ua
* 2. VGA gain at 100 MHz, and the TIA's differential transimpedance there
ac lin 1 1e8 1e8
let g100 = mag((v(vcan))/(v(op)-v(on)))
set s_g100 = "$&g100"
print g100
* 3. noise at vcan, 100 kHz-125 MHz, per device (squares)
set sqrnoise
noise v(vcan) Iacp dec 20 1e5 125e6 1
let k2 = (1e-3*abs($s_conv)*$s_g100)^2
let path_noise_ps = sqrt(onoise_total/k2)
print path_noise_ps
* sum over each device's generators (BSIM-CMG: id, 1overf, gate and
* access-resistor noise); resistors have one total each
let p_mixres = 0
foreach d r.xm.rp r.xm.rn
  let p_mixres = p_mixres + onoise_total_{$d}
end
let p_mixsw = 0
foreach d n.xm.n1 n.xm.n2 n.xm.n3 n.xm.n4 n.xm.n5 n.xm.n6 n.xm.n7 n.xm.n8
  foreach g id 1overf igd igs rd rs
    let p_mixsw = p_mixsw + onoise_total_{$d}_{$g}
  end
end
let p_tiain = 0
foreach d n.xt.n1 n.xt.n2
  foreach g id 1overf igd igs rd rs
    let p_tiain = p_tiain + onoise_total_{$d}_{$g}
  end
end
let p_tiald = onoise_total_r.xt.r1 + onoise_total_r.xt.r2 + onoise_total_r.xt.rt
foreach d n.xt.n3 n.xt.n4 n.xt.n9 n.xt.n10
  foreach g id 1overf igd igs rd rs
    let p_tiald = p_tiald + onoise_total_{$d}_{$g}
  end
end
let p_tia2 = onoise_total_r.xt.r3 + onoise_total_r.xt.r4 + onoise_total_r.xt.rz1 + onoise_total_r.xt.rz2
foreach d n.xt.n5 n.xt.n6 n.xt.n7 n.xt.n8
  foreach g id 1overf igd igs rd rs
    let p_tia2 = p_tia2 + onoise_total_{$d}_{$g}
  end
end
let p_oprop = 0
foreach d r.xo.ra1 r.xo.ra2 r.xo.rb1 r.xo.rb2 r.xo.rdcp r.xo.rdcn
  let p_oprop = p_oprop + onoise_total_{$d}
end
foreach d n.xo.np1 n.xo.np2 n.xo.npt
  foreach g id 1overf igd igs rd rs
    let p_oprop = p_oprop + onoise_total_{$d}_{$g}
  end
end
let p_oint = onoise_total_r.xo.rin + onoise_total_r.xo.rin2
foreach d n.xo.na1 n.xo.na2 n.xo.nat n.xo.nm1 n.xo.nm2 n.xo.nc1 n.xo.nc2
  foreach g id 1overf igd igs rd rs
    let p_oint = p_oint + onoise_total_{$d}_{$g}
  end
end
let p_rbp = onoise_total_r.xo.rbp
let p_bench = onoise_total_rm1 + onoise_total_rm2
foreach g id 1overf igd igs rd rs
  let p_bench = p_bench + onoise_total_nbu_{$g}
end
let p_named = p_mixres + p_mixsw + p_tiain + p_tiald + p_tia2 + p_oprop + p_oint + p_rbp + p_bench
let p_vga = onoise_total - p_named
if p_vga < 0
  echo "error: the named sources exceed the total noise"
  quit 1
end
let mixres_ps = sqrt(p_mixres/k2)
let mixsw_ps = sqrt(p_mixsw/k2)
let tiain_ps = sqrt(p_tiain/k2)
let tiaload_ps = sqrt(p_tiald/k2)
let tia2_ps = sqrt(p_tia2/k2)
let oscan_prop_ps = sqrt(p_oprop/k2)
let oscan_int_ps = sqrt(p_oint/k2)
let rbp_ps = sqrt(p_rbp/k2)
let bench_ps = sqrt(p_bench/k2)
let vga_ps = sqrt(p_vga/k2)
print mixres_ps mixsw_ps tiain_ps tiaload_ps tia2_ps oscan_prop_ps oscan_int_ps rbp_ps bench_ps vga_ps
* the TIA output difference alone: 100 kHz-125 MHz and the earlier 1-125 MHz
noise v(op,on) Iacp dec 20 1e5 125e6
let tia_ps = sqrt(onoise_total)/(1e-3*abs($s_conv))
print tia_ps
noise v(op,on) Iacp dec 20 1e6 125e6
let tia_1m_ps = sqrt(onoise_total)/(1e-3*abs($s_conv))
print tia_1m_ps
.endc
