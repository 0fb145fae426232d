# vcan0 from the bias: the settled vdd sensitivity stayed over 30 %/V

**What failed.** vcan0 taken from the bias unit's gate nb through a 20 kohm /
2 pF RC (pole 4 MHz) in place of the 1k/1k divider of vdd: benches/osc.py
measured the ring's sensitivity to a settled step of vdd (the loads, the
bias and vcan0 on vddq, vctrl and vtrk held) at 35.6 %/V at tt and 56.0 %/V
at ss, against a 30 %/V target.

**Cause.** nb is a diode voltage at the constant-gm current, and that current
moves with vdd (the bias's mirrors are short pmos): nb moves 0.11 / 0.21 /
0.08 V per V of vdd at tt / ss / ff (an operating-point run of zq_bias,
runs/ring/*/nbop).  The vcan leg is the ring's strongest, about 250 %/V of
frequency per volt of vcan0 at tt, so even a fifth of the divider's
0.5 V/V is too much when it reaches the ring unfiltered.

**Fix.** zq_vcref: nb through 400 kohm / 1 pF (pole 0.40 MHz at tt, below
1 MHz at every corner), shorted by a switch while hold is high so vcan0 is
settled for band search.  Above the pole and within the loop's bandwidth
vdd no longer reaches the ring through vcan0: -4.3 %/V at tt, -3.3 %/V at
ss within 4 ns of a step (kvdd_pct_per_v); the settled figure (36.7 / 56.8
%/V, kvdd_dc_pct_per_v) is a slow drift that the loop removes.  A bias with
cascoded or longer mirrors would cut the settled figure as well (zq_bias is
shared by every block and was left alone).
