Tap sources with floating gates
===============================

An operating point of the first replica_driver netlist, at the typical
corner with the receiver and a 50 ohm wire, moved sum by only -25 mV between
txd high and low at gain code 7, where about -220 mV was expected.

The tap cell named its source gates vp and vn while its ports were vpl and
vnl, so every tap source hung from an unconnected internal node and carried
almost no current.

The cell's source devices now take their gates from the vpl and vnl ports.
