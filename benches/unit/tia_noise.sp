* Noise of the cancellation path from 100 kHz to 125 MHz (the architecture's
* jitter band, where the path's added noise has its 0.8 ps line): static
* mixer (LO high, RF at vdd/2: each resistor sits on one IF node, as in
* operation, and commutated white noise keeps its density), zq_tia, zq_oscan,
* zq_vga at code 32 into 5 fF.  Prints the integrated noise at the TIA output
* difference and at vcan (mV rms), and the TIA output noise density at
* 10 MHz.  The band began at 1 MHz until the canceller's flat part between
* its slow and fast poles (about 0.1 to 7 MHz) was seen to count (5 % of the
* figure at tt, benches/unit/path_noise.sp's tia_ps against tia_1m_ps).  The
* timing figure at the I/Q cells, with the VGA's own noise and its breakdown
* by source, is benches/unit/path_noise.sp's path_noise_ps; the TIA figure
* here over mixer_tia's conversion leaves the VGA out.
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Rm1 vdd vc0 {200k*rfac}
Rm2 vc0 0 {200k*rfac}
Cm vc0 0 {2p*cfac}
Vlop lop 0 {vdd}
Vlon lon 0 0
Vrf rf 0 {vdd/2}
Xm lop lon rf rf ip in 0 zq_mixer
Iacp 0 ip dc 0 ac 1
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep nb zq_oscan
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
* zq_oscan's integrator output: no replica here, so the delay loop is open
Cw_vrep vrep 0 {cwire}
Cw_vcan vcan 0 {cwire}
.control
noise v(op,on) Iacp dec 20 1e5 125e6
setplot noise2
let vn_tia_mv = 1000*onoise_total
print vn_tia_mv
setplot noise1
let vn_tia_10m_nv = 1e9*onoise_spectrum[40]
let f_at = frequency[40]
print f_at vn_tia_10m_nv
noise v(vcan) Iacp dec 20 1e5 125e6
setplot noise4
let vn_vcan_mv = 1000*onoise_total
print vn_vcan_mv
.endc
