Offset beyond the trim reach in a mismatch sample
=================================================

In the slicer sign-off bench at the typical corner
(``signoff sim signoff/winbidi.toml slicer --corner typical``, 30 samples,
schematic), sample 28 missed the offset row. Its untrimmed offset was 49.9 mV
on the first decision, the trim search ended at code 0, and 11.3 mV was left
after trim against the 10 mV limit. The run at the fast corner
(``--corner fast``, 30 samples, schematic) missed the row in samples 28 and
20, with 18.5 mV at code 0 and 11.9 mV at code 31. Sample 20 at slow_cold,
sample 28 at slow and sample 10 at fast also ran out of trim, and stayed
under 10 mV.

Over the 30 samples the untrimmed offset has a standard deviation of 18 to
19 mV at typical, slow and slow_cold, and more at fast, where several samples
lie beyond the bench's 51.2 mV search window. The trim reaches 40 to 56 mV on
each side, so a few percent of slicers are beyond it. An operating point of the
same 30 typical samples at trim 16 and threshold 32 splits the offset as
follows.

============================================  ==============
Term                                          Std. dev. (mV)
============================================  ==============
Input pair threshold difference (xin, xrf)    10.3
Aux pair threshold difference (xauxa, xauxb)  7.5
DAC error on nb against na                    9.2
============================================  ==============

The input and aux pairs take the kit's full mismatch of a 4 um by 0.15 um
device (about 7 mV each). The DAC error holds the PMOS half-scale source
xsrcb against its reference xpdiode, which run at low overdrive for headroom,
and the NMOS sinks. Its split between them was not simulated. The latch makes
up the rest.

No change was made. Each of the three terms would have to shrink, which
takes about four times the gate area in both pairs (more input and kickback
capacitance and a slower decision) and in the PMOS mirror, or a trim reach
of about 60 mV a side, which the specification's trim of about 40 mV does
not describe. Either one needs the lane to be run again.

Both terms on the DAC side were later cut without touching the pairs: a
trim unit of 1.08 threshold units and a half-scale PMOS reference, after
which every one of the 120 samples ends within 4.5 mV and the lane carries
PRBS without error at every corner (failure note slicer-offset-attempts).
The trim now reaches 49 to 69 mV a side.
