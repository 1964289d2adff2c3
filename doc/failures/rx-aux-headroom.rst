rx_frontend auxiliary amplifier out of headroom at slow
=======================================================

In rx_frontend_tb at the slow corner the first cut showed an input resistance
of 71 ohm and a failed transient, while the typical corner gave 50 ohm.

The gate of the common-gate device sat at 1.53 V with vdd at 1.71 V, so the
PMOS load of the inverter auxiliary amplifier left saturation and the
amplifier's gain collapsed.

The common-gate device was doubled to 120 um of low-threshold NFET and the
auxiliary PMOS widened, which brought the gate to 1.44 V at slow and the
input resistance back to 57 ohm.
