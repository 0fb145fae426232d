* zq_vga at DC, nb from zq_bias and vcan0 from nb through the RC of
* zq_core (as in the core since review R3).  vcan is coupled to the
* amplifier output vo through Co (pole 40 kHz), so DC gains and offsets are
* read at vo (xv.vo); en0_mv is vcan itself.
*  - G (slope over +-1 mV) at every code: g_c0, g_c1, g_c31, g_c32, g_c33,
*    g_c40, g_c63 printed; nonmono_codes counts codes whose G is not above
*    the code below (0 wanted), min_step_pct is the smallest step.
*  - the code law, tail = (6 + m)(1 + 5.5 g5) units (m = g4..g0): g_unit =
*    G(32)/39, and law_lo_pct and law_hi_pct, the largest deviations of
*    G/units from g_unit (the pair's gm/Id falling as the current rises).
*  - offsets of vo at codes 0, 34, 63; supply current at codes 34 and 63.
*  - linearity at code 40 over +-0.15 V at vo; en = 0 with code 63 and a
*    20 mV input (vcan must stay at vcan0).
Vdd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Rv nb vc0 {20k*rfac}
Cv vc0 0 {2p*cfac}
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
* the VGA on a supply of its own, for its current
Vdv vddv 0 {vdd}
Xv vddv 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb zq_vga
Cl vcan 0 100f
Cw_vc0 vc0 0 {cwire}
Cw_nb nb 0 {cwire}
.control
* per-code results live in the const plot (each analysis makes a plot of its own)
op
let vddx = v(vdd)
setplot const
let vddx = op1.vddx
let gs = vector(64)
let offs = vector(64)
let idds = vector(64)
let code = 0
while const.code < 64
  let c = const.code
  let b0 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b1 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b2 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b3 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b4 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b5 = c - 2*floor(c/2)
  let x = b0*const.vddx
  alter vg0 dc = $&x
  let x = b1*const.vddx
  alter vg1 dc = $&x
  let x = b2*const.vddx
  alter vg2 dc = $&x
  let x = b3*const.vddx
  alter vg3 dc = $&x
  let x = b4*const.vddx
  alter vg4 dc = $&x
  let x = b5*const.vddx
  alter vg5 dc = $&x
  dc vd -1m 1m 1m
  let const.gs[const.code] = (v(xv.vo)[2]-v(xv.vo)[0])/2m
  let const.offs[const.code] = 1000*(v(xv.vo)[1]-v(vc0)[1])
  let const.idds[const.code] = -1e6*i(vdv)[1]
  destroy
  let const.code = const.code + 1
end
setplot const
let g_c0 = gs[0]
let g_c1 = gs[1]
let g_c31 = gs[31]
let g_c32 = gs[32]
let g_c33 = gs[33]
let g_c34 = gs[34]
let g_c40 = gs[40]
let g_c63 = gs[63]
print g_c0 g_c1 g_c31 g_c32 g_c33 g_c34 g_c40 g_c63
let off_c0_mv = offs[0]
let off_c34_mv = offs[34]
let off_c63_mv = offs[63]
let idd_c34_ua = idds[34]
let idd_c63_ua = idds[63]
print off_c0_mv off_c34_mv off_c63_mv idd_c34_ua idd_c63_ua
* monotonic, and the law
let nonmono_codes = 0
let min_step_pct = 100
let law_lo_pct = 0
let law_hi_pct = 0
let k32 = gs[32]/39
let code = 0
while code < 64
  let m = code - 32*floor(code/32)
  let e = floor(code/32)
  let units = (6 + m)*(1 + 5.5*e)
  let dev = 100*(gs[code]/units/k32 - 1)
  if dev < law_lo_pct
    let law_lo_pct = dev
  end
  if dev > law_hi_pct
    let law_hi_pct = dev
  end
  if code > 0
    let st = 100*(gs[code]/gs[code-1] - 1)
    if st < min_step_pct
      let min_step_pct = st
    end
    if st le 0
      let nonmono_codes = nonmono_codes + 1
    end
  end
  let code = code + 1
end
print nonmono_codes min_step_pct law_lo_pct law_hi_pct
* the law's unit for a model: G(code) ~ g_unit (6 + m)(1 + 5.5 g5)
let g_unit = k32
print g_unit
* linearity at code 40 (g5, g3): error against the small-signal line, in %
* of 0.15 V, over the input that takes vo 0.15 V either way
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = $&const.vddx
alter vg4 dc = 0
alter vg5 dc = $&const.vddx
let vmax = 0.15/const.g_c40
let vsw = 1.4*vmax
set svmax = "$&vmax"
set svsw = "$&vsw"
dc vd -$svsw $svsw 0.1m
meas dc vo_mid find v(xv.vo) at=0
let vo = v(xv.vo) - vo_mid
let e = abs(vo - const.g_c40*v(vd))
let inr = abs(v(vd)) le $svmax
let lin40_err_pct = 100*vecmax(e*inr)/0.15
print lin40_err_pct
* en = 0 with the full code and a 20 mV input
alter vg0 dc = $&const.vddx
alter vg1 dc = $&const.vddx
alter vg2 dc = $&const.vddx
alter vg3 dc = $&const.vddx
alter vg4 dc = $&const.vddx
alter Ven dc = 0
alter Vd dc = 20m
op
let en0_mv = 1000*(v(vcan)-v(vc0))
let en0_vo_mv = 1000*(v(xv.vo)-v(vc0))
print en0_mv en0_vo_mv
.endc
