* trk_flags: zq_trk's range-end flags hi and lo against vtrk.
* nb from a 10 uA source into the unit diode (nmos L=40n nfin=2), as zq_bias gives it.
* vtrk starts at vmid (hold = 1 for 1 us), then the integrator's input is driven:
* vctrl = vmid + 0.15 V (vtrk ramps up to its top rail), vmid - 0.15 V from 120 us
* (down to its bottom rail), vmid + 0.15 V again from 330 us (up past the bottom
* flag), so each flag switches on and off once; the input moves in 1 us ramps.
* hi and lo each drive 1 fF.
* Range ends: 0.05 V and vdd - 0.05 V (the osc bench's vtrk ends); a flag should
* switch 10 % of that span inside an end: 0.04 + 0.1 vdd and vdd - 0.04 - 0.1 vdd.
* Figures:
*   hi_on_v, hi_off_v   vtrk where hi rises (going up) and falls (going down)
*   lo_on_v, lo_off_v   vtrk where lo rises (going down) and falls (going up)
*   hi_on_pct ... lo_off_pct  the same as percent of the span from 0.05 V to vdd - 0.05 V
*   hi_target_v, lo_target_v  0.04 + 0.1 vdd from the top and from the bottom
*   trk_power_uw        the whole cell's supply power (integrator, flags, ladder) in hold at vmid
Vdd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Ib vdd nb 10u
Nb nb nb 0 0 nmos_lvt L=40n nfin=2
* the bias line's own capacitance (as in trk_ugf)
Cnb nb 0 100f
Vh hold 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
Vin vin 0 PWL(0 {vdd/2} 1u {vdd/2} 2u {vdd/2+0.15} 120u {vdd/2+0.15} 121u {vdd/2-0.15} 330u {vdd/2-0.15} 331u {vdd/2+0.15})
Vs vdd vdt 0
X1 vdt 0 vin vmid hold vt nb hi lo zq_trk
Chi hi 0 1f
Clo lo 0 1f
.control
* at most 4 ns a step: a flag switches over some tens of ns of this slow ramp, and with
* 20 ns steps ngspice stopped there at ff (docs/notes/zq_trk-flag-time-step.md)
tran 20n 400u 0 4n
let h = v(vdd)[0] / 2
let vddv = v(vdd)[0]
meas tran thon when v(hi)=$&h rise=1
meas tran thoff when v(hi)=$&h fall=1
meas tran tlon when v(lo)=$&h rise=1
meas tran tloff when v(lo)=$&h fall=1 td=tlon
meas tran hi_on_v find v(vt) at=thon
meas tran hi_off_v find v(vt) at=thoff
meas tran lo_on_v find v(vt) at=tlon
meas tran lo_off_v find v(vt) at=tloff
meas tran ipw avg i(vs) from=0.5u to=0.9u
let span = vddv - 0.1
let hi_on_pct = 100 * (hi_on_v - 0.05) / span
let hi_off_pct = 100 * (hi_off_v - 0.05) / span
let lo_on_pct = 100 * (lo_on_v - 0.05) / span
let lo_off_pct = 100 * (lo_off_v - 0.05) / span
let hi_target_v = vddv - 0.04 - 0.1 * vddv
let lo_target_v = 0.04 + 0.1 * vddv
let trk_power_uw = 1e6 * ipw * vddv
print hi_on_v hi_off_v lo_on_v lo_off_v hi_target_v lo_target_v
print hi_on_pct hi_off_pct lo_on_pct lo_off_pct trk_power_uw
rusage all
.endc
