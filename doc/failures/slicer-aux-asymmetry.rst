Offset from unequal aux gate nodes
==================================

After the threshold DAC was made single-sided, slicer_tb.sp at typical gave
an offset of 7.2 mV at trim 16 and threshold 32, against 0.1 mV before.

The kickback from the aux pair dips na and nb by tens of mV at each rising
edge of clk. nb carries the drains of the PMOS sources and the steering
switches while na carried none, and na returned to ref through 5.8 kohm
against 13 kohm on nb, so the two dips differed.

xresa was made equal to xresb and a MIM capacitor of 12 x 12 um was placed
between na and nb, which holds their difference through the evaluation. The
offset fell to 3.2 mV, of which 1.3 mV is the DC error of the DAC sources.
