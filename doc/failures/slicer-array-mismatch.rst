Arrayed DAC devices shared one mismatch draw
============================================

The first mismatch run of the slicer sign-off bench at the fast corner
(``signoff sim signoff/winbidi.toml slicer --corner fast --samples 2``,
schematic) missed the threshold step rows in both samples, and in sample 2
the trim search ran out of range. The results are listed below.

======  =====================  =========  ===============  ==================
Sample  Untrimmed offset (mV)  Trim code  Offset after     Threshold step
        (first decision)                  trim (mV)        (mV)
======  =====================  =========  ===============  ==================
1       11.5                   13         1.7              up to 11.95
2       above 51.2             0          6.3              down to -4.55
======  =====================  =========  ===============  ==================

In sample 2 the trim search ended at code 0 with the offset still positive,
and in both samples the worst step was at code 32, where every bit of the
threshold DAC changes.

The kit's transistor models scale their mismatch by 1/sqrt(w x l x mult).
Every arrayed device of the slicer gave only m, which ngspice applies as a
device multiplier but never passes to the model's mult. All m units of an
array therefore took one draw, and the 32-unit sink of thr5 carried the
mismatch of a single unit on its whole current, about sqrt(32) times what 32
separate units give. The DAC sources, the reference units and the bias diode
were overstated in the same way.

Every device in spice/slicer.spice with m above 1 now also carries mult equal
to m. No size was changed. The same two samples
(``--samples 2``, schematic) then gave trim codes 9 and 10, offsets after trim
of 0.1 and 0.3 mV, and threshold steps from 1.3 to 5.3 mV. The step of 5.3 mV
in sample 1 is above the 5 mV limit. The step row is judged at the nominal
point, where the fast corner gives 3.2 mV, so the spread over the 30 samples is
recorded with the sign-off runs.
