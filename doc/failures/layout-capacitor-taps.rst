.. ==============================================================================
.. layout-capacitor-taps.rst  quiet rail capacitors too far from a tap
.. ==============================================================================

Quiet rail capacitors too far from a tap
========================================

The quiet rails' MOS capacitors were first drawn as 70 devices of 100 by
10 um (the widest model bin), one tap ring around each array. Magic's rules
reported LU.2 (N-diffusion more than 15 um from a P-tap) 87 times, since the
middle of a 100 um tall source strip lies 50 um from the ring.

The arrays are now eight rows of 25 by 10 um devices (120 for xcqa, 160 for
xcql), with a substrate tap strip between rows, so that no diffusion lies
more than about 14 um from a tap. The gate area and L are as before. The
schematic holds the same devices with m, and the merged extraction
(tools/merge_parallel.py) holds each array as one instance, so the lane does
not pay for the 280 fingers.
