Replica's rising and falling bits crossed echo apart
====================================================

In the input-node attempt of commit ddc90cb the replica's rising bits crossed
echo 30 to 75 ps ahead of its falling bits in the lane (failure note
"Input-node cancellation failed in the lane"). This note gives the causes
found on the block bench, the fix and two lane runs on it. The first run is
the sixth recorded attempt on residual_echo and model_eye_width and the
fifth on model_agreement, and the second is the seventh on residual_echo.

1. Cause and fix
----------------

On a deck of the replica alone at main code 32, with echo held at 0.55 V
(schematic at ddc90cb, /tmp, not committed), the falling bits crossed half
way 18 to 24 ps after the rising bits. Three causes were found and fixed.

- The dump switch drained to vss and took about two thirds of the current
  in the overlap. The dump switches were moved onto vdump, a node held near
  echo's level by an nmos diode, so the overlap split the current evenly.
- txd fell 22 ps later after the clock than it rose, while the echo
  current's edges agreed within 2 ps, because the lines were three
  inverters behind their mux. Each line became a copy of the driver's gated
  bit p, so the lines carry the pad path's own rise and fall asymmetry.
- The NANDs kicked the switch gates, and the cells' drains emptied into
  echo as a spike of about 400 uA for 30 ps at each edge. The drive from
  each line to its switches was made a copy of the driver's own.

2. Figures
----------

The table gives standalone runs of the replica testbench, tx_driver_tb and
the lane under signoff sim (one corner a run) on the schematic, with the fix
on the blocks of ddc90cb. The figures before the fix are in the failure note
"Replica at the input node still misses its edge targets", section 3. Pairs
are rise / fall or end A / end B.

=============================================  =============  =============  ===============  ===============
Figure                                         typical        slow           slow_cold        fast
=============================================  =============  =============  ===============  ===============
main skew (ps)                                 -10.9 / -20.2  -33.7 / -37.2  -15.6 / -6.8     -4.0 / -12.6
replica_step_asymmetry_ua                      106            97             995              170
replica_echo_difference_ua                     171 / 261      162 / 228      181 / 562        155 / 298
first run, bit errors (133 bits each way)      9              20             62               20
first run, residual echo (%)                   53.6 / 21.3    37.7 / 37.8    80.8 / 117.2     66.7 / 119.5
first run, sum's shift once transmitting (mV)  +54.6 / +55.7  -46.6 / -31.0  -123.9 / -159.6  +122.4 / +184.1
first run, model agreement (%)                 312.3          383.5          214.2            77.5
tx_level_mismatch_pct, start / regulated       8.8 / 3.9      8.0 / 7.2      22.4 / 6.2       24.0 / 4.3
second run, bit errors                         1              not run        not counted      0
second run, residual echo (%)                  28.4 / 30.2    not run        not counted      38.5 / 39.3
second run, lane bench (CPU s)                 2238           not run        not counted      2256
=============================================  =============  =============  ===============  ===============

3. Lane runs
------------

On the replica testbench the rise and fall parted by at most 10 ps at
every corner, against 36 to 64 ps, but in the first run sum moved by -160 to
+184 mV once an end transmitted, with the sign of the steering driver's
level mismatch. The DC-offset search runs with both ends idle, so the shift
landed on the slicers' trims, which reached their rails at slow, slow_cold
and fast. The standalone model bench at typical gave 0.113 UI (0.661 UI with
the echo removed) with the post taps about 13 ps early, and 0.017 UI (0.665
UI) with every tap's timing set. At slow the enables' start-up (up to +377
mV at sum) had not settled when the step bits began 6.4 ns into the run, so
the tap figures came out wrong.

For the second run the taps' timing was set and the driver's sources were
held at twice its sinks by a regulated reference on vbp. The model bench
stopped at slow on the same start-up, and at slow_cold only 126 bits were
common to every lag, against 127. The echo search ended on the trims' rails
at every corner with sum still moving by +51 to +54 mV, and the lane bench
cost about 2,250 CPU seconds a corner, against 1,449 to 1,510 on the kept
design. The blocks stay at the design before the input-node attempt. A next
attempt needs taps whose disabled state holds the source node, a DC-offset
search that sees the echo's mean, the driver's sinks settled within a UI of
the enable and a lane deck no costlier than the kept one.
