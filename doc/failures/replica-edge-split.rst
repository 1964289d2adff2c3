Replica's rising and falling bits crossed echo apart
====================================================

In the input-node attempt of commit ddc90cb the replica's rising bits crossed
echo 30 to 75 ps ahead of its falling bits in the lane (failure note
"Input-node cancellation failed in the lane"). This note finds the causes on
the block bench, gives the fix, and records the lane run on it, which is the
sixth recorded attempt on residual_echo and model_eye_width and the fifth on
model_agreement.

1. Cause
--------

A deck of the replica alone, with echo held at 0.55 V by a source and each
line driven through three inverters, was run on the schematic at ddc90cb
(/tmp deck, not committed). At main code 32 its rising and falling bits
crossed half way 18 to 24 ps apart at the four corners, with the falling bit
late. Three effects were found.

- The dump switch drains to vss and the echo switch to echo, near 0.58 V, so
  the echo switch sits near triode while the dump switch is saturated. During
  the overlap of an edge the dump switch takes about two thirds of the
  current. The make of a rising bit therefore carries echo's current past
  half way at once, while a falling bit waits for the slow break. Narrowing
  the dump switch to 0.4 of the echo switch's width closed the timing gap, but
  then s sat 80 mV higher while dumping and its charge reached echo as a
  300 uA tail after every falling bit.
- The lines are three inverters behind their mux, while the pad current
  passes a NOR and two gates behind the same mux. On the bench with the wire
  replaced by 50 ohm (replica_tb up to the pre-cursor skews, /tmp deck,
  typical), txd fell 22 ps later after the clock than it rose, while the echo
  current rose and fell within 2 ps of each other against the clock. The
  replica inherited the lines' 22 to 29 ps.
- The NANDs' inputs kick the switch gates through their Miller capacitance
  by about 0.1 V at each edge, and the source node s follows the on switch's
  gate, so the cells' drain capacitance empties into echo as a spike of about
  400 uA for 30 ps in the wrong direction at each edge.

2. Fix
------

- The dump switches drain into vdump, a node held by an nmos diode (5 um by
  8) at 0.3 to 0.85 V over 0 to 3 mA, near echo's level. Both switches then
  see one drain voltage, s holds one level in both states, and the overlap
  splits the current evenly. The rise and fall moved by at most 4 ps for
  vdump from 0.3 to 0.85 V.
- Each line is now a copy of the driver's gated bit p, a NOR as xpa with its
  second input held low, behind a mux loaded as mc is. The lines therefore
  carry the pad path's own rise and fall asymmetry at every corner.
- The replica's drive from the line to its switches mirrors the driver's from
  p to its switches: an inverter with a weak pull-down and a pass gate, each
  into a NAND with the enable that pulls down hard, sized per tap by its
  switch width against the driver's 64 um. The delay chains of ddc90cb are
  gone. The replica's dump switch turns on as the driver's pad switch does,
  and its echo switch turns off as the driver's dump switch does. The weak
  pull-down (1.52 um at the main tap, 1 um at the pre-cursor) sets the rise
  against the fall, and was the one size tuned.

3. Block figures
----------------

The table gives the replica testbench (benches/blocks/replica_tb.sp of
ddc90cb, with the channel) as standalone runs on the schematic at each
corner, for the blocks of ddc90cb and for the fix. The figures for ddc90cb are
those of the failure note "Replica at the input node still misses its edge
targets", section 7. Skews are the replica's half-way crossing less the
echo current's, rise / fall, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Target
   * - main skew, ddc90cb
     - -14.9 / +27.6
     - -42.2 / +21.5
     - -26.7 / +33.3
     - -10.0 / +32.4
     - within 8
   * - main skew, fix
     - -10.9 / -20.2
     - -33.7 / -37.2
     - -15.6 / -6.8
     - -4.0 / -12.6
     - within 8
   * - pre-cursor skew, ddc90cb
     - -18.6 / +34.9
     - -34.4 / +34.5
     - -28.0 / +46.7
     - -9.0 / +47.3
     - within 8
   * - pre-cursor skew, fix
     - -24.9 / -25.9
     - -46.8 / -42.3
     - -28.2 / -17.4
     - -14.5 / -6.1
     - within 8
   * - replica_step_asymmetry_ua, ddc90cb
     - 1059
     - 511
     - 1189
     - 1372
     - 40
   * - replica_step_asymmetry_ua, fix
     - 106
     - 97
     - 995
     - 170
     - 40
   * - replica_echo_difference_ua, rise / fall, fix
     - 171 / 261
     - 162 / 228
     - 181 / 562
     - 155 / 298
     - 40
   * - replica_best_main_code, fix
     - 50
     - 50
     - 51
     - 54
     - 0 to 63

The rise and fall now part by at most 10 ps at every corner, against 36 to
64 ps. With the channel the echo current crosses 15 to 27 ps later than with
the 50 ohm resistor on which the lines were set, so both taps now cross early
on this bench. At slow_cold the asymmetry stays near 1 mA, because the
driver's own step there is 702 uA asymmetric (tx_driver_tb,
tx_step_asymmetry_ua_ideal).

4. Lane
-------

The lane ran on the blocks of ddc90cb with this replica and these lines,
under signoff sim at each corner on the schematic (standalone, one corner a
run). The table gives the figures for both ends, end A / end B where the
bench prints both.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - bit errors (133 bits each way), ddc90cb
     - 1
     - 109
     - 117
     - 10
   * - bit errors, this fix
     - 9
     - 20
     - 62
     - 20
   * - residual echo, end A / end B
     - 53.6 / 21.3%
     - 37.7 / 37.8%
     - 80.8 / 117.2%
     - 66.7 / 119.5%
   * - eye height
     - 47.0 mV
     - 148.2 mV
     - -179.1 mV
     - -211.4 mV
   * - sum's shift once the end transmits, end A / end B
     - +54.6 / +55.7 mV
     - -46.6 / -31.0 mV
     - -123.9 / -159.6 mV
     - +122.4 / +184.1 mV
   * - logic's end state, end A / end B
     - run / run
     - error / error
     - error / error
     - error / error
   * - model agreement
     - 312.3%
     - 383.5%
     - 214.2%
     - 77.5%
   * - far swing, replica on / off
     - 0.924
     - 0.897
     - 0.937
     - 0.888
   * - two-end deck, CPU s
     - 977
     - 964
     - 1014
     - 1022
   * - lane bench, CPU s
     - 1753
     - 1824
     - 1815
     - 1817

The model bench inside these runs put the taps' mean crossings at -21
(pre-cursor), -2 (main), -4 (first post) and +55 to +58 ps (other posts) at
typical. Two further standalone model bench runs at typical, with the other
post taps' lines and drives as the main tap's and the pre-cursor's mux
narrowed to 2.55/1.3 um, read -16, -3, -5 and -13 to -14 ps, an eye of
0.113 UI and 0.661 UI with the echo removed.

The bit errors are no longer set by the replica's timing. Once an end
transmits, sum moves by -160 to +184 mV, with the sign of the driver's level
mismatch at each corner (tx_driver_tb, tx_level_mismatch_pct +8.8, -8.0,
-22.4 and +24.0%): the steering driver's one and zero currents differ, so the
echo carries a DC mean that the replica's balanced cells do not copy. The
front end's DC-offset search runs with both ends idle, so the shift lands on
the slicers' trims, which reach their rails at slow, slow_cold and fast
(trims 31, 0 and 31), and the echo search there ends in its error state.

5. Slow corner's start-up
-------------------------

At slow the model bench's tap figures came out wrong (main tap's mean
crossing +81 ps, post3 and post4 about -3 ns), with the other post taps'
lines and drives as the main tap's and the pre-cursor's and post taps' muxes
at 2.2/1.1 and 3.5/1.75 um (standalone model bench, schematic, ddc90cb with
this fix). At typical the same netlist read -8 (pre-cursor), -3 (main), -5
(first post) and -2 to -4 ps (other posts), an eye of 0.017 UI and 0.665 UI
with the echo removed.

The one-end step runs show why. When the enables rise, sum jumps by up to
+377 mV at slow and +276 mV at typical, and at slow it has not settled when
the step bits start 6.4 ns into the run. Each moved-code run turns on a
different number of cells, so its start-up differs from the nominal run's by
up to 140 mV before the step, and the differences taken as tap steps carry
it. A disabled tap holds both of its switch gates high, so each cell's source
node rises towards vdd and empties into echo or vdump when the tap starts,
and the lvt sources' gate line vpl, several pF of gate, is kicked through
their drains. A trial that steered the disabled sources into vdump instead
(a NOR with the enable's complement on the dump gate) removed the spike at
slow, but the same run at typical then read a residual of about 180 mV
between the zeros and the ones at the nominal codes, which was not
explained, so it was not kept.

6. Driver's level mismatch
--------------------------

The driver's pmos sources (l = 0.15 um) move 1.2 to 2.2 times per volt of
drain voltage, and their mirror ratio is set open loop. A regulated
reference was tried on the block bench: half a bank's source at l = 0.3 um
drives a copy of the pad switch into a node held against a copy of one sink
by a small amplifier (11 uA) on vbp, near the pad's mean level (0.53 V from
a resistor divider), with vbp's capacitor as the dominant pole (phase margin
50 to 85 degrees over the corners from ac runs of the loop). The table gives
tx_driver_tb on the schematic (standalone runs, the driver of this fix as
the start), in percent, and the bench's other figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - tx_level_mismatch_pct, start
     - 8.8
     - 8.0
     - 22.4
     - 24.0
   * - tx_level_mismatch_pct, regulated
     - 3.9
     - 7.2
     - 6.2
     - 4.3
   * - tx_pad_halfway_skew_ps_ideal, start / regulated
     - 7.1 / 5.7
     - 9.7 / 8.5
     - 13.1 / 13.5
     - 6.2 / 2.2
   * - tx_step_asymmetry_ua_ideal, start / regulated
     - 300 / 241
     - 265 / 310
     - 702 / 758
     - 380 / 264
   * - supply current with data, regulated (mA)
     - 3.25
     - 3.28
     - 3.17
     - 3.31

In a DC deck of one bank in each state the regulated mismatch stays within
3.5% for the pad at 0.45 to 0.65 V at every corner. The bench reads more,
because its first level window falls in the settling after the sinks switch
on: xwn's gates draw charge from vcn, and vcn and vbn recover over about
10 ns, which no ratio loop removes.

7. Lane with the taps' timing set and the regulated driver
----------------------------------------------------------

The lane ran again (signoff sim at each corner, schematic, standalone) with
the pre-cursor's mux at 2.2/1.1 um, the other post taps' muxes at 3.5/1.75
um with lines and drives as the main tap's, and the driver's regulated
reference of section 6.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - bit errors (133 bits each way)
     - 1
     - not run
     - not counted
     - 0
   * - residual echo, end A / end B
     - 28.4 / 30.2%
     - not run
     - not counted
     - 38.5 / 39.3%
   * - eye height
     - 100.2 mV
     - not run
     - not counted
     - 94.6 mV
   * - sum's shift once the end transmits, end A / end B
     - +53.3 / +50.8 mV
     - not run
     - not counted
     - +53.6 / +51.0 mV
   * - model agreement
     - 80.8%
     - not run
     - not counted
     - 40.9%
   * - lane bench, CPU s
     - 2238
     - not run
     - not counted
     - 2256

At slow the model bench stopped, because a tap's step never crossed its half
level, which is the start-up of section 5. At slow_cold the echo search
ended with main at 0 and the trims at 0, and only 126 bits were common to
every lag, against 127 needed. The echo search ended in its error state at
every corner, with the trims on their rails, and the sum still moved by
+51 to +54 mV once an end transmitted, so the driver's mismatch is not the
only DC source: the replica's own mean at its codes and the start-up's slow
settling add to it. The lane bench also cost 2,238 to 2,256 CPU seconds a
corner, against 1,449 to 1,510 on the kept design, which a 150-minute CI
cannot hold.

8. Open
-------

The blocks stay at the design before the input-node attempt. The next
attempt needs, in this order: taps whose disabled state holds the source
node, so that enabling them does not kick sum by hundreds of mV; a DC-offset
search that sees the echo's mean (with the own end transmitting) or a
replica whose mean matches the driver's; the driver's sinks settled within
a UI of the enable; and a lane deck that costs no more than the kept one.
