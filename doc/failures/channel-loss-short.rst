.. ==============================================================================
.. channel-loss-short.rst  first ladder values fell short of 4 dB
.. ==============================================================================

First ladder values fell short of 4 dB
======================================

A first scan of the model with a DC resistance of 0.5 to 0.7 ohm/mm and a
lossless impedance of 38 to 42 ohm gave 2.6 to 3.6 dB at 800 MHz, where 4.0
to 4.5 dB was wanted, and abs(Zc) of 52 to 62 ohm.

The skin cells add their inner inductance to the arm, so the series
resistance came to only 0.6 to 0.7 times the reactance at 800 MHz.

The DC resistance, the lossless impedance and the coupling were solved
together in the model for 4.2 dB, 50 ohm and -27.3 dB NEXT, which gave
0.725 ohm/mm and 30 ohm.
