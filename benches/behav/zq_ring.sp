* zq_ring, behavioural stand-in: a quadrature oscillator (x, y on 1 pF,
* amplitude held near 1 by a slow nonlinear term) whose frequency follows
* band, vc, vtrk and the ring rail as the architecture's targets at tt:
* f = 5.5 GHz / 1.0436^band x (1 + 0.375/V (vc - vdd/2) + 0.6/V (vtrk - vdd/2)
*     + 1.0/V (vddring - 0.70)).  Stage k's phase lags stage 0 by k x 5 pi/4
* (an inverting stage and an eighth of a period each).  kick starts it.
* Each output is a Norton source, 1 mS towards its target on 2 fF (a 2 ps
* lag), not an ideal voltage source: with ideal sources on the ring's outputs
* the loop deck stopped now and then with "Timestep too small ... trouble
* with node p3" (docs/notes/behav-ring-outputs.md).
.subckt zq_ring vdd vss vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3
Bcode code vss V=(v(b0)>0.35)+2*(v(b1)>0.35)+4*(v(b2)>0.35)+8*(v(b3)>0.35)
Bw w vss V=6.2831853*5.5*pow(1.0436,-v(code))*(1+0.375*(v(vc)-0.35)+0.6*(v(vtrk)-0.35)+1.0*(v(vdd)-0.70))
* w in rad/ns; currents in 1 pF give dx/dt in V/ns when scaled by 1e-3
Bx vss x I=1e-3*(-v(w)*v(y) + 2*(1-v(x)*v(x)-v(y)*v(y))*v(x)) + 1e-4*v(kick)
By vss y I=1e-3*( v(w)*v(x) + 2*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x vss 1p
Cy y vss 1p
Bp0 vss p0 I=1m*(v(vdd)*0.5*(1+tanh(8*( v(x)*1+v(y)*0)))-v(p0))
Cp0 p0 vss 2f
Bn0 vss n0 I=1m*(v(vdd)*0.5*(1-tanh(8*( v(x)*1+v(y)*0)))-v(n0))
Cn0 n0 vss 2f
Bp1 vss p1 I=1m*(v(vdd)*0.5*(1+tanh(8*( v(x)*(-0.7071068)+v(y)*(-0.7071068))))-v(p1))
Cp1 p1 vss 2f
Bn1 vss n1 I=1m*(v(vdd)*0.5*(1-tanh(8*( v(x)*(-0.7071068)+v(y)*(-0.7071068))))-v(n1))
Cn1 n1 vss 2f
Bp2 vss p2 I=1m*(v(vdd)*0.5*(1+tanh(8*( v(x)*0+v(y)*1)))-v(p2))
Cp2 p2 vss 2f
Bn2 vss n2 I=1m*(v(vdd)*0.5*(1-tanh(8*( v(x)*0+v(y)*1)))-v(n2))
Cn2 n2 vss 2f
Bp3 vss p3 I=1m*(v(vdd)*0.5*(1+tanh(8*( v(x)*0.7071068+v(y)*(-0.7071068))))-v(p3))
Cp3 p3 vss 2f
Bn3 vss n3 I=1m*(v(vdd)*0.5*(1-tanh(8*( v(x)*0.7071068+v(y)*(-0.7071068))))-v(n3))
Cn3 n3 vss 2f
.ends
