# zq_dcell at ss after R2/R3: vcan authority and vtrk range fell short

**What failed.** `python3 benches/osc.py --corner ss` with the linearised
loop leg (Nsc 34 fins L=80n, Npi 20) and vcan0 from zq_vcref (nb, 0.377 V at
ss): vcan_ratio = 0.85 (one cell's vcan range 3.48 ps against 1.5 x the
2.74 ps tap excursion that 34.5 %/V of vddring sensitivity gives for 5 mV at
100 MHz; the first cut had 1.30), and vtrk moves the 4.0 GHz band 15.8 %
down (architecture budget: 18 %; the first cut had 21.6 %).  tt and ff pass
both (vcan_ratio 6.49 / 1.91, vtrk 20.6 / 25.2 %); every row of the bench
(range, overlap, hold margin, start-up) passes at ss.

**Cause.** vcan0 = nb follows the process: at ss it sits 45 mV above vdd/2,
so the vcan leg carries a larger share of the stage current.  The stage is
then less starved: its delay follows vddring more (34.5 %/V against 27.5
before) and the tracking leg's share of the current is smaller.  The same
level is what gives ss its 4.5 GHz (ring-kvco-ss-overlap.md).

**Fix.** Open.  Candidates: a vcan0 from its own diode in zq_vcref, sized so
the level sits nearer vdd/2 at ss without losing the top band (needs the band
bank's top step at ss made finer, so that less speed margin is needed), or a
larger tracking leg; the ripple bench decides whether 0.85 of the
authority costs suppression at ss.
