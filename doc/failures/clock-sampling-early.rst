Slicers sampled the far data about 85 ps before the eye centre
==============================================================

1. Observation
--------------

The forwarded clock reaches the receiving pad half a UI after the far data's
pad crossing, and clock_buffer's delay then places the slicers' clock edges.
In the model bench's step runs (schematic), the far pulse response at the
slicer input (sum - ref) peaked 175 to 190 ps after the sampling instant at
every corner, and the centre of its half-maximum window lay about 85 ps after
it. The figures below are times after the far launch.

========== ============== ================== ========== ====================
Corner     Sampling (ps)  Half-maximum (ps)  Peak (ps)  Centre - sampling
========== ============== ================== ========== ====================
typical    889            655 to 1295        1070       +86 ps
slow       989            770 to 1440        1165       +116 ps
slow_cold  976            745 to 1405        1150       +99 ps
fast       809            565 to 1190        1000       +69 ps
========== ============== ================== ========== ====================

Resampling the waveforms of a standalone lane run at typical (schematic)
50 ps later than the slicers' edges opened the eye from 93 mV to 120 mV.

2. Cause
--------

The buffer was sized so that its delay (64 to 94 ps over the corners in the
lane) matched the front end's pad-to-sum step delay. That matches the
50% crossing of a step, but the channel's dispersion spreads a single bit,
so the centre of the far pulse at the slicer input lies later than the step
crossing plus half a UI.

3. Fix
------

A pair of current-starved stages from ib was added to each path of
clock_buffer, after xs1 in the true path and after the pass gate in the
complement path. The stages of a pair (6/3 um at m = 14, 12/6 um at m = 23)
carry the same load per unit of starving current, so their rise and fall
asymmetries cancel. xs1 was raised from m = 32 to m = 60 to keep the clk and
clkb crossings aligned now that x1 drives the light input of xa1.

The target is the buffer delay that puts the slicers' edges on the centre of
the half-maximum window: the lane's buffer delay plus the centre's offset in
the table above. The centre was chosen over the pulse peak because it is
the eye's horizontal centre. The delay was then set about 8 ps past the
target at typical, which is near the middle of the corner spread and lies
toward the peak, where the vertical opening is larger. clock_buffer_tb
prints the target and the difference (tracking) at the corner's own supply.
Its loads were reduced from 40 fF to 25 fF, one slicer clock input and its
wire, as lane_end connects them. With that load the bench's delays before
the fix came within 2 ps of the lane's.

4. Results
----------

benches/blocks/clock_buffer_tb.sp was run at the four corners (schematic,
50 uA into ib, 50 ps input edges through 50 ohm). The table gives the
figures at each corner's own supply before and after the fix. Duty-cycle
error is the high time of clk and of clkb less 625 ps, skew is the rise of
clk less the fall of clkb, and the supply slope is the change of the clk
delay for the corner supply moved by 30 mV each way.

=============================== ========= ========= ========= =========
Figure                          typical   slow      slow_cold fast
=============================== ========= ========= ========= =========
Supply (V)                      1.80      1.71      1.71      1.89
Target delay (ps)               164       209       193       132
clk delay before (ps)           78.7      93.8      96.0      64.8
clk delay after (ps)            171.8     198.8     213.1     146.0
clkb delay after (ps)           170.8     198.6     207.6     145.4
Delay less target after (ps)    +7.8      -10.2     +20.1     +14.0
Duty error before, clk/clkb     5.3/-0.5  6.9/3.1   12.5/0.0  1.6/-7.1
Duty error after, clk/clkb      5.3/-0.6  4.1/1.2   3.6/-6.0  7.5/-2.4
Skew before (ps)                0.4       -6.0      -2.3      7.9
Skew after (ps)                 1.0       0.2       5.4       0.6
Supply current before (uA)      287       282       267       292
Supply current after (uA)       491       479       450       506
Supply slope after (ps/mV)      -0.11     -0.15     -0.21     -0.07
=============================== ========= ========= ========= =========

Over 1.71 to 1.89 V at every corner the duty-cycle error stays within 7.5 ps
and the skew within 5.4 ps after the fix. Before the fix the slope was -0.04
to -0.09 ps/mV.

The lane bench was then run standalone at typical and slow_cold with the new
buffer (schematic), on the codes that the logic found on each corner's model.
The lane now places end B by the echo's half-way crossing at sum, so end A's
own transitions still land on its sampling instants. The eye height rose
from 59.2 to 81.8 mV at typical against a run with the old buffer that also
took its codes from the logic. At slow_cold it was +36.4 mV, against -64.1 mV
in a run with the old buffer on codes from the earlier step-run fit. Both
slow_cold runs still made bit errors (16 and 19), because the eye's centre
sits 50 to 60 mV below the slicers' trimmed zero with both ends on. The lane runs of the clean-clone CI run give the figures at every
corner in the README.
