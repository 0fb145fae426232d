# zq_dcell: "Timestep too small" with L=20n signal devices

**What failed.** The cell was sized with L=40n signal inverters and latch,
then written out by hand with L=20n. The ring's band-0 runs (vctrl at vmid
and 0.5 V, tt) aborted: "Timestep too small ... trouble with node n0" at
20 to 320 ps, from the kick edge on. Shown by the osc bench's session (band 0
runs of the explore list) at tt.

**Cause.** Not isolated further. The L=20n devices are about twice as strong
for the same fin count, so the cell was no longer the one sized (band 0 near
7 GHz, much sharper edges), and the trap integrator failed at the kick.
Neither a slower kick edge, rshunt, nor removing the kick dummy helped;
going back to L=40n did.

**Fix.** Signal inverters and latch at L=40n, as sized: the ring has speed
to spare at twice the minimum length (band 0 reaches 6.1 GHz at tt), and
flicker noise falls with length. Band 0 then ran at 5.49 / 6.08 GHz (vmid,
0.5 V) with no abort.
