.. ==============================================================================
.. lane-ground-inductance-slicer.rst  bit errors at slow_cold with ground inductance
.. ==============================================================================

Lane with ground inductance made bit errors at slow_cold after the slicer resize
================================================================================

1. Observation
--------------

With 0.25 nH and 50 mohm in both vdd and vss of each end and the 15 other
lanes switching together, on the lane testbench's phase and the codes of the
datasheet's section 2.8, the lane made bit errors at slow_cold at both ends
with the slicer resized for the offset tail (failure note "Slicer offset past
the trim's reach at slow_cold"). The same package and corner gave no error
with the slicer before the resize, and the eyes at the slicer input at the
clock edge were the same with both slicers. On the lane testbench's own
package, with its ideal ground, the resized slicer made no error at any
corner.

2. Cause
--------

The recorded sum, ref and clocks of that run, replayed into the two slicers
alone, give the same errors. End A's error is a one decided as zero at a
threshold set by trims found for the old slicer; it goes when the trims are
moved to put the resized slicer's threshold where the old one's was. End B's
are isolated zeros decided as ones; they stay with the trims moved, and the
old slicer decides them right. The resized slicer samples later than the old
one: on a recorded input at slow it decided an isolated zero right only with
its clock a few ps earlier than in the lane, where the old slicer stayed
right with its clock tens of ps later.

These were standalone lane runs and slicer replays (transistor level),
outside CI and with no bench of their own in the project; they were not run
again for this note, and the project's documents give none of their figures.

3. Fix
------

None yet. The lane is not run with ground inductance in CI, and no limit of
the specification is missed by it. Section 1.3 of the datasheet says that
the lane made bit errors at slow_cold on that package.
