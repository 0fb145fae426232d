* zq_cpamp: tracking offset out - inp over inp = 0.20 .. 0.50 V (DC), and GBW.
* Load: a zq_cp's dummy branch (its dum port) with the pump running, up = dn = 0
* (both pump currents through dum), the pump's out tied to inp (out = vctrl).
* GBW: inp held (AC ground), a 1 A AC current into dum; closed-loop output
* impedance Zout = 1/(gm + sC) for a one-pole OTA follower, so |Zout| is 3 dB
* under its low-frequency value at gm/(2 pi C) = GBW, with C the whole load on
* dum (the old inp -> dum transfer read 14-28 GHz: the inputs' gate
* capacitance couples inp straight onto the few-fF dum node).
* gbw_mhz_lo|mid|hi at inp = 0.20, 0.35, 0.50 V. zout_pk_db: peaking of |Zout| over its low-frequency value (0 when none).
Vd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Vi inp 0 dc 0.35
Vda vdda 0 {vdd}
Xa vdda 0 inp dum nb zq_cpamp
Cw_dum dum 0 {cwire}
Xc vdd 0 0 vdd 0 vdd inp dum vdd nb pb zq_cp
Ii 0 dum dc 0 ac 1
.nodeset v(nb)=0.37 v(pb)=0.3
.control
dc Vi 0.2 0.5 0.005
let off = v(dum)-v(inp)
let offabs = abs(off)
meas dc offset_max_v max offabs
let offset_mv = 1000*offset_max_v
meas dc off_lo find off at=0.2
meas dc off_mid find off at=0.35
meas dc off_hi find off at=0.5
let off_020_mv = 1000*off_lo
let off_035_mv = 1000*off_mid
let off_050_mv = 1000*off_hi
print offset_mv off_020_mv off_035_mv off_050_mv
alter Vi dc=0.20
ac dec 50 1meg 100g
let z = abs(v(dum))
let z0 = z[0]
let zc = z0/sqrt(2)
meas ac fz when z=zc fall=1
meas ac zmax max z
let gbw_mhz_lo = fz/1e6
let zout_pk_db_lo = 20*log10(zmax/z0)
let zout0_kohm_lo = z0/1e3
let cload_ff_lo = 1e15/(2*pi*fz*z0)
print gbw_mhz_lo zout_pk_db_lo zout0_kohm_lo cload_ff_lo
set g_lo = "$&gbw_mhz_lo"
alter Vi dc=0.35
ac dec 50 1meg 100g
let z = abs(v(dum))
let z0 = z[0]
let zc = z0/sqrt(2)
meas ac fz when z=zc fall=1
meas ac zmax max z
let gbw_mhz_mid = fz/1e6
let zout_pk_db_mid = 20*log10(zmax/z0)
let zout0_kohm_mid = z0/1e3
print gbw_mhz_mid zout_pk_db_mid zout0_kohm_mid
set g_mid = "$&gbw_mhz_mid"
alter Vi dc=0.50
ac dec 50 1meg 100g
let z = abs(v(dum))
let z0 = z[0]
let zc = z0/sqrt(2)
meas ac fz when z=zc fall=1
meas ac zmax max z
let gbw_mhz_hi = fz/1e6
let zout_pk_db_hi = 20*log10(zmax/z0)
let zout0_kohm_hi = z0/1e3
print gbw_mhz_hi zout_pk_db_hi zout0_kohm_hi
set g_hi = "$&gbw_mhz_hi"
let ga = $g_lo
let gb = $g_mid
let gc = $g_hi
let lo2 = (ga+gb-abs(ga-gb))/2
let gbw_min_mhz = (lo2+gc-abs(lo2-gc))/2
print gbw_min_mhz
op
let idd_amp_ua = -1e6*i(Vda)
print idd_amp_ua
.endc
