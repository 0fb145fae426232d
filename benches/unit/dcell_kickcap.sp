* The kick device of zq_dcell, off (gate, source, body at vss), as the load it
* puts on outp: its drain is ramped 0 -> vdd -> 0 in 100 ps and the charge
* drawn gives the mean capacitance over the swing.  Sizes the ideal capacitor
* that stands for the former off dummy on outn (Ckd in zq_dcell, per k).
Vd d 0 pwl(0 0 100p {vdd} 200p {vdd} 300p 0)
Nk d 0 0 0 nmos_lvt L=20n nfin=12 delvtrand=0
.control
option method=trap
tran 0.2p 300p 0 0.2p
meas tran qu integ i(vd) from=0 to=100p
meas tran qd integ i(vd) from=200p to=300p
meas tran vtop max v(d)
let kick_c_up_ff = -qu/vtop*1e15
let kick_c_down_ff = qd/vtop*1e15
print kick_c_up_ff kick_c_down_ff
rusage all
.endc
