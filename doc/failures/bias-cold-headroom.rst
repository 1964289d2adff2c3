Mirror sinks in triode at slow_cold
===================================

With pfet_01v8 mirror devices, the bias testbench at slow_cold gave 45.8 uA on
the iref mirror outputs (49.9 uA at typical) and 31.8 uA on ib_rx.

At -40 °C and 1.71 V the PMOS mirror gate sat at 0.44 V, so the cascode-bias
resistor left the iref sink and the core's resistor-branch NFET with under
0.25 V of drain voltage, in triode.

The PMOS mirror and cascode devices were changed to pfet_01v8_lvt, which
raises the gates to about 0.87 V at slow_cold and 1.13 V at typical.
