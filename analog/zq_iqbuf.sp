* zq_iqbuf: I/Q output buffer with duty and skew trim (draft under tuning)
.subckt zq_iqbuf vdd vss inp inn outp outn dt0 dt1 dt2 dt3 dt4 dt5 sk0 sk1 sk2 sk3 sk4

Np1p p1 inp vdd vdd pmos_lvt L=20n nfin=9 delvtrand={mmsig*sqrt(2/9)*agauss(0,1,1)} $ x
Nn1p p1 inp vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Np2p p2 p1 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Nn2p p2 p1 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Np3p p3 p2 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Nn3p p3 p2 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Np4p outp p3 vdd vdd pmos_lvt L=20n nfin=18 delvtrand={mmsig*sqrt(2/18)*agauss(0,1,1)} $ x
Nn4p outp p3 vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ x
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Np1n n1 inn vdd vdd pmos_lvt L=20n nfin=9 delvtrand={mmsig*sqrt(2/9)*agauss(0,1,1)} $ x
Nn1n n1 inn vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Np2n n2 n1 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Nn2n n2 n1 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Np3n n3 n2 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Nn3n n3 n2 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Np4n outn n3 vdd vdd pmos_lvt L=20n nfin=18 delvtrand={mmsig*sqrt(2/18)*agauss(0,1,1)} $ x
Nn4n outn n3 vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ x
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cfixp p2 vss {5f*cfac} $ x
Cfixn n3 vss {5f*cfac} $ x
* --- duty trim
Cd0p p3 xd0p {0.2f*cfac} $ duty bit 0
Nd0p xd0p dt0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xd0p xd0p vss {cwire}
Rk_xd0p xd0p vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd0n n2 xd0n {0.2f*cfac} $ duty bit 0
Nd0n xd0n dt0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xd0n xd0n vss {cwire}
Rk_xd0n xd0n vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd1p p3 xd1p {0.4f*cfac} $ duty bit 1
Nd1p xd1p dt1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xd1p xd1p vss {cwire}
Rk_xd1p xd1p vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd1n n2 xd1n {0.4f*cfac} $ duty bit 1
Nd1n xd1n dt1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xd1n xd1n vss {cwire}
Rk_xd1n xd1n vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd2p p3 xd2p {0.8f*cfac} $ duty bit 2
Nd2p xd2p dt2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xd2p xd2p vss {cwire}
Rk_xd2p xd2p vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd2n n2 xd2n {0.8f*cfac} $ duty bit 2
Nd2n xd2n dt2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xd2n xd2n vss {cwire}
Rk_xd2n xd2n vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd3p p3 xd3p {1.6f*cfac} $ duty bit 3
Nd3p xd3p dt3 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Cw_xd3p xd3p vss {cwire}
Rk_xd3p xd3p vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd3n n2 xd3n {1.6f*cfac} $ duty bit 3
Nd3n xd3n dt3 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Cw_xd3n xd3n vss {cwire}
Rk_xd3n xd3n vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd4p p3 xd4p {3.2f*cfac} $ duty bit 4
Nd4p xd4p dt4 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Cw_xd4p xd4p vss {cwire}
Rk_xd4p xd4p vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd4n n2 xd4n {3.2f*cfac} $ duty bit 4
Nd4n xd4n dt4 vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Cw_xd4n xd4n vss {cwire}
Rk_xd4n xd4n vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd5p p3 xd5p {6.5f*cfac} $ duty bit 5
Nd5p xd5p dt5 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Cw_xd5p xd5p vss {cwire}
Rk_xd5p xd5p vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
Cd5n n2 xd5n {6.5f*cfac} $ duty bit 5
Nd5n xd5n dt5 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Cw_xd5n xd5n vss {cwire}
Rk_xd5n xd5n vss {1g*rfac} $ DC path while the switch is off (operating point); tau >> 1 us
* --- skew trim
Cs0p p1 xs0p {0.4f*cfac} $ skew bit 0
Cs0n n1 xs0n {0.4f*cfac} $ skew bit 0
Ns0 xs0p sk0 xs0n vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xs0p xs0p vss {cwire}
Cw_xs0n xs0n vss {cwire}
Rk_xs0p xs0p vss {1g*rfac} $ DC level of the midpoint
Rk_xs0n xs0n vss {1g*rfac} $ DC level of the midpoint
Cs1p p1 xs1p {0.8f*cfac} $ skew bit 1
Cs1n n1 xs1n {0.8f*cfac} $ skew bit 1
Ns1 xs1p sk1 xs1n vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ x
Cw_xs1p xs1p vss {cwire}
Cw_xs1n xs1n vss {cwire}
Rk_xs1p xs1p vss {1g*rfac} $ DC level of the midpoint
Rk_xs1n xs1n vss {1g*rfac} $ DC level of the midpoint
Cs2p p1 xs2p {1.6f*cfac} $ skew bit 2
Cs2n n1 xs2n {1.6f*cfac} $ skew bit 2
Ns2 xs2p sk2 xs2n vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ x
Cw_xs2p xs2p vss {cwire}
Cw_xs2n xs2n vss {cwire}
Rk_xs2p xs2p vss {1g*rfac} $ DC level of the midpoint
Rk_xs2n xs2n vss {1g*rfac} $ DC level of the midpoint
Cs3p p1 xs3p {3.2f*cfac} $ skew bit 3
Cs3n n1 xs3n {3.2f*cfac} $ skew bit 3
Ns3 xs3p sk3 xs3n vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ x
Cw_xs3p xs3p vss {cwire}
Cw_xs3n xs3n vss {cwire}
Rk_xs3p xs3p vss {1g*rfac} $ DC level of the midpoint
Rk_xs3n xs3n vss {1g*rfac} $ DC level of the midpoint
Cs4p p1 xs4p {6.4f*cfac} $ skew bit 4
Cs4n n1 xs4n {6.4f*cfac} $ skew bit 4
Ns4 xs4p sk4 xs4n vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ x
Cw_xs4p xs4p vss {cwire}
Cw_xs4n xs4n vss {cwire}
Rk_xs4p xs4p vss {1g*rfac} $ DC level of the midpoint
Rk_xs4n xs4n vss {1g*rfac} $ DC level of the midpoint
.ends zq_iqbuf
