Start-up pull-up has no valid ss model
======================================

The bias testbench (benches/blocks/bias_tb.sp) stopped before its operating
point at the slow and slow_cold corners with a fatal BSIM4 parameter check
(Pclm negative) on the start-up pull-up, a pfet_01v8 of W=0.42 L=20 um.

The kit's ss parameters for that length bin give a negative Pclm, which
ngspice rejects, so no analysis runs at either slow corner.

The pull-up was shortened to L=10 um, whose bin passes at every corner and
still limits the always-on current to about 1 uA.
