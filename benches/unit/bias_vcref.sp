* bias_vcref: zq_vcref on zq_bias (review R3), as zq_core wires them.
* Figures:
*   nb_v, vcan0_v     operating point (hold = 0): vcan0 sits on nb within the
*                     follower's offset
*   nb_per_vdd        |d nb / d vdd| at 1 kHz: what a settled vdd step gives vcan0
*   fpole_khz         -3 dB frequency of vcan0 / nb, hold = 0 (target below 1 MHz)
*   vcan0_1m_per_vdd  |d vcan0 / d vdd| at 1 MHz, hold = 0
*   thold_ns          vcan0 from 0 V, bias running, hold = vdd: from 0 to the
*                     last time it is more than 1 mV from its operating point
*                     (the copy vc, settled: vcan0 ready for band search)
*   tnohold_ns        the same with hold = 0 (for information: the filter alone)
Vdd vdd 0 {vdd} AC 1
Ven en 0 {vdd}
Xb vdd 0 en nb pb zq_bias
Xv nb 0 vc 0 vdd zq_vcref
* start: vcan0 from 0 V with the bias already running (.ic on the vcan0
* nodes only; a bias started by an enable step or a supply ramp stopped
* ngspice with "Timestep too small" at nb), one reference in hold, one not
Xvh nb vdd vch 0 vdd zq_vcref
Xvn nb 0 vcn 0 vdd zq_vcref
.ic v(vch)=0 v(vcn)=0
* the gate load of the ring, replica and buffer vcan legs, about 30 fF
Cl1 vc 0 30f
Cl2 vch 0 30f
Cl3 vcn 0 30f
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
.control
op
let nb_v = v(nb)
let vcan0_v = v(vc)
print nb_v vcan0_v
ac dec 50 1k 100meg
let hn = mag(v(nb))
let hf = db(v(vc) / v(nb))
let hv = mag(v(vc))
meas ac nb_per_vdd find hn at=1k
meas ac fp when hf=-3.0103
meas ac vcan0_1m_per_vdd find hv at=1meg
let fpole_khz = fp / 1k
print nb_per_vdd fpole_khz vcan0_1m_per_vdd
tran 5p 5u 0 0.5n
let eh = abs(v(vch) - v(vc))
let en_ = abs(v(vcn) - v(vc))
meas tran th when eh=1m cross=last
meas tran tn when en_=1m cross=last
let thold_ns = th / 1n
let tnohold_ns = tn / 1n
print thold_ns tnohold_ns
rusage all
.endc
