* zq_tia open loop: inputs held by ideal sources at vdd/2 +- ac/2, so the
* feedback capacitors only load the outputs.  Prints the DC gain, GBW as
* DC gain x -3 dB frequency (the unity crossing itself is masked by Cf's
* feed-through from the ideal sources), the phase there, the common
* modes and the supply current; at the operating point, stage 1's current and
* gm per side and the share of its output conductance (input, load,
* cross-coupled pair's own gds and the common-mode sense resistor) that the
* cross-coupled pair's negative conductance cancels.
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Vip inp 0 dc {vdd/2} ac 0.5
Vin inn 0 dc {vdd/2} ac 0.5 180
Xt vdd 0 inp inn outp outn nb zq_tia
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
.control
op
let ocm = (v(outp)+v(outn))/2
let xcm = v(xt.pg1)
let idd = -i(vdd)
print ocm xcm idd
let ocm_mv = 1000*(ocm - vdd/2)
print ocm_mv
let i1_ua = 1e6*@n.xt.n1[ids]
let gm1_ms = 1e3*@n.xt.n1[gm]
let gout1 = @n.xt.n1[gds] + @n.xt.n3[gds] + @n.xt.n9[gds] + 1/@r.xt.r1[resistance]
let cancel1_pct = 100*@n.xt.n9[gm]/gout1
print i1_ua gm1_ms cancel1_pct
ac dec 40 1e4 1e11
let a = v(outp)-v(outn)
let adb = db(a)
meas ac a0_db find adb at=1e4
let a3 = a0_db - 3
meas ac f3db_hz when adb=a3
let gbw_hz = f3db_hz*10^(a0_db/20)
print gbw_hz
let ph = 180/pi*cphase(a)
meas ac ph_at_gbw find ph at=gbw_hz
.endc
