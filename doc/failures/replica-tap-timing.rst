Replica tap edges still lag the echo after the gate rework
==========================================================

The pre-cursor and main taps now take the same two stages. Each inverts its
own line (txd_next, txd) once and gates it with its enable, a NAND for the
pmos data switches and a NOR for the nmos ones, with the NOR's data pmos
next to its output. A rising bit reaches the switches through the gates'
pull-ups and a falling bit through their pull-downs, so the pull-ups are
sized well above the pull-downs. The sign cells keep the former gate sizes,
because their gates see each bit with the opposite edge, and txdb is no
longer loaded by the replica.

The target is a half-way crossing at sum within 8 ps of the echo's on rising
and falling bits at every corner, and it is not met. The table gives the
skews from the step runs of benches/blocks/replica_tb.sp (schematic), the
tap's crossing less the echo's, for the main tap at code 32 and the
pre-cursor tap at code +8. The last column compares the currents that the
dummy's and the receiver's common gates pass into sum.

===========  ==============  ==============  ==========================
Corner       Main            Pre-cursor      Main against echo current
===========  ==============  ==============  ==========================
typical      +43 / +39 ps    +50 / +10 ps    +66 / +95 ps
slow         +38 / +77 ps    +30 / +56 ps    +63 / +133 ps
slow_cold    +38 / +35 ps    +27 / +23 ps    +78 / +103 ps
fast         +29 / +23 ps    +39 / -3 ps     +48 / +67 ps
===========  ==============  ==============  ==========================

Why it is not met
-----------------

Every line is aligned with the pad current, and each tap adds an inverter, a
gate and its data switch before the dummy pad. At typical dpm crosses 72 ps
(rising) and 97 ps (falling) after txd, and the dummy pad 10 to 30 ps later,
where the echo current reaches the pad with no such delay. The echo's own
rise and fall also differ at sum and not in its current (60 and 81 ps after
txd in the receiver's common gate, 156 and 227 ps at sum, at typical),
because the echo alone swings sum by about 480 mV, while the replica's small
steps leave sum nearly still. With equal stages the two taps' dummy-pad
crossings differ by 6 ps on both edges at typical. The signed taps still
switch their sign cell apart from their positive cells. At typical the step
per code is 10.6 mV at pre-cursor code -8 against 7.0 mV at +8, and 19.8 mV
at post1 code -8 against 11.2 mV at +8.

Attempts
--------

The gate sizes were varied on a reduced copy of the testbench at typical
(build/replica2, not committed), and one at every corner on the full
testbench. No sizing took more than about 10 ps off the mean. The netlist
before the rework gave +73 / 0 ps (main) and +65 / -28 ps (pre-cursor). A
lighter main gate on txdb gave the smallest mean (+35 / +18 and +32 / +23
ps), but left the pre-cursor tap one stage longer than the main tap, so the
two taps part by the inverter's delay and its spread over the corners.
Stronger pull-downs cut the slow corner's falling lag from 77 to 52 ps
(main) and from 56 to 35 ps (pre-cursor), but parted the main tap's edges
by 22 to 25 ps at typical, slow_cold and fast, where the kept netlist parts
them by 3 to 7 ps. Neither was kept.

The taps can only meet the echo if their lines lead the pad current by about
the replica's own delay, 40 to 60 ps at typical, which changes the tap timing
that tx_driver and replica_driver share. That change is the failure note
"Replica taps lagged the echo by their own delay".
