* zq_vga's gain with its ring-rate clock running (ckp / ckn at 4 GHz, full
* swing, 15.6 ps edges), nb from zq_bias and vcan0 from nb through
* zq_core's RC.  The switched-capacitor reference starts from the .op's
* stopped state (the .op cannot run it); from 60 ns the code steps through
* 16 codes, 10 ns each: inp - inn at +1 mV for 5 ns, then -1 mV, and G is
* the difference of vo's means over the last 2.5 ns of each half (ten clock
* cycles) over 2 mV (vo settles within 2.5 ns; zq_vga's DC servo and Co
* act over microseconds).  vcan is coupled to vo through Co, so G is read
* at vo (xv.vo); G at 100 MHz into the cells is benches/unit/vga_ac.sp's.
*  - g_c0, g_c1, g_c8, g_c16, g_c24, g_c31, g_c32, g_c33, g_c34, g_c40,
*    g_c48, g_c56, g_c62, g_c63; nonmono_codes counts codes (of these, in
*    order) whose G is not above the one before (0 wanted).
*  - the code law, tail = (24 + m)(1 + 4/3 e) units (m = g4..g0, e = g5):
*    g_unit = G(32)/56 / 4 (per unit and GHz of the clock), law_lo_pct and
*    law_hi_pct the largest deviations of G/units from G(32)/56.
*  - step_31_32_pct, step_32_33_pct, step_33_34_pct: the steps around code 32.
*  - idd_c32_ua: the VGA's supply current at code 32 (the reference's and
*    the servo's included).
.param fck=4g
Vdd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Rv nb vc0 {20k*rfac}
Cv vc0 0 {2p*cfac}
Vcm cm 0 {vdd/2}
* +-1 mV in every 10 ns slot from 100 ns; from 260 ns a ramp to +30 mV and back
* down to -30 mV over 20 ns each way (vo's range at code 32)
Bd vd0 0 V = time < 100n ? 0 : time < 240n ? (time - 100n - 10n*floor((time - 100n)/10n) < 5n ? 1m : -1m) : time < 250n ? 0 : time < 270n ? 30m*(time - 250n)/20n : time < 310n ? 30m - 60m*(time - 270n)/40n : -30m
* Vsw: 0 in the transient; swept by the .op sweep of the servo's range
Vsw vd vd0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
* the code, one 10 ns slot each from 100 ns: 0 1 8 16 24 31 32 33 34 40 48 56 62 63,
* then 32 again from 240 ns (codes before 100 ns: 32).  Bit k's waveform from the codes' bits.
Vg0 g0 0 pwl(0 0 100n 0 110n 0 110.01n {vdd} 120n {vdd} 120.01n 0 150n 0 150.01n {vdd} 160n {vdd} 160.01n 0 170n 0 170.01n {vdd} 180n {vdd} 180.01n 0 230n 0 230.01n {vdd} 240n {vdd} 240.01n 0)
Vg1 g1 0 pwl(0 0 150n 0 150.01n {vdd} 160n {vdd} 160.01n 0 180n 0 180.01n {vdd} 190n {vdd} 190.01n 0 220n 0 220.01n {vdd} 240n {vdd} 240.01n 0)
Vg2 g2 0 pwl(0 0 150n 0 150.01n {vdd} 160n {vdd} 160.01n 0 220n 0 220.01n {vdd} 240n {vdd} 240.01n 0)
Vg3 g3 0 pwl(0 0 120n 0 120.01n {vdd} 130n {vdd} 130.01n 0 140n 0 140.01n {vdd} 160n {vdd} 160.01n 0 190n 0 190.01n {vdd} 200n {vdd} 200.01n 0 210n 0 210.01n {vdd} 240n {vdd} 240.01n 0)
Vg4 g4 0 pwl(0 0 130n 0 130.01n {vdd} 160n {vdd} 160.01n 0 200n 0 200.01n {vdd} 240n {vdd} 240.01n 0)
Vg5 g5 0 pwl(0 {vdd} 100n {vdd} 100.01n 0 160n 0 160.01n {vdd})
Vckp ckp 0 pulse(0 {vdd} 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
Vckn ckn 0 pulse({vdd} 0 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
* the VGA on a supply of its own, for its current
Vdv vddv 0 {vdd}
Xv vddv 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb ckp ckn zq_vga
Cl vcan 0 40f
Cw_vc0 vc0 0 {cwire}
Cw_nb nb 0 {cwire}
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
* .control below
.control
option method=trap
op
let vddx = v(vdd)
setplot const
let vddx = op1.vddx
setplot op1
tran 5p 310n 0 5p
let codes = vector(14)
compose codes values 0 1 8 16 24 31 32 33 34 40 48 56 62 63
let gs = vector(14)
let k = 0
while k < 14
  let ta = 100n + 10n*k
  let a1 = ta + 2.5n
  let a2 = ta + 5n
  let b1 = ta + 7.5n
  let b2 = ta + 10n
  meas tran vp avg v(xv.vo) from=$&a1 to=$&a2
  meas tran vm avg v(xv.vo) from=$&b1 to=$&b2
  let gs[k] = (vp - vm)/2m
  let k = k + 1
end
let g_c0 = gs[0]
let g_c1 = gs[1]
let g_c8 = gs[2]
let g_c16 = gs[3]
let g_c24 = gs[4]
let g_c31 = gs[5]
let g_c32 = gs[6]
let g_c33 = gs[7]
let g_c34 = gs[8]
let g_c40 = gs[9]
let g_c48 = gs[10]
let g_c56 = gs[11]
let g_c62 = gs[12]
let g_c63 = gs[13]
print g_c0 g_c1 g_c8 g_c16 g_c24 g_c31 g_c32 g_c33 g_c34 g_c40 g_c48 g_c56 g_c62 g_c63
let nonmono_codes = 0
let law_lo_pct = 0
let law_hi_pct = 0
let k32 = gs[6]/56
let k = 0
while k < 14
  let c = codes[k]
  let m = c - 32*floor(c/32)
  let e = floor(c/32)
  let units = (24 + m)*(1 + 4/3*e)
  let dev = 100*(gs[k]/units/k32 - 1)
  if dev < law_lo_pct
    let law_lo_pct = dev
  end
  if dev > law_hi_pct
    let law_hi_pct = dev
  end
  if k > 0
    if gs[k] le gs[k-1]
      let nonmono_codes = nonmono_codes + 1
    end
  end
  let k = k + 1
end
let step_31_32_pct = 100*(gs[6]/gs[5] - 1)
let step_32_33_pct = 100*(gs[7]/gs[6] - 1)
let step_33_34_pct = 100*(gs[8]/gs[7] - 1)
print nonmono_codes law_lo_pct law_hi_pct step_31_32_pct step_32_33_pct step_33_34_pct
* the law's unit for a model, per GHz of the clock: G(code) ~ g_unit (24 + m)(1 + 4/3 e) f_GHz
let g_unit = k32/4
print g_unit
meas tran idd_c32 avg i(vdv) from=162.5n to=170n
let idd_c32_ua = -1e6*idd_c32
print idd_c32_ua
* vo's range at code 32: chord gains over 2 mV steps of the input on the
* falling ramp (1.5 mV/ns: vo averaged over 0.4 ns about each point); the
* range is where every chord from the centre out stays within 10 % of the
* centre's gain (vo_lo_v, vo_hi_v; vo_pos_mv and vo_neg_mv from vcan0)
let np = 29
let vos = vector(29)
let k = 0
while k < np
  let vx = 28m - 2m*k
  let tc = 270n + (30m - vx)/1.5m*1n
  let t1 = tc - 0.2n
  let t2 = tc + 0.2n
  meas tran vq avg v(xv.vo) from=$&t1 to=$&t2
  let vos[k] = vq
  let k = k + 1
end
let gch = vector(28)
let k = 0
while k < 28
  let gch[k] = (vos[k] - vos[k+1])/2m
  let k = k + 1
end
let gc0 = (gch[13] + gch[14])/2
let vo_hi_v = vos[14]
let k = 13
let go = 1
while k ge 0
  if go > 0
    if gch[k] ge 0.9*gc0
      let vo_hi_v = vos[k]
    else
      let go = 0
    end
  end
  let k = k - 1
end
let vo_lo_v = vos[14]
let k = 14
let go = 1
while k < 28
  if go > 0
    if gch[k] ge 0.9*gc0
      let vo_lo_v = vos[k+1]
    else
      let go = 0
    end
  end
  let k = k + 1
end
meas tran vc0m avg v(vc0) from=250n to=310n
let vo_pos_mv = 1000*(vo_hi_v - vc0m)
let vo_neg_mv = 1000*(vc0m - vo_lo_v)
let g_ramp = gc0
print g_ramp vo_lo_v vo_hi_v vo_pos_mv vo_neg_mv
* the reference's start-up: the time the VGA's supply current last crosses
* 95 % of its value at code 32 (from the .op's stopped state)
let iv = abs(i(vdv))
meas tran ivf avg iv from=162.5n to=170n
let i95 = 0.95*ivf
meas tran ref_start when iv=i95 cross=1
let ref_start_ns = 1e9*ref_start
print ref_start_ns
rusage all
.endc
