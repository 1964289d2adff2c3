DAC sources short of the sinks
==============================

An operating point of the slicer at typical gave nb 10.7 mV below ref at trim
16 and threshold 32, where the DAC should be at zero.

The pfet_01v8 reference diode set its gate at 0.71 V, so the NFET reference
units ran at 0.71 V drain voltage against 0.98 V on the steered sinks and
carried 5% less current, and the PMOS sources followed them.

The PMOS reference and sources were changed to pfet_01v8_lvt, which raises
the gate to 1.24 V, and a cascode at vdd like the steering switches was put
on the reference units. nb now sits 1.3 mV above ref at the zero codes.
