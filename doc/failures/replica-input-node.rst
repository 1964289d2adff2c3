Replica at the input node still misses its edge targets
=======================================================

This replica was tried in the lane and not kept (commit ddc90cb, failure
note "Input-node cancellation failed in the lane"). Its netlist and the
block bench that printed these figures are in that commit. replica_driver
drove the front end's input node (port echo) directly, without its dummy
stage. Each tap cell was a pmos source of twice the cell's current, steered
by two pmos switches into echo on a zero and into vss on a one, and a
constant nmos sink that took the cell's current from echo.

1. Cause
--------

The push-pull cells that drove the dummy pad before the change were read
with the main tap at the code that best matched the echo's settled step
(standalone block bench, schematic, 2824ab3 with uncommitted changes, the
cells' output brought out in a /tmp copy of the block). While a cell sinks,
its pmos source pulls the nodes above the open data switch up to vdd, and
when the bit falls that charge reaches the output. At typical (code 32) the
falling step overshoots by about 670 uA for 200 ps, about 180 fC, and the
rising step by about 290 uA, so no linear tap can follow both edges.

2. Attempts
-----------

1. Steering cells with full-swing drives (deck of the block alone, echo held
   at 0.5 V, typical, not committed). The charge tail was gone, but the
   drives left 530 to 1302 uA of asymmetry. A pmos switch turns off once its
   gate rises about 0.2 V and turns on only within 0.2 V of the bottom, so a
   full-swing gate opens the echo switch early on one edge and closes it
   late on the other. On the block bench the kept drive gave 788 to 1198 uA,
   main skews of +36.0 to +74.7 ps and a replica_rounding_mv of 10.5 to
   12.9 mV against 10 mV.
2. A make-before-break drive from a rail of 0.83 to 1.15 V. The dump switch
   took about two thirds of the current in the overlap and the break was
   slow, so the falling crossings came up to 317 ps late at slow_cold. It
   was not adopted.
3. The drive of attempt 1 fitted to the lane, with the sinks steered by the
   enable and each tap's delay set by two inverters. The cells delivered
   about 1.4 times their finger count in the lane against their finger count
   on the block bench, which was not explained, and the lane needed main
   codes of 6 to 18 at typical once the main tap's fixed part went from 103
   to 60 fingers.

3. Results
----------

The table gives the block bench for the push-pull cells and for the third
attempt with the steering driver (standalone, schematic, 2824ab3 with
uncommitted changes). Each current is the largest value from the echo
current's crossing to 4 UI after, against 40 uA. Skews are the replica's
half-way crossing less the echo current's, against 8 ps.

=====================================  =============  =============  =============  =============
Figure                                 typical        slow           slow_cold      fast
=====================================  =============  =============  =============  =============
push-pull, asymmetry (uA)              1578           1295           1692           2035
push-pull, echo difference (uA)        443 / 1018     378 / 733      571 / 884      551 / 1537
steering, main skew (ps)               -14.9 / +27.6  -42.2 / +21.5  -26.7 / +33.3  -10.0 / +32.4
steering, pre-cursor skew (ps)         -18.6 / +34.9  -34.4 / +34.5  -28.0 / +46.7  -9.0 / +47.3
steering, asymmetry (uA)               1059           511            1189           1372
steering, echo difference (uA)         727            267            693            974
echo current's own asymmetry (uA)      36             73             49             65
steering, replica_rounding_mv          12.2           12.0           11.1           10.5
=====================================  =============  =============  =============  =============

Pairs are rise / fall. The asymmetry is replica_step_asymmetry_ua and the
echo difference replica_echo_difference_ua. The steering replica's mean
timing met the echo, but its rising bits crossed 30 to 75 ps ahead of its
falling bits at every corner, from the switches' unequal on and off times,
and no code of the FIR cancels that. The fix is in the failure note
"Replica's rising and falling bits crossed echo apart".
