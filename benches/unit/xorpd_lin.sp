* xorpd_lin: zq_xorpd on synthetic I and Q at 4.5 GHz (15 ps edges, ideal sources).
* Q is placed at T/4 + sk - (dq - di) T/2 after I, so the mean edge skew is sk and
* the rising-minus-falling edge skew is -(dq - di) T.  Cases: sk = 0, +3 ps, -3 ps
* at 50 % duty, and I 49 % / Q 51 % with zero mean skew; sel = 0 and 1.
* Expected: sel 0 -> 4 vdd sk / T (37.8 mV at +3 ps); sel 1 -> vdd (di - dq).
* Output = mean of v(outp) - v(outn) over the last 20 cycles of 60 ns; the RC
* nodes start at vdd/2.  100 steps a cycle (a DC level; source edges are breakpoints).
.param tper=222.222p tedge=15p sk=0 di=0.5 dq=0.5 selv=0
.param tq={tper/4 + sk - (dq-di)*tper/2}
Vdd vdd 0 {vdd}
Vsel sel 0 {selv*vdd}
Vip ip 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {di*tper-tedge} {tper})
Vin in 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {di*tper-tedge} {tper})
Vqp qp 0 PULSE(0 {vdd} {tper+tq} {tedge} {tedge} {dq*tper-tedge} {tper})
Vqn qn 0 PULSE({vdd} 0 {tper+tq} {tedge} {tedge} {dq*tper-tedge} {tper})
Vsw swap 0 0
Xd vdd 0 ip in qp qn sel swap outp outn zq_xorpd
.ic v(xd.ra)={vdd/2} v(xd.rb)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.control
set num_threads=1
option method=trap
foreach s 0 1
  foreach c 0 1 2 3
    alterparam selv=$s
    if $c = 0
      alterparam sk=0
      alterparam di=0.5
      alterparam dq=0.5
    end
    if $c = 1
      alterparam sk=3p
      alterparam di=0.5
      alterparam dq=0.5
    end
    if $c = 2
      alterparam sk=-3p
      alterparam di=0.5
      alterparam dq=0.5
    end
    if $c = 3
      alterparam sk=0
      alterparam di=0.49
      alterparam dq=0.51
    end
    reset
    tran 2.22222p 60n 0 2.22222p
    let vdif = v(outp) - v(outn)
  meas tran vd avg vdif from=55.5556n to=60n
    meas tran vd2 avg vdif from=51.1111n to=55.5556n
    meas tran vcm avg v(outp) from=55.5556n to=60n
    let xorpd_sel{$s}_case{$c}_mv = 1000*vd
    let xorpd_sel{$s}_case{$c}_drift_mv = 1000*(vd-vd2)
    let xorpd_sel{$s}_case{$c}_cm_v = vcm
    print xorpd_sel{$s}_case{$c}_mv xorpd_sel{$s}_case{$c}_drift_mv xorpd_sel{$s}_case{$c}_cm_v
  end
end
* power from vdd in the last run (4.5 GHz inputs, settled)
meas tran ipw avg i(vdd) from=40n to=60n
let vddq = v(vdd)[0]
let xorpd_power_uw = -1e6*ipw*vddq
print xorpd_power_uw
rusage all
.endc
