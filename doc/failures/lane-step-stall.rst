Transient stalls with the step at a few femtoseconds
====================================================

With every other fix in place, single runs on the schematic at typical of the lane and step decks still
stopped for minutes at one instant. In the two-end deck at 2.97 ns the step
fell to between 3 and 200 fs for 134 points while no saved node moved, and
the gain-0 step run at typical sat near 7.05 ns for more than five minutes.
The stall sat on no source edge, came and went with the run's length, its
options and the replica's codes, and ngspice's where command named no node.
It follows the step path that the default maximum step (the 20 ps print
step) allows.

The lane and step decks now run with a 10 ps maximum step. The same gain-0
step run then passed 7.05 ns without a pause and finished its 15.75 ns in
about three minutes. make lane-accuracy runs its reference with the same
maximum step, so the step bound is covered by the accuracy check only
through the tighter reltol of the reference.

Cause found later: the stalls were Newton failures, each costing at least
100 iterations, set off by the rounding noise of the p+/n-well pad diode
(failure note "Rounding noise of the p+/n-well diode stalled every lane
run"). With the kit's ESD diode cells the maximum step stays at 10 ps for
accuracy alone: without it the lane's sum - ref came out 4.1 mV from the
reltol 1e-4 run, with it 0.9 mV.
