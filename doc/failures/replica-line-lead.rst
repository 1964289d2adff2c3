Replica taps lagged the echo by their own delay
===============================================

1. Cause
--------

Each replica tap passes its line through an inverter, a NAND or NOR gate and
a data switch before its dummy pad, while the echo's current leaves the
driver's switches directly. With tx_driver's lines aligned to the pad current
(a nor2 and two inverters behind each line mux, repeating the switch path
behind mc), the main and pre-cursor taps reached sum up to 69 ps after the
echo. No sizing inside the replica removed that common lag (failure note
"Replica tap edges still lag the echo after the gate rework").

2. Fix
------

Every line is now three plain inverters (5/2.5, 6/3 and 6.5/3.8 um) behind
its mux. txd leads the pad current by about the replica's own delay (44 ps
on rising and 25 ps on falling bits at typical), and the seven data lines
still switch together. The line muxes other than mc were resized
to 3.1/1.6 um to match the new first stage. txdb, which the replica leaves
unloaded, takes two inverters from mc (2.5/1.25 and 6/2.5 um) and crosses
within 6 ps of txd at typical. The supply current with PRBS data fell by 20
to 31 uA, to 1.61 to 1.78 mA over the corners.

The figures below are skews at sum, the tap's half-way crossing less the
echo's, for the main tap at code 40 against 32 and the pre-cursor tap at code
+8, from benches/blocks/replica_tb.sp (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Main, rise / fall
     - Pre-cursor, rise / fall
     - Same, former lines: main
     - Same, former lines: pre-cursor
   * - typical
     - -1.7 / -1.6 ps
     - +12.3 / -5.7 ps
     - +35.8 / +27.0 ps
     - +52.0 / +20.5 ps
   * - slow
     - -3.4 / +23.7 ps
     - -15.2 / +32.9 ps
     - +36.1 / +61.1 ps
     - +37.0 / +69.1 ps
   * - slow_cold
     - -13.8 / -5.5 ps
     - -22.6 / +5.3 ps
     - +32.4 / +21.4 ps
     - +30.8 / +30.6 ps
   * - fast
     - -4.6 / -9.4 ps
     - +10.8 / -14.1 ps
     - +23.5 / +11.2 ps
     - +41.8 / +5.7 ps

The former lines' figures come from the same testbench at typical and fast
and from its reduced copy (section 3) at slow and slow_cold. The mean of each tap's two skews lies between -9.7
and +10.2 ps at every corner. The 8 ps target is still missed on single
edges, because the replica's own delay changes over the corners more than
the lines' lead does. The table below gives the lead of txd on the pad
current from benches/blocks/tx_driver_tb.sp and the lead that the main tap
would need (the lead plus the main tap's skew), both schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lead of txd, rise / fall
     - Lead needed, rise / fall
   * - typical
     - 44.3 / 24.7 ps
     - 42.6 / 23.1 ps
   * - slow
     - 56.3 / 23.1 ps
     - 52.9 / 46.8 ps
   * - slow_cold
     - 51.3 / 36.2 ps
     - 37.5 / 30.7 ps
   * - fast
     - 35.6 / 17.4 ps
     - 31.0 / 8.0 ps

- At slow (105 C) the replica's gates lose most on their pull-downs, so its
  falling bits need 47 ps of lead where the lines give 23 ps. Falling bits
  are 24 ps (main) and 33 ps (pre-cursor) late there.
- At -40 C (slow_cold and fast) the lines lead by 5 to 14 ps more than the
  replica needs. The three inverters speed up more than the switch path
  there, and the lead grows at slow_cold while the replica needs less.
- The pre-cursor tap's edges part by 18 to 48 ps. Its signed cells switch
  apart, and txd_next carries a heavier load than txd in the replica. The
  lines must keep one timing, so this can't be trimmed in tx_driver.

3. Attempts
-----------

Every change was simulated on a reduced copy of the testbench (echo, base
codes, main code 40 and pre-cursor code +8, build/txlead, not committed),
with the skews taken by the testbench's own definitions, and the lead of txd
on the pad current from benches/blocks/tx_driver_tb.sp (schematic). All runs
are at typical unless the row names a corner. Widths are pmos/nmos in um.

.. list-table::
   :header-rows: 1

   * - Change
     - Main, rise / fall
     - Pre-cursor, rise / fall
     - Lead of txd, rise / fall
   * - one 6.5/3.8 inverter behind each mux
     - -47.6 / -51.3 ps
     - -26.9 / -36.5 ps
     - 96.0 / 78.6 ps
   * - former lines, 4/2 and 10/5 buffer between mc and the switch drivers
     - -31.6 / -38.9 ps
     - -6.5 / -22.8 ps
     - 79.6 / 65.0 ps
   * - three inverters 2/1, 4/2, 6.5/3.8, muxes 3.1/1.55
     - +18.9 / +26.1 ps
     - +23.6 / +0.6 ps
     - not run
   * - same, muxes 1.6/0.8
     - +18.9 / +26.1 ps
     - +40.3 / +21.0 ps
     - 22.6 / -1.9 ps
   * - three inverters 1/0.5, 3/1.5, 6.5/3.8, muxes 1.2/0.6
     - +43.2 / +55.9 ps
     - +64.6 / +43.7 ps
     - not run
   * - one 2.4/1.4 inverter, muxes 1.6/0.8
     - -2.6 / -8.2 ps
     - +68.3 / +38.0 ps
     - not run
   * - three inverters 3/1.5, 7/3.5, 9/5, muxes 2.4/1.2
     - +10.7 / +17.0 ps
     - +17.0 / -0.5 ps
     - not run
   * - three inverters 4/2, 6/3, 6.5/3.8, muxes 3.1/1.55
     - +3.2 / +4.1 ps
     - +12.6 / -12.0 ps
     - 39.0 / 19.0 ps
   * - same, slow
     - +1.4 / +30.8 ps
     - -15.1 / +26.1 ps
     - not run
   * - same, slow_cold
     - -8.0 / +1.0 ps
     - -21.7 / -4.8 ps
     - not run
   * - same, fast
     - -0.5 / -5.1 ps
     - +11.6 / -19.4 ps
     - not run
   * - same, muxes 2.5/1.4
     - +3.3 / +4.8 ps
     - +18.5 / +9.3 ps
     - 39.0 / 18.6 ps
   * - first inverter 3/1.5, muxes 2/1.1
     - not run
     - not run
     - 30.4 / 9.6 ps
   * - first inverter 5/2.5, muxes 3/1.5
     - -1.7 / -1.3 ps
     - +16.8 / -1.7 ps
     - 44.3 / 24.5 ps
   * - same, slow
     - -3.5 / +23.9 ps
     - -8.7 / +37.4 ps
     - not run
   * - same, slow_cold
     - -13.6 / -5.0 ps
     - -17.5 / +10.6 ps
     - not run
   * - same, fast
     - -4.6 / -9.2 ps
     - +13.9 / -10.3 ps
     - not run
   * - kept lines with wider pull-downs (5/3.5, 4.5/3, 6.5/5)
     - -1.1 / -10.2 ps
     - +20.9 / -20.1 ps
     - 43.9 / 32.2 ps
   * - same, slow
     - -2.8 / +11.3 ps
     - -3.7 / +12.7 ps
     - not run
   * - same, slow_cold
     - -12.3 / -11.5 ps
     - -11.9 / -8.4 ps
     - not run
   * - same, fast
     - -4.2 / -17.7 ps
     - +17.3 / -26.6 ps
     - not run

A single inverter behind each mux leads by about 80 ps more than the former
lines and overshoots the replica's delay by 40 to 50 ps. A weak single
inverter reached the main target, but its delay rises with load. txd_next,
which carries the heavier replica load, then crossed 60 ps (rise) and 37 ps
(fall) after txd in the replica testbench. The buffer in the switch path
also overshot and raised the supply current by 23 uA. Three inverters give a
lead between the two, set mainly by the first stage's width, because that
stage loads mc and moves the pad current as well.

With 3.1/1.55 muxes and the 4/2 first stage, the other lines led txd by 5 to
16 ps in benches/blocks/tx_driver_tb.sp (typical, schematic), which flattered
the pre-cursor tap. Mux widths of 2.5/1.4, 3/1.5, 3.3/1.5 and 3.1/1.7 um
were tried on that testbench, and 3.1/1.6 um was kept, with every line within
4.4 ps of txd at typical and 6.6 ps at every corner. The first stage was
widened to 5/2.5, which adds about 5 ps of lead and centres the two taps'
means, and txdb's stages were resized to cross with txd. That netlist was
kept.

The last rows widen the pull-downs, so that the lines' falling edges depend
more on their pmos stages, which lose less at 105 C. Falling bits moved 8 ps earlier at typical and 12 ps at slow,
so only 4 ps of the slow corner's error was taken out, while the supply
current rose by 23 uA and the lines parted by up to 8.8 ps. They were not
kept.
