* zq_mixer, behavioural stand-in: an ideal multiplier, current out of the
* product of the LO and RF differences (100 uS at full swing), each
* difference first through the same 10 ps lag (1 mS on 10 fF).  Equal lags
* leave the quadrature as it was; without them the ring's and the replica's
* edges (2 to 8 ps) fell between 5 ps time steps at a position that walks
* with the ring period, and the integrating TIA showed the walk as a 30 MHz
* tone of 65 mV (benches/unit/behav_cancel.sp).
.subckt zq_mixer lop lon rfp rfn ifp ifn vss
Blo vss lo I=1m*(v(lop)-v(lon)-v(lo))
Clo lo vss 10f
Brf vss rf I=1m*(v(rfp)-v(rfn)-v(rf))
Crf rf vss 10f
Bm ifp ifn I=100u*v(lo)*v(rf)/0.7
.ends
