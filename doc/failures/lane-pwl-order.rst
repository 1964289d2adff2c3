Lane deck refused by ngspice for non-increasing PWL points
==========================================================

The first lane deck on the behavioural stand-ins aborted with "breakpoint in
the past" after warnings of non-increasing PWL time points.

The other lanes' supply currents stepped at a random instant anywhere in
each unit interval, so a step with its 50 ps edge could overrun the next.
The enables of end B had two touching windows, written as two pulses whose
edges overlapped.

Each current step now falls in the first half of its unit interval, and
touching enable windows are merged into one pulse before the PWL is written.
