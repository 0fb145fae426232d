* trk_ugf: zq_trk unity-gain frequency, output range and hold (flags: benches/unit/trk_flags.sp).
* nb from a 10 uA source into the unit diode (nmos L=40n nfin=2), as zq_bias gives it.
* Figures:
*   vtrk_lo_v, vtrk_hi_v  vtrk with vctrl at 0.2 V and vdd - 0.2 V (DC)
*   vos_mv                vctrl - vmid that puts vtrk at vmid (systematic offset)
*   adc                   d vtrk / d vctrl there (the integrator's DC gain)
*   ugf_khz               |vtrk / vctrl| = 1 (AC, at that point)
*   thold_ns              hold rises at 10.5 ns (1 ns edge) with vtrk at 0 V and vctrl at vdd - 0.2 V:
*                         last time |vtrk - vmid| > 2 mV after it
*   hold_err_mv           vtrk - vmid at the end of the hold (2 us)
*   rate_mv_us            after hold falls (2 us), vctrl = vmid + 10 mV: vtrk's slope (3 to 6 us)
*   ugf_tran_khz          rate / (2 pi (10 mV - vos)), the UGF seen in the transient
Vdd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Ib vdd nb 10u
Nb nb nb 0 0 nmos_lvt L=40n nfin=2
* the bias line's own capacitance (without it the hold edge stopped ngspice at ff:
* "timestep too small" on nb)
Cnb nb 0 100f
Vlo lo 0 0
Vin vin 0 DC {vdd/2} AC 1
X1 vdd 0 vin vmid lo vt1 nb hi1 lo1 zq_trk
Vh hold 0 PWL(0 0 10n 0 11n {vdd} 2u {vdd} 2.001u 0)
Vin2 vin2 0 PWL(0 {vdd-0.2} 1.9u {vdd-0.2} 1.91u {vdd/2+10m})
X2 vdd 0 vin2 vmid hold vt2 nb hi2 lo2 zq_trk
.ic v(vt2)=0
.control
dc vin 0.15 0.6 0.5m
let vm = v(vmid)[0]
let vdd0 = v(vdd)[0]
let vhi = vdd0 - 0.2
meas dc vtrk_lo_v find v(vt1) at=0.2
meas dc vtrk_hi_v find v(vt1) at=$&vhi
meas dc vx when v(vt1)=$&vm
let g = deriv(v(vt1))
meas dc adc find g at=$&vx
let vos_mv = 1000 * (vx - vm)
print vtrk_lo_v vtrk_hi_v vos_mv adc
set vxs = "$&vx"
set voss = "$&vos_mv"
alter vin dc = $vxs
ac dec 40 1 10meg
let gm = mag(v(vt1))
meas ac fu when gm=1
let ugf_khz = fu / 1k
print ugf_khz
* at most 0.2 ns a step: with 4 ns steps the lo flag's switch (vtrk rising through
* 0.11 V at 10 mV/ns in the hold) stopped ngspice (docs/notes/zq_trk-flag-time-step.md)
tran 2n 6u 0 0.2n
let e = abs(v(vt2) - v(vmid))
meas tran th when e=2m cross=1
meas tran he find v(vt2) at=1.99u
meas tran va find v(vt2) at=3u
meas tran vb find v(vt2) at=6u
let thold_ns = (th - 10.5n) / 1n
let hold_err_mv = 1000 * (he - v(vmid)[0])
let rate_mv_us = 1000 * (vb - va) / 3
let ugf_tran_khz = rate_mv_us * 1e3 / (2 * pi * (10 - $voss))
print thold_ns hold_err_mv rate_mv_us ugf_tran_khz
rusage all
.endc
