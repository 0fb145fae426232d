* zq_bias: constant-gm (beta-multiplier) bias reference with start-up and enable.
* Ports: vdd vss en nb pb
*   en = 1: nb and pb are the gates of the 10 uA bias unit
*           (nmos_lvt L=40n nfin=2 sinks 10 uA at nb; pmos_lvt L=40n nfin=2 sources 10 uA at pb).
*   en = 0: nb pulled to vss, pb pulled to vdd, no current.
* The loop sets gm of the unit to about (2/R)(1-1/sqrt(4)) = 1/R: the unit's gm
* is fixed by an ideal resistor, so it is flat over temperature.
* Targets: unit current 10 uA at tt, gm flat 0..105 C within 10 %, starts from a
* supply ramp at every corner (benches/unit/bias_temp.sp).
.subckt zq_bias vdd vss en nb pb
* core: Mn1 and Mp2 are exact copies of the bias unit, so nb and pb are unit gates
Nn1 nb nb vss vss nmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ unit copy, diode: its gate is nb
Nn2 pb nb rs vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ 4x the unit (K=4): IR = Vgs1 - Vgs2 sets gm
Rs rs vss {rbias*rfac}
Np1 nb pb vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ unit copy, feeds Mn1
Np2 pb pb vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ unit copy, diode: its gate is pb
* start-up: st is high while nb is low; Ms then pulls pb down into nb
Nms pb st nb vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ start-up injector, off (Vgs<0) once st is low
Npst st nb en vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak pull-up from en (st cannot rise while en=0)
Nnst st nb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ strong pull-down: st low once nb is near its 0.37 V operating point
* enable
Npen enb en vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nnen enb en vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nnoff nb enb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ en=0: nb to vss
Npoff pb en vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ en=0: pb to vdd
Cw_rs rs vss {cwire}
Cw_st st vss {cwire}
Cw_enb enb vss {cwire}
.param rbias=7.4k
.ends zq_bias
