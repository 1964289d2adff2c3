Slicer sizing for its offset spread
===================================

The untrimmed offset of the slicer spread 18 to 19 mV rms over the 30
samples, against a trim reach of 40 to 56 mV a side (failure note "Offset
beyond the trim reach in a mismatch sample"). Each transistor was shifted by
one standard deviation of the kit's threshold mismatch in turn, and the
first-decision offset at trim 16 and threshold 32 was searched again. The
largest shares are listed below (schematic, typical and fast).

===============================================  =========  =========
Devices                                          typical    fast
                                                 (mV rms)   (mV rms)
===============================================  =========  =========
Latch NFETs (xlnp, xlnn)                         11.7       44.3
Input pair (xin, xrf)                            10.0       10.0
Aux pair (xauxa, xauxb)                          10.0       10.0
PMOS reference diode (xpdiode)                   11.1       10.7
Threshold and trim reference units               6.0        6.1
PMOS source on nb (xsrcb)                        4.7        4.6
Steered sinks                                    2.6        2.7
All devices, root sum of squares                 22.9       48.6
===============================================  =========  =========

The latch NFETs reach the input divided by the gain of the pairs before the
latch fires. With a 10 um tail the pairs ran at a large overdrive, and at
fast (1.43 V common mode) that gain was about 0.27. The sized design met the
slicer rows but erred in the lane at slow and was not kept (failure note
"Slicer with regular-threshold pairs erred in the lane at slow"). The
attempts that failed on the way are recorded here.

First attempt. All four pair devices were made nfet_01v8_lvt of 16 x 0.3 um
with a 2 um or 4 um tail. The pairs then gave 3.5 mV rms each, but
slicer_tb.sp at slow_cold did not resolve 5 mV in time, and the input
capacitance rose from 2.8 and 5.8 fF (clk low and high) to 13.7 and 41.6 fF.
The regular nfet_01v8 matches better per area than the lvt device at l = 0.3
um (about 4.1 against 5.5 mV um), so the pairs became regular devices of 8 x
0.3 um with a 3 um tail. They resolve at slow_cold with 7 and 21 fF of input
capacitance.

Second attempt. The aux pair was made 16 x 0.6 um (the input pair's W/L at
four times its area), since it does not load the front end. Clocked
decisions at slow_cold after three decisions at +20 mV and at -20 mV then
had their thresholds at -19.4 and -29.5 mV, against -6.5 mV for a first
decision. The larger gate charge kicks na and nb, which recover through
their 13 kohm resistors over several cycles. The aux pair was kept a copy of
the input pair.

Third attempt. The latch NFETs were made 6 x 0.3 um with the 1 um precharge
devices. The clocked thresholds after the two histories were -33.1 and +12.2
mV at slow_cold. With the precharge of outp and outn at 1.5 um and latch
NFETs of 5 x 0.3 um they are -2.2 and -1.5 mV, and with that latch on 1 um
precharge devices they are -17.1 and +12.7 mV.

Fourth attempt. The DAC units became 0.84 x 4 um (trim units 0.84 x 4.8 um),
the reference was raised to half scale for a 1:1 PMOS mirror, and the PMOS
devices became 16 x 5.6 um. The slicer sign-off bench at fast (30 samples,
schematic) met the offset row with 2.3 mV, but threshold_high was 89.8 mV
against the 90 mV limit. The threshold range at fast (high plus low) fell
from 191 to 182 mV. xresa and xresb were lengthened from 19.2 to 20.6 um,
which gives 97.1 and 100.1 mV.

Fifth attempt. slicer_tb.sp at slow_cold did not resolve its 1 mV overdrive,
which alternates about the offset of a first decision. The clocked threshold
lay 1.5 mV below that offset. A first decision depends on how the two aux
gates recover from the previous kickback, and nb carries the drains of the
larger PMOS source and of the switches, which na does not. xcapa was raised
from 8 x 8 to 9 x 9 um. The first-decision offset then lies within 0.1 mV
(slow_cold) to 0.7 mV (fast) of the clocked thresholds, and 1 mV resolves in
623 ps at slow_cold.

Sixth attempt. The runs of the sign-off bench with the sized slicer took
more CPU than before at slow, slow_cold and fast. Nominal runs, counted in
Newton iterations so that the machine's load does not enter, gave the
figures below (thousands of iterations a run).

=========  ===========  ============  ==============
Corner     Old slicer   Sized slicer  Sized slicer,
                                      new nodesets
=========  ===========  ============  ==============
typical    96.4         89.7          80.6
slow       99.1         117.6         77.5
slow_cold  90.5         142.2         78.7
fast       126.1        140.7         83.8
=========  ===========  ============  ==============

The operating point before each decision fell back to gmin stepping in 225
to 259 of the 277 operating points at slow, slow_cold and fast. The old
slicer did so in 258 at fast and in 20 to 85 at the other corners. Nodesets
for the latch nodes at their clk-low values, for na, nb and nd at the input
level and for ib were added to benches/slicer.sp, and no operating point of
the nominal runs needs gmin stepping now. The same nodesets on the old
slicer send it back to gmin stepping at typical, slow and slow_cold, so the
convergence of this deck stays sensitive to small changes and should be
checked by counting "Starting dynamic gmin" in the run logs after any change
to the slicer.

With these changes the slicer sign-off bench (30 samples, schematic) gives
an untrimmed offset of 6.9, 6.6, 6.9 and 7.3 mV rms at typical, slow,
slow_cold and fast, against a nominal trim reach of 47.7, 53.6, 50.9 and
41.4 mV on the smaller side, and at most 3.5 mV after trim. Over the 124
runs no operating point needs gmin stepping except at fast, where 2,858 do
against 7,824 before. The costs stay open. The input capacitance at inp is
7.4 and 21.1 fF with clk low and high at typical (2.8 and 5.8 fF before),
the supply current in slicer_tb.sp is 212 uA at typical (147 uA before), and
at a 0.9 V common mode at slow_cold a 5 mV overdrive takes 630 ps against
358 ps before. The lane ran on the sized slicer once, in the signoff run of
the failure note "Slicer with regular-threshold pairs erred in the lane at
slow".

None of these sizes or nodesets is in spice/slicer.spice or
benches/slicer.sp now: the sized slicer erred in the lane at slow and was
not kept.