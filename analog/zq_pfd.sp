* zq_pfd: tri-state phase-frequency detector, NAND reset with an explicit delay element
* in the reset path (the specification's delayed reset).
* Ports: vdd vss ref fb up upb dn dnb
* Each half is a dynamic rising-edge flip-flop with D = 1 (true single-phase):
*   x  = high while ck is low and rst is low; pulled low by rst; floats (holds) while ck is high
*   y  = pulled low when ck and x are high (the edge), pulled high while x is low (reset)
*   q  = not y; out = q through an always-on transmission gate, outb = not q: the
*        gate's delay matches the inverter's, so out and outb cross together.
*   a weak keeper holds y high while q is low.
* Reset path: rstb = nand(q_up, q_dn) -> delay element -> rst = not(delayed rstb).
* The delay element is the inverter pair Npdl1/Nndl1, Npdl2/Nndl2 (rstb -> rd1 -> rd2),
* each node loaded by a one-fin gate pair used as a capacitor (Ncn1/Ncp1 on rd1,
* Ncn2/Ncp2 on rd2): 12.2 / 16.3 / 9.7 ps at tt / ss / ff (with the element taken
* out, rst driven from rstb, the pulse is 25.4 / 32.3 / 21.4 ps: under 30 ps at tt and
* ff).  The load is device capacitance on purpose: a lightly loaded minimum
* inverter pair (mostly wire capacitance, spread by cfac) spread 1.81 times from
* ff to ss, a gate-loaded pair about 1.6 times, and the window 30 to 50 ps allows
* 1.67 (docs/notes/pfd-reset-spread.md, docs/notes/pfd-delay-element-spread.md).
* Reset pulse (up and dn both high, ref and fb aligned), benches/unit/pfd_reset.sp:
*   37.6 ps tt, 48.6 ps ss, 31.1 ps ff (limit 30 to 50 ps at every corner).
* ngspice stops in benches/pfd_steps.py (2 ps steps, 1 kohm / 5 fF inputs, 130
* offsets): 0 / 1 / 0 at tt / ss / ff (docs/notes/pfd-steps-delay-element.md).
.subckt zq_pfd vdd vss ref fb up upb dn dnb
* ---- up half (clock ref)
Npu1 pxu rst vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x pull-up, off during reset
Npu2 xu ref pxu vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x pull-up while ref is low
Nnu1 xu rst vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ reset discharges x; 3 fins keep this edge short, the delay belongs to the delay element
Npu3 yu xu vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ y high while x low (reset path); 3 fins: a fast edge here, the delay element sets the pulse
Nnu2 yu xu nyu vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ edge stack
Nnu3 nyu ref vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ edge stack, clocked by ref
Npu4 qu yu vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ q = not y
Npu7 yu qu vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak keeper: holds y high while q is low (defines the DC state)
Nnu4 qu yu vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ q = not y; 1 fin into q's gate load: the reset loop's stage with the least corner spread
Npu5 upb qu vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ upb = not q, drives the pump switch
Nnu5 upb qu vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ upb = not q
Nnu6 qu vdd up vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ always-on gate: delay matches the upb inverter
Npu6 qu vss up vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ always-on gate
* ---- dn half (clock fb)
Npd1 pxd rst vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Npd2 xd fb pxd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Nnd1 xd rst vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ as up half
Npd3 yd xd vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ as up half
Nnd2 yd xd nyd vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Nnd3 nyd fb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Npd4 qd yd vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ as up half
Npd7 yd qd vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
Nnd4 qd yd vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
Npd5 dnb qd vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ as up half
Nnd5 dnb qd vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Nnd6 qd vdd dn vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
Npd6 qd vss dn vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
* ---- reset: rstb = nand(qu, qd); delay element rstb -> rd1 -> rd2; rst = not rd2
Npr1 rstb qu vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ nand
Npr2 rstb qd vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ nand
Nnr1 rstb qu nr vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ nand; strong series stack: a fast start of the reset, little corner spread
Nnr2 nr qd vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ nand
Npdl1 rd1 rstb vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ delay element, stage 1: 2 fins so the gate loads below outweigh the wire
Nndl1 rd1 rstb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ delay element, stage 1
Ncn1 vss rd1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ delay element: gate capacitor on rd1 (one fin's gate, both states with Ncp1)
Ncp1 vdd rd1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ delay element: gate capacitor on rd1
Npdl2 rd2 rd1 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ delay element, stage 2 (non-inverting pair)
Nndl2 rd2 rd1 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ delay element, stage 2
Ncn2 vss rd2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ delay element: gate capacitor on rd2
Ncp2 vdd rd2 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ delay element: gate capacitor on rd2
Npr5 rst rd2 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ drives four reset gates; 2 fins: the rising rst starts the pulse's end
Nnr5 rst rd2 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ drives four reset gates
Cw_pxu pxu vss {cwire}
Cw_xu xu vss {cwire}
Cw_yu yu vss {cwire}
Cw_nyu nyu vss {cwire}
Cw_qu qu vss {cwire}
Cw_pxd pxd vss {cwire}
Cw_xd xd vss {cwire}
Cw_yd yd vss {cwire}
Cw_nyd nyd vss {cwire}
Cw_qd qd vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_nr nr vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rd2 rd2 vss {cwire}
Cw_rst rst vss {cwire}
.ends zq_pfd
