Slicer ramps without an operating point on the stand-in bias
============================================================

The model bench's slicer circuit (six slicers on input ramps, each pair on a
bias block of its own) had no operating point on the behavioural stand-ins:
ngspice gave "Transient op failed, timestep too small" with trouble at the
slicer clock's source node, before the first time point. The same circuit
on the transistor bias had always run.

Only ib_slc of each bias block feeds a slicer. The stand-in bias drives its
other outputs (ib_tx, ib_rep, ib_gm, ib_rx, ib_clk) from ideal current
sources, and there they ended on open nodes, which no operating point can
satisfy. The transistor mirrors only leave saturation on an open output.

Each unused output now ends in 10 kohm to ground, which gives the stand-in's
50 uA sources a node at 0.5 V. A transistor mirror whose current the load
can't carry leaves saturation, as it did on the open node, and the mirror
that feeds ib_slc is not touched. The slicer circuit on the stand-ins then
ran 5 ns in 1,112 iterations.
