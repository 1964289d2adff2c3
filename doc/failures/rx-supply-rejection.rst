Receiver input level followed the supply
========================================

The model bench (schematic) steps one die's supply by 30 mV and reads sum
against ref of both ends at the idle end's sampling instants. Over the four
corners it gave settled gains of -0.70 to -0.93 V/V for the end's own
supply and +1.0 to +1.34 V/V for the far die's supply, which put 102 to
146 mV pp of supply term into the model eye and closed it. The budget allows
about 0.17 V/V for both together (10 mV at the slicer for 60 mV pp on each
die).

Cause
-----

The auxiliary amplifier's PMOS (xm5) took its gate bias from the pb diode
through xrbias (about 230 kohm), and xcc (0.8 pF) tied that gate to the
input node. Above about 1 MHz the gate followed the input instead of vdd,
so the amplifier acted as an inverter whose trip point moves with vdd, and
the RGC loop holds the input at that trip point. The pad's step drives
current through the wire into the far front end and out of the own input
stage, so the two ends' sums move in opposite directions. The frontend
testbench did not see this, because its pad_level_per_vdd is a DC sweep.

First attempts
--------------

Tying the lower plate of xcc to vdd made xm5 a current source at every
frequency and brought the peak gains to 0.12 to 0.30 V/V (own) and 0.10 to
0.32 V/V (far). It was not kept, because it turns the specification's
inverter amplifier into a common-source stage, and it also cost return loss
and bandwidth (S11 from -25.8 to -19.3 dB and 2.16 to 1.82 GHz at typical).
A larger xcref (0.8 pF) lowered the own peak at typical from 0.29 to 0.15
V/V but raised it at slow from 0.26 to 0.54 V/V. Each gain was read against
a second run without the step, because the transmitting end's own settling
drifts by about 1 mV/ns, which the model's method reads as 0.10 to 0.20 V/V
of far-supply gain.

Quiet rails
-----------

An ac sweep of two idle ends through the channel (the model bench's supply
run, standalone at typical) gave own and far peaks of 0.95 and 0.99 V/V as
built, 0.45 and 0.07 V/V with the whole rx_frontend on an ideal rail, and
0.07 and 0.06 V/V with the replica on it as well. The far gain is the
amplifier's trip point. The own gain comes from sum and ref following vdd
with different time constants from 10 to 300 MHz, and above 1 GHz from the
replica's pmos drains on sum, which xcref from ref to vdd balances.

The built rails are RC filters of kit resistors and nfet gate capacitance
(architecture plan section 7). The amplifier's coupling corner moved from
about 1 MHz to about 100 MHz (xrbias to about 0.6 kohm), so its rail is
already filtered wherever it acts as an inverter, and the input stage took
an lvt xm1 and a wider xm2 to give the rails' drop back to xm5. The table
gives standalone runs of the model bench's supply deck on the schematic, on
the netlists of the commit that lands the rails.

===========  ==========  ==========  ==========  ==========
Corner       Own peak    Own at DC   Far peak    Far at DC
===========  ==========  ==========  ==========  ==========
typical      0.26        0.02        0.13        0.08
slow         0.30        0.06        0.17        0.13
slow_cold    0.29        0.02        0.16        0.09
fast         0.30        0.02        0.11        0.06
===========  ==========  ==========  ==========  ==========

Both peaks are three to seven times lower than before and still above the
0.15 V/V design target, the own gain at every corner and the far gain at
three. The own peak sits at 35 to 45 MHz at typical and fast, where the
amplifier's rail and its coupling corner overlap, and at 1.6 GHz at the
slow corners, where xcref's balance of the replica's drains drifts. Larger
capacitors on the amplifier's rail took the far peak to 0.10 and 0.14 V/V
at typical and slow and left the own peak as it was. The far gain's DC part
follows the open-circuit pad level, which the bias block's currents move
with vdd. A regulator referenced to the bias level, for the replica's cells
as well as the front end, is the next step and was not tried.
