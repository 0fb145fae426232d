* zq_vga at DC: gain at codes 0, 1, 32, 63 (slope over +-1 mV), linearity at
* code 63 over +- 0.15 V, offsets, and en = 0 with a large input.  vcan is
* coupled to the amplifier output vo through Co (pole 40 kHz), so the DC
* gain and offsets are read at vo (xv.vo); en0_mv is vcan itself.
* vcan0 comes from a 200k/200k divider as in zq_core (it must carry no current).
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Rm1 vdd vc0 {200k*rfac}
Rm2 vc0 0 {200k*rfac}
Vcm cm 0 {vdd/2}
Vd vd 0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Xv vdd 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb zq_vga
Cl vcan 0 5f
.control
* code 0
op
let off_c0_mv = 1000*(v(xv.vo)-v(vc0))
print off_c0_mv
dc Vd -1m 1m 1m
let g_c0 = (v(xv.vo)[2]-v(xv.vo)[0])/2m
print g_c0
* code 1
alter Vg0 dc = 0.7
dc Vd -1m 1m 1m
let g_c1 = (v(xv.vo)[2]-v(xv.vo)[0])/2m
print g_c1
set sg_c1 = "$&g_c1"
* code 32
alter Vg0 dc = 0
alter Vg5 dc = 0.7
dc Vd -1m 1m 1m
let g_c32 = (v(xv.vo)[2]-v(xv.vo)[0])/2m
print g_c32
set sg_c32 = "$&g_c32"
op
let idd_c32_ua = -1e6*i(Vdd) - 1e6*(v(vdd)/(400k))
print idd_c32_ua
* code 63
alter Vg0 dc = 0.7
alter Vg1 dc = 0.7
alter Vg2 dc = 0.7
alter Vg3 dc = 0.7
alter Vg4 dc = 0.7
dc Vd -1m 1m 1m
let g_c63 = (v(xv.vo)[2]-v(xv.vo)[0])/2m
print g_c63
set sg_c63 = "$&g_c63"
op
let off_c63_mv = 1000*(v(xv.vo)-v(vc0))
print off_c63_mv
let step = $sg_c63/63
let err_c1_lsb = ($sg_c1 - step)/step
let err_c32_lsb = ($sg_c32 - 32*step)/step
print step err_c1_lsb err_c32_lsb
* linearity at code 63: error against the small-signal line, in % of 0.15 V
let vmax = 0.15/$sg_c63
set svmax = "$&vmax"
dc Vd -14m 14m 0.25m
meas dc vo_mid find v(xv.vo) at=0
let vo = v(xv.vo) - vo_mid
let e = abs(vo - $sg_c63*v(vd))
let inr = abs(v(vd)) le $svmax
let lin_err_pct = 100*vecmax(e*inr)/0.15
print lin_err_pct
meas dc vo_hi_v find v(xv.vo) at=14m
meas dc vo_lo_v find v(xv.vo) at=-14m
* en = 0 with the full code and a 20 mV input
alter Ven dc = 0
alter Vd dc = 20m
op
let en0_mv = 1000*(v(vcan)-v(vc0))
let en0_vo_mv = 1000*(v(xv.vo)-v(vc0))
print en0_mv en0_vo_mv
.endc
