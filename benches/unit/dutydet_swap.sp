* dutydet_swap: zq_dutydet's swap with device mismatch on (mmsig = 15 mV for 2
* fins, fixed seed 11), on a synthetic 4.5 GHz clock (15 ps edges, ideal
* complementary sources).  Four copies, each with its own mismatch draw:
*   X1..X3 at 50 % duty (zero signal): their outputs are their own offsets;
*   X4     at 48 % duty: vdd (2 D - 1) = -28 mV at 0.7 V.
* One transient, two 50 ns phases: straight, then swapped (swap steps in 1 ns).
* Output = mean of v(outp) - v(outn) over the last 20 cycles of each phase.
* Figures, for copy k:
*   dsw_kK_straight_mv, dsw_kK_swapped_mv   the two outputs (mV)
*   dsw_k4_sum_mv       straight + swapped: the signal cancels, twice the offset is left
*   dsw_k4_signal_mv    (straight - swapped) / 2: the signal with the offset removed
*   dsw_kK_resid_mv     (k = 1..3) (straight - swapped) / 2: the offset left after the
*                       logic's straight-and-swapped average (comparator swapped too)
*   dsw_kK_straight_pct, dsw_kK_resid_pct   the same offsets as duty (100 v / (2 vdd))
* 100 steps a cycle (a DC level; the source edges are breakpoints).
.param mmsig=15m
.options seed=11
.param tper=222.222p tedge=15p
Vdd vdd 0 {vdd}
Vh vh 0 {vdd}
Vsw swap 0 PWL(0 0 50n 0 51n {vdd})
Vip ip 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vin in 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vip4 ip4 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {0.48*tper-tedge} {tper})
Vin4 in4 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {0.48*tper-tedge} {tper})
X1 vdd 0 ip in swap o1p o1n zq_dutydet
X2 vdd 0 ip in swap o2p o2n zq_dutydet
X3 vdd 0 ip in swap o3p o3n zq_dutydet
X4 vdd 0 ip4 in4 swap o4p o4n zq_dutydet
.ic v(x1.ra)={vdd/2} v(x1.rb)={vdd/2} v(o1p)={vdd/2} v(o1n)={vdd/2}
.ic v(x2.ra)={vdd/2} v(x2.rb)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
.ic v(x3.ra)={vdd/2} v(x3.rb)={vdd/2} v(o3p)={vdd/2} v(o3n)={vdd/2}
.ic v(x4.ra)={vdd/2} v(x4.rb)={vdd/2} v(o4p)={vdd/2} v(o4n)={vdd/2}
.control
option method=trap
tran 2.22222p 100n 0 2.22222p
let vddv = v(vh)[0]
foreach k 1 2 3 4
  let vdif = v(o{$k}p) - v(o{$k}n)
  meas tran a0 avg vdif from=45.5556n to=50n
  meas tran a1 avg vdif from=95.5556n to=100n
  let dsw_k{$k}_straight_mv = 1000*a0
  let dsw_k{$k}_swapped_mv = 1000*a1
  print dsw_k{$k}_straight_mv dsw_k{$k}_swapped_mv
  if $k = 4
    let dsw_k4_sum_mv = 1000*(a0 + a1)
    let dsw_k4_signal_mv = 500*(a0 - a1)
    print dsw_k4_sum_mv dsw_k4_signal_mv
  else
    let dsw_k{$k}_resid_mv = 500*(a0 - a1)
    let dsw_k{$k}_straight_pct = 100*a0/(2*vddv)
    let dsw_k{$k}_resid_pct = 100*dsw_k{$k}_resid_mv/1000/(2*vddv)
    print dsw_k{$k}_resid_mv dsw_k{$k}_straight_pct dsw_k{$k}_resid_pct
  end
end
rusage all
.endc
