Threshold step grew toward the low codes
========================================

In slicer_tb.sp at typical, the threshold step was 5.2 mV between codes 0
and 1 and 4.0 mV near code 32, above the 5 mV limit before any corner spread.

Both aux gates were centred on ref, while the input pair's common mode moved
by half of the threshold with inp. The two pairs then had different overdrive
at the switching point, so the aux pair's effect per mV changed with the
code.

The inp-side aux gate is now a filtered copy of ref and the DAC moves only the
ref-side gate (nb). At the switching point (inp = nb) the aux pair is the
mirror image of the input pair, so the threshold equals nb - ref for any pair
law.
