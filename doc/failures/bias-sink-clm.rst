iref sink ratio set by channel-length modulation
================================================

After the change to lvt PMOS mirrors, the iref mirror outputs in the bias
testbench rose to 54.9 uA at typical while staying at 51 uA at slow_cold.

The lvt NFET sink of L=1 um ran at 0.86 V drain voltage against 0.56 V on the
iref diode, and its low intrinsic gain turned that difference into 8% more
current, which varies with the PMOS gate level at each corner.

The iref diode and sink were lengthened to L=4 um, and the sink width was
trimmed by 5% to center the outputs on 50 uA at typical.
