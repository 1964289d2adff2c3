Slow SR latch output
====================

In a transient of the slicer at the slow corner with ±5 mV input alternating
each cycle, q fell 406 ps after the rising edge of clk while the StrongARM
outputs had separated after about 150 ps.

The falling edge of q passed through four gates after the StrongARM (the
reset inverter, both NOR gates and an output inverter), and the second NOR
drove the output inverter with a stacked PMOS of 1 um.

q is now taken from the NOR latch node itself, which drives the wire with a
stacked PMOS of 5 um, and the tail and cross-coupled NFETs were widened.
slicer_tb.sp at slow now gives 304 ps for a 5 mV overdrive.
