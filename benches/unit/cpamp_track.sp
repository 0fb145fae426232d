* zq_cpamp: offset |out - inp| over inp = 0.20 .. 0.50 V (DC) and the follower's
* closed-loop bandwidth (AC, = GBW for a one-pole unity-gain buffer), loaded by a
* zq_cp's dummy branch (its dum port) with the pump running (up = dn = 0: both
* currents into dum).
Vd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Vi inp 0 dc 0.35 ac 1
Xa vdd 0 inp dum nb zq_cpamp
Xc vdd 0 0 vdd 0 vdd inp dum vdd nb pb zq_cp
.nodeset v(nb)=0.37 v(pb)=0.3
.control
dc Vi 0.2 0.5 0.01
let off = abs(v(dum)-v(inp))
meas dc offset_max_v max off
let offset_mv = 1000*offset_max_v
print offset_mv
foreach vin 0.2 0.35 0.5
  alter Vi dc=$vin
  ac dec 50 1meg 100g
  let g = abs(v(dum))
  meas ac f3db when g=0.7071 fall=1
  let gbw_mhz_$vin = f3db/1e6
  meas ac gpk max g
  print gbw_mhz_$vin gpk
end
.endc
