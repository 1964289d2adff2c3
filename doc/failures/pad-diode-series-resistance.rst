Rounding noise of the p+/n-well diode stalled every lane run
=============================================================

Every transient that held a pad (the lane and step decks, the lone driver,
the ring-down of the loop bench at slow and slow_cold) ran at 10 to 25
Newton iterations a time point, with stalls that moved with any change of
options or run length. Runs of 7 ns of the gain-0 step deck on the
schematic at typical, with the iteration count printed every 0.25 ns,
showed quiet stretches at about 3 iterations a point and bursts of 1,000
to 3,000 iterations in 0.25 ns. Inside a burst the step was cut by eight
again and again (0.125 ps failing, 0.0156 ps accepted): Newton failures.
ngspice raises its transient iteration limit to at least 100, whatever
itl4 says, so each failure costs 100 iterations or more; itl4=2, 5, 50
and 100 gave the same counts to the point.

A copy of the step deck whose far end held only bias, pad_esd and
rx_frontend stopped on "timestep too small" with "trouble with
xb.xpad.xdn", a diode of pad_esd. A DC sweep of the pad diode pair alone
gave reverse currents of 1.9 uA times a power of two (up to 122 uA), and an
operating point of the p+/n-well diode at 0.65 V reported a diode current of
-1.18 pA while its source carried -30.5 uA.

Cause: the kit's cell sky130_fd_pr__diode_pd2nw_05v5 gives its diode a
series resistance of 600e-12 ohm divided by the area, which the cell takes
in square micrometres, so the pad diode had 3.7 picoohm (2.7e11 S) between
the pad and an internal node. That node sits at the pad's potential, where
a double carries about 1e-16 V of rounding, which the conductance turns
into tens of microamperes that jump between iterations. The diode's
convergence test (1 pA plus 1e-3 of its current) then failed at random.
The n+/p-well diode of the same pair hangs its internal node on ground,
where the rounding is far smaller, and was smooth. The replica's dummy pad
used the same pair and took the same noise into the dummy input stage.

Fix: pad_esd and the replica's dummy pad use the kit's ESD diode cells
(sky130_fd_pr__diode_pd2nw_05v5_esd and sky130_fd_pr__diode_pw2nd_05v5_esd),
which set that series resistance to zero and put a 1.1 ohm contact
resistance in front of the diode. Their junction is 1.54 times the drawn
area, so the drawn area is 162/1.54 and 50/1.54 um2 for unchanged junction
capacitance. The same 7 ns step deck then ran at 3.3 Newton iterations a
point in 24.5 s of transient (68.4 s before), and the first 12 ns of the
two-end lane deck at 3.7 iterations a point in 57 s (325 s before), both at
typical on the schematic. The node shunt (rshunt) and the raised current
tolerance (abstol 100 pA) that earlier notes added against this noise no
longer change the counts and are gone from the decks.
