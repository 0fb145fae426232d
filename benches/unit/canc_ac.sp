* DR-4: the cancellation path from mixer current to vcan.
* The mixer sits static (LO high, RF at vdd/2), so the TIA inputs see its
* resistors and IF capacitors as in operation; an AC current (1 A
* differential) goes into the TIA inputs as the mixer's output would; zq_oscan
* closes the offset loop; zq_vga at code 32 drives vcan into 5 fF.
* Ideal: vd = (I/Cf) s/(s^2 + s wp + w0^2) (integrator, proportional gm with
* Cf -> wp, DC integrator -> w0).  From the TIA output difference: f0 = the
* band-pass centre (phase zero), wp/2pi = the -3 dB width of |vd/I|; the two
* real poles f_fast, f_slow and their ratio (>= 10 wanted; 0 printed when
* the poles are complex).  From vcan: the high-pass corner f_hp (|H| x f 3 dB
* under its plateau at 60 MHz, i.e. against the ideal integrator), the
* peaking of |H| x f over that plateau (dB, 0 when none), and the phase at
* 100 MHz against the ideal band-pass with the fitted f0 and wp.  Then the
* canceller's DC range (dc_range_pos_ua / dc_range_neg_ua, differential).
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Rm1 vdd vc0 {200k*rfac}
Rm2 vc0 0 {200k*rfac}
Vlop lop 0 {vdd}
Vlon lon 0 0
Vrf rf 0 {vdd/2}
Xm lop lon rf rf ip in 0 zq_mixer
Iacp 0 ip dc 0 ac 0.5
Iacn in 0 dc 0 ac 0.5
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb zq_oscan
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 {vdd}
Xv vdd 0 op on vcan vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl vcan 0 5f
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
Cw_vcan vcan 0 {cwire}
.control
op
let in_cm = (v(ip)+v(in))/2
let out_cm = (v(op)+v(on))/2
let out_diff_mv = 1000*(v(op)-v(on))
let vcan_off_mv = 1000*(v(vcan)-v(vc0))
let v_c = v(xo.c)
let p_path_mw = 1000*v(vdd)*(-i(Vdd) - v(vdd)/400k)
print in_cm out_cm out_diff_mv vcan_off_mv v_c p_path_mw
ac dec 100 1e4 1e10
* TIA output: the band-pass of the offset loop
let vd = v(op)-v(on)
let vdb = db(vd)
meas ac vmax_db max vdb
let v3 = vmax_db - 3
meas ac fa when vdb=v3 rise=1
meas ac fb when vdb=v3 fall=1
let phd = 180/pi*cph(vd)
meas ac f0 when phd=0
let fp = fb - fa
let q = f0/fp
let f0_mhz = f0/1e6
let fp_mhz = fp/1e6
print f0_mhz fp_mhz q
let disc = 1 - 4*q*q
let disc = disc*(disc gt 0)
let f_fast = fp/2*(1 + sqrt(disc))
let f_slow = f0*f0/f_fast
let f_fast_mhz = f_fast/1e6
let f_slow_khz = f_slow/1e3
let ratio_fast_slow = (f_fast/f_slow)*(q lt 0.5)
print f_fast_mhz f_slow_khz ratio_fast_slow
* vcan: high-pass corner against the ideal integrator, peaking, phase
let h = v(vcan)
let n = mag(h)*frequency
meas ac nplat find n at=60e6
meas ac nmax max n from=1e4 to=60e6
let peaking_db = 20*log10(nmax/nplat)
let peaking_db = peaking_db*(peaking_db gt 0)
let n3 = nplat/sqrt(2)
meas ac f_hpc when n=n3 rise=1
let f_hp_mhz = f_hpc/1e6
print f_hp_mhz peaking_db
let ph = 180/pi*cph(h)
meas ac ph_100m find ph at=1e8
meas ac ph_f0 find ph at=f0
let w = 2*pi*1e8
let w0 = 2*pi*f0
let wp = 2*pi*fp
let ph_id = -90 + 180/pi*atan(w*wp/(w*w - w0*w0))
let dph_100m_deg = (ph_100m - ph_f0) - ph_id
print ph_id dph_100m_deg
meas ac phd_100m find phd at=1e8
let dph_tia_100m_deg = phd_100m - ph_id
print dph_tia_100m_deg
* high-frequency peaking (TIA loop, VGA) over the plateau, 60 MHz to 10 GHz
let nd = mag(vd)*frequency
meas ac ndplat find nd at=60e6
meas ac ndmax max nd from=60e6 to=1e10
let hf_peak_tia_db = 20*log10(ndmax/ndplat)
meas ac nhmax max n from=60e6 to=1e10
let hf_peak_db = 20*log10(nhmax/nplat)
print hf_peak_tia_db hf_peak_db
let k_mv_per_ua_ns = nplat*2*pi*1e-9*1e3*1e-6
print k_mv_per_ua_ns
* DC range of the canceller: differential DC current (2 x idc) that leaves
* the TIA output difference within 30 mV, each sign
set rp = 0
set rn = 0
foreach idc 5e-6 10e-6 15e-6 20e-6 25e-6
  alter Iacp dc = $idc
  alter Iacn dc = $idc
  op
  let vdx = abs(v(op)-v(on))
  if vdx < 0.03
    set rp = $idc
  end
  alter Iacp dc = -$idc
  alter Iacn dc = -$idc
  op
  let vdx = abs(v(op)-v(on))
  if vdx < 0.03
    set rn = $idc
  end
end
let dc_range_pos_ua = 2e6*$rp
let dc_range_neg_ua = 2e6*$rn
print dc_range_pos_ua dc_range_neg_ua
.endc
