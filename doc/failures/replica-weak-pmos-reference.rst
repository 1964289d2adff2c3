Tap reference PMOS in triode
============================

With the gates connected, the same operating point at the typical corner
showed the tap reference node vpl at 0.23 V, so the 25 uA slices under it
ran in triode and delivered about 107 uA in place of 150 uA.

A pfet_01v8 of 10/1 um carries only about 100 uA even at 1.57 V of gate
drive, and the diode pulled its gate down until the slices gave way.

The reference diode and the tap sources are now pfet_01v8_lvt of L = 0.5 um at
48 um per 150 uA, which holds vpl near 1.17 V.
