Enable chain started high
=========================

In benches/blocks/tx_driver_tb.sp at the fast corner (schematic), with en low
from the start, the pad carried the full bit current for about the first 1.5 ns, and
ngspice warned that the nodesets on the enable latches' second nodes named
non-existent nodes.

The first enable chain used inverting latches whose output was the port
itself (en_next, en_late1 and so on), so only one node of each latch could be
nodeset inside the block. The operating point left the latches that hold
while clk is low in the enabled state, and the chain flushed it to the pad.

The enable chain now uses the same latch as the data, with its two internal
nodes x and xb, and a nodeset of x at 0 and xb at the supply on every latch
starts the chain idle. The bench now finds the pad current within a tenth
of a segment's current at every UI it samples before en rises.
