Threshold step at the major carries under mismatch
==================================================

The threshold DAC meets its step rows at the nominal point of every corner,
but not in the mismatch samples of the slicer sign-off bench
(``signoff sim signoff/winbidi.toml slicer --corner NAME``, 30 samples,
schematic, with mult set on the arrayed devices). The samples that miss are
counted below.

=========  ===================  ===================  ====================
Corner     Largest step (mV)    Smallest step (mV)   Samples above 5 mV /
                                                     below 0 mV
=========  ===================  ===================  ====================
typical    9.45                 -2.65                13 / 3
slow       9.75                 -1.65                18 / 3
slow_cold  10.55                -3.05                15 / 5
fast       9.05                 -3.45                10 / 6
=========  ===================  ===================  ====================

Every step that left the bench's 6.4 mV search window was at a major carry
of the binary-weighted DAC, where the lower bits hand over to one higher bit.
Over the four runs these were code 32 (34 times), 16 (18), 8 (7), 56 (2) and
48 (1).

Each threshold unit is a sink of w = 0.42 um and l = 2 um at about 0.27 uA.
The kit gives it a threshold mismatch of about 3.7 mV, or roughly 7% of its
current in moderate inversion. The step at code 32 compares the 32 units of
thr5 with the 31 units of thr0 to thr4, so its error is about 7% x sqrt(63)
of one step, or about 2 mV rms on the nominal 3.5 mV step. Steps of 5 mV and
0 mV are therefore each less than one standard deviation away.

No change was made. The step rows of the specification are judged at the
nominal point, where the steps lie between 2.9 mV (fast) and 4.1 mV (slow). To
hold the 5 mV limit in every sample, the error at the major carries must fall
below about 0.5 mV rms. That takes either about 16 times the area in every
threshold unit and in the bias diode, or a thermometer-coded upper part of
the DAC, and either one changes the loading of nb and needs the lane to be
run again.
