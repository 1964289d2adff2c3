Lane rate read below 1.6 Gb/s from crossing scatter
===================================================

The standalone lane runs on the schematic at slow and slow_cold (372c95e's
circuits) printed rate_gbps = 1.59999, below the 1.6 Gb/s bar, although
every source of the deck runs on a 1250 ps half-rate period. The bench took
the rate from the median of single periods of the forwarded clock after the
buffer. Those crossings scatter by 78 to 131 fs rms (supply noise on the
buffer and linear interpolation between time points), and the median of
single periods carries that scatter: 1.59999 at slow, 1.60001 at fast.

Fix: the period is the slope of a straight line through all rising
crossings of the run (82 of them), whose uncertainty is about 1e-6 of the
period, and the rate is given to 0.1 Mb/s. On the same runs the fit gave
1.6000000, 1.5999998 and 1.5999987 Gb/s at slow, slow_cold and fast. Tests
in tests/test_lane.py check the figure on a clock with 130 fs of jitter, on
a 1.59 Gb/s clock, and with too few crossings.
