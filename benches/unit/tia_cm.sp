* zq_tia common-mode loop in its path (static mixer, zq_oscan): a common-mode
* AC current into both TIA inputs; prints the output common-mode response's
* peaking over its value at 1 MHz (the cross-coupled feedback capacitors are
* positive feedback for common mode, so this must stay small).
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Vlop lop 0 {vdd}
Vlon lon 0 0
Vrf rf 0 {vdd/2}
Xm lop lon rf rf ip in 0 zq_mixer
Iacp 0 ip dc 0 ac 0.5
Iacn 0 in dc 0 ac 0.5
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep nb zq_oscan
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
* zq_oscan's integrator output: no replica here, so the delay loop is open
Cw_vrep vrep 0 {cwire}
.control
ac dec 40 1e5 2e10
let ocm = mag((v(op)+v(on))/2)
meas ac ocm_1m find ocm at=1e6
meas ac ocm_max max ocm
let cm_peak_db = 20*log10(ocm_max/ocm_1m)
print cm_peak_db
.endc
