Testbench transient stalls
==========================

replica_tb at the typical corner stopped with "timestep too small" within the
first few nanoseconds whenever the deck held two or more receiver ends. The
node named was a tap source drain, a gated code node or a body node, always
one held at a rail by a device at zero drain voltage. The first netlist's run
stopped in the same way.

The cause was not isolated. Options tried without success were gear
integration, a 1 Tohm to 100 Mohm node shunt, a tighter reltol and a larger
iteration limit. A single end with the current tolerance (abstol) at 100 pA
runs through.

The testbench now holds one end and measures the replica as the difference
between runs with en high and en low, with abstol at 100 pA.
