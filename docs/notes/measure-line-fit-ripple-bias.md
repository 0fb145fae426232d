# Straight-line fit reads a sine-modulated edge train high

**What failed.** The first jitter case put a sine of amplitude A on the rising
edges, starting at phase 0, over a whole number of modulation periods. The
expected pp of 2A came out high: 8 edges a period over 4 periods read 2.26 A
instead of 2 A, and over 10 periods 2.15 A (numpy, benches/measure.py
pp_jitter on synthetic edge times; the 10-period figure is the test
`test_pp_jitter_line_fit_reads_an_odd_sine_high`).

**Cause.** Peak-to-peak jitter is defined as the spread after the least-squares
straight line is removed. Over whole periods, a sine that is odd about the
record's centre correlates with the edge index, so the fitted line takes
part of the sine's slope, and the residual's extremes move apart. The error
falls only slowly with the number of periods (about 7 % at 10 periods).
pp_jitter does what the definition says; the case was wrong.

**Fix.** The synthetic case (tests/cases/make_cases.py, jitter_sinmod.txt)
uses a cosine centred on the middle edge (even about the centre, so the line
takes none of it) and reads 2A exactly, with a 1000 ppm frequency offset that
the fit removes. For the benches: the ripple bench's pp_tap_ps and pp_i_ps
over 10 ripple periods can read up to about 7 % high, depending on the
ripple's phase at the window's centre: 2.15 A with a zero crossing at the
centre, 2.00 A with a peak there (same numpy check). suppression_db (the ratio
with cancellation off and on) is hurt only where cancellation shifts the
residual ripple's phase. Centre the window on a ripple peak, or use more
periods.

**Second fix (the architecture's measurement).** The architecture now defines
the ripple's jitter with the line fitted together with a sine at the ripple's
frequency, and only the line removed: benches/measure.py pp_jitter_ripple.
The odd sine above comes back as a test and reads 2.000 A with the joint fit
(`test_pp_jitter_ripple_reads_the_odd_sine_exactly`); with the edges 1000 to
2000 ppm off the ripple's multiple the fitted amplitude stays A at any phase;
a record with a missing or doubled edge, a NaN, a time running backwards or
fewer than five whole ripple periods is an error (tests/test_measure.py).
