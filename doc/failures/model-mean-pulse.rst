The model's eye took each pulse as the mean of its two edges
=============================================================

The statistical eye built every pulse from the mean of the rising step and
the negated falling step. That drops their difference. A rise that
overshoots, or a fall that settles more slowly than the rise, moves the ones
and the zeros by different amounts, and the mean pulse shows neither the
change of height nor the move of the eye's centre. On the typical parameters
of the corners landing (schematic), a brute-force superposition of the same
steps over random bits gave an inner eye up to 15% smaller than the model at
the lane's phase.

The far data and the end's own echo are now each a chain over their bits
whose state is the previous bit. Every transition adds what its own rising
or falling step has reached at the sampling time, and the oldest bit in reach
sets the starting level. In the characteristic-function domain each bit
multiplies the two state spectra by the shifts of its four bit pairs, and the
far data splits into the case of a one and the case of a zero at its cursor
bit. The lowest one, the highest zero and the means come from the same
recursion in max-plus and in expectation. The crosstalk of the neighbours
keeps its pulses from the ladder, since the model drives the ladder with a
symmetric current and the two edges are then exact negatives.

On the six-tap development parameters synthesised from the typical file of
the corners landing (schematic, codes fitted at each phase), the mean pulse
overstated the inner eye at the sampling instant as follows.

=============  ===============  ==========  ===============  ==========
Lane phase     Inner eye, mean  Exact       Centre, mean     Exact
=============  ===============  ==========  ===============  ==========
0              245.9 mV         223.1 mV    -3.6 mV          -8.8 mV
-0.094 UI      249.3 mV         219.3 mV    -4.6 mV          -11.2 mV
0.5 UI         250.1 mV         255.0 mV    -4.1 mV          -2.8 mV
=============  ===============  ==========  ===============  ==========

The model tests hold the eye's distributions against 20,000 random bits
each way through the same steps at phases 0 and 0.5 UI. A second case, an
overshooting rise with a slow fall, is checked against every bit pattern in
reach, where the mean pulse overstates the inner eye by more than 20 mV.
