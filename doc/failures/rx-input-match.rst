rx_frontend return loss above -12 dB at slow
============================================

In rx_frontend_tb the worst S11 up to 1.6 GHz was -9.2 dB at slow and
-12.0 dB at typical after the common-gate device was widened.

Above a few hundred MHz the auxiliary amplifier's gain falls, so the input
resistance rises like a 4 to 6 nH inductance in series with 50 ohm.

A Zobel branch (about 160 ohm of res_high_po in series with a 0.8 pF MIM
capacitor) was placed at the pad. The worst S11 is now -27 dB at typical and
-17 dB at slow, at the cost of the transimpedance bandwidth (2.15 GHz at
typical, 1.5 GHz at slow_cold).
