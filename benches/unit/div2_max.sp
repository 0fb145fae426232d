* div2_max: zq_div2 at 7.9 GHz and at 2.5 GHz input, each loaded by the zq_div789
* it drives (set to divide by 9, its fastest-counting case), qb by 0.5 fF.
* 7.9 GHz is the ring's highest frequency (band 0 at the control window's top) at
* ff plus 10 % (7.15 GHz measured; 5.87 at tt, 4.62 at ss), so one deck shows every
* corner above its own top (review of the first landing, R4); the chain's zq_div789
* then runs at 3.95 GHz.
* Ideal full-swing clocks, 25 ps edges at 7.9 GHz (a fifth of the period, slower
* than the ring tap buffer's) and 15 ps at 2.5 GHz;
* rstb rises at 1.03 ns (high phase of the 7.9 and 4.0 GHz clocks, low phase of the
* 2.5 GHz clock). Clocks start at 99.7, 0.7
* and 0.5 ps: breakpoints of two sources on one instant (multiples of 400 ps) stopped
* ngspice with "timestep too small".
* A third pair (zq_div2 at 4.0 GHz into zq_div789 dividing by 8, own supply source)
* gives the dividers' power at the 4.0 GHz output: div_power_4g_uw (from 3 to 18 ns).
* Figures, for input F (7g9, 2g5):
*   fout_F     q frequency from rises 2 to 12 after reset (GHz)
*   ratio_F    input rising edges counted over q's rises 2 to 12, over 10 (must be 2)
*   qb_F       qb rising edges counted in that window (must be 10)
*   duty_F     q high time over period (percent)
*   first_F    input rising edges from rstb's rise up to q's first rise
*   chain_F    input rising edges counted per rising edge of the zq_div789 out (must be 18)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vth th 0 {vdd/2}
Vrst rstb 0 PWL(0 0 1.03n 0 1.05n {vdd})
Vc1 clk1 0 PULSE(0 {vdd} 99.7p 25p 25p {0.5/7.9g-25p} {1/7.9g})
Vc2 clk2 0 PULSE(0 {vdd} 0.7p 15p 15p {0.5/2.5g-15p} {1/2.5g})
Vlo lo 0 0
Vhi hi 0 {vdd}
X1 vdd vss clk1 rstb q1 qb1 zq_div2
Xl1 vdd vss q1 rstb lo hi o1 zq_div789
Cb1 qb1 vss 0.5f
Co1 o1 vss 1f
X2 vdd vss clk2 rstb q2 qb2 zq_div2
Xl2 vdd vss q2 rstb lo hi o2 zq_div789
Cb2 qb2 vss 0.5f
Co2 o2 vss 1f
Vc3 clk3 0 PULSE(0 {vdd} 0.5p 15p 15p {0.5/4g-15p} {1/4g})
Vp3 vdd vdd3 0
X3 vdd3 vss clk3 rstb q3 qb3 zq_div2
Xl3 vdd3 vss q3 rstb hi lo o3 zq_div789
Cb3 qb3 vss 0.5f
Co3 o3 vss 1f
.control
tran 2p 18n 0 2p uic
let th = v(th)[0]
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let tt = time[1,$&nm1]
let w0 = tt gt 1.03n
let k = 1
foreach f 7g9 2g5
  if k = 1
    let tin = 1 / 7.9e9
    let sc = v(clk1) gt th
    let sq = v(q1) gt th
    let sb = v(qb1) gt th
    let so = v(o1) gt th
    meas tran ta when v(q1)=$&th rise=2 td=1.03n
    meas tran tb when v(q1)=$&th rise=12 td=1.03n
    meas tran tf when v(q1)=$&th fall=1 td=ta
    meas tran t1 when v(q1)=$&th rise=1 td=1.03n
    meas tran to1 when v(o1)=$&th rise=1 td=1.03n
    meas tran to3 when v(o1)=$&th rise=3 td=1.03n
  else
    let tin = 1 / 2.5e9
    let sc = v(clk2) gt th
    let sq = v(q2) gt th
    let sb = v(qb2) gt th
    let so = v(o2) gt th
    meas tran ta when v(q2)=$&th rise=2 td=1.03n
    meas tran tb when v(q2)=$&th rise=12 td=1.03n
    meas tran tf when v(q2)=$&th fall=1 td=ta
    meas tran t1 when v(q2)=$&th rise=1 td=1.03n
    meas tran to1 when v(o2)=$&th rise=1 td=1.03n
    meas tran to3 when v(o2)=$&th rise=3 td=1.03n
  end
  let rc = (sc[1,$&nm1] - sc[0,$&nm2]) gt 0
  let rb = (sb[1,$&nm1] - sb[0,$&nm2]) gt 0
  let win = (tt gt ta + tin / 2) * (tt lt tb + tin / 2)
  let fout_{$f} = 1e-9 * 10 / (tb - ta)
  let ratio_{$f} = mean(rc * win) * length(rc) / 10
  let qb_{$f} = mean(rb * win) * length(rb)
  let duty_{$f} = 100 * (tf - ta) / ((tb - ta) / 10)
  let w1 = w0 * (tt lt t1)
  let first_{$f} = mean(rc * w1) * length(rc)
  let w3 = (tt gt to1 + tin / 2) * (tt lt to3 + tin / 2)
  let chain_{$f} = mean(rc * w3) * length(rc) / 2
  print fout_{$f} ratio_{$f} qb_{$f} duty_{$f} first_{$f} chain_{$f}
  let k = k + 1
end
meas tran ip3 avg i(vp3) from=3n to=18n
let div_power_4g_uw = 1e6 * ip3 * v(vdd)[0]
print div_power_4g_uw
rusage all
.endc
