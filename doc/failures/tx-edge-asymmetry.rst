Pull-up stack node made the rising pad current overshoot
========================================================

benches/blocks/tx_driver_tb.sp drives an isolated rising and falling step
through the driver at swing code 5. It prints tx_pad_halfway_skew_ps, the
falling step's half-way point less the rising step's, and
tx_step_asymmetry_ua, the largest \|r(t) + f(t)\| of the two steps (each
less its starting level) from the earlier half-way point to 4 UI after it.
On the ideal load (25 ohm to 0.55 V, suffix _ideal) the skew must stay
within 5 ps and the asymmetry at or below 40 uA at every corner (finding
T1). The table gives standalone runs on the schematic at commit 2824ab3, for
the driver as it stands and, with uncommitted changes, for the steering
stage of section 3. Overshoot is the rising step's peak above its final
level. The pad load moves the driver's figures by no more than 20 uA or 0.3
ps.

===========  ==========  ==========  ==========  ==============  ===================
Corner       Skew        Asymmetry   Overshoot   Skew, steering  Asymmetry, steering
===========  ==========  ==========  ==========  ==============  ===================
typical      +1.3 ps     1320 uA     1359 uA     -0.5 ps         247 uA
slow         -14.6 ps    1085 uA     1080 uA     +1.2 ps         339 uA
slow_cold    +29.1 ps    1500 uA     1220 uA     +1.8 ps         310 uA
fast         +4.4 ps     1570 uA     1586 uA     -0.2 ps         308 uA
===========  ==========  ==========  ==========  ==============  ===================

1. Cause
--------

The pull-up's stack node np, between the source xsp and the switch xwp,
rests at vdd while the switch is open and at 1.31 V while it conducts
(typical). When gp falls, the six enabled segments' np nodes (about 35 fF
each) dump about 100 fC into the pad within 150 ps of the crossing. The
pull-down's stack node moves only between 0 and 0.24 V, so the falling step
overshoots by 54 uA at most. The gate charge returned into vcp also lifts it
by 22 mV, which holds the pull-up 35 to 50 uA above its final level through
the first UI. The skew comes from the gate paths, with the pull-up late at
slow (hot) and the gp path behind the gn path on both edges at slow_cold.

2. Sizing attempts
------------------

Each change ran as the isolated step on the ideal load (standalone,
schematic, 2824ab3 with the change).

1. vcp raised to 0.31 V, so np rests 0.32 V below vdd, gave 969 to 1144 uA
   of asymmetry and a skew of -43.0 to +17.9 ps.
2. As 1, with the gp pull-down of xgp widened to 4 um, gave 928 to 2686 uA
   and -13.0 to +39.6 ps.
3. As 1, with that pull-down narrowed to 1 um, gave 974 to 1276 uA and
   -100.1 to -37.2 ps.

A higher np level lowers the dump and a slower gp spreads it, but both
delay the pull-up by 20 to 100 ps, and the dump stays at tens of
femtocoulombs, where 40 uA for 50 ps is 2 fC. None was kept.

3. Steering output stage
------------------------

The fourth attempt kept every source on. A pmos source of two segment
currents was steered into the pad or into vss by two pmos switches, with a
constant nmos sink of one segment current. The skew fell within 2 ps and the
overshoot to 2 to 51 uA, but a doublet of 247 to 339 uA stayed, from gate
feedthrough through the pad switches' overlap and a both-on plateau of
unequal length on the two edges. The pad current moved 44 to 106 ps later,
the supply current rose from 1.61 to 1.78 mA to 3.0 to 3.5 mA, and the high
and low levels parted by up to +8.8, -8.0, -22.4 and +24.0% at typical,
slow, slow_cold and fast (tx_level_mismatch_pct), because the mirror's ratio
was set open loop while the short sources follow their drain voltage. The
stage went into the input-node attempt at ddc90cb and was not kept with it
(failure note "Input-node cancellation failed in the lane"). Its later
regulated reference is in the failure note "Replica's rising and falling
bits crossed echo apart".
