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
its mux, and the line muxes other than mc are 3.1/1.6 um. txd leads the pad
current by about the replica's own delay (44 ps on rising and 25 ps on
falling bits at typical), and every line crosses within 4.4 ps of txd at
typical and 6.6 ps at every corner. txdb, which the replica leaves unloaded,
takes two inverters from mc and crosses within 6 ps of txd at typical. The
supply current with PRBS data fell by 20 to 31 uA, to 1.61 to 1.78 mA.

The table gives the skews at sum, the tap's half-way crossing less the
echo's, for the main tap at code 40 against 32 and the pre-cursor tap at
code +8, from benches/blocks/replica_tb.sp (schematic). The former lines'
figures at slow and slow_cold come from the reduced copy of section 3.

===========  ===============  ================  ================  ==================
Corner       Main             Pre-cursor        Main, former      Pre-cursor, former
===========  ===============  ================  ================  ==================
typical      -1.7 / -1.6 ps   +12.3 / -5.7 ps   +35.8 / +27.0 ps  +52.0 / +20.5 ps
slow         -3.4 / +23.7 ps  -15.2 / +32.9 ps  +36.1 / +61.1 ps  +37.0 / +69.1 ps
slow_cold    -13.8 / -5.5 ps  -22.6 / +5.3 ps   +32.4 / +21.4 ps  +30.8 / +30.6 ps
fast         -4.6 / -9.4 ps   +10.8 / -14.1 ps  +23.5 / +11.2 ps  +41.8 / +5.7 ps
===========  ===============  ================  ================  ==================

Pairs are rise / fall. The mean of each tap's two skews lies between -9.7
and +10.2 ps at every corner, but the 8 ps target is still missed on single
edges, because the replica's own delay changes over the corners more than
the lines' lead does. At slow (105 C) the replica's falling bits need 47 ps
of lead where the lines give 23 ps. At -40 C the lines lead by 5 to 14 ps
more than the replica needs. The pre-cursor tap's edges part by 18 to 48 ps,
because its signed cells switch apart and txd_next carries a heavier load
than txd, and the lines must keep one timing, so tx_driver can't trim it.

3. Attempts
-----------

Each change ran on a reduced copy of the replica testbench (build/txlead,
not committed) at typical, with the lead of txd from
benches/blocks/tx_driver_tb.sp (schematic). One 6.5/3.8 um inverter behind
each mux led by 96.0 / 78.6 ps and put the main tap 47.6 / 51.3 ps early. A
weak single inverter (2.4/1.4 um) met the main target (-2.6 / -8.2 ps), but
txd_next then crossed 60 ps (rise) and 37 ps (fall) after txd in the replica
testbench. A buffer in the switch path also overshot and raised the supply
current by 23 uA. Three inverters give a lead between these, set mainly by
the first stage's width: +43.2 / +55.9 ps on the main tap with a 1/0.5 um
first stage, +3.2 / +4.1 ps with 4/2 um and -1.7 / -1.3 ps with 5/2.5 um,
which was kept. Wider pull-downs on the kept lines moved the falling bits
8 ps earlier at typical and 12 ps at slow, which took only 4 ps out of the
slow corner's error, while the supply current rose by 23 uA and the lines
parted by up to 8.8 ps. They were not kept.
