# zq_trk: its hold shorted vctrl to vmid

**Failed:** the first transistor loop run (benches/loop.py at tt, 30 ns) saw
vctrl fall from its 0.25 V precharge to 0.08 V within 5 ns, with the pump
still off.

**Cause:** in hold, zq_trk disabled its input by an NMOS from vctrl to vmid.
That suited a single hold shared with zq_lpf, but zq_core gives tracking its
own hold_trk, held through lock (second plan review, case 5), so the switch
tied the live filter node to vmid (which itself was still ramping up from
power-on).

**Fix:** the input switch is gone; in hold only the output switch ties vtrk to
vmid, which swamps the integrator's 0.1 uA output. vctrl is no longer touched
by tracking. Shown by the next loop run (benches/loop.py, tt).
