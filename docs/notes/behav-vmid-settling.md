# vmid and vtrk took microseconds to settle in the loop bench

**What failed.** With the divider fixed, the stand-in loop ran the ring at
3.3 GHz instead of 4.0 GHz at the precharged vctrl of 0.301 V
(runs/behav_dbg/d30c.sp): vmid was 0.009 V and vtrk 0.008 V 30 ns after
power-up, and the ring's vtrk term (0.6 /V x -0.34 V) took 20 % off.

**Cause.** zq_core makes vmid with 200 kohm / 200 kohm and 2 pF (200 ns on
its own), and while hold_trk = 1 the tracking cell ties vtrk's capacitor
to vmid: 10 pF in the old stand-in, 40 pF in analog/zq_trk.sp, through an
ideal switch or Nsw (24 fins). vmid then charges 42 pF through 100 kohm:
about 4 us. The loop bench starts from power-up and measures 200 to 400 ns, and the
start-up sequence of the architecture allows 0.2 us before band search, while vtrk
and vctrl (zq_lpf's hold, 12 pF) rest on vmid.

**Fix (stand-in).** zq_trk's stand-in holds vtrk at vmid through a 1 mS
transconductance that reads vmid without loading it.

**For the lead (zq_core, loop.py; not fixed here).** vmid needs a driver:
the divider into a unity-gain buffer (a zq_cpamp instance, vmid_r -> vmid)
and Cm about 0.2 pF on the divider (20 ns), so that vmid settles well inside
the 0.2 us start-up whatever hold ties to it. Until then every loop run in
docs/swaps.md is made with a copy of loop.py (runs/behav_dbg/loop_x.py)
that precharges v(xcore.vmid) and v(xcore.vtrk) to vdd/2 with the filter
(.ic), which is what makes the figures comparable.
