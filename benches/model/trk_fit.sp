* trk_fit: zq_trk's range, offset, unity-gain frequency, hold and flags, for
* the model's fit (benches/model.py). nb from a 10 uA source into the unit
* diode (nmos L=40n nfin=2), as zq_bias gives it, with 100 fF on the line.
* $TRKFLAGS1 / $TRKFLAGS2 are the flag outputs (hi, lo) when the cell has
* them (benches/model.py reads the subcircuit's ports), else nothing.
*   DC   vctrl 0.15 V .. vdd - 0.15 V: vtrk (its range and the offset where it
*        crosses vmid) and the flags (their thresholds in vtrk)
*   AC   at that offset point: |vtrk / vctrl| = 1, the unity-gain frequency
*   tran hold rises from 1 ns to 2 ns (a 1 ns edge, as trk_ugf: a 20 ps edge
*        stopped ngspice at ss, docs/notes/model-trk-hold-edge.md) with vtrk
*        precharged to vmid - 0.1 V: its time
*        constant toward vmid
Vdd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Ib vdd nb 10u
Nb nb nb 0 0 nmos_lvt L=40n nfin=2
Cnb nb 0 100f
Vlo lo 0 0
Vin vin 0 DC {vdd/2} AC 1
X1 vdd 0 vin vmid lo vt1 nb $TRKFLAGS1 zq_trk
Vh hold 0 PWL(0 0 1n 0 2n {vdd})
X2 vdd 0 vmid vmid hold vt2 nb $TRKFLAGS2 zq_trk
.ic v(vt2)={vdd/2-0.1}
.control

dc Vin 0.15 $VTOP 0.5m
set wr_singlescale
wrdata trk_dc.txt v(vt1) $TRKVECS
let vm = v(vmid)[0]
meas dc vx when v(vt1)=$&vm
print vx
set vxs = "$&vx"
alter vin dc = $vxs
ac dec 40 1 10meg
wrdata trk_ac.txt v(vt1)
tran 0.5n 400n 0 1n
wrdata trk_hold.txt v(vt2)
.endc
