* div_chain: zq_div2 into zq_div789 at one ratio code, for the model's fit
* (benches/model.py runs it once a code, s1 s0 = 00, 01, 10, side by side).
* A full-swing clock at 4 GHz (the ring's 4.0 GHz setting) with 15 ps edges,
* starting 0.3 ps late so its breakpoints never meet rstb's
* (docs/notes/div-bench-breakpoints.md); rstb rises at 1.03 ns. zq_div2's qb
* carries 0.5 fF, zq_div789's output 1 fF (the PFD's input and the logic's fb
* pin). The run ends at TSTOP, 0.5 ns after the third output edge (the
* first comes about 0.26 ns after rstb's rise, then one each 2 x 7, 8 or 9
* input periods): the fit reads whole output periods after the first.
* Read from wrdata (div_chain.txt): input edges per q edge (the ÷2 ratio),
* q edges per out edge (the ÷7/8/9 ratio of the code), out's duty and its
* delay behind the input edge that clocks it.
.param fclk=4g tedge=15p
Vdd vdd 0 {vdd}
Vrst rstb 0 PWL(0 0 1.03n 0 1.05n {vdd})
Vc clk 0 PULSE(0 {vdd} 0.3p {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vs0 s0 0 {$S0*vdd}
Vs1 s1 0 {$S1*vdd}
X2 vdd 0 clk rstb q qb zq_div2
X9 vdd 0 q rstb s0 s1 o zq_div789
Cb qb 0 0.5f
Co o 0 1f
.control
tran 2.5p $TSTOP 0 2.5p uic
set wr_singlescale
wrdata div_chain.txt v(clk) v(q) v(o)
rusage all
.endc
