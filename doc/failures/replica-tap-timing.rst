Replica tap edges still lag the echo after the gate rework
==========================================================

The pre-cursor and main taps now take the same two stages. Each inverts its
own line (txd_next, txd) once and gates it with its enable, a NAND for the
pmos data switches and a NOR for the nmos ones. The NOR's data pmos sits next
to its output. A rising bit reaches the switches through the gates' pull-ups
and a falling bit through their pull-downs, so the pull-ups are sized well
above the pull-downs. The sign cells keep the former gate sizes, because their
gates see each bit with the opposite edge. txdb is no longer loaded by the
replica. The change adds two transistors.

The target is a half-way crossing at sum within 8 ps of the echo's on rising
and falling bits at every corner. It is not met. The step runs of
benches/blocks/replica_tb.sp (schematic) gave the following skews, the tap's
crossing less the echo's, for the main tap at code 32 and the pre-cursor tap
at code +8. The last column compares the current that the dummy's common gate
passes into sum with the receiver's:

.. list-table::
   :header-rows: 1

   * - Corner
     - Main, rise / fall
     - Pre-cursor, rise / fall
     - Main against the echo current, rise / fall
   * - typical
     - +43 / +39 ps
     - +50 / +10 ps
     - +66 / +95 ps
   * - slow
     - +38 / +77 ps
     - +30 / +56 ps
     - +63 / +133 ps
   * - slow_cold
     - +38 / +35 ps
     - +27 / +23 ps
     - +78 / +103 ps
   * - fast
     - +29 / +23 ps
     - +39 / -3 ps
     - +48 / +67 ps

Why it is not met
-----------------

The echo's own rise and fall differ at sum and not in its current. At typical
the receiver's common gate passes the echo current with half-way points 60 and
81 ps after txd (rising and falling bits), while sum crosses 156 and 227 ps
after txd, because the echo alone swings sum by about 480 mV. With the taps
at the base codes sum stays nearly still, so the replica's edges cannot copy
that difference, and a small tap step (pre-cursor code +8) does not see it
either. The bench therefore also prints the skew between the currents that
the dummy's and the receiver's common gates pass into sum.

Every line is aligned with the pad current, and each tap adds an inverter, a
gate and its data switch before the dummy pad. At typical dpm crosses 72 ps
(rising) and 97 ps (falling) after txd, and the dummy pad 10 to 30 ps later,
where the echo current reaches the pad with no such delay. No sizing of the
two stages took more than about 10 ps off the mean.

With equal stages the two taps now agree with each other: the dummy pad's
half-way points of the main step (106 and 158 ps after txd) and of the
pre-cursor step (112 and 164 ps, taken one UI later) differ by 6 ps on both
edges at typical.

The signed taps still switch their sign cell apart from their positive
cells. Sampled 0.75 UI after the edge, the step per code at typical is
10.6 mV at pre-cursor code -8 against 7.0 mV at +8, and 19.8 mV at post1
code -8 against 11.2 mV at +8, as before the rework.

Attempts
--------

The table lists the sizings that were simulated and not kept. All are at
typical except the last three rows. They ran on a reduced copy of the testbench
(echo, base codes and pre-cursor code +8, build/replica2, not committed),
with the skews taken by the testbench's own definitions, and the last four
rows on the full testbench (schematic). Gate sizes are the NAND's pmos and
nmos and the NOR's pmos and nmos widths in um. The first line is the netlist
before the rework.

.. list-table::
   :header-rows: 1

   * - Change
     - Main, rise / fall
     - Pre-cursor, rise / fall
   * - main on txdb, gate 14/10/8/2, pre-cursor gate 5/5/5/1
     - +73 / 0 ps
     - +65 / -28 ps
   * - NOR data pmos at the output, main gate 20/6/14/1.2
     - +47 / +32 ps
     - not run
   * - main gate 26/5/20/1, pre-cursor inverter pmos halved
     - +51 / +66 ps
     - not run
   * - main gate 20/6/14/1.2, pre-cursor gate 7/3/7/0.6
     - +47 / +32 ps
     - +49 / -19 ps
   * - main gate 16/5/11/1, pre-cursor gate 7/3/7/0.6
     - +41 / +23 ps
     - +49 / -19 ps
   * - main gate 12/4/9/0.8 on txdb
     - +35 / +18 ps
     - +49 / -18 ps
   * - main gate 16/5/11/1, pre-cursor gate 9/2/10/0.42, sign gate 5/5/5/1
     - +41 / +23 ps
     - +47 / +6 ps
   * - main gate 10/3/7/0.6 on txdb, pre-cursor as above
     - +32 / +23 ps
     - +48 / +7 ps
   * - main on txd through an 8/4 inverter, gate 20/6/14/1.2
     - +46 / +44 ps
     - +49 / -19 ps
   * - main inverter 8/4, gate 12/4/9/1.2, pre-cursor inverter 8/4
     - +44 / +34 ps
     - +50 / +5 ps
   * - main inverter 6/4, gate 12/4/9/1.2, pre-cursor NOR nmos 0.6
     - +40 / +44 ps
     - +48 / +3 ps
   * - kept netlist with stronger pull-downs, main gate 12/6/9/1.5,
       pre-cursor gate 9/3/10/0.7, typical
     - +48 / +23 ps
     - +53 / -4 ps
   * - same, slow
     - +44 / +52 ps
     - +35 / +35 ps
   * - same, slow_cold
     - +44 / +19 ps
     - +30 / +8 ps
   * - same, fast
     - +33 / +11 ps
     - +41 / -11 ps

The gates' pull-downs lose more than their pull-ups at slow (105 C), where
the kept netlist's falling bits are 77 ps (main) and 56 ps (pre-cursor) late.
Stronger pull-downs cut that to 52 and 35 ps but parted the main tap's edges
by 22 to 25 ps at typical, slow_cold and fast, where the kept netlist parts
them by 3 to 7 ps, so they were not kept.

A lighter main gate on txdb gave the smallest mean (+35 / +18 ps and
+32 / +23 ps), and against the echo current it lagged by +58 / +74 ps where
the netlist kept lags by +66 / +95 ps. It was not kept because it leaves the
pre-cursor tap one stage longer than the main tap, so the two taps part by
the inverter's delay and its spread over the corners. Heavier gates load
txdb and move both edges later.

Next steps
----------

The taps can only meet the echo if their lines lead the pad current by about
the replica's own delay, 40 to 60 ps at typical, or if the echo is compared in
a way that follows the cancelled lane. Lines that lead the pad current change
the tap timing that tx_driver and replica_driver share.
