Pre-cursor and main edges off the echo's
========================================

The pre-cursor and main cells' half-way crossings must follow the echo's
within 8 ps at every corner. The step runs of benches/blocks/replica_tb.sp
(schematic) miss it. The skew is the tap's crossing less the echo's, for the
main tap at code 32 and for the pre-cursor tap at code +8 (taken one UI
later). The driver was rebuilt while these runs were made, and its lines
moved between its versions.

The first version of the six-line driver gave these skews:

.. list-table::
   :header-rows: 1

   * - Corner
     - Main, rise / fall
     - Pre-cursor, rise / fall
     - txd less txdb, rise / fall
   * - typical
     - +43 / -14 ps
     - +134 / -135 ps
     - +64 / -126 ps
   * - slow_cold
     - +22 / -29 ps
     - +128 / -174 ps
     - +93 / -164 ps

The main tap switches on txdb and the pre-cursor tap on txd_next, which
follows txd within 35 ps, so the pre-cursor tap was late on rising bits and
early on falling bits by about the lines' offset. The driver's later
version brought txd within 38 ps of txdb, and the skews became:

.. list-table::
   :header-rows: 1

   * - Corner
     - Main, rise / fall
     - Pre-cursor, rise / fall
     - Line to switch gate, main / pre-cursor (rise, fall)
   * - typical
     - +73 / 0 ps
     - +65 / -28 ps
     - 69, 45 / 73, 68 ps
   * - slow
     - +72 / +22 ps
     - +50 / +1 ps
     - 86, 61 / 97, 88 ps
   * - slow_cold
     - +77 / -3 ps
     - +47 / -20 ps
     - 87, 53 / 89, 89 ps
   * - fast
     - +57 / -6 ps
     - +51 / -31 ps
     - 54, 29 / 55, 50 ps

Falling bits meet the target on the main tap at three corners. Rising bits,
on which the cells turn from sourcing to sinking, are 47 to 77 ps late, for
two reasons.

- The NAND that drives the pmos data switches pulls up through one pmos and
  down through two nmos. On a rising bit its output rises, which is 24 ps
  (typical) to 35 ps (slow_cold) slower than its fall.
- The echo's rising edge at sum follows the pad sooner than its falling edge
  (about 85 against 165 ps at typical in an earlier run with the same
  receiver), while the dummy input stage passes both edges in about 90 ps.
  The replica's cells therefore lag on one edge whatever their delay.

The signed taps add a third error. Their positive cells take the data
through an inverter and the sign cell through a pass gate, and the two do
not switch together, so a negative code, whose sign cell and positive cells
oppose, shows a spike at every edge. At pre-cursor code -8 the step per code
sampled 0.75 UI after the edge was 8.6 to 10.5 mV against 6.0 to 7.2 mV at
+8, and at post1 code -8 it was 12.9 to 19.5 mV against 10.0 to 11.1 mV at +8.

A stronger NAND pull-up, a pass gate and inverter matched at every corner,
and a receiver whose rising and falling edges agree are the next steps. A
complement of txd_next from the driver would put the pre-cursor tap on the
main tap's single stage and remove the pass gate; it needs one more port on
tx_driver and replica_driver.
