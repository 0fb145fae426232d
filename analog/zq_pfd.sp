* zq_pfd: tri-state phase-frequency detector, NAND reset with a delay in the reset path.
* Ports: vdd vss ref fb up upb dn dnb
* Each half is a dynamic rising-edge flip-flop with D = 1 (true single-phase):
*   x  = high while ck is low and rst is low; pulled low by rst; floats (holds) while ck is high
*   y  = pulled low when ck and x are high (the edge), pulled high while x is low (reset)
*   q  = not y; out = q through an always-on transmission gate, outb = not q: the
*        gate's delay matches the inverter's, so out and outb cross together.
*   a weak keeper holds y high while q is low.
* rst = not nand(q_up, q_dn), delayed by two more inverters; the reset pulse (up and dn
* both high) is 30 to 50 ps at every corner, measured by benches/unit/pfd_reset.sp.
.subckt zq_pfd vdd vss ref fb up upb dn dnb
* ---- up half (clock ref)
Npu1 pxu rst vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x pull-up, off during reset
Npu2 xu ref pxu vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x pull-up while ref is low
Nnu1 xu rst vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ reset discharges x
Npu3 yu xu vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ y high while x low (reset path, sets pulse end)
Nnu2 yu xu nyu vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ edge stack
Nnu3 nyu ref vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ edge stack, clocked by ref
Npu4 qu yu vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ q = not y
Npu7 yu qu vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak keeper: holds y high while q is low (defines the DC state)
Nnu4 qu yu vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ q = not y
Npu5 upb qu vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ upb = not q, drives the pump switch
Nnu5 upb qu vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ upb = not q
Nnu6 qu vdd up vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ always-on gate: delay matches the upb inverter
Npu6 qu vss up vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ always-on gate
* ---- dn half (clock fb)
Npd1 pxd rst vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Npd2 xd fb pxd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Nnd1 xd rst vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Npd3 yd xd vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
Nnd2 yd xd nyd vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Nnd3 nyd fb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Npd4 qd yd vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ as up half
Npd7 yd qd vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
Nnd4 qd yd vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
Npd5 dnb qd vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ as up half
Nnd5 dnb qd vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as up half
Nnd6 qd vdd dn vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
Npd6 qd vss dn vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as up half
* ---- reset: rstb = nand(qu, qd); rst = not rstb
Npr1 rstb qu vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ nand
Npr2 rstb qd vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ nand
Nnr1 rstb qu nr vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ nand
Nnr2 nr qd vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ nand
Npr5 rst rstb vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ drives four reset gates
Nnr5 rst rstb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ drives four reset gates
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
Cw_rst rst vss {cwire}
.ends zq_pfd
