Kickback on the aux gate nodes
==============================

In a transient of the slicer at typical with ±5 mV input alternating each
cycle, the aux gate nodes na and nb fell by about 80 mV at every rising edge
of clk, and their difference after a decision depended on the previous
decision by about 1 mV.

The aux gates were held only by the DAC resistors of 7.2 kohm, so the charge
that the aux pair draws as the tail falls discharged them, and the recovery
time of about 1 ns spanned the next decision.

A MIM capacitor of 8 x 8 um (about 130 fF) was placed from each aux gate node
to vss, which holds the nodes through the evaluation.
