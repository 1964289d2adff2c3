Slicer with regular-threshold pairs erred in the lane at slow
=============================================================

The slicer's offset was sized by mismatch (finding K5): the DAC's sink and
source units four times larger in area, and the input and auxiliary pairs
changed from lvt nfets 4 um by 0.15 um to regular nfets 8 um by 0.3 um,
with a narrower tail (3 um) and larger regeneration devices (5 um by
0.3 um). On the slicer bench (30 fixed-seed samples, standalone,
schematic) the trimmed offset was at most 3.3, 2.7, 3.1 and 2.3 mV at
typical, slow, slow_cold and fast, with the untrimmed offset's sigma at 6.9,
6.6, 6.9 and 7.3 mV against a trim reach of 41 to 54 mV, and the trim and
threshold rows were met.

In the lane (signoff run of the working tree with the quiet rails,
schematic) end A's slicers returned a one on three samples at slow where
sum - ref stood at -82 to -105 mV at the clock edge, and q held that level
through the whole next UI, so prbs_errors read 3. The lane's sum and ref sit
near 1.03 V at slow, below the slicer bench's common mode of 1.16 V (vdd
less 0.55 V), and the regular-threshold pair has less overdrive there than
the lvt pair it replaced. The cause was not isolated further.

The change was not kept, since prbs_errors is a met row. The slicer's
netlist is the one before this attempt, and slicer_offset_trimmed stays in
signoff/pending. A next attempt keeps the lvt pair at a larger area, or
checks the slicer bench at the lane's own common mode at every corner.
