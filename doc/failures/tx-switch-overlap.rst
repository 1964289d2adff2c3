Falling pad current stalled half way
====================================

In benches/blocks/tx_driver_tb.sp at typical the falling edge of the pad
current paused near zero for about 80 ps, and the 10 to 90% fall time was
85 to 108 ps against 22 to 37 ps for the rise.

The NMOS switch gate (gn) is pulled up to vcn by an lvt inverter whose input
came from a minimum NAND, so the NMOS segments turned on about 80 ps after the
PMOS segments had turned off.

The NAND was widened to 6 um in both halves and the gn pull-up to 16 um. Rise
and fall are now 73 ps and 25 ps at typical.
