Trapezoidal ringing on the body-resistor nodes
==============================================

On the schematic, a lone tx_driver with its enable low and its clocks and data running took
33 Newton iterations a time point and rejected a point in four (4 ns at
typical, trapezoidal rule, KLU, default tolerances). Saving every node showed
pad, gn, gp and the drain-body nodes of the output switches changing
direction at more than half of all time points, by 1 to 3 mV.

The kit's transistors carry a body-resistor network of 50 ohm (rbodymod=1).
With a few femtofarads of junction capacitance its time constant is well
below a femtosecond, far shorter than any time step, and the undamped
trapezoidal rule leaves such a mode ringing from point to point. Gear
integration damps it but took 28 iterations a point on the same deck.

The lane and step decks now run the trapezoidal rule with xmu=0.49, which
damps the stiff modes. The lone driver then took 4 to 5 iterations a point
(1.3 CPU seconds instead of 34). In the two-end lane deck the gain was
smaller, about 2.7 times over the first 6 ns, because the deck's remaining
cost lies in the case described in lane-idle-far-end.rst.

Cause found later: most of the iterations came from the pad diode's
rounding noise (failure note "Rounding noise of the p+/n-well diode stalled
every lane run"), not from the body-resistor nodes. Setting rbodymod to 0
in a copy of the kit's transistor models left the first 7 ns of the gain-0
step deck (schematic, typical) at 8.4 iterations a point against 10.0; the
diode fix alone brought it to 3.3. With the ESD diode cells, over the lane
deck (schematic, typical, diagnostic copy with nominal delays) up to 10 ns into the both-way
window, the undamped trapezoidal rule and xmu 0.49 each took 3.8 iterations
a point and came 0.93 and 0.94 mV from the reltol 1e-4 run at the sampling
instants, so the decks now run the plain trapezoidal rule.
