Device bypass found a false operating point at the fast corner
==============================================================

The lane bench at the fast corner stopped with "no crossing within 3 UI" in
its one-end runs. The pads sat at 0.34 V instead of about 0.68 V, sum was
640 mV below ref, and the operating point drew 0.67 A from the supply.

The decks ran with ngspice's device bypass (option bypass=1) to save time
in the transient. With bypass the operating point of the same deck at the
fast corner converged to 0.67 A, and without it to 11.5 mA, the value that a
plain operating point also gives. Bypass skips the evaluation of devices
whose terminal voltages moved little, so Newton declared convergence too
early.

In four-minute test runs of the typical lane deck, bypass advanced the
transient about a third faster, and without it the four corners of the lane
bench would not fit in the time that one CI run may take. Bypass therefore stays in the lane decks for now, and the fast
corner of the lane bench stays failing and listed in signoff/pending until
the decks find their operating point without bypass and then run the
transient with it.

While this was chased, the pad crossings were moved from the pad's idle level
to the level half-way between the settled high and low pad levels of the
run's own pattern. That alone did not cure the fast corner, but it no longer
depends on the idle level, so it was kept.
