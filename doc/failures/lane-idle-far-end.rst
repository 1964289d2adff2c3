Idle far end slowed every one-end run
=====================================

The one-end step runs of the lane bench (schematic, typical corner, 15.75 ns, far end
instantiated with its enable low and its clocks and data held) took 177 to
419 CPU seconds of transient each, with 12 to 22 Newton iterations a time
point, although end A switched its data only twice.

Runs of 8 ns of the same deck with one part changed at a time gave these
transient times: as it stands 173 s, far end replaced by a 50 ohm
termination 16 s, far end kept but its driver detached from the pad 61 s.
ngspice's where command found no unconverged node, so the extra iterations
come from device currents rather than node voltages. With the enable low,
every replica tap cell has its code switch open and the node between it and
the data switch floats, and the driver's gates and the disabled output bank
leave further stack nodes on no path but leakage. When the far pad moves,
those nodes' device currents change by picoamperes from one iteration to the
next, which the default current tolerance (abstol of 1 pA) rejects.

The same 8 ns took 59 s with abstol at 100 pA, 85 s with a 1 Gohm shunt on
every node (option rshunt) and 89 s with gmin at 1e-10. Single runs of this
deck vary by a factor of two or more with small option changes, because
each stall sits wherever a floating node happens to need many iterations.
The first 1.6 ns of the gain-0 step run, with both ends still idle, took
37 s at abstol of 100 pA alone, 12 s with the shunt added and 14 s with gmin
at 1e-10.

The lane and step decks now run with abstol of 100 pA and a 1 Gohm shunt on
every node. The shunt draws 1 nA at 1 V, which moves no node that the lane
measures by more than a fraction of a millivolt (the slicer's threshold
nodes sit on 13 kohm), and the current tolerance is far below the smallest
current that the lane measures (the slicer DAC unit of 0.27 uA). The
accuracy of these options against reltol 1e-4 is checked by
make lane-accuracy. The floating stack nodes themselves are still in the
circuits, and holding them in the circuit is listed in signoff/pending.

Cause found later: not the floating stack nodes. The far end added a second
p+/n-well pad diode and a dummy-pad diode, whose series resistance of a few
picoohm turns rounding into tens of microamperes (failure note "Rounding
noise of the p+/n-well diode stalled every lane run"). With the kit's ESD
diode cells the first 7 ns of the gain-0 step deck (schematic, typical) ran
at 3.3 iterations a point with abstol 100 pA, the node shunt and xmu 0.49,
and at 3.4 without the three, and all three are gone from the decks. The stack nodes still float in the circuits.
