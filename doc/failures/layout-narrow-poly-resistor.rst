.. ==============================================================================
.. layout-narrow-poly-resistor.rst  0.35 um poly resistor refused by Magic
.. ==============================================================================

Narrow poly resistor refused by Magic
=====================================

The first rx_frontend layout drew xrbias as the schematic had it, a
res_high_po of 0.35 by 0.5 um. Magic's rules in the drc check reported
P+poly.1a (xhrpoly width under 0.35 um) at the body's top edge. The kit's own
Magic generator cell for the same size, written to GDS and read back, gave
the same marker, while a 0.69 um wide resistor of the same drawing passed.

xrbias is now 0.69 by 1.99 um. Its resistance is 1462.9 ohm at typical
against 1460.8 ohm for the 0.35 by 0.5 um device (standalone ngspice op on
the kit's models), so the pg coupling corner is unchanged.
