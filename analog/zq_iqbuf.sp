* zq_iqbuf: I/Q output buffer with switched-load duty and skew trim.
* A single-ended trunk from inp (inn carries an equal dummy gate load), then
* a phase splitter to outp (in phase with inp) and outn:
*   inp -> [1] s1 -> [2] a1 -> [3] a2 -> [4] c -> [5p] d -> [6p] outp
*                                           c -> TG -> e -> [5n] outn
* with a weak cross-coupled pair on outp/outn that holds them complementary.
* Skew (sk4..sk0, code 16 nominal, larger code = later): binary capacitors on
*   s1, a balanced node with fast input edges, so both edges move together.
* Duty (dt5..dt0, code 32 nominal, larger code = longer high time of outp):
*   inverters 2 and 3 have a weak pull-up (3 P fins against 6 N), so a
*   capacitor on a1 or a2 slows mainly that node's rising edge.  a1 rises
*   when inp rises and a2 when inp falls.  Each bit switches one capacitor
*   onto a2 (NMOS to vss, on when the bit is 1: inp's falling edge later) and
*   one onto a1 (PMOS to vdd, on when the bit is 0: inp's rising edge earlier
*   as the bit turns on).  The two edges move in opposite directions, so the
*   mean delay barely moves (2.3 ps over all 64 codes at tt), and code 31.5
*   is 50 % by symmetry (code 32: 49.7 % tt, 49.3 % ss, 50.0 % ff).  Bit
*   weights set by simulation; steps grow from 0.12 % at code 0 to 0.22 % at
*   code 63 as the nodes load (docs/notes/iqbuf-duty-step-growth.md).
* Measured at 4.5 GHz (iqbuf_trim; iqbuf_dnl for every code at tt):
*   duty code 0..63: tt 45.1..55.6 %, max step 0.24 %; ss 39.5..61.2 %;
*   ff 47.3..53.5 %.  Short of the +-8 % / 0.25 % target at ff and ss: a
*   load-delay trim scales with the corner's delay (open, see the note).
*   skew code 0..31: tt -9.7..+9.8 ps, steps 0.43..0.74 ps; ss -15.0..+14.5 ps;
*   ff -6.5..+6.3 ps.  Power at 4 GHz, tt: 157 uW a buffer (iqbuf_trim).
* Each output drives a kit INVx8_ASAP7_75t_L plus 20 fF.
* Devices: 38 (budget 40).
* Every switch's capacitor node has a 1 G resistor to its rail: without a DC
* path the operating point failed (docs/notes/iqbuf-floating-switch-nodes.md).
.subckt zq_iqbuf vdd vss inp inn outp outn dt0 dt1 dt2 dt3 dt4 dt5 sk0 sk1 sk2 sk3 sk4
* --- trunk
Np_1 s1 inp vdd vdd pmos_lvt L=20n nfin=9 delvtrand={mmsig*sqrt(2/9)*agauss(0,1,1)} $ 9 P : 8 N balanced (P 10 % weaker a fin): skew node, both edges equal; 1.7 fF on the delay cell
Nn_1 s1 inp vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ balanced with the PMOS; drives up to 13 fF of skew capacitors
Np_2 a1 s1 vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ weak pull-up, 3 fins: a1 rises slowly, so its capacitors act mainly on that edge
Nn_2 a1 s1 vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ strong pull-down, 6 fins: a1 falls fast, little sensitivity to the capacitors
Np_3 a2 a1 vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ weak pull-up as inverter 2: a2's rising edge carries the duty capacitors
Nn_3 a2 a1 vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ strong pull-down as inverter 2
Np_4 c a2 vdd vdd pmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ balanced 6:5, restores the edges before the splitter
Nn_4 c a2 vss vss nmos_lvt L=20n nfin=5 delvtrand={mmsig*sqrt(2/5)*agauss(0,1,1)} $ balanced with the PMOS
* --- splitter and outputs
Np_5p d c vdd vdd pmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ splitter, outp side: 6:5, drives the 3.4 fF output stage
Nn_5p d c vss vss nmos_lvt L=20n nfin=5 delvtrand={mmsig*sqrt(2/5)*agauss(0,1,1)} $ balanced with the PMOS
Np_6p outp d vdd vdd pmos_lvt L=20n nfin=18 delvtrand={mmsig*sqrt(2/18)*agauss(0,1,1)} $ outp stage 18:16: INVx8 input (4.8 fF) + 20 fF wire in about 15 ps
Nn_6p outp d vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ outp stage, balanced with the PMOS
Ntgn c vdd e vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ splitter, outn side: transmission gate as the delay of inverter 5p, 4 fins
Ntgp c vss e vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ transmission gate PMOS, 4 fins
Np_5n outn e vdd vdd pmos_lvt L=20n nfin=18 delvtrand={mmsig*sqrt(2/18)*agauss(0,1,1)} $ outn stage 18:16, as the outp stage
Nn_5n outn e vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ outn stage, balanced with the PMOS
Np_xp outn outp vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ weak cross-coupled pair (3 fins, 1/6 of the output stage): holds outp and outn complementary
Nn_xp outn outp vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ weak cross-coupled pair
Np_xn outp outn vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ weak cross-coupled pair (3 fins, 1/6 of the output stage): holds outp and outn complementary
Nn_xn outp outn vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ weak cross-coupled pair
* --- equal load on inn
Ndm vss inn vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ dummy gate on inn: 16 fins, about inverter 1's input capacitance, so the delay cell sees equal loads
Cw_s1 s1 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
Cw_e e vss {cwire}
* --- duty trim: per bit, an NMOS-switched capacitor on a2 and a PMOS-switched one on a1 (bit k: 2^k units)
Cdn0 a2 xdn0 {0.177f*cfac} $ bit 0: on when dt0=1, slows a2 rising (inp falling)
Ndn0 xdn0 dt0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 0 switch, 1 fin
Cw_xdn0 xdn0 vss {cwire}
Rk_xdn0 xdn0 vss {1g*rfac} $ DC path while off (operating point)
Cdp0 a1 xdp0 {0.177f*cfac} $ bit 0: on when dt0=0, slows a1 rising (inp rising)
Ndp0 xdp0 dt0 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 0 switch, 1 fin
Cw_xdp0 xdp0 vss {cwire}
Rk_xdp0 xdp0 vdd {1g*rfac} $ DC path while off (operating point)
Cdn1 a2 xdn1 {0.29f*cfac} $ bit 1: on when dt1=1, slows a2 rising (inp falling)
Ndn1 xdn1 dt1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 1 switch, 1 fin
Cw_xdn1 xdn1 vss {cwire}
Rk_xdn1 xdn1 vss {1g*rfac} $ DC path while off (operating point)
Cdp1 a1 xdp1 {0.29f*cfac} $ bit 1: on when dt1=0, slows a1 rising (inp rising)
Ndp1 xdp1 dt1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 1 switch, 1 fin
Cw_xdp1 xdp1 vss {cwire}
Rk_xdp1 xdp1 vdd {1g*rfac} $ DC path while off (operating point)
Cdn2 a2 xdn2 {0.5f*cfac} $ bit 2: on when dt2=1, slows a2 rising (inp falling)
Ndn2 xdn2 dt2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 2 switch, 1 fin
Cw_xdn2 xdn2 vss {cwire}
Rk_xdn2 xdn2 vss {1g*rfac} $ DC path while off (operating point)
Cdp2 a1 xdp2 {0.5f*cfac} $ bit 2: on when dt2=0, slows a1 rising (inp rising)
Ndp2 xdp2 dt2 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 2 switch, 1 fin
Cw_xdp2 xdp2 vss {cwire}
Rk_xdp2 xdp2 vdd {1g*rfac} $ DC path while off (operating point)
Cdn3 a2 xdn3 {0.885f*cfac} $ bit 3: on when dt3=1, slows a2 rising (inp falling)
Ndn3 xdn3 dt3 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ bit 3 switch, 2 fins (R*C below 5 ps)
Cw_xdn3 xdn3 vss {cwire}
Rk_xdn3 xdn3 vss {1g*rfac} $ DC path while off (operating point)
Cdp3 a1 xdp3 {0.885f*cfac} $ bit 3: on when dt3=0, slows a1 rising (inp rising)
Ndp3 xdp3 dt3 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ bit 3 switch, 2 fins (R*C below 5 ps)
Cw_xdp3 xdp3 vss {cwire}
Rk_xdp3 xdp3 vdd {1g*rfac} $ DC path while off (operating point)
Cdn4 a2 xdn4 {1.68f*cfac} $ bit 4: on when dt4=1, slows a2 rising (inp falling)
Ndn4 xdn4 dt4 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ bit 4 switch, 4 fins
Cw_xdn4 xdn4 vss {cwire}
Rk_xdn4 xdn4 vss {1g*rfac} $ DC path while off (operating point)
Cdp4 a1 xdp4 {1.68f*cfac} $ bit 4: on when dt4=0, slows a1 rising (inp rising)
Ndp4 xdp4 dt4 vdd vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ bit 4 switch, 4 fins
Cw_xdp4 xdp4 vss {cwire}
Rk_xdp4 xdp4 vdd {1g*rfac} $ DC path while off (operating point)
Cdn5 a2 xdn5 {3.26f*cfac} $ bit 5: on when dt5=1, slows a2 rising (inp falling)
Ndn5 xdn5 dt5 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bit 5 switch, 8 fins
Cw_xdn5 xdn5 vss {cwire}
Rk_xdn5 xdn5 vss {1g*rfac} $ DC path while off (operating point)
Cdp5 a1 xdp5 {3.26f*cfac} $ bit 5: on when dt5=0, slows a1 rising (inp rising)
Ndp5 xdp5 dt5 vdd vdd pmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bit 5 switch, 8 fins
Cw_xdp5 xdp5 vss {cwire}
Rk_xdp5 xdp5 vdd {1g*rfac} $ DC path while off (operating point)
* --- skew trim: binary capacitors on s1, NMOS switches to vss
Cs0 s1 xs0 {0.501f*cfac} $ skew bit 0
Ns0 xs0 sk0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 0 switch, 1 fin
Cw_xs0 xs0 vss {cwire}
Rk_xs0 xs0 vss {1g*rfac} $ DC path while off (operating point)
Cs1 s1 xs1 {1.009f*cfac} $ skew bit 1
Ns1 xs1 sk1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 1 switch, 1 fin
Cw_xs1 xs1 vss {cwire}
Rk_xs1 xs1 vss {1g*rfac} $ DC path while off (operating point)
Cs2 s1 xs2 {1.8f*cfac} $ skew bit 2
Ns2 xs2 sk2 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ bit 2 switch, 2 fins (R*C below 5 ps)
Cw_xs2 xs2 vss {cwire}
Rk_xs2 xs2 vss {1g*rfac} $ DC path while off (operating point)
Cs3 s1 xs3 {3.492f*cfac} $ skew bit 3
Ns3 xs3 sk3 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ bit 3 switch, 4 fins
Cw_xs3 xs3 vss {cwire}
Rk_xs3 xs3 vss {1g*rfac} $ DC path while off (operating point)
Cs4 s1 xs4 {6.674f*cfac} $ skew bit 4
Ns4 xs4 sk4 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bit 4 switch, 8 fins
Cw_xs4 xs4 vss {cwire}
Rk_xs4 xs4 vss {1g*rfac} $ DC path while off (operating point)
.ends zq_iqbuf
