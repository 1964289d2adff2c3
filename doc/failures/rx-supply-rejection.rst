Receiver input level followed the supply
========================================

The model bench (schematic) steps one die's supply by 30 mV and reads sum
against ref of both ends at the idle end's sampling instants. Over the four
corners it gave settled gains of -0.70 to -0.93 V/V for the end's own
supply and +1.0 to +1.34 V/V for the far die's supply, which put 102 to 146 mV pp of supply term
into the model eye and closed it. The budget allows about 0.17 V/V for both
together (10 mV at the slicer for 60 mV pp on each die).

Cause
-----

The auxiliary amplifier's PMOS (xm5) took its gate bias from the pb diode
through xrbias (about 230 kohm), and xcc (0.8 pF) tied that gate to the input
node. Above about 1 MHz the gate followed the input instead of vdd, so the
amplifier acted as an inverter whose trip point moves with vdd, and the RGC
loop holds the input at that trip point. In an ac run of two ends through the
channel at typical, the input of the stepped end moved 0.29 V/V and its pad
0.17 V/V from 1 MHz to 300 MHz, against 0.03 and 0.017 V/V at DC. The pad
step drives current through the wire into the far front end, which raises
its sum, and the same current leaves the own input stage through xm2, which
lowers the own sum.

The frontend testbench did not see this, because its pad_level_per_vdd is a
DC sweep, where the gate sits on pb and follows vdd.

Attempt
-------

Tying the lower plate of xcc to vdd makes xm5 a current source at every
frequency, so its current no longer changes with supply steps, and the gain
above 1 MHz then comes from xm1 alone. No size changes. The results of that
attempt are given below. It was not kept, because it turns the inverter
auxiliary amplifier of the specification into a common-source stage with a
current-source load. The supply gain stays as found and is listed in
signoff/pending (rx_supply_rejection). A next attempt that keeps the
inverter is a capacitive split of xm5's gate between the input and vdd,
which scales the inverter's pull on its trip point, together with the
replica-bias loop that the plan gives for the input level.

A larger xcref (0.8 pF) was also tried, to make ref follow vdd above its
corner as sum does. It lowered the own-supply peak at typical from 0.29 to
0.15 V/V but raised it at slow from 0.26 to 0.54 V/V, so it was not kept.

Results
-------

The supply gains below come from a copy of the model's supply-step circuit
(both ends as transistors through the channel, 30 mV on the idle end's
supply), read at the idle end's sampling instants. Each figure is taken
against a second run without the step, because the transmitting end's own
settling after its step pattern drifts by about 1 mV/ns and the model's
method reads that drift as far-supply gain (0.10 to 0.20 V/V of the far
figures in the model's method). Peak is the largest change over three
cycles after the step and settled the last sample.

.. table:: Supply gain of sum against ref, V/V, schematic

   ===========  =============  ================  =============  ================
   Corner       Own peak       Own settled       Far peak       Far settled
   ===========  =============  ================  =============  ================
   typical      0.29           0.17              0.11           0.09
   slow         0.26           -0.09             0.32           0.32
   slow_cold    0.12           0.05              0.24           0.23
   fast         0.30           0.16              0.10           0.06
   ===========  =============  ================  =============  ================

Without the change the same circuit gave 0.92 (own peak), -0.83 (own settled),
1.21 (far peak) and 1.20 V/V (far settled) at typical in the model's method.

The front-end figures without and with the change are given in the next table,
from the frontend bench (rin, S11, pad capacitance, pad level) and from
rx_frontend_tb (transimpedance and its bandwidth).

.. table:: Front end without and with the change, schematic

   ===========  ======  =========  ========  =========  ==========  ========  =========  ==========
   Corner       Case    Rin (ohm)  S11 (dB)  Pad (fF)   Pad (V/V)   Zt (ohm)  BW (GHz)   PM (deg)
   ===========  ======  =========  ========  =========  ==========  ========  =========  ==========
   typical      before  48.2       -25.8     268        0.031       442       2.16       74.4
   typical      after   49.5       -19.3     268        0.031       442       1.82       92.8
   slow         before  57.8       -17.0     308        0.061       522       1.63       76.6
   slow         after   59.7       -14.5     308        0.061       522       1.40       94.2
   slow_cold    before  54.4       -16.5     288        0.053       492       1.53       80.6
   slow_cold    after   56.2       -13.7     288        0.053       492       1.38       96.6
   fast         before  40.9       -20.0     225        0.023       367       2.77       72.7
   fast         after   41.8       -21.0     225        0.023       367       2.34       91.2
   ===========  ======  =========  ========  =========  ==========  ========  =========  ==========

Rin, S11, pad capacitance and pad level are the frontend bench's rin_ohm,
s11_worst_db, pad_cap_ff and pad_level_per_vdd. Zt and BW are the
transimpedance at 1 MHz and its -3 dB bandwidth from rx_frontend_tb, and PM
is the receiver loop's worst phase margin from loops_tb. The input
resistance that rx_frontend_tb reads at 1 MHz rose from 60.4 to 62.8 ohm at
slow_cold, since the PMOS no longer adds gain there. Return loss and
bandwidth are lower because the amplifier lost the PMOS's gain above 1 MHz.

The replica's dummy loop keeps a worst phase margin of 52.6 to 57.9 degrees,
and neither loop rings in the ring-down at any corner.

Open items
----------

Even with the change, the sum of the two peak gains was 0.35 to 0.58 V/V,
above the 0.17 V/V budget, at every corner. Two terms remain:

- The far gain follows the DC input level. The pad moves 0.02 to 0.06 V/V of
  vdd at DC (0.06 at slow and 0.053 at slow_cold, above the 0.04 V/V target),
  because xm5 has only 0.14 to 0.28 V of drain headroom at the slow corners
  and ib_rx from the bias block follows vdd. Note that 0.013 V/V at the pad
  already gives 0.09 V/V far gain at typical, so the budget needs the pad
  within about 0.01 V/V.
- The own gain comes from ref and sum following vdd with different time
  constants. ref hangs on eight times the load resistance with 0.2 pF to vdd,
  and the sum node also carries the replica's return source, whose current
  follows vdd at DC through the tap reference but not above about 100 MHz.

Both need a change beyond this attempt, such as a replica-bias loop for the
input level and a ref network that matches the sum node's supply response.

Quiet rails
-----------

The next attempt keeps the inverter and moves the front end onto quiet rails
(architecture plan section 7). An ac sweep of two idle ends through the
channel (the model bench's supply run, standalone at typical before the
change) showed where the gain came from, each case with one group of devices
on an ideal quiet supply:

.. table:: Peak supply gain of sum - ref, V/V, typical, schematic, ideal rails

   ===================================================  ==========  ==========
   Case                                                 Own peak    Far peak
   ===================================================  ==========  ==========
   as built                                             0.95        0.99
   whole rx_frontend on an ideal rail                   0.45        0.07
   auxiliary amplifier alone on an ideal rail           0.45        0.08
   rx_frontend and the whole replica on an ideal rail   0.07        0.06
   ===================================================  ==========  ==========

The far gain is the amplifier's trip point, as found above. The own gain
has two parts. From 10 to 300 MHz sum and ref followed vdd with different
time constants through their loads. Above 1 GHz the replica's tap cells and
its DC return, whose pmos drains sit on sum and on the dummy pad, pull sum
towards vdd. Holding only the replica's cell wells, its gate drivers or its
reference diodes on an ideal rail did not remove the second part (own peak
0.45 to 1.4 V/V), so xcref stays from ref to vdd to balance it.

The built rails are RC filters of kit resistors and nfet gate capacitance.
The amplifier's coupling corner moved from about 1 MHz to about 100 MHz
(xrbias from 230 kohm to about 0.6 kohm), so that the amplifier's rail is
already filtered wherever the amplifier acts as an inverter. The input
stage took the lvt nfet for xm1 and a wider xm2, which lowered the input
level by 60 to 100 mV and gave the rail's drop back to xm5. With these
sizes the sweep gave the following (standalone runs of the model bench's
supply deck, schematic, on the netlists of the commit that lands the rails):

.. table:: Peak supply gain of sum - ref with the quiet rails, V/V, schematic

   ===========  ==========  ==========  ==========  ==========
   Corner       Own peak    Own at DC   Far peak    Far at DC
   ===========  ==========  ==========  ==========  ==========
   typical      0.26        0.02        0.13        0.08
   slow         0.30        0.06        0.17        0.13
   slow_cold    0.29        0.02        0.16        0.09
   fast         0.30        0.02        0.11        0.06
   ===========  ==========  ==========  ==========  ==========

Both peaks are three to seven times lower than before, and still above the
0.15 V/V design target of the own gain at every corner and of the far gain
at three corners. The own peak sits at 35 to 45 MHz at typical and fast,
where the amplifier's rail and its coupling corner overlap, and at 1.6 GHz at
the slow corners, where xcref's balance of the replica's drains drifts with
the junction capacitances. Larger capacitors on the amplifier's rail (450
instead of 300 units) took the far peak to 0.10 and 0.14 V/V at typical and
slow and left the own peak as it was. The far gain's DC part (0.07 to 0.13
V/V) follows the open-circuit pad level, which the bias block's currents
move with vdd (the bias block on an ideal rail took the far gain at DC from
0.024 to 0.002 V/V at typical). A regulator referenced to the bias level,
for the replica's cells as well as for the front end, is the next step; it
was not tried.
