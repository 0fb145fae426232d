* zq_oscan, behavioural stand-in: the architecture's offset canceller, fed
* back from the TIA outputs into its inputs.
* - proportional transconductance gp = 8.8 uS differential (4.4 uA/V into
*   each input): with the TIA's 200 fF the high-pass pole gp/C = 7 MHz;
* - beside it a gm-C integrator z (3.1 uS into 1 pF, 0.5 MHz, fourteen times
*   slower) whose output adds to the proportional term, so the DC at the TIA
*   output is driven to zero.  Without it a DC mixer current (any frequency
*   error against the replica's quarter period) left a DC of I/gp at the TIA
*   output, amplified by the VGA to vcan of several volts
*   (docs/notes/behav-cancel-dc.md).
* Poles: s^2 + gp/C s + gp/C wi = 0, 7.0 and 0.5 MHz, Q 0.27 (no peaking).
* Sign: vp - vn = -x of the TIA; current into ip = 4.4u (vp - vn + z) is
* negative feedback on x (the sign the lead set).
.subckt zq_oscan vdd vss vp vn ip in nb vrep vcan0
* vrep (the transistor cell's integrator output, on the replica's vcan legs)
* rests at nb here: this stand-in keeps its integrator on the TIA's inputs
Evrep vrep vss nb vss 1
Bz vss z I=3.1u*(v(vp)-v(vn))
Cz z vss 1p
Rz z vss 1e9
Bp vss ip I=4.4u*(v(vp)-v(vn)+v(z))
Bn vss in I=-4.4u*(v(vp)-v(vn)+v(z))
.ends
