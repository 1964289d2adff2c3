Replica at the input node still misses its edge targets
=======================================================

The replica of this note was tried in the lane and not kept (commit
ddc90cb, failure note "Input-node cancellation failed in the lane"). Its
netlist and the block bench that printed these figures are in that commit.

1. Design
---------

replica_driver now drives the front end's input node (port echo) directly.
The dummy pad, the dummy common-gate stage with its auxiliary amplifier and
follower, its quiet rail and the DC return into sum are gone, and so is the
ib_gm port, which only the dummy used. Each tap cell is a current-steering
cell. A pmos source of twice the cell's current is steered by two pmos
switches, into echo while the bit is zero and into vss while it is one, and
a constant nmos sink takes the cell's current from echo. Echo sees +I on a
zero and -I on a one, so a one takes current out of echo as the driver's one
pushes current through the termination into it. Codes and the enables select
the sources' gates, so no switch sits in series with a source. The tap
reference (an iref mirror scaled by seg+1) is unchanged.

The taps' ranges at echo, in units of I_tx, are given below.

.. list-table::
   :header-rows: 1

   * - Tap
     - Codes
     - Step
     - Range
   * - main (gain0-4, coarse)
     - 0 to 63
     - 1/120
     - 0.429 to 0.954
   * - pre-cursor
     - -16 to 15
     - 1/80
     - -0.200 to 0.188
   * - first post
     - -32 to 31
     - 1/80
     - -0.400 to 0.388
   * - post 2 to 4
     - -16 to 15
     - 1/120
     - -0.133 to 0.125

The block puts 407 fF on echo at typical (345 fF while its taps sink, 327 fF
disabled), 428, 394 and 428 fF at slow, slow_cold and fast, from an ac run of
the block alone with echo held at 0.5 V and the base codes (200 MHz,
schematic, /tmp deck, not committed). About half of it is the constant sinks'
drains.

2. Cause of the asymmetry
-------------------------

Before the change, the push-pull cells drove the dummy pad. The replica's
own current into the dummy pad and the echo current through the termination
into echo were read from step runs of the bench's circuit with the main tap
at the code that best matched the echo's settled step (standalone block
bench, schematic, 2824ab3 with uncommitted changes, the front end as it stood
in the working tree, the cells' output brought out through a 0 V source in a
/tmp copy of the block). Every figure is the largest value from the echo
current's crossing to 4 UI after.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main code
     - replica_step_asymmetry_ua
     - replica_echo_difference_ua, rise / fall
   * - typical
     - 50
     - 1578
     - 443 / 1018
   * - slow
     - 57
     - 1295
     - 378 / 733
   * - slow_cold
     - 56
     - 1692
     - 571 / 884
   * - fast
     - 49
     - 2035
     - 551 / 1537

The asymmetry is the cells' stack charge. While a cell sinks, its pmos source
pulls the nodes above the open data switch up to vdd. When the bit falls and
the switch closes, that charge reaches the output on top of the sourced
current: at typical (code 32) the falling step overshoots by about 670 uA for
200 ps, about 180 fC, and crosses about 60 ps after the rising step does. The
nmos half stores far less charge, so the rising step overshoots by about
290 uA only. No linear tap can follow a shape that differs between the two
edges.

The echo current itself is not symmetric either. With the replica disabled
its half-way points lie 34 to 75 ps (rise) and 45 to 113 ps (fall) after txd,
and its own rising step and negated falling step differ by up to 311 to
643 uA (echo_step_asymmetry_ua below). A replica with symmetric edges leaves
at least about half of that in replica_echo_difference_ua, so that target
also needs the driver's edges balanced (finding T1).

3. Attempts
-----------

The steering cell keeps its sources on at all times, so no node is left to
charge while a switch is open. The drives were sized on a deck of the block
alone with echo held at 0.5 V by a source, main code 32 (typical, schematic,
/tmp, not committed). The figure is the largest |r(t) + f(t)| of the
replica's current over 4 UI from the first edge.

.. list-table::
   :header-rows: 1

   * - Main tap drive (inverter and pass gate, NAND pmos / nmos, um)
     - Asymmetry
     - Rising less falling crossing
   * - 8/4, 2 / 6, line from an ideal source through 200 ohm
     - 1302 uA
     - about -40 ps
   * - 8/4, 0.6 / 12, same line
     - 530 uA
     - -70 ps
   * - 8/4, 2 / 8, line through two inverters
     - 900 uA
     - about -25 ps
   * - 8/4, 1.2 / 8, same line
     - 543 uA
     - about -40 ps, with a tail of 230 uA for 200 ps

The charge tail of the push-pull cell is gone in every row, but each edge
still carries a feedthrough spike and the two edges part in time. A pmos
switch with its gate at 0 V turns off once its gate rises about 0.2 V and
turns on only when its gate has fallen to within 0.2 V of the bottom, so a
full-swing gate opens the echo switch early on one edge and closes it late on
the other, and the common source node floats in the gap and then empties into
whichever switch closes. A weak pull-up narrows the gap but delays both edges
and leaves a slow tail. The third row was kept. The fix is a gate swing that
ends near the switches' threshold (a low-swing drive from a rail of its own)
or a make-before-break drive, neither of which was built.

4. Results
----------

The figures below are from benches/blocks/replica_tb.sp, run as standalone
block-bench runs at each corner (schematic, 2824ab3 with uncommitted changes,
the front end as it stood in the working tree while it was being redesigned).
The slow and fast runs used the bench before its rounding line was fixed,
so replica_rounding_mv there is computed from the steps that the same runs
printed. Steps are at sum per code for a whole 0 to 1 transition, twice the
tap's amplitude, and replica_rounding_mv is a quarter of their sum (half a
code of each tap's amplitude at the worst pattern).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Target
   * - replica_best_main_code
     - 28
     - 32
     - 36
     - 29
     - 0 to 63
   * - skew_main_rise_ps / fall
     - +47.8 / +74.7
     - +52.1 / +61.3
     - +73.5 / +67.9
     - +36.0 / +67.8
     - within 8
   * - skew_pre_rise_ps / fall
     - +16.1 / +43.2
     - +19.2 / +23.8
     - +25.8 / +33.9
     - +15.6 / +49.5
     - within 8
   * - replica_step_asymmetry_ua
     - 939
     - 788
     - 1013
     - 1198
     - 40
   * - replica_echo_difference_ua, rise / fall
     - 723 / 866
     - 577 / 809
     - 882 / 870
     - 866 / 1067
     - 40
   * - echo_step_asymmetry_ua
     - 491
     - 311
     - 493
     - 643
     - none
   * - step_main_mv
     - 7.0
     - 7.3
     - 6.7
     - 6.0
     - none
   * - step_pre_pos_mv / neg
     - 10.6 / 10.6
     - 11.4 / 11.1
     - 10.3 / 10.0
     - 9.0 / 9.0
     - none
   * - step_first_post_mv / pos
     - 10.5 / 10.6
     - 10.4 / 11.3
     - 9.7 / 10.3
     - 9.1 / 9.0
     - none
   * - step_second_post_mv
     - 7.0
     - 7.4
     - 6.6
     - 6.0
     - none
   * - replica_rounding_mv
     - 12.3
     - 12.9
     - 11.7
     - 10.5
     - 10
   * - replica_dc_offset_ua
     - -20.3
     - -16.0
     - -43.0
     - -24.0
     - none
   * - fit_source_vsd (V), main 63 and post1 31
     - 0.59
     - 0.54
     - 0.38
     - 0.66
     - none
   * - fit_min_cg_ua, front end's common gate, same codes
     - 110
     - 206
     - 77
     - 38
     - none

The third and fourth post taps step as the second within 0.1 mV. With every
enable low the replica leaves -0.07 to +0.08 uA in echo (idle_hi_ua,
idle_lo_ua), but idle_max_ua, the largest value over the whole run, is 142 to
214 uA, and its instant was not located. A code of
I_tx/120 moves the current at echo by 15 to 18 uA for a whole transition,
which sum reads through about 420 ohm.

5. Make-before-break drive
--------------------------

The next attempt kept the steering cells and changed only their drive. Each
tap's two switch gates came from two and-or-invert gates cross-coupled as a
set-reset latch, one set by the line (txd for the main tap, txd_next for the
pre-cursor) and one by a local inverter of it, so a gate could rise only once
the other had fallen and the switch turning on always conducted first. The
pull-ups ran from a rail vh, made by a wide pmos diode from vdd with a bleed
of 8 sink fingers and a 50 x 50 um MIM capacitor, so the gates swung from
0 V to vh. The enable also switched each cell's source, because a gate at vh
no longer holds its switch off once the source node is left to rise. The
main tap took its data from txd alone, since txdb led txd by 14 to 51 ps in
the driver states seen during the work. The switch and sink sizes, and so the
ranges, steps, ports, polarity and the capacitance on echo, were unchanged.
With every enable low the replica left -0.19 to +0.19 uA in echo.

The attempt was run against the starting netlist on the trimmed block bench
(benches/blocks/replica_tb.sp up to the pre-cursor steps, gate level taken
at half of vh), as standalone block-bench runs on the schematic at 2824ab3
with uncommitted changes. Both used one copy of spice/tx_driver.spice from
the working tree, part way through the rebuild of its output stage as
steering stages (41 lines added and 38 removed against 2824ab3). The table
gives attempt / starting netlist at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Target
   * - echo current's crossing after txd, rise / fall (ps), starting netlist
     - 146 / 149
     - 212 / 193
     - 175 / 195
     - 105 / 107
     - none
   * - vh (V)
     - 1.13
     - 1.15
     - 0.83
     - 1.14
     - none
   * - replica_best_main_code
     - 29 / 29
     - 31 / 32
     - 30 / 30
     - 33 / 33
     - 0 to 63
   * - replica_step_asymmetry_ua
     - 550 / 481
     - 461 / 198
     - 430 / 615
     - 755 / 822
     - 40
   * - replica_echo_difference_ua, rise
     - 501 / 356
     - 422 / 351
     - 292 / 356
     - 538 / 385
     - 40
   * - replica_echo_difference_ua, fall
     - 771 / 205
     - 635 / 255
     - 495 / 220
     - 922 / 300
     - 40
   * - skew_main_rise_ps
     - +48.0 / -51.1
     - +35.3 / -88.2
     - +70.9 / -51.5
     - +34.3 / -36.1
     - within 8
   * - skew_main_fall_ps
     - +109.9 / -9.4
     - +118.8 / -23.1
     - +317.4 / -17.3
     - +103.8 / +3.4
     - within 8
   * - skew_pre_rise_ps
     - -10.6 / -78.5
     - -30.4 / -115.2
     - -6.1 / -93.3
     - -3.5 / -53.7
     - within 8
   * - skew_pre_fall_ps
     - +71.8 / -36.3
     - +71.2 / -54.5
     - +259.3 / -44.7
     - +82.0 / -11.1
     - within 8

The latch did make before break. In a development run of the same drive at
typical the main cells' source node moved by 0.05 to 0.11 V at an edge and
no longer floated. Three effects left the steps unequal.

- During the overlap both switches are on, but the dump switch drains to vss
  while the echo switch drains to echo at about 0.58 V, so the dump switch
  takes about two thirds of the current. The make therefore carries a rising
  bit's current past half way and a falling bit's only about a third of the
  way, and the falling crossing waits for the break.
- The break is a pull-up through two series lvt pmos from a rail near 1 V,
  about 3 V/ns into the main tap's gates at typical. At slow_cold vh falls to
  0.83 V, a pmos threshold below vdd, which slows the break further and
  leaves the falling crossings 317 ps (main) and 259 ps (pre-cursor) late.
- The pull-ups' gates on txd delayed its crossing by about 25 ps at typical,
  so the driver's own line was slowed as well.

The driver's rebuild also moved the target. With the driver as measured the
echo current crosses 105 to 212 ps after txd, against 34 to 113 ps before,
and the starting netlist's main tap now crosses between 88 ps early and 3 ps
late instead of 36 to 75 ps late. Cutting the replica's own delay, which this
attempt did on the rising bit, moves it the wrong way for this driver state.

The attempt brought the pre-cursor's rising crossing to 3.5 to 30 ps early
and lowered the asymmetry at slow_cold and fast, but it is worse than the
starting netlist on replica_step_asymmetry_ua at typical and slow, on
replica_echo_difference_ua at every corner but slow_cold's rise, and on the
falling skew of both timing taps at every corner, so it was not adopted. spice/replica_driver.spice, the block bench and the behavioural
model stay as they were before the attempt. A further attempt needs the dump
switch's drain held near echo's level so the overlap splits the current
evenly, a break edge as fast as the make, a gate level that follows the
cells' source node rather than vdd, and the lines' timing set once the
driver's output stage is settled.

6. What stays missed
--------------------

- replica_step_asymmetry_ua and replica_echo_difference_ua miss 40 uA at
  every corner. With the driver before its rebuild they were 788 to
  1198 uA (section 4). Against the rebuilt driver the starting netlist gives
  198 to 822 uA of asymmetry and 205 to 385 uA of difference, and the
  make-before-break drive of section 5 did not lower them.
- replica_skew misses at every corner. With the driver before its rebuild
  the main tap crossed 36 to 75 ps and the pre-cursor 16 to 50 ps after the
  echo current. Against the rebuilt driver the main tap crosses 88 ps early
  to 3 ps late and the pre-cursor 11 to 115 ps early, so the taps now need
  more delay, not less, and the lines' lead is to be set again once the
  driver's output stage is settled.
- replica_rounding_mv is 10.5 to 12.9 mV against 10 mV, one sizing tried.
  Within the present code widths the ranges set the steps. The pre-cursor and
  first post taps at I_tx/120 would bring it to about 10 mV but would not
  reach the first post tap's 0.40 of I_tx, so it needs one more code bit on
  those taps.

7. Integration into the lane
----------------------------

Three changes followed from step runs of one lane end (the model bench's
one-end circuit at typical, with the replica's output brought out through a
0 V source in a /tmp copy of lane_end, schematic).

1. The constant sinks' gates were gated with the enable through a 0.42 um
   pass switch. After each enable edge they charged for several ns and
   pulled vnl from 0.89 to 0.72 V, so at the end of the model's nominal
   step run the sinks carried 110 of their 512 uA and the replica put a DC
   current of about +0.6 mA into echo. The codes now select the sinks' gates
   (static), and the enable steers each sink between echo and vdd through a
   switch of its own. The replica's current then settles within 0.5 ns of
   the enable edge.
2. In the lane the cells deliver about 1.4 times their finger count at echo
   (1.93 mA peak to peak at main code 32 against 1.39 mA by the fingers),
   while the block bench reads them at their finger count. The cause was not
   found. The main tap's fixed part went from 103 to 60 fingers, so the
   codes that the lane needs (6 to 18 at typical) and those that the block
   bench finds (50 to 54) both sit inside 0 to 63.
3. The lines lead the steering driver's pad current by more than the taps'
   own delay, so the taps crossed 49 (main) to 92 ps (post4) ahead of the
   echo at sum (model bench, typical). Each tap's drive now starts with two
   inverters sized for its own delay (main 50, pre-cursor 83, first post 66,
   other posts 90 ps, from a deck of the block alone at typical). The model
   bench at typical then reads the taps' mean skews at -8 (pre-cursor),
   +6 (main), -14 (first post) and -3 to -5 ps (others).

The table gives the block bench's figures after these changes, from
standalone runs on the schematic at 2824ab3 with uncommitted changes and the
steering driver.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Target
   * - main skew, rise / fall (ps)
     - -14.9 / +27.6
     - -42.2 / +21.5
     - -26.7 / +33.3
     - -10.0 / +32.4
     - within 8
   * - pre-cursor skew, rise / fall (ps)
     - -18.6 / +34.9
     - -34.4 / +34.5
     - -28.0 / +46.7
     - -9.0 / +47.3
     - within 8
   * - replica_step_asymmetry_ua
     - 1059
     - 511
     - 1189
     - 1372
     - 40
   * - replica_echo_difference_ua
     - 727
     - 267
     - 693
     - 974
     - 40
   * - echo current's own asymmetry (uA)
     - 36
     - 73
     - 49
     - 65
     - none
   * - replica_rounding_mv
     - 12.2
     - 12.0
     - 11.1
     - 10.5
     - 10
   * - replica_dc_offset_ua
     - -10.8
     - -4.4
     - -25.3
     - -14.1
     - none
   * - best main code
     - 50
     - 53
     - 51
     - 54
     - inside 0 to 63

The mean timing now meets the echo, but the replica's rising bits still
cross 30 to 75 ps before its falling bits at every corner, while the echo
current's own edges agree within 36 to 73 uA. That split, from the steering
switches' unequal on and off times, is the residual that no code of the FIR
cancels. A deck of the drive alone shows that skewing the two delay
inverters (a weak pull-down in the first and a weak pull-up in the second)
delays the rising path by 30 ps and speeds the falling path by 14 ps at the
main tap, which would close most of the split. It was not built, because
the lane runs of this change were already under way.
