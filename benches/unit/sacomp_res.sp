* sacomp_res: zq_sacomp deciding +-1 mV and +-0.5 mV at the detectors' output
* common mode (vdd/2), swap = 0 and 1, clk 250 MHz.  Each input comes through
* the detectors' output network (30 k into 100 fF) so kickback is included.  The
* sign alternates every window (20 ns, five decisions) to expose memory; q is
* read at the end of each window (after the fifth decision).
* Expected q: swap 0 -> 1 for +, 0 for -; swap 1 -> the opposite.
.param tclk=4n
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n 20p 20p {tclk/2-20p} {tclk})
* differential input in mV per 20 ns window: +1 -1 +0.5 -0.5 (swap 0), then again (swap 1)
Vcm cm 0 {vdd/2}
Vdp sp cm PWL(0 0.5m 20n 0.5m 20.01n -0.5m 40n -0.5m 40.01n 0.25m 60n 0.25m 60.01n -0.25m 80n -0.25m
+ 80.01n 0.5m 100n 0.5m 100.01n -0.5m 120n -0.5m 120.01n 0.25m 140n 0.25m 140.01n -0.25m 160n -0.25m)
Edn sn cm sp cm -1
Vsw swap 0 PWL(0 0 80n 0 80.01n {vdd} 160n {vdd})
Rp sp inp 30k
Cp inp 0 100f
Rn sn inn 30k
Cn inn 0 100f
Xc vdd 0 inp inn clk swap q zq_sacomp
Vh vh 0 {vdd}
.control
set num_threads=1
option method=trap
tran 4p 160n 0 4p
let vddv = v(vh)[0]
let k = 0
foreach name p1_s0 m1_s0 p05_s0 m05_s0 p1_s1 m1_s1 p05_s1 m05_s1
  let tw = 19.5n + 20n*k
  meas tran qv find v(q) at=$&tw
  let sacomp_q_{$name} = qv/vddv
  let k = k + 1
end
print sacomp_q_p1_s0 sacomp_q_m1_s0 sacomp_q_p05_s0 sacomp_q_m05_s0
print sacomp_q_p1_s1 sacomp_q_m1_s1 sacomp_q_p05_s1 sacomp_q_m05_s1
let ok = (sacomp_q_p1_s0 gt 0.9) * (sacomp_q_m1_s0 lt 0.1) * (sacomp_q_p05_s0 gt 0.9) * (sacomp_q_m05_s0 lt 0.1)
let ok = ok * (sacomp_q_p1_s1 lt 0.1) * (sacomp_q_m1_s1 gt 0.9) * (sacomp_q_p05_s1 lt 0.1) * (sacomp_q_m05_s1 gt 0.9)
let sacomp_all_correct = ok
print sacomp_all_correct
meas tran iavg avg i(vdd) from=20n to=160n
let sacomp_power_uw = -1e6*iavg*vddv
print sacomp_power_uw
rusage all
.endc
