* det_gain: one detector's gain, for the model's fit (benches/model.py).
* Synthetic full-swing clocks at 4.5 GHz (15 ps edges, ideal sources), as
* xorpd_lin and dutydet_lin; benches/model.py runs this deck once a case,
* each as its own ngspice process with only its own sources (four cases,
* side by side; with all four in one deck every source's edges set the
* time steps of all four detectors):
*   xor_sel0_p3ps     zq_xorpd, sel = 0, Q 3 ps late (mean skew +3 ps, 50 % duty)
*   xor_sel1_i49q51   zq_xorpd, sel = 1, I 49 % and Q 51 % (zero mean skew)
*   duty_d48          zq_dutydet at 48 %
*   duty_d52          zq_dutydet at 52 %
* The SOURCES and X_DET lines come from benches/model.py (the instance line
* from the cell's port list; a swap port is tied to 0), FIG names the figure. Output = mean of outp - outn
* over the last 10 cycles of 36 ns (four of the xorpd's slowest time
* constants, 2 % short of settled); the RC nodes start at vdd/2.
.param tper=222.222p tedge=15p
Vdd vdd 0 {vdd}
$SOURCES
$X_DET
.ic v(outp)={vdd/2} v(outn)={vdd/2}
.control
option method=trap
tran 2.22222p 36n 0 2.22222p uic
let dx = v(outp) - v(outn)
meas tran $FIG avg dx from=33.7778n to=36n
print $FIG
rusage all
.endc
