# Loop bench: the phase step restarted from the settled state had not settled

**Failed:** the first form of the phase step (row step_agreement) was a second
run of the settling deck, restarted by `.ic` from the settling run's end.
The values carried over were the filter's capacitors, vctrl_f, vtrk and fb's
place against the reference. The reference stepped after 30 reference cycles.
In the loop bench at tt, ss and ff (2026-12-20, runs/lead, not committed) the
results were:
- tt: 15.4 % and ff: 7.3 %;
- ss: 101 %, because fb's lag drifted from -11 to +93 ps before the step;
- ss with 70 cycles before the step: the lag swung to +116 ps and came back
  to -4 ps, a loop transient of about 250 ns.

**Cause:** the restart's other nodes started at 0 V (uic). At ss the pump's
replica loop took about 100 ns to recover (see core-ten-cycles-start.md for
why), and the down charge it let through excited the loop.

**Fix:** the step runs in the settling run itself. The reference is one of
two pulse trains, the second 100 ps later. A timer started by the logic's
lock switches trains 210 ns after lock, while both are low (benches/loop.py,
settle_body). CI run of 7c6f1f9: 5.4 / 6.0 / 6.6 % at tt / ss / ff. No
restart, and no .ic beyond the start.
