* zq_vga small-signal: gain from inp - inn to vcan at codes 0, 34 (unity
* path gain at tt in the 4.0 GHz band, benches/canc_gain.py) and 63, vcan
* loaded by the vcan inputs of the I and Q zq_dcell (as in zq_core), nb
* from zq_bias, vcan0 from nb through zq_core's RC.  Referred to 1 MHz (vcan
* is AC-coupled at 40 kHz): -3 dB bandwidth, peaking over the 1 MHz gain,
* phase lag at 100 MHz, and the gain at 100 MHz against the gain at 1 MHz.
Vdd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Rv nb vc0 {20k*rfac}
Cv vc0 0 {2p*cfac}
Vip inp 0 dc {vdd/2} ac 0.5
Vin inn 0 dc {vdd/2} ac 0.5 180
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Xv vdd 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb zq_vga
* the load of vcan in zq_core: the vcan inputs of the I and Q delay cells
Vhi hi 0 {vdd}
Vmd md 0 {vdd/2}
Xdi vdd 0 hi 0 dip din md md vcan 0 0 0 0 0 zq_dcell
Xdq vdd 0 0 hi dqp dqn md md vcan 0 0 0 0 0 zq_dcell
Cw_vc0 vc0 0 {cwire}
Cw_nb nb 0 {cwire}
Cw_vcan vcan 0 {cwire}
Cw_dip dip 0 {cwire}
Cw_din din 0 {cwire}
Cw_dqp dqp 0 {cwire}
Cw_dqn dqn 0 {cwire}
.control
op
let vddx = v(vdd)
set svdd = "$&vddx"
* code 0
ac dec 40 1e6 2e10
let gdb = db(v(vcan))
meas ac g0_db find gdb at=1e6
let g3 = g0_db - 3
meas ac bw0_mhz when gdb=g3
let bw0_mhz = bw0_mhz/1e6
meas ac gmax0_db max gdb
let peak0_db = gmax0_db - g0_db
let ph = 180/pi*cphase(v(vcan))
meas ac ph0_100m_deg find ph at=1e8
meas ac g0_100m_db find gdb at=1e8
let droop0_100m_db = g0_100m_db - g0_db
print bw0_mhz peak0_db ph0_100m_deg droop0_100m_db
* code 34 (g5, g1)
alter vg1 dc = $svdd
alter vg5 dc = $svdd
ac dec 40 1e6 2e10
let gdb = db(v(vcan))
meas ac g34_db find gdb at=1e6
let g3 = g34_db - 3
meas ac bw34_mhz when gdb=g3
let bw34_mhz = bw34_mhz/1e6
meas ac gmax34_db max gdb
let peak34_db = gmax34_db - g34_db
let ph = 180/pi*cphase(v(vcan))
meas ac ph34_100m_deg find ph at=1e8
meas ac g34_100m_db find gdb at=1e8
let droop34_100m_db = g34_100m_db - g34_db
print bw34_mhz peak34_db ph34_100m_deg droop34_100m_db
* code 63
alter vg0 dc = $svdd
alter vg2 dc = $svdd
alter vg3 dc = $svdd
alter vg4 dc = $svdd
ac dec 40 1e6 2e10
let gdb = db(v(vcan))
meas ac g63_db find gdb at=1e6
let g3 = g63_db - 3
meas ac bw63_mhz when gdb=g3
let bw63_mhz = bw63_mhz/1e6
meas ac gmax63_db max gdb
let peak63_db = gmax63_db - g63_db
let ph = 180/pi*cphase(v(vcan))
meas ac ph63_100m_deg find ph at=1e8
meas ac g63_100m_db find gdb at=1e8
let droop63_100m_db = g63_100m_db - g63_db
print bw63_mhz peak63_db ph63_100m_deg droop63_100m_db
.endc
