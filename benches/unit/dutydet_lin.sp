* dutydet_lin: zq_dutydet on a synthetic 4.5 GHz clock (15 ps edges, ideal
* complementary sources) at 48, 50 and 52 % duty.  Expected outp - outn =
* vdd (2 D - 1): -28, 0, +28 mV at 0.7 V.  Output = mean over the last 20 cycles
* of 60 ns, RC nodes start at vdd/2; the equivalent duty error is
* 50 + 100 v / (2 vdd) minus the input duty.  100 steps a cycle.
.param tper=222.222p tedge=15p dd=0.5
Vdd vdd 0 {vdd}
Vip ip 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {dd*tper-tedge} {tper})
Vin in 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {dd*tper-tedge} {tper})
Vsw swap 0 0
Xd vdd 0 ip in swap outp outn zq_dutydet
.ic v(xd.ra)={vdd/2} v(xd.rb)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
Vh vh 0 {vdd}
.control
set num_threads=1
option method=trap
foreach d 48 50 52
  alterparam dd=0.$d
  reset
  tran 2.22222p 60n 0 2.22222p
  let vdif = v(outp) - v(outn)
  meas tran vd avg vdif from=55.5556n to=60n
  meas tran vd2 avg vdif from=51.1111n to=55.5556n
  meas tran vcm avg v(outp) from=55.5556n to=60n
  let vddv = v(vh)[0]
  let dutydet_d{$d}_mv = 1000*vd
  let dutydet_d{$d}_err_pct = 50 + 100*vd/(2*vddv) - $d
  let dutydet_d{$d}_drift_mv = 1000*(vd-vd2)
  let dutydet_d{$d}_cm_v = vcm
  print dutydet_d{$d}_mv dutydet_d{$d}_err_pct dutydet_d{$d}_drift_mv dutydet_d{$d}_cm_v
end
* power from vdd in the last run (4.5 GHz inputs, settled)
meas tran ipw avg i(vdd) from=40n to=60n
let vddq = v(vdd)[0]
let dutydet_power_uw = -1e6*ipw*vddq
print dutydet_power_uw
rusage all
.endc
