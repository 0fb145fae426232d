* zq_vga small-signal: gain from inp - inn to vcan into 5 fF at codes 32 and
* 63, referred to 1 MHz (vcan is AC-coupled at 40 kHz):
* 63: -3 dB bandwidth, peaking over the DC gain, phase lag at 100 MHz.
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Rm1 vdd vc0 {200k*rfac}
Rm2 vc0 0 {200k*rfac}
Vip inp 0 dc {vdd/2} ac 0.5
Vin inn 0 dc {vdd/2} ac 0.5 180
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 {vdd}
Xv vdd 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb zq_vga
Cl vcan 0 5f
.control
ac dec 40 1e6 2e10
let gdb = db(v(vcan))
meas ac g32_db find gdb at=1e6
let g3 = g32_db - 3
meas ac bw32_mhz when gdb=g3
let bw32_mhz = bw32_mhz/1e6
print bw32_mhz
meas ac gmax32_db max gdb
let peak32_db = gmax32_db - g32_db
print peak32_db
let ph = 180/pi*cphase(v(vcan))
meas ac ph32_100m_deg find ph at=1e8
alter Vg0 dc = 0.7
alter Vg1 dc = 0.7
alter Vg2 dc = 0.7
alter Vg3 dc = 0.7
alter Vg4 dc = 0.7
ac dec 40 1e6 2e10
let gdb = db(v(vcan))
meas ac g63_db find gdb at=1e6
let g3 = g63_db - 3
meas ac bw63_mhz when gdb=g3
let bw63_mhz = bw63_mhz/1e6
print bw63_mhz
meas ac gmax63_db max gdb
let peak63_db = gmax63_db - g63_db
print peak63_db
let ph = 180/pi*cphase(v(vcan))
meas ac ph63_100m_deg find ph at=1e8
.endc
