Shared mux stack node moved the line edges with the data
========================================================

With AND-OR-invert multiplexers in the shift chain, benches/blocks/tx_driver_tb.sp
at typical (schematic) placed txd's rising edges over a spread of 35 to 44 ps,
and the mean rising edge in UIs opened by clkb sat 15 to 25 ps later than in
UIs opened by clk.

The pull-up of an AND-OR-invert gate is two parallel pairs in series, so its
middle node is shared by both inputs. When the select changed, the node still
held the level that the deselected input's data had left, and the new edge
had to charge or discharge it first. The two halves of the pull-up were also
not symmetric in the clock.

Each multiplexer is now two clocked inverters on one output, each with its
own stack nodes and with the clock devices next to the output. The rising
edges' spread fell to about 12 ps, and the edges of clk and clkb UIs agree
within 2 ps.
