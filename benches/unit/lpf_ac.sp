* lpf_ac: zq_lpf impedance, vctrl_f pole, hold pull-in and off-state leakage.
* Figures:
*   zmag_5meg_kohm  |vctrl / injected current| at 5 MHz
*   zph_max_deg     largest phase of that impedance (-90 + the filter's lead)
*   f_phmax_mhz     frequency of that largest phase (sqrt(fz fp), the design fc)
*   fpole_f_mhz     -3 dB frequency of vctrl_f / vctrl
*   thold_hi_ns     after hold rises, last time |vctrl - vmid| > 2 mV, start 0.5 V
*   thold_lo_ns     the same from 0.2 V
*   tc1_hi_ns       the same for C1's plate (x2.nc1), start 0.5 V
*   tf_hi_ns        the same for vctrl_f, start 0.5 V (no switch; for information)
*   ileak_hi_na, ileak_lo_na  hold = 0, vctrl held at 0.5 V and 0.2 V: current into the switches
Vdd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Vlo lo 0 0
* AC: current injected into vctrl, hold = 0
I1 0 vc1 DC 0 AC 1
X1 vc1 vf1 vmid lo 0 zq_lpf
* hold pull-in from 0.5 V and from 0.2 V (filter capacitors precharged)
Vh hold 0 PWL(0 0 1n 0 1.02n {vdd})
X2 vc2 vf2 vmid hold 0 zq_lpf
X3 vc3 vf3 vmid hold 0 zq_lpf
.ic v(vc2)=0.5 v(x2.nc1)=0.5 v(vf2)=0.5 v(vc3)=0.2 v(x3.nc1)=0.2 v(vf3)=0.2
* leakage with hold = 0
V4 vc4 0 0.5
X4 vc4 vf4 vmid lo 0 zq_lpf
V5 vc5 0 0.2
X5 vc5 vf5 vmid lo 0 zq_lpf
.control
op
let ileak_hi_na = -1e9 * i(v4)
let ileak_lo_na = 1e9 * i(v5)
print ileak_hi_na ileak_lo_na
ac dec 50 10k 1g
let zm = mag(v(vc1))
let zp = 180 / pi * ph(v(vc1))
let dzp = deriv(zp)
meas ac zm5 find zm at=5meg
meas ac zph_max_deg max zp
meas ac fpm when dzp=0
let hf = db(v(vf1) / v(vc1))
meas ac fpf when hf=-3.0103
let zmag_5meg_kohm = zm5 / 1k
let f_phmax_mhz = fpm / 1meg
let fpole_f_mhz = fpf / 1meg
print zmag_5meg_kohm zph_max_deg f_phmax_mhz fpole_f_mhz
tran 0.1n 3u 0 0.4n uic
let e2 = abs(v(vc2) - v(vmid))
let e3 = abs(v(vc3) - v(vmid))
let ec = abs(v(x2.nc1) - v(vmid))
let ef = abs(v(vf2) - v(vmid))
meas tran t2 when e2=2m cross=last
meas tran t3 when e3=2m cross=last
meas tran tc when ec=2m cross=last
meas tran tf when ef=2m cross=last
let thold_hi_ns = (t2 - 1.02n) / 1n
let thold_lo_ns = (t3 - 1.02n) / 1n
let tc1_hi_ns = (tc - 1.02n) / 1n
let tf_hi_ns = (tf - 1.02n) / 1n
print thold_hi_ns thold_lo_ns tc1_hi_ns tf_hi_ns
rusage all
.endc
