.param tper=222.222p tedge=15p cx=2f
Vdd vdd 0 {vdd}
Vh vh 0 {vdd/2}
Vin in 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
.subckt ch in out vdd sn sp
N1p a in vdd vdd pmos_lvt L=20n nfin=7
N1n a in 0 0 nmos_lvt L=20n nfin=6
N2p b a vdd vdd pmos_lvt L=20n nfin=7
N2n b a 0 0 nmos_lvt L=20n nfin=6
N3p out b vdd vdd pmos_lvt L=20n nfin=18
N3n out b 0 0 nmos_lvt L=20n nfin=16
Nsn b sn x 0 nmos_lvt L=20n nfin=2
Nsp b sp x vdd pmos_lvt L=20n nfin=2
Cx x 0 {cx}
Cl out 0 25f
.ends
* reference, NMOS-switched, PMOS-switched, plain cap (both on)
X0 in o0 vdd 0 vdd ch
X1 in o1 vdd vdd vdd ch
X2 in o2 vdd 0 0 ch
X3 in o3 vdd vdd 0 ch
.control
option method=trap
tran 1.11111p 1.8n 0 1.11111p
let vhv = v(vh)[0]
meas tran ti when v(in)=$&vhv rise=5
meas tran tif when v(in)=$&vhv fall=5
meas tran r0 when v(o0)=$&vhv rise=1 td=$&ti
meas tran f0 when v(o0)=$&vhv fall=1 td=$&tif
meas tran r1 when v(o1)=$&vhv rise=1 td=$&ti
meas tran f1 when v(o1)=$&vhv fall=1 td=$&tif
meas tran r2 when v(o2)=$&vhv rise=1 td=$&ti
meas tran f2 when v(o2)=$&vhv fall=1 td=$&tif
meas tran r3 when v(o3)=$&vhv rise=1 td=$&ti
meas tran f3 when v(o3)=$&vhv fall=1 td=$&tif
let base_r = 1e12*(r0-ti)
let base_f = 1e12*(f0-tif)
let n_r = 1e12*(r1-r0)
let n_f = 1e12*(f1-f0)
let p_r = 1e12*(r2-r0)
let p_f = 1e12*(f2-f0)
let tg_r = 1e12*(r3-r0)
let tg_f = 1e12*(f3-f0)
print base_r base_f n_r n_f p_r p_f tg_r tg_f
meas tran xmin min v(x1.x) from=1.2n to=1.8n
meas tran xmax max v(x1.x) from=1.2n to=1.8n
meas tran pxmin min v(x2.x) from=1.2n to=1.8n
meas tran pxmax max v(x2.x) from=1.2n to=1.8n
rusage all
.endc
