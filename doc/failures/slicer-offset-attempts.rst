Slicer offset after trim, attempts on the DAC side
==================================================

In the clean-clone CI run at d556a0d (slicer bench, schematic) the offset
after trim was at most 11.3, 3.9, 6.3 and 18.5 mV at typical, slow, slow_cold
and fast, and 3 of the 120 samples missed the 10 mV row. Their untrimmed
offset lay beyond the trim's reach (failure note "Offset beyond the trim
reach in a mismatch sample"). Both attempts below change the DACs alone. The
input and aux pairs, the latch and the loading of nb stay as before, because
the last sizing of the pairs made bit errors in the lane (failure note
"Slicer with regular-threshold pairs erred in the lane at slow").

Every slicer figure below comes from ``signoff sim signoff/winbidi.toml
slicer --corner NAME --samples 30`` at each of the four corners (schematic),
run on a copy of the working tree at 4462db3 that carries the change.

First attempt, wider trim step
------------------------------

The trim sinks and the trim reference units were shortened from 2.4 to
1.78 um, which raised the trim unit from 0.86 to 1.08 threshold units and the
trim step from 3.0 to 3.8 mV at typical. A larger step was not tried,
because the bench searches the reach at trim codes 0 and 31 only up to 80 mV
from the zero, and the wider side already reaches 68.7 mV at slow. Fast
sample 28 still ran out of trim (code 0).

Second attempt, half-scale reference
------------------------------------

The first attempt was kept and the pmos reference was raised from a quarter
to half of full scale (xrefthr 8 to 32 units, xreftrim 4 to 16, xrefcas 12
to 48), so that xpdiode became four devices and the mirror into xsrcb and
xsrcd runs at 1:1. The DAC error on nb held 9.2 mV rms of the offset, most
of it from the lone reference diode and from the 12 reference units, whose
error the 1:4 mirror multiplied by four (failure note "Slicer sizing for its
offset spread"). The change adds 37 units of the DAC current (about 10 uA)
to each slicer's supply. Fast sample 28 now ends at code 0 with 1.9 mV left.

Both attempts are listed below. Their nominal points are the same, so the
trim range, threshold and step figures are given once.

==========================  =======  =======  =========  =======
Figure                      typical  slow     slow_cold  fast
==========================  =======  =======  =========  =======
Offset after trim, first    3.7      3.9      3.9        10.3
attempt, worst (mV)
Samples over 10 mV, first   0        0        0          1
Offset after trim, second   4.3      4.5      3.5        3.7
attempt, worst (mV)
Samples over 10 mV, second  0        0        0          0
Trim range (mV)             56.4     64.9     57.3       48.9
Threshold high / low (mV)   108.2 /  123.3 /  110.2 /    93.9 /
                            111.2    125.7    112.8      96.9
Threshold step max / min    3.6 /    4.1 /    3.7 /      3.2 /
(mV)                        3.3      3.7      3.4        2.9
==========================  =======  =======  =========  =======

Lane
----

The second attempt was run in the lane with ``make lane CORNER=NAME`` on the
same tree (schematic with the extracted front end). Its figures are listed
below beside the clean-clone CI run at 4462db3 on the old slicer.

=========  ===========  =============  =============  ==================
Corner     PRBS errors  Eye height     Eye height,    Residual echo (%)
                        (mV)           old (mV)
=========  ===========  =============  =============  ==================
typical    0            117.5          120.5          16.7
slow       0            118.7          123.5          25.1
slow_cold  0            104.9          104.6          26.4
fast       0            106.3          106.5          20.2
=========  ===========  =============  =============  ==================

At typical and slow the echo search ended one code away on one or two post
taps of end A, and its eye fell by 3 to 5 mV. The trim also takes the echo's
DC, and end B at slow_cold ended at trim 6 (4 and 5 on the old slicer), so
more of its reach is left for mismatch. The second attempt is in
spice/slicer.spice. Its trim reaches 49 to 69 mV a side, above the plan's
45 mV nominal.
