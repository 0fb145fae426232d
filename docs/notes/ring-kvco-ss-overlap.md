# Ring: a Kvco of 1.1 GHz/V at ss left the top bands without overlap

**What failed.** With the linearised loop leg sized for Kvco 1.5 to 1.7 GHz/V
at tt (Nsc 20 fins L=80n, Npi 12) and vcan0 from the bias (nb through an RC),
`python3 benches/osc.py --corner ss` gave overlap_min_pct = -20.0 (limit
>= 25): band 0 4.400 .. 4.695 GHz, band 1 4.052 .. 4.329 GHz, Kvco in the
4.0 GHz band 1.12 GHz/V (0.27 /V of the frequency, against 0.36 /V at tt).
The same sizing with vcan0 at vdd/2 kept the relative gain (0.42 /V) but
left band 0 at 4.137 GHz at the window's top (range_high needs 4.5).

**Cause.** At ss the band steps are the largest (8.5 % between bands 0 and 1
against 6.7 % at tt: the transistor part of each stage's capacitance is
smaller at ss while the bank's ideal capacitors grow with cfac), and two
bands overlap by 25 % of a step only when each band's half-span reaches
0.625 of a step, 5.3 % here.  vcan0 = nb is 45 mV above vdd/2 at ss (it
follows the process), which gives ss its speed but makes the vcan leg a
larger share of the current, so the loop leg's relative gain falls.

**Fix.** Loop legs up by 1.7 (Nsc 34 fins L=80n, Npi 20): ss overlap 32.7 %,
Kvco 1.86 GHz/V at ss and 2.53 GHz/V at tt, above the architecture's 1 to
2 GHz/V target (open: finer bank steps at ss would let the gain come down).
