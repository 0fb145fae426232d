* xorpd_swap: zq_xorpd's swap with device mismatch on (mmsig = 15 mV for 2 fins,
* fixed seed 11), on synthetic I and Q at 4.5 GHz (15 ps edges, ideal sources).
* Four copies, each with its own mismatch draw:
*   X1..X3 on exact quadrature at 50 % duty (zero signal): their outputs are
*          their own offsets, straight and swapped;
*   X4     on Q 3 ps late with I 49 % / Q 51 % (sel 0 reads the mean skew,
*          +37.8 mV at 0.7 V; sel 1 reads vdd (d_I - d_Q), -14 mV at 0.7 V).
* One transient, four 50 ns phases: sel 0 straight, sel 0 swapped, sel 1
* straight, sel 1 swapped (sel and swap step in 1 ns at the phase edges).
* Output = mean of v(outp) - v(outn) over the last 20 cycles of each phase.
* Figures (mV), for copy k and sel s:
*   xsw_kK_selS_straight_mv, xsw_kK_selS_swapped_mv   the two outputs
*   xsw_k4_selS_sum_mv     straight + swapped: the signal cancels, twice the offset is left
*   xsw_k4_selS_signal_mv  (straight - swapped) / 2: the signal with the offset removed
*   xsw_kK_selS_resid_mv   (k = 1..3) (straight - swapped) / 2: the offset left after
*                          the logic's straight-and-swapped average (the swapped search
*                          also swaps the comparator, so it reads minus the output)
* 100 steps a cycle (a DC level; the source edges are breakpoints).
.param mmsig=15m
.options seed=11
.param tper=222.222p tedge=15p
.param di=0.49 dq=0.51 sk=3p
.param tq={tper/4 + sk - (dq-di)*tper/2}
Vdd vdd 0 {vdd}
Vsel sel 0 PWL(0 0 100n 0 101n {vdd})
Vsw swap 0 PWL(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd})
* zero signal: exact quadrature, 50 % duty
Vip ip 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vin in 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vqp qp 0 PULSE(0 {vdd} {1.25*tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vqn qn 0 PULSE({vdd} 0 {1.25*tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
* signal: Q 3 ps late in the mean, I 49 %, Q 51 %
Vip4 ip4 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {di*tper-tedge} {tper})
Vin4 in4 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {di*tper-tedge} {tper})
Vqp4 qp4 0 PULSE(0 {vdd} {tper+tq} {tedge} {tedge} {dq*tper-tedge} {tper})
Vqn4 qn4 0 PULSE({vdd} 0 {tper+tq} {tedge} {tedge} {dq*tper-tedge} {tper})
X1 vdd 0 ip in qp qn sel swap o1p o1n zq_xorpd
X2 vdd 0 ip in qp qn sel swap o2p o2n zq_xorpd
X3 vdd 0 ip in qp qn sel swap o3p o3n zq_xorpd
X4 vdd 0 ip4 in4 qp4 qn4 sel swap o4p o4n zq_xorpd
.ic v(x1.ra)={vdd/2} v(x1.rb)={vdd/2} v(o1p)={vdd/2} v(o1n)={vdd/2}
.ic v(x2.ra)={vdd/2} v(x2.rb)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
.ic v(x3.ra)={vdd/2} v(x3.rb)={vdd/2} v(o3p)={vdd/2} v(o3n)={vdd/2}
.ic v(x4.ra)={vdd/2} v(x4.rb)={vdd/2} v(o4p)={vdd/2} v(o4n)={vdd/2}
.control
option method=trap
tran 2.22222p 200n 0 2.22222p
foreach k 1 2 3 4
  let vdif = v(o{$k}p) - v(o{$k}n)
  meas tran a0 avg vdif from=45.5556n to=50n
  meas tran a1 avg vdif from=95.5556n to=100n
  meas tran a2 avg vdif from=145.5556n to=150n
  meas tran a3 avg vdif from=195.5556n to=200n
  let xsw_k{$k}_sel0_straight_mv = 1000*a0
  let xsw_k{$k}_sel0_swapped_mv = 1000*a1
  let xsw_k{$k}_sel1_straight_mv = 1000*a2
  let xsw_k{$k}_sel1_swapped_mv = 1000*a3
  print xsw_k{$k}_sel0_straight_mv xsw_k{$k}_sel0_swapped_mv xsw_k{$k}_sel1_straight_mv xsw_k{$k}_sel1_swapped_mv
  if $k = 4
    let xsw_k4_sel0_sum_mv = 1000*(a0 + a1)
    let xsw_k4_sel1_sum_mv = 1000*(a2 + a3)
    let xsw_k4_sel0_signal_mv = 500*(a0 - a1)
    let xsw_k4_sel1_signal_mv = 500*(a2 - a3)
    print xsw_k4_sel0_sum_mv xsw_k4_sel1_sum_mv xsw_k4_sel0_signal_mv xsw_k4_sel1_signal_mv
  else
    let xsw_k{$k}_sel0_resid_mv = 500*(a0 - a1)
    let xsw_k{$k}_sel1_resid_mv = 500*(a2 - a3)
    print xsw_k{$k}_sel0_resid_mv xsw_k{$k}_sel1_resid_mv
  end
end
rusage all
.endc
