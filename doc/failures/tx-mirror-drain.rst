Segment current low from drain-voltage mismatch
===============================================

The first DC sweep of the tx_driver at typical gave 0.90 mA for a one and
0.64 mA for a zero at seg = 5, where 1.0 mA was expected, and the zero varied
by 14% between pad levels of 0.5 and 1.1 V.

The NMOS sources sat at 0.09 V of drain voltage because the switch gate rail
vcn (0.96 V) was too low for the switch's gate-source drop, and both reference
diodes ran at their gate voltage of 0.6 to 1.2 V while the segments ran at a
few hundred millivolts.

vcn was raised to 1.24 V and each reference diode was placed under a replica
of the segment switch at 3/10 of its current density. Both currents now stay
within 1.5% of their value at 0.8 V over pad levels of 0.5 to 1.1 V.
