.. ==============================================================================
.. lane-extracted-slow-cold.rst  slow_cold eye lost on the extracted front end
.. ==============================================================================

slow_cold eye lost on the extracted front end
=============================================

The first lane run on the extracted front end (signoff run of winbidi.toml,
spec checks only, at commit a66ae69 with the layout as drawn there) made no
error at typical, slow and fast, but 3 errors from end A to end B in 133 bits
at slow_cold, where eye_height fell to 19.2 mV at end B and 71.0 mV at end A
(50.3 mV at end B on the schematic in the clean-clone CI run at 0279c8b).
The eye at end B was lopsided: its ones sat at 68.6 mV on average and its
zeros at -183.9 mV, with the ones' lowest at -4.5 mV.

The input sink xmsk was 24 units of the constant-gm ib, 0.77 mA at
slow_cold, while the echo and the far end's current reach 0.9 mA into the
pad, so a one cut the common-gate device off (frontend bench on the
extraction: compression_high_pct 90.3% at slow_cold). The schematic run had
met the row by 0.3 mV, and the extraction's wiring (130.7 fF on in, 75.6 fF
on g2, 69.4 fF on sum against the 16 fF estimated) took the rest.

The sink is now 32 units (xmskr 4, still an eighth), and xr2 and the
reference string are 4.86 um long in place of 6.9 um (345 ohm in place of
464 ohm), so that sum and ref keep their levels (1.307 V against 1.311 V at
slow_cold). On the extracted frontend bench compression_high_pct fell to
2.2% at slow_cold and compression_low_pct to 4.8% at slow (13.1% before),
while the transimpedance fell from 490 to 371 ohm at slow_cold. A sink of
40 units with 3.62 um resistors compressed by at most 2.0% but cost 39% of
the transimpedance, and was not taken.
