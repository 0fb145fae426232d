* lpf_z: zq_lpf's impedance at vctrl and its hold switches, for the model's
* fit (benches/model.py).
* AC: 1 A into vctrl with hold = 0, 10 kHz to 1 GHz (the fit takes R1, C1,
* C2 from 100 kHz to 100 MHz, the loop's band), and vctrl_f / vctrl (the
* replica's pole). Transient: hold rises at 1 ns on filters precharged to
* vmid + 0.1 V; the time constants of vctrl and of C1's plate toward vmid.
Vdd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Vlo lo 0 0
I1 0 vc1 DC 0 AC 1
X1 vc1 vf1 vmid lo 0 zq_lpf
Vh hold 0 PWL(0 0 1n 0 1.02n {vdd})
X2 vc2 vf2 vmid hold 0 zq_lpf
.ic v(vc2)={vdd/2+0.1} v(x2.nc1)={vdd/2+0.1} v(vf2)={vdd/2+0.1}
.control
ac dec 20 10k 1g
wrdata lpf_ac.txt v(vc1) v(vf1)
tran 0.1n 1.5u 0 0.2n uic
set wr_singlescale
wrdata lpf_hold.txt v(vc2) v(x2.nc1) v(vmid)
.endc
