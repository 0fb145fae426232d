* zq_mixer, behavioural stand-in: an ideal multiplier, current out of the
* product of the LO and RF differences (100 uS at full swing).
.subckt zq_mixer lop lon rfp rfn ifp ifn vss
Bm ifp ifn I=100u*(v(lop)-v(lon))*(v(rfp)-v(rfn))/0.7
.ends
