# Swap cp and cpamp: no up current for 36 ns after cp_en

**What happened.** With zq_cp and zq_cpamp from analog/ (bias and lpf too;
runs/tt/loopx_swap_zq_cp_zq_cpamp, tt, 500 ns) the loop locks to the same
vctrl as on stand-ins (0.3010 V), but the lock transient starts 40 ns late.
From the release at 12 ns fb lags the reference by 294 to 395 ps and the
PFD gives up pulses of 180 to 220 ps every cycle (dn: the 22.5 ps reset
pulse only), yet vctrl falls from 0.3013 to 0.2986 V until 44 ns and only
rises from 48 ns; the stand-in pump moves it up from the first cycle. The
tail is correspondingly later: -178 ppm over 300-400 ns and 116 ppm over the
last 200 ns of 500 ns, against -146 and 92 with the stand-in pump.

**Cause (in the cell, for its owner).** zq_cp holds g, the gate of the up
source, at vdd while en = 0 (Npen). When en rises, the replica amplifier slews
g down across Cc (200 fF) to its operating point; until it arrives the up
source gives little or nothing, while the down sink is on at once. At the
full 10 uA tail that slew would take about 8 ns for 0.4 V; at vctrl = 0.30 V
the pair's tail is near triode (the cell's header says so for 0.2 V), so it
runs at a fraction of that, which fits the 36 ns seen. This is inferred from
the loop's waveforms; the cell's node g was not saved in this run.

**Fix (owner of zq_cp; not changed here).** Keep the replica loop running
while en = 0 and disable only the output (steer both currents to dum, or
open the switches), so g sits at its operating point when the pump is
enabled; or give the amplifier a larger tail while g is far from balance.
A check: cp_en rising with up held high into a fixed vctrl, the output
current within 5 % of Icp within 2 ns.

**Fixed (zq_cp, after the swap run).** The pull-up on g is gone; en now opens a
series PMOS in the up source's drain (and its always-on replica in the
replica branch) beside the sink's series enable, so the replica loop keeps g
at its operating point while the pump is off. 21 devices. cp_match.sp after
the change: mismatch 0.25 % at tt, 0.56 % at ss; 0.13 nA (tt) and 19 nA (ss)
into out with en = 0.
