* zq_cpamp: unity-gain buffer that holds the pump's dummy node at vctrl.
* Ports: vdd vss inp out nb
* One stage, complementary input: an NMOS-input and a PMOS-input five-transistor
* OTA share the output node out, which is also the gate of both feedback inputs.
* At inp = 0.20 V the NMOS pair's tail is in triode and the PMOS pair carries the
* loop; at 0.50 V (0.165 V below vdd at ss) the PMOS pair starves and the NMOS pair
* carries it; in between both add. Each mirror's output sits at out while its
* diode sits at a gate voltage, so each OTA has a systematic offset that grows
* toward the rail its mirror is on; the two offsets have opposite signs mid-window.
* out is the only high-impedance node (load: the pump's dummy switch drains), so
* the buffer needs no compensation; long mirrors give the gain.
* PMOS tail bias from nb through one NMOS unit and a PMOS diode (no pb port).
* Targets: |out - inp| <= 5 mV over 0.20 .. 0.50 V, GBW >= 200 MHz at every
* corner (benches/unit/cpamp_track.sp).
.subckt zq_cpamp vdd vss inp out nb
* ---- NMOS-input half (carries the top of the window)
Nn1 a inp tn vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ input; 8 fins in weak inversion: gm/I near its peak
Nn2 out out tn vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ feedback input (gate = out)
Nnt tn nb vss vss nmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ tail, 1 bias unit(s) (10 uA each); triode near inp = 0.2 V
Np3 a a vdd vdd pmos_lvt L=80n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror diode; L=80n for output resistance (gain)
Np4 out a vdd vdd pmos_lvt L=80n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror output
* ---- PMOS-input half (carries the bottom of the window)
Np1 b inp tp vdd pmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ input
Np2 out out tp vdd pmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ feedback input (gate = out)
Npt tp pg vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ tail, 1 bias unit(s) mirrored from pg
Nn3 b b vss vss nmos_lvt L=80n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror diode, long for gain
Nn4 out b vss vss nmos_lvt L=80n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ mirror output
* ---- PMOS tail bias
Nbm pg nb vss vss nmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ one bias unit (10 uA) into the diode
Npd pg pg vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ diode: pg is a PMOS unit gate
Cw_a a vss {cwire}
Cw_tn tn vss {cwire}
Cw_b b vss {cwire}
Cw_tp tp vss {cwire}
Cw_pg pg vss {cwire}
.ends zq_cpamp
