* zq_xorpd: quadrature detector on the I/Q buffer outputs.
* sel = 0: node fa = XOR(I, Q), node fb = XNOR(I, Q); RC-averaged, outp - outn =
*          2 vdd (s_r + s_f) / T, the mean of the rising- and falling-edge skew of Q
*          against I + T/4 (Q late gives outp > outn).
* sel = 1: fa = I, fb = Q; outp - outn = vdd (d_I - d_Q), which is exactly
*          avg(I and not Q) - avg(not I and Q): the edge mismatch (s_r - s_f) / T.
*          Passing I and Q themselves keeps the output common mode at vdd/2 in
*          both modes, the one common mode the comparator is checked at.
* Zero differential output at exact quadrature and 50 % duty in both modes.
* Gates A and B are the same complex gate on four input positions (top, mid, p3, p4):
*   f = not( top.mid.selb + p3.(p4 + sel) )
*   gate A: top = ip, mid = qp, p3 = in, p4 = qn   (fa, averaged onto outp)
*   gate B: top = qp, mid = in, p3 = qn, p4 = ip   (fb, averaged onto outn)
* then R1-C1-R2-C2 (50 k, 20 fF, 30 k, 100 fF; slowest mode about 9 ns, settles
* to 0.1 % in about 60 ns, ripple at 4.5 GHz about 0.2 mV).  In both gates the
* input that switches the 3-stack sits in the middle, so both gates' falling edges
* start from the same stack position (offset 0.01 mV instead of 9.5 mV,
* docs/notes/xorpd-gate-asymmetry.md).
* swap = 1 exchanges the two halves' functions: a transmission-gate 2:1 mux in front
* of every input position gives gate A gate B's assignment and gate B gate A's, so
* each half (gate, RC and output) stays where it is and only the signal changes
* sign: outp - outn = -(signal) + (the halves' own offset).  The logic's straight
* and swapped searches (with the comparator swapped too) then average out the
* detector's mismatch with the comparator's (DR-6, review of the first landing R7).
* Measured by benches/unit/xorpd_lin.sp (transfer, straight): Q 3 ps late, sel = 0:
* +39.1 / +37.4 / +40.9 mV at tt / ss / ff; I 49 % / Q 51 %, sel = 1: -14.1 / -13.4 /
* -14.8 mV; 0.05 mV or less at zero signal; power 6.9 / 5.4 / 9.2 uW at 4.5 GHz.
* benches/unit/xorpd_swap.sp (mismatch on, seed 11, three copies at zero signal):
* sel = 0 offsets +3.67, -0.46, -1.30 mV straight at tt, +0.04, +0.15, -0.38 mV left
* after the straight-and-swapped average (ss: 3.63, -0.33, -2.14 to -0.19, 0.01,
* -0.68; ff: 3.93, -0.49, -0.58 to 0.21, 0.27, -0.12); sel = 1: at most 2.2 mV
* straight, at most 0.11 mV left.  The swapped output of the signal copy is the
* straight one negated within twice its offset (sel 0: +35.3 / -41.8 mV at tt).
* The muxes' own mismatch is not removed (docs/notes/xorpd-swap-mux-mismatch.md).
* Devices: 60.
.subckt zq_xorpd vdd vss ip in qp qn sel swap outp outn
* swap inverter (static control line)
Nswp swb swap vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ static control line: minimum size
Nswn swb swap vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ static control line: minimum size
* sel inverter
Nsbp selb sel vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ static control line: minimum size
Nsbn selb sel vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ static control line: minimum size
* input muxes: position net = straight signal while swap = 0, the other gate's signal while swap = 1
* (each signal meets four transmission gates, so the four clock lines stay equally loaded)
Nmatsn at swb ip vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ 4 fins: about 1.5 kohm into the gate's 6 fins of input, under 1 ps, so the gates' mismatch (removed by the swap) outweighs the muxes' (not removed); with 2 fins the swap left up to 1.2 mV of a 2.4 mV offset
Nmatsp at swap ip vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ pmos of the straight gate
Nmatwn at swap qp vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ swapped gate, same size
Nmatwp at swb qp vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ pmos of the swapped gate
Nmamsn am swb qp vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmamsp am swap qp vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmamwn am swap in vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmamwp am swb in vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma3sn a3 swb in vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma3sp a3 swap in vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma3wn a3 swap qn vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma3wp a3 swb qn vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma4sn a4 swb qn vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma4sp a4 swap qn vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma4wn a4 swap ip vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nma4wp a4 swb ip vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbtsn bt swb qp vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbtsp bt swap qp vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbtwn bt swap ip vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbtwp bt swb ip vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbmsn bm swb in vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbmsp bm swap in vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbmwn bm swap qp vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmbmwp bm swb qp vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb3sn b3 swb qn vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb3sp b3 swap qn vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb3wn b3 swap in vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb3wp b3 swb in vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb4sn b4 swb ip vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb4sp b4 swap ip vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb4wn b4 swap qn vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
Nmb4wp b4 swb qn vdd pmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ as mux at
* gate A: pull-down top.mid.selb || p3.(p4 || sel)  (straight: ip.qp.selb || in.(qn || sel))
Nan1 fa at ma1 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 3-stack: 3 fins, about 10 k for the stack against the 50 k resistor
Nan2 ma1 am ma2 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 3-stack, as above
Nan3 ma2 selb vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 3-stack, static gate
Nan4 fa a3 ma3 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 2-stack branch, same fins as the 3-stack (equal input loads)
Nan5 ma3 a4 vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 2-stack branch
Nan6 ma3 sel vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ sel = 1 bypasses qn: fa = I
* gate A: pull-up (top || mid || selb) then (p3 || (p4 . sel))
Nap1 pa1 at vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network, 3 fins like the NMOS
Nap2 pa1 am vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap3 pa1 selb vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap4 fa a3 pa1 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap5 fa a4 pa2 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
Nap6 pa2 sel pa1 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ dual network
* gate B: the same gate on its own position nets (straight: qp.in.selb || qn.(ip || sel))
Nbn1 fb bt mb1 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ qp on top: the switching input (in) in the middle, as in gate A
Nbn2 mb1 bm mb2 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ in in the middle of the stack, like qp in gate A
Nbn3 mb2 selb vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbn4 fb b3 mb3 vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbn5 mb3 b4 vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbn6 mb3 sel vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ sel = 1 bypasses ip: fb = Q
Nbp1 pb1 bm vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp2 pb1 bt vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp3 pb1 selb vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp4 fb b3 pb1 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
Nbp5 fb b4 pb2 vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror of gate A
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
Cw_swb swb vss {cwire}
Cw_at at vss {cwire}
Cw_am am vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_bt bt vss {cwire}
Cw_bm bm vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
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
