Pull-up stack node made the rising pad current overshoot
========================================================

The steering stage of sections 5 to 7 was tried in the lane and not kept
(commit ddc90cb, failure note "Input-node cancellation failed in the lane").
The bench's figures of section 1 describe the driver as it stands.

1. Figures
----------

benches/blocks/tx_driver_tb.sp drives an isolated rising and falling step
through the driver at swing code 5: zeros, eight ones from UI 12, then
zeros, both steps launched by a rising edge of clk. It prints
tx_pad_halfway_skew_ps, the falling step's half-way point less the rising
step's, each taken from its own clock edge, and tx_step_asymmetry_ua, the
largest \|r(t) + f(t)\| from the earlier half-way point to 4 UI after it,
where r is the rising step less its low level and f the falling step less
its high level. Both are read on an ideal load (25 ohm to 0.55 V, pad
diodes cut off, suffix _ideal) and on the pad load (pad_esd and the same
25 ohm, suffix _pad). On the ideal load the skew must stay within 5 ps and
the asymmetry at or below 40 uA at every corner (finding T1).

The table below gives the figures of standalone runs of the testbench on
the schematic, with the working tree at commit 2824ab3. The last column is
the rising step's peak above its final level on the ideal load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, ideal
     - Asymmetry, ideal
     - Skew, pad
     - Asymmetry, pad
     - Rising overshoot
   * - typical
     - +1.3 ps
     - 1320 uA
     - +1.3 ps
     - 1305 uA
     - 1359 uA
   * - slow
     - -14.6 ps
     - 1085 uA
     - -14.7 ps
     - 1075 uA
     - 1080 uA
   * - slow_cold
     - +29.1 ps
     - 1500 uA
     - +29.3 ps
     - 1490 uA
     - 1220 uA
   * - fast
     - +4.4 ps
     - 1570 uA
     - +4.4 ps
     - 1551 uA
     - 1586 uA

The pad diodes change neither figure by more than 20 uA or 0.3 ps, so the
fault lies in the driver and not in its load.

2. Cause
--------

A rising step turns the pull-up half on and the pull-down half off, and a
falling step does the reverse. Each half recharges its own stack node from
its own source as it turns off, so that edge is clean at the pad, and r + f
is the charge that the pull-up half dumps into the pad as it turns on, less
the charge that the pull-down half draws from the pad as it turns on.

The pull-up's stack node (np, between the 10-unit source xsp and the
switch xwp) rests at vdd while the switch is open, because the source keeps
pushing current into it, and sits at 1.31 V while the switch conducts
(typical). When gp falls, the six enabled segments' np nodes, about 35 fF
each (30 um of source drain, the switch's source and its gate), discharge
0.49 V through the switches into the pad. About 100 fC arrives within
150 ps of the crossing, and the pad current peaks at 2.44 mA against a
final level of 1.08 mA.

The pull-down's stack node (nn) moves only between 0 and 0.24 V, and it
charges from the pad while gn rises slowly through the lvt pull-up of xgn,
so its charge is spread over about 100 ps and the falling step overshoots
by 54 uA at most.

A slower tail follows the dump. The pull-down of xgp returns the switches'
gate charge into vcp, which rises by 22 mV and recovers over several
nanoseconds. np follows vcp, and the short source (L = 0.15 um, gds/gm
about 1/7) turns that into a pull-up current 35 to 50 uA above its final
level through the first UI. At typical r + f is still 50 uA 200 ps after the crossing and 17 uA
after 700 ps, so this tail alone takes the whole 40 uA.

The skew comes from the two gate paths. At slow (hot) the pull-up turns on
late and the rising step crosses 14.6 ps after the falling one. At
slow_cold the gp path lags the gn path on both edges, the pull-down turns
off before the pull-up turns on (a plateau near -0.27 mA on the rising
step), and the falling step crosses 29.1 ps late.

3. Attempts
-----------

Three changes were tried. Each figure below comes from the testbench's
isolated-step transient run on its own with the ideal load (schematic,
2824ab3 with the change), the skew and asymmetry computed from its pad
current by the testbench's definitions. On the unchanged netlist this
reproduces the full testbench's typical figures to 0.1 uA and 0.01 ps.

.. list-table::
   :header-rows: 1

   * - Change
     - typical
     - slow
     - slow_cold
     - fast
   * - 1: vcp raised to 0.31 V (xpcp 3 um wide), np rests 0.32 V below vdd
     - -22.9 ps, 1020 uA
     - -43.0 ps, 1144 uA
     - +17.9 ps, 969 uA
     - -17.6 ps, 992 uA
   * - 2: as 1, gp pull-down of xgp widened to 4 um
     - +0.4 ps, 1090 uA
     - -13.0 ps, 928 uA
     - +39.6 ps, 2686 uA
     - +4.9 ps, 1422 uA
   * - 3: as 1, gp pull-down of xgp narrowed to 1 um
     - -74.1 ps, 1229 uA
     - -100.1 ps, 1276 uA
     - -37.2 ps, 974 uA
     - -59.3 ps, 1221 uA

A higher np level lowers the dumped charge, and a slower gp spreads it out,
but both delay the pull-up's turn-on by 20 to 100 ps, and a faster gp to
win that back raises the peak again. Every variant leaves 0.93 to 2.7 mA of
asymmetry, because the dump stays at tens of femtocoulombs, where 40 uA
held for 50 ps is 2 fC. Change 1 gives the lowest worst-case
asymmetry (1144 uA against 1570 uA) but moves the skew past 5 ps at three
corners and the rising pad current against the replica lines by 11 to
28 ps, so
none of the three was kept and spice/tx_driver.spice is unchanged. The
figures of section 1 therefore stand after this work, and the clock-to-line
delays of txd_next, txd and txd_late1 are unchanged.

4. Open
-------

Both targets stay missed. The best asymmetry on the ideal load is 969 to
1144 uA (change 1) and the best skew is the present netlist's -14.6 to
+29.1 ps. Removing the dump needs a segment whose stack nodes do not move
while its switch is open. Steering each source's current to the opposite
rail through a complementary switch does that, but by estimate it adds
about 0.5 mA for each half with balanced data, about 1 mA against the
present 1.73 mA at typical. Switching the sources' gates instead brings
back the bias-line kick of failure note "Segment switching moved the
mirror bias". Either is a change to the driver's topology and current
budget, not to its sizes. The vcp tail needs a stiffer vcp (more
decoupling or a lower-impedance diode) or a source with a higher output
resistance, whichever topology is chosen.

5. Steering output stage
------------------------

The fourth attempt changes the topology. Each segment now has a pmos source
of two segment currents (20 units of the pmos diode, about 333 uA) steered by
two pmos switches, one into the pad (xsu, 8 um) and one into vss (xsd,
6.6 um), and a constant nmos sink of one segment current through the former
cascode. No source is ever switched off. Both switch gates swing between 0 V
and vdd, gu and gd. They come from one gated bit p (nor2 of mc and enb), split
into a pass-gate copy and an inverted copy and buffered by two equal final
inverters that pull down harder than they pull up, so the switch that turns
on closes before the other opens. The dump switch is narrower because its
drain sits 0.55 V below the pad, so both switches carry equal current at the
same gate level and s holds one level in both states. A disabled bank has its
sources' gates pulled to vdd and its sinks' enable switch open. en low holds
gu high and gd low, so every enabled source runs into vss, and it pulls the
sinks' cascode gate (gn) to vss. The vcp rail is removed. The shift chain,
the muxes and the replica lines are unchanged.

The table below gives the step figures of standalone runs of the testbench
on the schematic, at commit 2824ab3 with uncommitted changes, today's netlist
(before) against the steering netlist (after). Skew is in ps and asymmetry in
uA, at swing code 5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, ideal
     - Asymmetry, ideal
     - Skew, pad
     - Asymmetry, pad
   * - typical
     - +1.3 / -0.5
     - 1320 / 247
     - +1.3 / -0.8
     - 1305 / 245
   * - slow
     - -14.6 / +1.2
     - 1085 / 339
     - -14.7 / +0.8
     - 1075 / 335
   * - slow_cold
     - +29.1 / +1.8
     - 1500 / 310
     - +29.3 / +2.1
     - 1490 / 295
   * - fast
     - +4.4 / -0.2
     - 1570 / 308
     - +4.4 / -0.7
     - 1551 / 303

The skew is within 5 ps at every corner. The asymmetry falls by a factor of
3 to 5 but stays 207 to 299 uA above its 40 uA limit. The rising
overshoot falls from 1080 to 1586 uA to 2 to 51 uA, so the source node no
longer dumps charge. The worst point now lies 14 to 39 ps after the
crossing, in one doublet around the edge, which has two parts:

* Gate feedthrough. gu couples into the pad through the pad switches' 48 um of
  gate-drain overlap. On a rising step gu falls ahead of gd, so its charge
  arrives before the crossing (a dip of about 0.26 mA at typical), while on a
  falling step gu rises after gd, so its charge arrives after the crossing.
  The make-before-break offset that keeps s still is exactly what keeps these
  two charges from cancelling.
* Plateau. While both switches conduct, the pad current sits between the
  two levels, and the time spent there differs between the edges because the
  overlap is set by different devices on each (xpi's pull-down on a rising
  step, its pull-up on a falling one).

The table below gives the other figures of the same runs, before and after.
Half-way times are the ideal-load step's, from the clock edge, rising /
falling. Supply current is the average during PRBS with en high and with en
low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad half-way, before
     - Pad half-way, after
     - Supply, before
     - Supply, after
     - Supply with en low, after
   * - typical
     - 202 / 204 ps
     - 270 / 269 ps
     - 1.73 mA
     - 3.29 mA
     - 3.09 mA
   * - slow
     - 260 / 246 ps
     - 343 / 344 ps
     - 1.70 mA
     - 3.25 mA
     - 3.03 mA
   * - slow_cold
     - 242 / 271 ps
     - 348 / 350 ps
     - 1.61 mA
     - 3.00 mA
     - 2.80 mA
   * - fast
     - 155 / 159 ps
     - 203 / 203 ps
     - 1.78 mA
     - 3.48 mA
     - 3.33 mA

Every clock-to-line delay (txd_next, txd, txd_late1 to txd_late4, rising and
falling) moves by at most 1.9 ps at every corner, since the new nor2 loads mc
as the former nor2 and nand2 did. The pad current's half-way point moves 44
to 106 ps later, so the lead of txd on the pad grows from 44 / 25 ps to
118 / 89 ps (rising / falling) at typical. The replica's lines and cells
must be retimed to it before the steering stage can serve the lane. The
extra delay is the third gate stage (nor2, split, final inverter) and the
large switch gates.

The table below gives the pad current's DC levels at swing codes 0, 5 and 7
after the change (pad at 0.8 V, high / low, in mA).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 5
     - Code 7
   * - typical
     - 0.162 / -0.185
     - 1.016 / -1.075
     - 1.319 / -1.410
   * - slow
     - 0.133 / -0.192
     - 0.976 / -1.107
     - 1.268 / -1.452
   * - slow_cold
     - 0.128 / -0.188
     - 0.813 / -1.087
     - 1.068 / -1.427
   * - fast
     - 0.184 / -0.187
     - 1.088 / -1.088
     - 1.416 / -1.427

At slow_cold the high level falls 17 to 25% short of the low one. With
vdd at 1.71 V and s at 1.39 V the pmos source has 0.32 V across it, twice
its saturation voltage in the dump state, and the shortfall in the pad state
points to the source or the pad switch leaving saturation there. An
operating point with en low at slow_cold and fast (pad at 0.45, 0.55 and
0.65 V) shows nothing floating: s is held at 1.39 and 1.28 V by the dump
switch, the sinks carry under 1 pA and the pad current is under 10 pA. The
pad-state operating point over the pad's swing was not run, so saturation
of the source, the pad switch and the sink with en high stays unchecked.
With en low the bench reads at most 0.27 uA at the pad, but for the first
two UI after en falls the pad carries up to 153 uA at slow (18 uA at
typical), while gn discharges through xgn's small pull-down.

6. Open after the fourth attempt
--------------------------------

spice/tx_driver.spice keeps the steering stage, because it beats the
former netlist on skew and asymmetry at every corner and on both loads.
These stay open:

* Asymmetry 247 to 339 uA on the ideal load, against 40 uA. The remaining
  doublet is gate feedthrough and the both-on plateau, not stored charge.
  Narrower pad switches cut the first part, but they raise s and push the
  source out of saturation. Tying the overlap on both edges to one device
  would cut the second.
* Pad half-way point 44 to 106 ps later than before, which the replica's
  timing has not yet followed.
* High level at slow_cold 0.81 mA against a low level of -1.09 mA (code 5).
* Saturation with en high over the pad's swing, unchecked.
* Supply current 3.0 to 3.5 mA while sending and 2.8 to 3.3 mA with en low,
  against 1.6 to 1.8 mA before. Starving the sources with en would recover
  most of the idle share.

7. Levels, idle current and turn-off tail
-----------------------------------------

The testbench now also holds the pad at 0.45 and 0.65 V through a 10 mohm
termination and reads the high and low levels at swing codes 0, 5 and 7, each
from steady ones and steady zeros with en held high. It prints each pair with
the high level less the low one as a percentage of the low level, and
tx_level_mismatch_pct, the largest of these. A level that cannot be measured
prints as failed, and a mismatch above 3% prints "level: check failed".

7.1 Figures
~~~~~~~~~~~

The netlist keeps the steering stage of section 5 with one change, the
pull-down of xgn widened from 1 to 4 um. The tables below give standalone
runs of the block testbench on the schematic, at commit 2824ab3 with
uncommitted changes, for the netlist of section 5 (before) and the present
one (after). The level figures hold for both, since the change does not move
any DC level, and they come from the runs of the present netlist.

The first table gives the levels with the pad held, high / low in mA and the
mismatch in percent.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad
     - Code 0
     - Code 5
     - Code 7
   * - typical
     - 0.45 V
     - 0.174 / -0.170, +2.5
     - 1.089 / -1.017, +7.1
     - 1.473 / -1.355, +8.8
   * - typical
     - 0.65 V
     - 0.177 / -0.174, +1.8
     - 1.057 / -1.034, +2.2
     - 1.414 / -1.375, +2.8
   * - slow
     - 0.45 V
     - 0.165 / -0.175, -5.3
     - 1.037 / -1.042, -0.5
     - 1.401 / -1.386, +1.1
   * - slow
     - 0.65 V
     - 0.165 / -0.179, -8.0
     - 1.003 / -1.066, -6.0
     - 1.346 / -1.417, -5.0
   * - slow_cold
     - 0.45 V
     - 0.136 / -0.174, -21.4
     - 0.886 / -1.037, -14.6
     - 1.206 / -1.379, -12.6
   * - slow_cold
     - 0.65 V
     - 0.136 / -0.176, -22.4
     - 0.845 / -1.047, -19.3
     - 1.138 / -1.395, -18.4
   * - fast
     - 0.45 V
     - 0.199 / -0.169, +17.5
     - 1.241 / -1.016, +22.2
     - 1.679 / -1.355, +24.0
   * - fast
     - 0.65 V
     - 0.201 / -0.175, +14.7
     - 1.175 / -1.042, +12.8
     - 1.565 / -1.387, +12.9

The next table gives the step figures on the ideal load and the pad current's
half-way times from the clock edge (rising / falling), before and after.

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, ideal
     - Asymmetry, ideal
     - Half-way, before
     - Half-way, after
   * - typical
     - -0.49 / -0.48 ps
     - 246.9 / 247.0 uA
     - 269.64 / 269.15 ps
     - 269.61 / 269.13 ps
   * - slow
     - +1.19 / +1.23 ps
     - 339.2 / 339.1 uA
     - 342.60 / 343.79 ps
     - 342.55 / 343.78 ps
   * - slow_cold
     - +1.83 / +1.82 ps
     - 310.0 / 310.2 uA
     - 348.36 / 350.19 ps
     - 348.36 / 350.18 ps
   * - fast
     - -0.24 / -0.23 ps
     - 307.9 / 308.3 uA
     - 203.19 / 202.95 ps
     - 203.17 / 202.94 ps

Every clock-to-line delay moves by less than 0.01 ps. The table below gives
the supply current (average during PRBS with en high, and with en low) and the
largest pad current from 300 ps to two UI after the last bit (tail), before
and after.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, en high
     - Supply, en low
     - Tail, before
     - Tail, after
   * - typical
     - 3.30 / 3.30 mA
     - 3.09 / 3.09 mA
     - 18.0 uA
     - 0.53 uA
   * - slow
     - 3.25 / 3.25 mA
     - 3.03 / 3.03 mA
     - 153 uA
     - 8.4 uA
   * - slow_cold
     - 3.00 / 3.00 mA
     - 2.80 / 2.80 mA
     - 87 uA
     - 0.77 uA
   * - fast
     - 3.48 / 3.48 mA
     - 3.33 / 3.33 mA
     - 0.21 uA
     - 0.08 uA

The wider pull-down discharges gn four times faster, so the pad current
300 ps after the last bit's UI stays below 8.4 uA. The pull-down only loads
enb, which is steady while data flows, so no data path moves. The asymmetry changes by at most 0.4 uA.

7.2 Level mismatch
~~~~~~~~~~~~~~~~~~

The level mismatch comes from the pmos mirror, not from the sinks, whose
level moves by at most 2.7% over the pad's swing. A source device alone (w = 3
um, L = 0.15 um, 20 fingers, its gate set for 333 uA at 0.6 V across it)
carries 233 uA with 0.3 V across it at slow_cold, so it sits in triode and
the diode xpd copies it only while s equals pr. The pad switch passes the pad
voltage back to s (1.390 to 1.406 V over the pad's swing at slow_cold) and the
switch replica xpdw sees vbp (0.61 V at slow_cold, 0.90 to 0.94 V at the other
corners) rather than the pad, so each corner and pad voltage lands on a
different ratio.

A variant was simulated with long devices in both mirrors: sources and the
pmos diode w = 10 um, L = 0.5 um (20 and 3 fingers), sinks and the ib diode
L = 0.5 um, enable devices split into 1.2 um fingers at the replicas' width,
cascodes and their replicas L = 0.3 um (16 um and 4.8 um), an nmos beside xgpp
to pass vbp (it falls to 0.47 V at slow_cold), xnrc at L = 0.5 um and one
finger of xncn. A DC operating-point deck of the bias section and the four
banks on the schematic, with the pad forced, put the code-5 mismatch within
1.7% at typical, fast and slow_cold over 0.45 to 0.65 V, and at 4.3% at slow
with the pad at 0.45 V, where vcn (1.34 V) leaves the cascode out of
saturation. Standalone runs of the block testbench on the schematic (2824ab3
with uncommitted changes and the variant applied, typical and slow_cold)
showed two faults:

* The cascodes' gate area (about 330 fF, against 41 fF before) is charged
  from vcn when en_main rises, by estimate a 0.1 V step on vcn, and vcn, vbp
  and the large source gates then settle over tens of nanoseconds. The
  levels were still off by up to 30% (typical) and 51% (slow_cold) in the
  first level span.
* The falling half-way time moved 4.0 ps later at typical and 4.6 ps at
  slow_cold, past the 3 ps the replica's retiming allows, most likely through
  the larger source drains on s and cascode drains on the pad. The
  asymmetry rose to 254 uA at typical.

The variant was therefore left out. A stiff buffer on vbp and vcn, or source
gates held by a low-impedance bias line, is needed before long mirrors can
be used.

7.3 Idle current
~~~~~~~~~~~~~~~~

Two ways of starving the sources with en low were considered. The figures
below come from a standalone run of the block testbench at typical on the
schematic (2824ab3 with uncommitted changes and the gating applied). Holding
gd high with en low, through a split inverter whose pull-up is gated by enb,
opens both steering switches, so s rises to vdd and the sources stop. The idle
supply fell from 3.09 to 0.92 mA at typical. When en_main rises, s falls by
0.3 to 0.5 V and couples into the source gates through the sources' gate-drain
overlap, and the gates sit behind 0.42 um pass devices on vbp. The high level
then stayed 46 to 74% above the low one through the 24 ns level run, and the
isolated step read 1.457 mA high against 1.103 mA before, a skew of 8.7 ps and
an asymmetry of 436 uA. With the long sources of 7.2 and the same gating, the
gates were 37 to 52 mV below vbp about 2 ns after en_main rose (typical).
Pulling the source gates to vdd through the bank enable recharges the whole
gate from vbp at every enable edge, a larger disturbance of the same bias
line, so it was not simulated. The gating was left out, and the idle current
stays at 2.8 to 3.3 mA.

7.4 Open
~~~~~~~~

* The level mismatch exceeds 3% at every corner, at most +8.8% at typical,
  -8.0% at slow, -22.4% at slow_cold and +24.0% at fast.
* The supply current with en low is 2.8 to 3.3 mA.
* Asymmetry of 247 to 339 uA on the ideal load, against 40 uA (section 6).
