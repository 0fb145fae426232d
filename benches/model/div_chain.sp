* div_chain: zq_div2 into zq_div789, one chain per ratio code, for the model's
* fit (benches/model.py). A full-swing clock at 4 GHz (the ring's 4.0 GHz
* setting) with 15 ps edges, starting 0.3 ps late so its breakpoints never
* meet rstb's (docs/notes/div-bench-breakpoints.md); rstb rises at 1.03 ns.
* Chain k: s1 s0 = 00, 01, 10. Each zq_div2's qb carries 0.5 fF, each
* zq_div789 output 1 fF (the PFD's input and the logic's fb pin).
* Read from wrdata (div_chain.txt): input edges per q edge (the ÷2 ratio),
* q edges per out edge (the ÷7/8/9 ratio per code), out's duty and its delay
* behind the input edge that clocks it.
.param fclk=4g tedge=15p
Vdd vdd 0 {vdd}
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
tran 2.5p 13n 0 2.5p uic
set wr_singlescale
wrdata div_chain.txt v(clk) v(qa) v(oa) v(qb) v(ob) v(qc) v(oc)
rusage all
.endc
