* zq_iqbuf: I/Q output buffer with duty and skew trim (draft under tuning)
.subckt zq_iqbuf vdd vss inp inn outp outn dt0 dt1 dt2 dt3 dt4 dt5 sk0 sk1 sk2 sk3 sk4
Np_1 s1 inp vdd vdd pmos_lvt L=20n nfin=9 delvtrand={mmsig*sqrt(2/9)*agauss(0,1,1)} $ x
Nn_1 s1 inp vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Np_2 a1 s1 vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ x
Nn_2 a1 s1 vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ x
Np_3 a2 a1 vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ x
Nn_3 a2 a1 vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ x
Np_4 c a2 vdd vdd pmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ x
Nn_4 c a2 vss vss nmos_lvt L=20n nfin=5 delvtrand={mmsig*sqrt(2/5)*agauss(0,1,1)} $ x
Np_5p d c vdd vdd pmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ x
Nn_5p d c vss vss nmos_lvt L=20n nfin=5 delvtrand={mmsig*sqrt(2/5)*agauss(0,1,1)} $ x
Np_6p outp d vdd vdd pmos_lvt L=20n nfin=18 delvtrand={mmsig*sqrt(2/18)*agauss(0,1,1)} $ x
Nn_6p outp d vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ x
Ntgn c vdd e vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Ntgp c vss e vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Np_5n outn e vdd vdd pmos_lvt L=20n nfin=18 delvtrand={mmsig*sqrt(2/18)*agauss(0,1,1)} $ x
Nn_5n outn e vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ x
Np_xp outn outp vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ x
Nn_xp outn outp vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ x
Np_xn outp outn vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ x
Nn_xn outp outn vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ x
Ndm vss inn vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ x
Cw_s1 s1 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
Cw_e e vss {cwire}
Cdn0 a2 xdn0 {0.177f*cfac} $ bit 0: on when dt0=1, slows a2 rising (inp falling)
Ndn0 xdn0 dt0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xdn0 xdn0 vss {cwire}
Rk_xdn0 xdn0 vss {1g*rfac} $ DC path while off (operating point)
Cdp0 a1 xdp0 {0.177f*cfac} $ bit 0: on when dt0=0, slows a1 rising (inp rising)
Ndp0 xdp0 dt0 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xdp0 xdp0 vss {cwire}
Rk_xdp0 xdp0 vdd {1g*rfac} $ DC path while off (operating point)
Cdn1 a2 xdn1 {0.327f*cfac} $ bit 1: on when dt1=1, slows a2 rising (inp falling)
Ndn1 xdn1 dt1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xdn1 xdn1 vss {cwire}
Rk_xdn1 xdn1 vss {1g*rfac} $ DC path while off (operating point)
Cdp1 a1 xdp1 {0.327f*cfac} $ bit 1: on when dt1=0, slows a1 rising (inp rising)
Ndp1 xdp1 dt1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xdp1 xdp1 vss {cwire}
Rk_xdp1 xdp1 vdd {1g*rfac} $ DC path while off (operating point)
Cdn2 a2 xdn2 {0.532f*cfac} $ bit 2: on when dt2=1, slows a2 rising (inp falling)
Ndn2 xdn2 dt2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xdn2 xdn2 vss {cwire}
Rk_xdn2 xdn2 vss {1g*rfac} $ DC path while off (operating point)
Cdp2 a1 xdp2 {0.532f*cfac} $ bit 2: on when dt2=0, slows a1 rising (inp rising)
Ndp2 xdp2 dt2 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xdp2 xdp2 vss {cwire}
Rk_xdp2 xdp2 vdd {1g*rfac} $ DC path while off (operating point)
Cdn3 a2 xdn3 {0.992f*cfac} $ bit 3: on when dt3=1, slows a2 rising (inp falling)
Ndn3 xdn3 dt3 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Cw_xdn3 xdn3 vss {cwire}
Rk_xdn3 xdn3 vss {1g*rfac} $ DC path while off (operating point)
Cdp3 a1 xdp3 {0.992f*cfac} $ bit 3: on when dt3=0, slows a1 rising (inp rising)
Ndp3 xdp3 dt3 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Cw_xdp3 xdp3 vss {cwire}
Rk_xdp3 xdp3 vdd {1g*rfac} $ DC path while off (operating point)
Cdn4 a2 xdn4 {1.83f*cfac} $ bit 4: on when dt4=1, slows a2 rising (inp falling)
Ndn4 xdn4 dt4 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Cw_xdn4 xdn4 vss {cwire}
Rk_xdn4 xdn4 vss {1g*rfac} $ DC path while off (operating point)
Cdp4 a1 xdp4 {1.83f*cfac} $ bit 4: on when dt4=0, slows a1 rising (inp rising)
Ndp4 xdp4 dt4 vdd vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Cw_xdp4 xdp4 vss {cwire}
Rk_xdp4 xdp4 vdd {1g*rfac} $ DC path while off (operating point)
Cdn5 a2 xdn5 {3.615f*cfac} $ bit 5: on when dt5=1, slows a2 rising (inp falling)
Ndn5 xdn5 dt5 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Cw_xdn5 xdn5 vss {cwire}
Rk_xdn5 xdn5 vss {1g*rfac} $ DC path while off (operating point)
Cdp5 a1 xdp5 {3.615f*cfac} $ bit 5: on when dt5=0, slows a1 rising (inp rising)
Ndp5 xdp5 dt5 vdd vdd pmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Cw_xdp5 xdp5 vss {cwire}
Rk_xdp5 xdp5 vdd {1g*rfac} $ DC path while off (operating point)
Cs0 s1 xs0 {0.4f*cfac} $ skew bit 0
Ns0 xs0 sk0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xs0 xs0 vss {cwire}
Rk_xs0 xs0 vss {1g*rfac} $ DC path while off (operating point)
Cs1 s1 xs1 {0.8f*cfac} $ skew bit 1
Ns1 xs1 sk1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xs1 xs1 vss {cwire}
Rk_xs1 xs1 vss {1g*rfac} $ DC path while off (operating point)
Cs2 s1 xs2 {1.6f*cfac} $ skew bit 2
Ns2 xs2 sk2 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Cw_xs2 xs2 vss {cwire}
Rk_xs2 xs2 vss {1g*rfac} $ DC path while off (operating point)
Cs3 s1 xs3 {3.2f*cfac} $ skew bit 3
Ns3 xs3 sk3 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Cw_xs3 xs3 vss {cwire}
Rk_xs3 xs3 vss {1g*rfac} $ DC path while off (operating point)
Cs4 s1 xs4 {6.4f*cfac} $ skew bit 4
Ns4 xs4 sk4 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Cw_xs4 xs4 vss {cwire}
Rk_xs4 xs4 vss {1g*rfac} $ DC path while off (operating point)
.ends zq_iqbuf
