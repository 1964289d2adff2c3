Segment switching moved the mirror bias
=======================================

In the first transient of benches/blocks/tx_driver_tb.sp at typical, the pad
current for a one started at 1.5 mA and settled to 1.25 mA, and a zero gave
-1.19 mA, against 0.99 mA and -1.01 mA in the DC sweep.

Each segment is gated, so its current source falls into triode whenever its
switch opens. The L=0.5 um sources (640 um of PMOS width) traded their channel
charge with the bias lines at every edge, and the bank enables had put a
transmission gate between each bank's gate and the decoupling capacitor, so
the bias settled to a level that followed the data.

The sources were shortened to L=0.15 um, which cuts their gate charge about
tenfold, and their gates were tied straight to the decoupled bias lines. The
bank enable became a switch in series with each source. The one and zero now
hold at 1.05 mA and -1.04 mA.
