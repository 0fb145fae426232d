* zq_cpamp: unity-gain buffer that holds the pump's dummy node at vctrl.
* Ports: vdd vss inp out nb
* First cut: one-stage OTA, NMOS pair on a one-unit tail (nb). At inp = 0.2 V the
* tail is in triode and the pair runs as a pseudo-differential pair on its own
* subthreshold current; at 0.5 V the tail limits it to 10 uA. PMOS mirror load;
* out is the mirror's output, the only high-impedance node (load: the dummy
* branch's switch drains), so the buffer is stable without compensation.
* Targets: |out - inp| <= 5 mV over 0.20 .. 0.50 V, GBW >= 200 MHz
* (benches/unit/cpamp_track.sp).
.subckt zq_cpamp vdd vss inp out nb
Na1 a inp tl vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ input; 24 fins: a few uA at 0.2 V, where the tail is in triode
Na2 out out tl vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ feedback input (gate = out)
Nat tl nb vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ tail, two units (20 uA)
Na3 a a vdd vdd pmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror diode, long for gain
Na4 out a vdd vdd pmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror output
Cw_a a vss {cwire}
Cw_tl tl vss {cwire}
.ends zq_cpamp
