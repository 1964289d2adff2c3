Input node impedance above 8 ohm
================================

The front end of this note was tried in the lane and not kept (commit
ddc90cb, failure note "Input-node cancellation failed in the lane"). Its
netlist and the frontend bench's figures named here are in that commit.

The replica injected its current at the RGC's input node (port echo of
rx_frontend), so the node's own impedance sets how much of the local
driver's current is launched and how much of the replica's current leaves
through the pad. The design target is at most 8 ohm up to 800 MHz at every
corner, with the termination resistor carrying the rest of the 50 ohm. The
front end kept its RGC, inverter amplifier and quiet rails, and changed as
follows.

- The input sink (24 units of ib_sink, 1.2 mA) followed iref, so the
  common-gate device kept 0.7 to 1.7 mA over the far current and the
  residual at every corner.
- The DC-offset DAC acted at echo, with binary sinks and sources of 12.5 uA
  from ib_sink.
- The common-gate device was 90 instead of 150 um wide, and the auxiliary
  amplifier ran at 0.7 instead of 0.53 mA with a shorter, wider pmos load.
- The termination was four res_high_po of 1.7 um, about 42 ohm.

Attempts
--------

Each attempt was run at typical and slow on the frontend bench, standalone,
on the schematic.

1. Narrower common-gate device alone. The impedance at 800 MHz fell from
   14.4 to 11.0 ohm at typical, but at slow the amplifier's pmos left
   saturation and the input resistance rose to 66.5 ohm, out of its row.
2. More current in the auxiliary amplifier. At 1.2 mA, past the block's
   2.5 mA budget, the impedance fell to 9.3 ohm at typical and stayed at
   17.5 ohm at slow, because the rail's drop and the pmos's saturation
   voltage grow with the current.
3. A wider and shorter pmos load, or a lower quiet-rail resistor, with the
   narrower common-gate device. Both gave about 15.4 ohm at slow, and the
   lower rail resistor raises the rail filter's corner.

The common gate's gate sits one threshold above the input node and the
amplifier's pmos needs about 0.25 V below the quiet rail, so at 1.71 V and
105 C the loop gain above 400 MHz can't be raised by more current or width.

Results
-------

The table gives standalone runs of the frontend bench on the schematic at
2824ab3 with uncommitted changes. Before is the front end with only its
ports changed. The DC rows are at the offset code that best restores
sum - ref with 1 mA into or out of the pad.

=================================  =========  =========  =========  =========
Figure                             typical    slow       slow_cold  fast
=================================  =========  =========  =========  =========
rx_echo_impedance_ohm, before      14.1       19.9       18.2       11.3
rx_echo_impedance_ohm, after       10.2       15.6       13.7       8.9
rin_ohm, after                     48.7       58.5       52.6       44.0
rx_step_asymmetry_mv, after        2.5        6.5        2.2        2.7
rx_compression_0p9ma_pct, after    1.32       16.0       10.5       1.17
common gate at -1 mA (mA)          1.238      1.248      1.216      1.238
common gate at +1 mA (mA)          1.236      1.233      1.214      1.239
=================================  =========  =========  =========  =========

The 8 ohm target was missed at every corner, so the swing code would have
had to restore the launched current. Before the change the common-gate
current moved from 0.31 mA at +1 mA to 2.22 mA at -1 mA at typical, and the
DC-offset current at echo held it within 1.21 to 1.25 mA over +/-1 mA. At
0.9 mA out of the pad, as with the replica off, sum entered triode at slow
and slow_cold.
