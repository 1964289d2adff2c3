.. ==============================================================================
.. channel-corner-include.rst  corner file in the channel deck
.. ==============================================================================

Corner file in the channel deck
===============================

The first benches/channel.sp included build/corners/typical.spice. Bench
channel ran at typical, but at slow signoff refused the run because ngspice
had simulated at 27 C, not 105 C.

signoff reads every included file into the deck and drops only the kit's
model lines, so the .temp 27 of the corner file came after the corner's own
.temp and overrode it.

The deck now includes no corner file, since signoff supplies the models and
the temperature. The four corners were run again.
