* cp_iv: zq_cp's up and down currents over the control window, for the
* model's fit (benches/model.py). As cp_match: Xu has up on and dn off, Xd
* dn on and up off, out and dum held at the swept voltage (zq_cpamp keeps
* dum there in the loop), bias from zq_bias. The sweep covers 0.15 V to
* vdd - 0.15 V; the fit reads the window 0.20 V to vdd - 0.20 V.
* Then the same sweep with rfac at both ends of its spread ($RLO, $RHI):
* zq_bias's unit current is set by its resistor, so the pump current moves
* with R1's spread (the loop figures' crossover over rfac).
Vd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Vo o 0 0.35
Vou ou o 0
Vod od o 0
Xu vdd 0 vdd 0 0 vdd ou o vdd nb pb zq_cp
Xd vdd 0 0 vdd vdd 0 od o vdd nb pb zq_cp
.nodeset v(nb)=0.37 v(pb)=0.3
.control

dc Vo 0.15 $VTOP 0.005
wrdata cp_iv.txt i(Vou) i(Vod)
alterparam rfac=$RLO
reset
dc Vo 0.15 $VTOP 0.005
wrdata cp_iv_rlo.txt i(Vou) i(Vod)
alterparam rfac=$RHI
reset
dc Vo 0.15 $VTOP 0.005
wrdata cp_iv_rhi.txt i(Vou) i(Vod)
.endc
