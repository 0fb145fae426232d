* Sizes the padding capacitors of zq_rdelay by delay matching, band 4, vc,
* vtrk and vcan at vmid, a 4 GHz differential square (20 ps edges) as input.
*  unit: a k=1 zq_dcell A1 drives two k=1 cells (B1r, B1p), a ring stage's
*        load.  B1r drives two k=1 cell inputs (a ring stage: next stage plus
*        one load cell); B1p drives one k=1 cell input plus an ideal Cx.
*        The Cx at which B1p's delay equals B1r's is one k=1 input (cu_ff).
*  mixer: the same at k=4 (A4, B4r, B4p); B4r drives two k=4 cell inputs,
*        B4p drives zq_mixer's RF ports (IF at a vdd/2 source, LO from a
*        square a quarter period ahead of the RF edges) plus an ideal Cy.
*        The Cy at which B4p's delay equals B4r's is the padding beside the
*        mixer (cy_ff).
* Each load cell's output carries 16 fF (k=1) or 64 fF (k=4), about the two
* inputs a ring stage drives.  Cx and Cy are swept with alter; the matching
* values are interpolated in the deck.
Vq vddq 0 {vdd}
Vm vmid 0 {vdd/2}
Vif vif 0 {vdd/2}
Vb2 b2 0 {vdd}
Vip ip 0 pulse(0 {vdd} 0.1n 20p 20p 105p 250p)
Vin in 0 pulse({vdd} 0 0.1n 20p 20p 105p 250p)
Vlp lop 0 pulse(0 {vdd} 0.1n 20p 20p 105p 250p)
Vln lon 0 pulse({vdd} 0 0.1n 20p 20p 105p 250p)
* unit group
XA1 vddq 0 ip in a1p a1n vmid vmid vmid 0 0 0 b2 0 zq_dcell
XB1r vddq 0 a1p a1n r1p r1n vmid vmid vmid 0 0 0 b2 0 zq_dcell
XB1p vddq 0 a1p a1n p1p p1n vmid vmid vmid 0 0 0 b2 0 zq_dcell
XL1a vddq 0 r1p r1n l1ap l1an vmid vmid vmid 0 0 0 b2 0 zq_dcell
XL1b vddq 0 r1p r1n l1bp l1bn vmid vmid vmid 0 0 0 b2 0 zq_dcell
XL1c vddq 0 p1p p1n l1cp l1cn vmid vmid vmid 0 0 0 b2 0 zq_dcell
Cxp p1p 0 1f
Cxn p1n 0 1f
Cl1ap l1ap 0 {16f*cfac}
Cl1an l1an 0 {16f*cfac}
Cl1bp l1bp 0 {16f*cfac}
Cl1bn l1bn 0 {16f*cfac}
Cl1cp l1cp 0 {16f*cfac}
Cl1cn l1cn 0 {16f*cfac}
* k=4 group
XA4 vddq 0 ip in a4p a4n vmid vmid vmid 0 0 0 b2 0 zq_dcell k=4
XB4r vddq 0 a4p a4n r4p r4n vmid vmid vmid 0 0 0 b2 0 zq_dcell k=4
XB4p vddq 0 a4p a4n p4p p4n vmid vmid vmid 0 0 0 b2 0 zq_dcell k=4
XL4a vddq 0 r4p r4n l4ap l4an vmid vmid vmid 0 0 0 b2 0 zq_dcell k=4
XL4b vddq 0 r4p r4n l4bp l4bn vmid vmid vmid 0 0 0 b2 0 zq_dcell k=4
Xmix lop lon p4p p4n vif vif 0 zq_mixer
Cyp p4p 0 1f
Cyn p4n 0 1f
Cl4ap l4ap 0 {64f*cfac}
Cl4an l4an 0 {64f*cfac}
Cl4bp l4bp 0 {64f*cfac}
Cl4bn l4bn 0 {64f*cfac}
.control
option method=trap
let cxs = vector(5)*5e-15
let cys = vector(5)*40e-15
let d1 = vector(5)
let d4 = vector(5)
let r1 = vector(5)
let r4 = vector(5)
let j = 0
while j < 5
 let cx = cxs[j]
 let cy = cys[j]
 alter cxp = $&cx
 alter cxn = $&cx
 alter cyp = $&cy
 alter cyn = $&cy
 tran 1p 2.1n 0 1p
 let va = v(a1p) - v(a1n)
 let vr = v(r1p) - v(r1n)
 let vp = v(p1p) - v(p1n)
 let wa = v(a4p) - v(a4n)
 let wr = v(r4p) - v(r4n)
 let wp = v(p4p) - v(p4n)
 let sr1 = 0
 let sp1 = 0
 let sr4 = 0
 let sp4 = 0
 let c = 1
 while c <= 4
  meas tran ta when va=0 rise=$&c td=1n
  meas tran tar when vr=0 rise=1 td=$&ta
  meas tran tap when vp=0 rise=1 td=$&ta
  meas tran tb when va=0 fall=$&c td=1n
  meas tran tbr when vr=0 fall=1 td=$&tb
  meas tran tbp when vp=0 fall=1 td=$&tb
  let sr1 = sr1 + tar - ta + tbr - tb
  let sp1 = sp1 + tap - ta + tbp - tb
  meas tran ua when wa=0 rise=$&c td=1n
  meas tran uar when wr=0 rise=1 td=$&ua
  meas tran uap when wp=0 rise=1 td=$&ua
  meas tran ub when wa=0 fall=$&c td=1n
  meas tran ubr when wr=0 fall=1 td=$&ub
  meas tran ubp when wp=0 fall=1 td=$&ub
  let sr4 = sr4 + uar - ua + ubr - ub
  let sp4 = sp4 + uap - ua + ubp - ub
  let c = c + 1
 end
 let r1[j] = sr1/8
 let d1[j] = sp1/8
 let r4[j] = sr4/8
 let d4[j] = sp4/8
 echo "# Cx $&cx Cy $&cy : unit ref $&sr1 pad $&sp1 ; k4 ref $&sr4 pad $&sp4 (sums of 8 delays)"
 destroy tran1
 let j = j + 1
end
* interpolate where the padded delay equals the reference (reference mean over the sweep)
let e1 = d1 - mean(r1)
let e4 = d4 - mean(r4)
let cu = 0
let cyy = 0
let j = 0
while j < 4
 if e1[j] <= 0 & e1[j+1] > 0
  let cu = cxs[j] + (cxs[j+1]-cxs[j])*(0-e1[j])/(e1[j+1]-e1[j])
 end
 if e4[j] <= 0 & e4[j+1] > 0
  let cyy = cys[j] + (cys[j+1]-cys[j])*(0-e4[j])/(e4[j+1]-e4[j])
 end
 let j = j + 1
end
let ref_unit_ps = mean(r1)*1e12
let ref_k4_ps = mean(r4)*1e12
let cu_ff = cu*1e15
let cy_ff = cyy*1e15
print ref_unit_ps ref_k4_ps cu_ff cy_ff
rusage all
.endc
