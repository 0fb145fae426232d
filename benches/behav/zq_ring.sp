* zq_ring, behavioural stand-in: a quadrature oscillator (x, y on 1 pF,
* amplitude held near 1 by a slow nonlinear term) whose frequency follows
* band, vc, vtrk and the ring rail as the architecture's targets at tt:
* f = 5.5 GHz / 1.0436^band x (1 + 0.375/V (vc - vdd/2) + 0.6/V (vtrk - vdd/2)
*     + 1.0/V (vddring - 0.70)).  Stage k's phase lags stage 0 by k x 5 pi/4
* (an inverting stage and an eighth of a period each).  kick starts it.
.subckt zq_ring vdd vss vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3
Bcode code vss V=(v(b0)>0.35)+2*(v(b1)>0.35)+4*(v(b2)>0.35)+8*(v(b3)>0.35)
Bw w vss V=6.2831853*5.5*pow(1.0436,-v(code))*(1+0.375*(v(vc)-0.35)+0.6*(v(vtrk)-0.35)+1.0*(v(vdd)-0.70))
* w in rad/ns; currents in 1 pF give dx/dt in V/ns when scaled by 1e-3
Bx vss x I=1e-3*(-v(w)*v(y) + 2*(1-v(x)*v(x)-v(y)*v(y))*v(x)) + 1e-4*v(kick)
By vss y I=1e-3*( v(w)*v(x) + 2*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x vss 1p
Cy y vss 1p
Bp0 p0 vss V=v(vdd)*0.5*(1+tanh(8*( v(x)*1+v(y)*0)))
Bn0 n0 vss V=v(vdd)*0.5*(1-tanh(8*( v(x)*1+v(y)*0)))
Bp1 p1 vss V=v(vdd)*0.5*(1+tanh(8*( v(x)*(-0.7071068)+v(y)*(-0.7071068))))
Bn1 n1 vss V=v(vdd)*0.5*(1-tanh(8*( v(x)*(-0.7071068)+v(y)*(-0.7071068))))
Bp2 p2 vss V=v(vdd)*0.5*(1+tanh(8*( v(x)*0+v(y)*1)))
Bn2 n2 vss V=v(vdd)*0.5*(1-tanh(8*( v(x)*0+v(y)*1)))
Bp3 p3 vss V=v(vdd)*0.5*(1+tanh(8*( v(x)*0.7071068+v(y)*(-0.7071068))))
Bn3 n3 vss V=v(vdd)*0.5*(1-tanh(8*( v(x)*0.7071068+v(y)*(-0.7071068))))
.ends
