Pass-gate mux skewed txd against the pad current
================================================

With transmission-gate multiplexers, benches/blocks/tx_driver_tb.sp gave a
txd crossing 36 ps after the pad current's 50% point on a rising bit and 20 ps
on a falling bit at typical, and 72 ps against -3 ps at slow_cold.

txd rose when its multiplexer passed a high, through the weaker PMOS half of
the pass gate, while the switch gates moved on the complementary multiplexer
passing a low. The difference grew at low supply and low temperature.

The multiplexers became NAND-NAND gates, with the output NAND's pull-down
doubled to balance the NOR that follows it on the switch-gate path. The
difference between rising and falling skew fell to about 12 ps at typical
and 6 ps at slow_cold, and the skew kept one sign.
