Lane options 4.4 mV from the reltol 1e-4 reference
==================================================

make lane-accuracy at the typical corner (standalone run on the schematic)
ran the lane deck from its start to 10 ns into the both-way window twice:
with the bench's options (trapezoidal rule with xmu 0.49, abstol 100 pA, a
1 Gohm node shunt, 10 ps maximum step, KLU, no bypass) and with the
trapezoidal rule at reltol 1e-4 and the same maximum step. At the sampling
instants of both ends in that window, sum - ref differed by at most
4.39 mV (end A) and 4.23 mV (end B), against the 2 mV bar. The bench run
took 1,008 CPU seconds at 15.9 Newton iterations a point, the reference
3,357 CPU seconds at 25.2.

This is the first recorded attempt. An earlier comparison over the first
6 ns of the deck, mostly idle, put the default trapezoidal rule at reltol
1e-3 2.75 mV from reltol 1e-4 and the same rule with xmu 0.49 1.75 mV from
it, so part of the difference comes from reltol itself and part from the
current tolerance and the node shunt. Which term dominates, and whether the
differences sit on the slicers' kickback at the clock edges, is not yet
known. The item stays in signoff/pending with this figure.

Second attempt, met. The cause of the first figure was the rounding noise
of the p+/n-well pad diode (failure note "Rounding noise of the p+/n-well
diode stalled every lane run"), which jumps by tens of microamperes between
iterations and time points. With the kit's ESD diode cells the decks run
the trapezoidal rule at default tolerances, KLU, no bypass and a 10 ps
maximum step, with no shunt and no raised current tolerance. make
lane-accuracy at typical (standalone, schematic, the codes of its own step
runs: gain 13 and post 6 at end A, gain 15 and post 5 at end B) then gave
0.91 mV at end A and 0.23 mV at end B, within the 2 mV bar; the bench run
took 215 CPU seconds at 3.5 Newton iterations a point, the reference 331 at
4.2. In a diagnostic copy of the same window (nominal delays, codes 12/6
and 15/4), the same options without the maximum step came 4.1 mV from the
reference and with it 0.93 mV, so the 10 ps step stays.
