Step circuits packed into one ngspice run
=========================================

The model bench first held its six moved-tap step circuits (twelve lane ends,
18.9 ns each) in one ngspice run, so that the kit's models would be read
once. At the typical corner on the schematic that run had used 2,180 CPU
seconds without finishing when it was stopped. One of the same circuits
alone took 209 CPU seconds, of which 80 s were transient (2,136 points,
3.4 Newton iterations a point).

A run of that one circuit with an operating point in place of the transient
showed where the rest goes: 112 s of subcircuit and parameter expansion,
21 s of netlist parsing and 15 s of operating point. The expansion belongs
to the kit's device instances, so packing circuits saves only the parsing,
and the packed run grew faster than its circuit count.

The bench now runs each step circuit in an ngspice process of its own, up to
four at once. The figures are from standalone runs under build/bench_dev
(typical corner, schematic).
