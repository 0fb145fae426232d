* zq_xorpd: quadrature detector on the I/Q buffer outputs.
* sel = 0: node fa = XOR(I, Q), node fb = XNOR(I, Q); RC-averaged, outp - outn =
*          2 vdd (s_r + s_f) / T, the mean of the rising- and falling-edge skew of Q
*          against I + T/4 (Q late gives outp > outn).
* sel = 1: fa = I, fb = Q; outp - outn = vdd (d_I - d_Q), which is exactly
*          avg(I and not Q) - avg(not I and Q): the edge mismatch (s_r - s_f) / T.
*          Passing I and Q themselves keeps the output common mode at vdd/2 in
*          both modes, the one common mode the comparator is checked at.
* Zero differential output at exact quadrature and 50 % duty in both modes.
* Each side is one complex gate:  fa = not( ip.qp.selb + in.(qn + sel) )
*                                 fb = not( in.qp.selb + qn.(ip + sel) )
* then R1-C1-R2-C2 (50 k, 20 fF, 30 k, 100 fF; slowest mode about 9 ns, settles
* to 0.1 % in about 60 ns, ripple at 4.5 GHz about 0.2 mV).  In gate B's
* 3-stack qp sits on top and in in the middle, so both gates' falling edges are
* started from the same stack position (offset 0.01 mV instead of 9.5 mV,
* docs/notes/xorpd-gate-asymmetry.md).
* Measured by benches/unit/xorpd_lin.sp.  Devices: 26 (budget 28).
.subckt zq_xorpd vdd vss ip in qp qn sel outp outn
* sel inverter
Nsbp selb sel vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ static control line: minimum size
Nsbn selb sel vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ static control line: minimum size
* gate A: pull-down ip.qp.selb || in.(qn || sel)
Nan1 fa ip ma1 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 3-stack: 3 fins, about 10 k for the stack against the 50 k resistor
Nan2 ma1 qp ma2 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 3-stack, as above
Nan3 ma2 selb vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 3-stack, static gate
Nan4 fa in ma3 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 2-stack branch, same fins as the 3-stack (equal input loads)
Nan5 ma3 qn vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 2-stack branch
Nan6 ma3 sel vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ sel = 1 bypasses qn: fa = I
* gate A: pull-up (ip || qp || selb) then (in || (qn . sel))
Nap1 pa1 ip vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network, 3 fins like the NMOS
Nap2 pa1 qp vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap3 pa1 selb vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap4 fa in pa1 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap5 fa qn pa2 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap6 pa2 sel pa1 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
* gate B: pull-down in.qp.selb || qn.(ip || sel)
Nbn1 fb qp mb1 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ qp on top: the switching input (in) in the middle, as in gate A
Nbn2 mb1 in mb2 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ in in the middle of the stack, like qp in gate A
Nbn3 mb2 selb vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbn4 fb qn mb3 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbn5 mb3 ip vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbn6 mb3 sel vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ sel = 1 bypasses ip: fb = Q
Nbp1 pb1 in vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp2 pb1 qp vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp3 pb1 selb vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp4 fb qn pb1 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp5 fb ip pb2 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp6 pb2 sel pb1 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
* averaging: R1 much larger than the gates' few-kohm output resistance
R1a fa ra {50k*rfac} $ 50 k: about 5 times the gate's 3-deep stack resistance; equal on both sides
C1a ra vss {20f*cfac} $ first section 1 ns
R2a ra outp {30k*rfac} $ second section
C2a outp vss {100f*cfac} $ 3 ns; 100 fF takes the comparator's kickback (sacomp_res drives it through 30 k into 100 fF)
R1b fb rb {50k*rfac} $ as side A
C1b rb vss {20f*cfac} $ as side A
R2b rb outn {30k*rfac} $ as side A
C2b outn vss {100f*cfac} $ as side A
Cw_selb selb vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_ma2 ma2 vss {cwire}
Cw_ma3 ma3 vss {cwire}
Cw_pa1 pa1 vss {cwire}
Cw_pa2 pa2 vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_mb2 mb2 vss {cwire}
Cw_mb3 mb3 vss {cwire}
Cw_pb1 pb1 vss {cwire}
Cw_pb2 pb2 vss {cwire}
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_ra ra vss {cwire}
Cw_rb rb vss {cwire}
.ends zq_xorpd
