Lane transient crawled with both ends on transistors
====================================================

The first one-end runs of the lane bench (typical corner, 38 ns each) with
every block on transistors advanced about 1 ns a minute, and one of them
stalled below 1 ns, which put a whole lane run past an hour.

Swapping single blocks for their stand-ins in a 4 ns copy of the run showed
that the driver and the replica together set the pace: either one alone on
transistors ran about four times faster. ngspice's statistics showed 13
Newton iterations a time point and a quarter of the time points rejected,
with the device load taking almost all of the time. The default absolute
current tolerance (1 pA) and voltage tolerance (1 uV) could not be met at
the replica's and driver's floating switch nodes. Putting the replica's code
switches on the static side (all codes on) did not change the pace.

The lane decks now run with gear integration, reltol of 2e-3, vntol of
10 uV and abstol of 100 pA, which cut the iterations of the 2 ns test to a
third. These tolerances are far below the millivolt levels that the bench
measures.
