Post taps settled in an alternating pattern at the lane's phase
===============================================================

At the lane's phase the echo calibration ended with post2 to post4 at -1,
7 and -3 against the model's best fit of 1, 3 and 0 (dev six-tap
parameters, schematic steps of the typical corner, logic bench cases
lane_01 and lane_04, run build/logic_dev/full2). Both ends of both cases
ended there, from opposite corners of the tap ranges.

At that phase each tap's pulse splits about evenly between its own bit and
the older one. An alternating change of neighbouring post codes then moves
the residual on the samples at local transitions and hardly at all on the
others. Those transition samples drive the sign-sign search to zero the
correlation with each post tap's own bit, which is not the codes with the
smallest peak residual, and the search's noise walks the taps along that
weakly held direction. A NumPy emulation of the search on the same
parameters gave the same pattern with blocks of 64 and of 256 samples.

In the final pass the post taps now count only the samples on which their
own bit equals the older one. That pass runs 48 updates and ends on the
mean of the last 32. The first pass keeps the transition samples for every
tap, since without them a wrong choice of b0 at mid-bit phases settles
quietly instead of running onto a rail. The pre-cursor and main taps keep
them in both passes.

In run build/logic_dev/full4 the ends at the lane's phase end within two
codes of the best fit on every tap, and leave 29.7 to 34.3 mV of peak
residual against the best fit's 27.1 mV. The margin is thin, as several
ends sit exactly two codes from the fit on one tap.
