* div_ratio: zq_div2 into zq_div789 at each ratio code (s1 s0 = 00, 01, 10),
* as the core chains them: the divide ratio of each stage per code.
* A full-swing clock at 4 GHz (the ring's x16 frequency) with 15 ps edges,
* starting 0.3 ps late so that its breakpoints never meet rstb's
* (docs/notes/div-bench-breakpoints.md); rstb rises at 1.03 ns. Each zq_div2's
* qb carries 0.5 fF, each zq_div789 output 1 fF (the PFD's input and the
* logic's fb pin), as benches/model/div_chain.sp.
* The run ends at 10.8 ns, 0.5 ns after a divide-by-9 chain's third output
* edge (the first comes about 0.26 ns after rstb, then one each 2 x 7, 8 or 9
* input periods). Figures, for code c = s00, s01, s10:
*   div2_c     zq_div2's ratio: its q period (rises 2 to 10) over the clock's
*   div789_c   zq_div789's ratio: out's period (rises 2 to 3) over q's
* The architecture's code table is 00 -> 7, 01 -> 8, 10 -> 9 (x14, x16, x18);
* the planted fault tests/faults/div789_decode_swap.patch swaps 7 and 9, and
* `python3 benches/unit.py div_ratio --expect div789_s00=7 ...` fails on it.
.param fclk=4g tedge=15p
Vdd vdd 0 {vdd}
Vth th 0 {vdd/2}
Vrst rstb 0 PWL(0 0 1.03n 0 1.05n {vdd})
Vc clk 0 PULSE(0 {vdd} 0.3p {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vlo lo 0 0
Vhi hi 0 {vdd}
X2a vdd 0 clk rstb qa qba zq_div2
X9a vdd 0 qa rstb lo lo oa zq_div789
X2b vdd 0 clk rstb qb qbb zq_div2
X9b vdd 0 qb rstb hi lo ob zq_div789
X2c vdd 0 clk rstb qc qbc zq_div2
X9c vdd 0 qc rstb lo hi oc zq_div789
Cba qba 0 0.5f
Cbb qbb 0 0.5f
Cbc qbc 0 0.5f
Coa oa 0 1f
Cob ob 0 1f
Coc oc 0 1f
.control
tran 2.5p 10.8n 0 2.5p uic
let th = v(th)[0]
let tclk = 1/4e9
meas tran qa2 when v(qa)=$&th rise=2 td=1.03n
meas tran qa10 when v(qa)=$&th rise=10 td=1.03n
meas tran oa2 when v(oa)=$&th rise=2 td=1.03n
meas tran oa3 when v(oa)=$&th rise=3 td=1.03n
let div2_s00 = (qa10 - qa2) / 8 / tclk
let div789_s00 = (oa3 - oa2) / ((qa10 - qa2) / 8)
meas tran qb2 when v(qb)=$&th rise=2 td=1.03n
meas tran qb10 when v(qb)=$&th rise=10 td=1.03n
meas tran ob2 when v(ob)=$&th rise=2 td=1.03n
meas tran ob3 when v(ob)=$&th rise=3 td=1.03n
let div2_s01 = (qb10 - qb2) / 8 / tclk
let div789_s01 = (ob3 - ob2) / ((qb10 - qb2) / 8)
meas tran qc2 when v(qc)=$&th rise=2 td=1.03n
meas tran qc10 when v(qc)=$&th rise=10 td=1.03n
meas tran oc2 when v(oc)=$&th rise=2 td=1.03n
meas tran oc3 when v(oc)=$&th rise=3 td=1.03n
let div2_s10 = (qc10 - qc2) / 8 / tclk
let div789_s10 = (oc3 - oc2) / ((qc10 - qc2) / 8)
print div2_s00 div789_s00 div2_s01 div789_s01 div2_s10 div789_s10
rusage all
.endc
