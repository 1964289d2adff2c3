Cascoded reference had a dead operating point
=============================================

After switch replicas were added to the reference diodes, the DC operating
point of the tx_driver at typical put the ib pin at 68 V (11 V with a 1 uA
start-up leak on vcn) and the pad current near zero.

The replica cascodes take their gate from vcn, while vcn took its current
from the PMOS diode that the cascoded reference itself feeds. With no current
anywhere the loop holds, so the solver found that state.

vcn now takes its current from its own plain mirror of ib, so it is set
before the cascoded reference conducts.
