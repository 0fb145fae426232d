* div789: zq_div789 at 2.25 GHz and 3.95 GHz input, each ratio (s1 s0 = 00, 01, 10).
* 3.95 GHz is half of 7.9 GHz, the ring's highest frequency at ff plus 10 % (review
* of the first landing, R4): above every corner's top.
* Ideal full-swing clocks with 15 ps edges (the edge rate of zq_div2's q);
* rstb rises at 2.1 ns (in clk1's low phase and clk2's high phase).
* The clocks start 0.3 and 0.7 ps late so that their breakpoints never coincide
* (coinciding breakpoints stop ngspice with "timestep too small").
* Figures, for ratio R at input F (2g25, 3g95):
*   ratioR_F   input period count per output period (rises 2 to 8 of out)
*   edgesR_F   input rising edges counted over those 6 output periods, over 6
*   outrR_F    out rising edges counted in that window (must be 6: one edge a cycle)
*              (window: half an input period after rise 2 to half a period after rise 8)
*   dutyR_F    out high time over period (percent)
*   firstR_F   input rising edges from rstb's rise up to out's first rise
*   delayR_F   out's first rise after the last of those input edges (ps)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vth th 0 {vdd/2}
Vrst rstb 0 PWL(0 0 2.1n 0 2.12n {vdd})
Vc1 clk1 0 PULSE(0 {vdd} 0.3p 15p 15p {0.5/2.25g-15p} {1/2.25g})
Vc2 clk2 0 PULSE(0 {vdd} 0.7p 15p 15p {0.5/3.95g-15p} {1/3.95g})
Vlo lo 0 0
Vhi hi 0 {vdd}
Xd7_2g25 vdd vss clk1 rstb lo lo o7_2g25 zq_div789
Cl7_2g25 o7_2g25 vss 1f
Xd8_2g25 vdd vss clk1 rstb hi lo o8_2g25 zq_div789
Cl8_2g25 o8_2g25 vss 1f
Xd9_2g25 vdd vss clk1 rstb lo hi o9_2g25 zq_div789
Cl9_2g25 o9_2g25 vss 1f
Xd7_3g95 vdd vss clk2 rstb lo lo o7_3g95 zq_div789
Cl7_3g95 o7_3g95 vss 1f
Xd8_3g95 vdd vss clk2 rstb hi lo o8_3g95 zq_div789
Cl8_3g95 o8_3g95 vss 1f
Xd9_3g95 vdd vss clk2 rstb lo hi o9_3g95 zq_div789
Cl9_3g95 o9_3g95 vss 1f
.control
tran 4p 36n 0 4p uic
let th = v(th)[0]
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let tt = time[1,$&nm1]
let tin = 1/2.25e9
let tdel = 0.3p
let sc = v(clk1) gt th
let dc = sc[1,$&nm1] - sc[0,$&nm2]
let rc = dc gt 0
meas tran ta when v(o7_2g25)=$&th rise=2 td=2.1n
meas tran tb when v(o7_2g25)=$&th rise=8 td=2.1n
meas tran tf when v(o7_2g25)=$&th fall=1 td=ta
meas tran t1 when v(o7_2g25)=$&th rise=1 td=2.1n
let ratio7_2g25 = (tb - ta) / 6 / tin
let duty7_2g25 = 100 * (tf - ta) / ((tb - ta) / 6)
let so = v(o7_2g25) gt th
let dso = so[1,$&nm1] - so[0,$&nm2]
let ro = dso gt 0
let win = (tt gt ta + tin / 2) * (tt lt tb + tin / 2)
let outr7_2g25 = mean(ro * win) * length(ro)
let edges7_2g25 = mean(rc * win) * length(rc) / 6
let w1 = (tt gt 2.1n) * (tt lt t1)
let first7_2g25 = mean(rc * w1) * length(rc)
let tlast = floor((t1 - tdel) / tin) * tin + tdel
let delay7_2g25 = 1e12 * (t1 - tlast)
print ratio7_2g25 edges7_2g25 outr7_2g25 duty7_2g25 first7_2g25 delay7_2g25
meas tran ta when v(o8_2g25)=$&th rise=2 td=2.1n
meas tran tb when v(o8_2g25)=$&th rise=8 td=2.1n
meas tran tf when v(o8_2g25)=$&th fall=1 td=ta
meas tran t1 when v(o8_2g25)=$&th rise=1 td=2.1n
let ratio8_2g25 = (tb - ta) / 6 / tin
let duty8_2g25 = 100 * (tf - ta) / ((tb - ta) / 6)
let so = v(o8_2g25) gt th
let dso = so[1,$&nm1] - so[0,$&nm2]
let ro = dso gt 0
let win = (tt gt ta + tin / 2) * (tt lt tb + tin / 2)
let outr8_2g25 = mean(ro * win) * length(ro)
let edges8_2g25 = mean(rc * win) * length(rc) / 6
let w1 = (tt gt 2.1n) * (tt lt t1)
let first8_2g25 = mean(rc * w1) * length(rc)
let tlast = floor((t1 - tdel) / tin) * tin + tdel
let delay8_2g25 = 1e12 * (t1 - tlast)
print ratio8_2g25 edges8_2g25 outr8_2g25 duty8_2g25 first8_2g25 delay8_2g25
meas tran ta when v(o9_2g25)=$&th rise=2 td=2.1n
meas tran tb when v(o9_2g25)=$&th rise=8 td=2.1n
meas tran tf when v(o9_2g25)=$&th fall=1 td=ta
meas tran t1 when v(o9_2g25)=$&th rise=1 td=2.1n
let ratio9_2g25 = (tb - ta) / 6 / tin
let duty9_2g25 = 100 * (tf - ta) / ((tb - ta) / 6)
let so = v(o9_2g25) gt th
let dso = so[1,$&nm1] - so[0,$&nm2]
let ro = dso gt 0
let win = (tt gt ta + tin / 2) * (tt lt tb + tin / 2)
let outr9_2g25 = mean(ro * win) * length(ro)
let edges9_2g25 = mean(rc * win) * length(rc) / 6
let w1 = (tt gt 2.1n) * (tt lt t1)
let first9_2g25 = mean(rc * w1) * length(rc)
let tlast = floor((t1 - tdel) / tin) * tin + tdel
let delay9_2g25 = 1e12 * (t1 - tlast)
print ratio9_2g25 edges9_2g25 outr9_2g25 duty9_2g25 first9_2g25 delay9_2g25
let tin = 1/3.95e9
let tdel = 0.7p
let sc = v(clk2) gt th
let dc = sc[1,$&nm1] - sc[0,$&nm2]
let rc = dc gt 0
meas tran ta when v(o7_3g95)=$&th rise=2 td=2.1n
meas tran tb when v(o7_3g95)=$&th rise=8 td=2.1n
meas tran tf when v(o7_3g95)=$&th fall=1 td=ta
meas tran t1 when v(o7_3g95)=$&th rise=1 td=2.1n
let ratio7_3g95 = (tb - ta) / 6 / tin
let duty7_3g95 = 100 * (tf - ta) / ((tb - ta) / 6)
let so = v(o7_3g95) gt th
let dso = so[1,$&nm1] - so[0,$&nm2]
let ro = dso gt 0
let win = (tt gt ta + tin / 2) * (tt lt tb + tin / 2)
let outr7_3g95 = mean(ro * win) * length(ro)
let edges7_3g95 = mean(rc * win) * length(rc) / 6
let w1 = (tt gt 2.1n) * (tt lt t1)
let first7_3g95 = mean(rc * w1) * length(rc)
let tlast = floor((t1 - tdel) / tin) * tin + tdel
let delay7_3g95 = 1e12 * (t1 - tlast)
print ratio7_3g95 edges7_3g95 outr7_3g95 duty7_3g95 first7_3g95 delay7_3g95
meas tran ta when v(o8_3g95)=$&th rise=2 td=2.1n
meas tran tb when v(o8_3g95)=$&th rise=8 td=2.1n
meas tran tf when v(o8_3g95)=$&th fall=1 td=ta
meas tran t1 when v(o8_3g95)=$&th rise=1 td=2.1n
let ratio8_3g95 = (tb - ta) / 6 / tin
let duty8_3g95 = 100 * (tf - ta) / ((tb - ta) / 6)
let so = v(o8_3g95) gt th
let dso = so[1,$&nm1] - so[0,$&nm2]
let ro = dso gt 0
let win = (tt gt ta + tin / 2) * (tt lt tb + tin / 2)
let outr8_3g95 = mean(ro * win) * length(ro)
let edges8_3g95 = mean(rc * win) * length(rc) / 6
let w1 = (tt gt 2.1n) * (tt lt t1)
let first8_3g95 = mean(rc * w1) * length(rc)
let tlast = floor((t1 - tdel) / tin) * tin + tdel
let delay8_3g95 = 1e12 * (t1 - tlast)
print ratio8_3g95 edges8_3g95 outr8_3g95 duty8_3g95 first8_3g95 delay8_3g95
meas tran ta when v(o9_3g95)=$&th rise=2 td=2.1n
meas tran tb when v(o9_3g95)=$&th rise=8 td=2.1n
meas tran tf when v(o9_3g95)=$&th fall=1 td=ta
meas tran t1 when v(o9_3g95)=$&th rise=1 td=2.1n
let ratio9_3g95 = (tb - ta) / 6 / tin
let duty9_3g95 = 100 * (tf - ta) / ((tb - ta) / 6)
let so = v(o9_3g95) gt th
let dso = so[1,$&nm1] - so[0,$&nm2]
let ro = dso gt 0
let win = (tt gt ta + tin / 2) * (tt lt tb + tin / 2)
let outr9_3g95 = mean(ro * win) * length(ro)
let edges9_3g95 = mean(rc * win) * length(rc) / 6
let w1 = (tt gt 2.1n) * (tt lt t1)
let first9_3g95 = mean(rc * w1) * length(rc)
let tlast = floor((t1 - tdel) / tin) * tin + tdel
let delay9_3g95 = 1e12 * (t1 - tlast)
print ratio9_3g95 edges9_3g95 outr9_3g95 duty9_3g95 first9_3g95 delay9_3g95
rusage all
.endc
