# zq_dcell: light starving left vtrk and vcan without authority

**What failed.** The first sizing had the signal PMOS on the rail as strong
as the NMOS, the latch at two thirds of the signal inverters and wide
starving legs (vsn stays near vss: "light" starving). At tt, band 8, the
ring moved only -5.5 % / +11.8 % with vtrk at its range ends (target
+-18 %), and the ring-average cell delay moved only -5.2 / +9.1 ps with vcan
at vcan0 -+ 0.15 V, against 10.2 ps needed (1.5 x the tap excursion at the
measured 86 %/V supply sensitivity). Measured at tt by the sizing run list now kept as
`python3 benches/osc.py --quick` (bands 0 and 15 at the window ends; band 8
at the vtrk ends, at 0 and 105 C, at vddring +-10 mV and with every vcan at
vcan0 +-0.15 V), with the sizes of that cut.

**Cause.** Four legs in parallel share one current, and the rising edge came
from unstarved PMOS: the delay followed the leg current only weakly (roughly
as I^0.4), so no leg could be large enough for both the +-18 % of vtrk and
the +-40 % delay change of vcan at once.

**Fix.** Make the rising edge follow the starved falling edge: signal PMOS at
a third of the signal NMOS, latch PMOS as wide as the signal NMOS (they carry
the rise, driven by the falling side), latch NMOS at a third; legs sized so
that they, not the switching devices, set the current (about I^0.8 to I^1).
The supply sensitivity fell too (86 %/V to about 30-50 %/V), which shrinks
the excursion that vcan must cancel. Result at tt with benches/osc.py for that
intermediate cell (the final one is in dcell-corner-range.md):
vtrk -20.0 % / +30.5 %, vcan range 3.76 ps against 3.53 ps needed (ratio
1.07), supply sensitivity 29.6 %/V.
