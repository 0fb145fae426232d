# zq_core: vmid settled slowly and moved the ring

**Failed:** the loop run at tt (benches/loop.py, 240 ns, band 4) started
aligned (fb 0.2 ps from ref, pre-run frequency 4.0004 GHz) but the output
frequency then rose to 4.035 GHz over 50 ns and fell back over the next
150 ns: 1636 ppm over the last 200 ns. vmid rose from 0.345 V at 10 ns to
0.350 V at 130 ns.

**Cause:** vmid is vcan0 of every ring stage (the strongest starving leg) and,
while tracking is held, it carries zq_trk's 40 pF through the hold switch.
From a 4k/4k divider (2 kohm) that node settles with about 80 ns, and a few
mV on vcan0 move the ring by about 1 %; the pre-runs (8 ns) saw vmid before it
had settled.

**Fix:** the divider is 1k/1k (0.5 kohm, 20 ns with the 40 pF, 0.35 mA). The
first cut's 200k/200k had settled in microseconds (behav-vmid-settling.md).
Shown by the next loop run (benches/loop.py, tt).

**Second attempt: vtrk.** With the 1k/1k divider the signoff run at tt gave
303 ppm and at ss 901 ppm (the same bench). vmid's 4 ns average now held to
0.3 mV, but vtrk, held to vmid through zq_trk's switch from 1.5 ns, had been
pulled to 0.3492 V while vmid was still rising and crept back to 0.3500 V
with the 40 pF behind the switch: the ring drifted by 0.16 % (its vtrk leg is
strong), the loop's phase moved 90 ps, and the window saw 60 ps of it.

**Fix:** the bench precharges vtrk to vmid as the first pre-run measured it
(average after 4 ns) and holds tracking from 4 ns, after vmid has settled.
Shown by the next loop run (benches/loop.py, tt).
