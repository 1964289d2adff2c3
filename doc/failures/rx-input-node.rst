Input node impedance above 8 ohm
================================

The front end of this note was tried in the lane and not kept (commit
ddc90cb, failure note "Input-node cancellation failed in the lane"). Its
netlist and the frontend bench's figures named here are in that commit.

The replica now injects its current at the RGC's input node (port echo of
rx_frontend), so the node's own impedance sets how much of the local driver's
current is launched and how much of the replica's current leaves through the
pad. The design target is at most 8 ohm up to 800 MHz at every corner, with
the termination resistor carrying the rest of the 50 ohm.

Design
------

The front end keeps its RGC with the inverter auxiliary amplifier, the local
shunt feedback and the quiet rails. The changes are listed below.

- The input sink (xmsk, 24 units of ib_sink, 1.2 mA) follows iref, so the
  common-gate device keeps 0.7 to 1.7 mA over the far current and the
  residual (0.475 mA either way) at every corner.
- The DC-offset DAC acts at echo. Negative codes switch binary nfet sinks onto
  echo and positive codes switch binary pfet sources onto it, in units of
  12.5 uA from ib_sink. The unit of 12.5 uA halves the area of a 25 uA unit
  and still reaches more than 1 mA each way. The reference branch takes no
  DAC current and is a twelfth of the input stage.
- The common-gate device is narrower (90 instead of 150 um) for a lighter
  load on g2, and the auxiliary amplifier runs at 0.7 instead of 0.53 mA
  with a shorter, wider pmos load (L 0.25 um) for its drain headroom at slow.
- The termination is four res_high_po of 1.7 um (about 42 ohm with their
  heads).

Attempts
--------

Each attempt was run at typical and slow with the bench's input node
impedance, standalone, on the schematic.

1. Narrower common-gate device alone (m of 20, 12, 10 or 8). The impedance at
   800 MHz fell from 14.4 to 11.0 ohm at typical. At slow g2 rose to 1.40 V
   against a quiet rail at 1.64 V, the amplifier's pmos left saturation and
   the low-frequency impedance rose from 5.8 to 13.9 ohm, which took the
   input resistance to 66.5 ohm, out of its row.
2. More current in the auxiliary amplifier (0.8 to 1.2 mA). The impedance at
   800 MHz fell to 9.3 ohm at typical at 1.2 mA, past the block's 2.5 mA
   budget, and at slow it stayed at 17.5 ohm because the rail's drop and the
   pmos's saturation voltage grow with the current.
3. A wider and shorter pmos load, or a lower quiet-rail resistor, with the
   narrower common-gate device. Both gave about 15.4 ohm at slow. The lower
   rail resistor was not kept, because it raises the rail filter's corner.

The common gate's gate sits one threshold above the input node and the
amplifier's pmos needs about 0.25 V below the quiet rail, so at 1.71 V and
105 C the loop gain above 400 MHz can't be raised by more current or width
without the pmos leaving saturation. The 8 ohm target stays missed. Its best
figure is 8.9 to 15.6 ohm over the corners, against 11.3 to 19.9 ohm before.

Results
-------

The figures come from standalone runs of the frontend bench on the schematic
at 2824ab3 with uncommitted changes. Before is the front end with only its
ports changed.

.. table:: Front end before and after, schematic

   =================================  =========  =========  =========  =========
   Figure                             typical    slow       slow_cold  fast
   =================================  =========  =========  =========  =========
   rx_echo_impedance_ohm, before      14.1       19.9       18.2       11.3
   rx_echo_impedance_ohm, after       10.2       15.6       13.7       8.9
   node at 10 MHz, after (ohm)        6.4        9.2        5.7        8.3
   rx_termination_ohm, after          42.3       49.3       46.9       35.8
   rin_ohm, before                    50.5       58.4       54.3       45.5
   rin_ohm, after                     48.7       58.5       52.6       44.0
   s11_worst_db, after                -25.9      -21.7      -26.7      -19.3
   rx_step_asymmetry_mv, after        2.5        6.5        2.2        2.7
   rx_compression_0p5ma_pct, after    0.48       2.70       0.38       0.44
   rx_compression_0p9ma_pct, before   1.39       16.4       10.8       1.22
   rx_compression_0p9ma_pct, after    1.32       16.0       10.5       1.17
   zt_zero_ohm, after                 439        517        490        364
   sum_level_v, before                1.188      0.990      1.050      1.378
   sum_level_v, after                 1.200      1.006      1.061      1.388
   rx_supply_ma, before               2.32       2.32       1.96       2.31
   rx_supply_ma, after                2.28       2.26       1.89       2.29
   =================================  =========  =========  =========  =========

The next table gives the operating point at the code that best restores
sum - ref with DC into the pad. Before the change the common-gate current
moved from 0.31 mA at +1 mA to 2.22 mA at -1 mA at typical, and sum fell
to 0.53 V at slow.

.. table:: DC input with the offset code settled, after, schematic

   =========================  =========  =========  =========  =========
   Figure                     typical    slow       slow_cold  fast
   =========================  =========  =========  =========  =========
   rx_dc_step_v (mV a code)   5.17       5.90       4.96       4.43
   code at -1 mA              88         96         105        84
   code at +1 mA              -86        -94        -98        -83
   common gate at -1 mA (mA)  1.238      1.248      1.216      1.238
   common gate at +1 mA (mA)  1.236      1.233      1.214      1.239
   sum at -1 mA (V)           1.202      0.998      1.060      1.390
   sum at +1 mA (V)           1.203      1.006      1.061      1.390
   rin at +/-1 mA (ohm)       48.8       58.6       52.8       44.1
   zt at +/-1 mA (ohm)        438        515        490        364
   =========================  =========  =========  =========  =========

benches/blocks/rx_dc_offset_tb.sp, with the pad current following the code,
reads a DAC unit of 9.6 to 11.9 uA at typical and 8.1 to 11.7 uA at
slow_cold, monotonic over all 256 codes, and a reach of -1.49 to +1.46 mA
at typical and -1.32 to +1.22 mA at slow_cold.

The step at sum overshoots by 0.14% at typical and slow in
benches/blocks/rx_frontend_tb.sp, with no ringing. The node's impedance rises
steadily above the loop's bandwidth to the common-gate device's own 1/gm
(53 ohm at 7.5 GHz at typical and 64 ohm at 5.6 GHz at slow) and has no
resonant peak. Read against its low-frequency value it is a rise of about
eight times, so the 1.5 times limit on peaking is not met as written.

Open items
----------

- The 8 ohm target is missed at every corner, for the headroom given above.
  The swing code has to restore the launched current.
- Rin spans 44.0 to 58.5 ohm. The termination spreads by -15 to +17% over
  the resistor corners and the node adds 5.7 to 9.2 ohm, so slow stays above
  the 50 +/- 6 ohm design target while the row's 38 to 62 ohm is met.
- At 0.9 mA out of the pad, a replica that is off, the common-gate device
  carries 2.1 mA and sum enters triode at slow and slow_cold (16.0 and
  10.5%).
- The held code drifts by 3.9, 6.6 and 4.7 mV at typical, slow and
  slow_cold over 320 equal bits in rx_dc_offset_tb.sp, against its 3 mV
  bound.
