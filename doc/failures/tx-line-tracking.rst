Replica lines drifted from the pad current over the corners
===========================================================

A first sizing of the rebuilt driver put txd within 5 ps of the pad current
in benches/blocks/tx_driver_tb.sp at typical (schematic), and the same netlist
gave -13.9 ps on rising bits and +30.9 ps on falling bits at slow_cold. A
cross-coupled pair kept from the previous txd and txdb buffers also made txd
rise 6 to 14 ps earlier and fall 20 ps later than the other lines.

txd came from a multiplexer of the complement data through a nor2 and an
inverter, so every one of its stages switched in the opposite sense to its
twin in the switch path (mc, xpa and xgp, then the switch). Rising bits at
the pad are set by pull-downs and falling bits by pull-ups, the latter with
the weak lvt pull-up of gn, and the two scale differently with supply and
temperature. The cross-coupled pair loaded only txd and txdb.

Every line now repeats the switch path behind mc: a nor2 in place of xpa, an
inverter in place of xgp and a last inverter in place of the switch, and txd
hangs on mc itself. txdb takes a nor2 and one inverter from mc, whose rising
edge moves in the sense of the pad current's falling edge. The cross-coupled
pair was removed. The pad current now crosses -3.5 to +7.2 ps after txd at
typical, +2.4 to +6.7 ps at slow_cold and -3.1 to +6.7 ps at fast, and the
other lines sit within 8 ps of txd. At slow, falling bits still cross 15.9 ps
before txd.
