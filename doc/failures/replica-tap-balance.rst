Replica taps sourced less than they sank
========================================

With en high, every end moved sum against ref by 16 mV (fast) to 47 mV
(slow_cold) from its idle level, nearly the same at gain codes 0 and 31. The
lane read that shift as residual echo, and at slow_cold it took 40 mV from
the eye. The step runs of the clean-clone CI run at 372c95e showed it as the
mean of the settled one and zero levels (schematic).

Operating points of one end with static data (build/x, not committed) traced
it to the tap cells. At typical the fixed cell sourced 346 uA and sank
418 uA, against 378 uA nominal, for three reasons:

- The cells' current sources used fingers of other widths than the
  reference diodes (0.77 to 6.2 um against 6 um in the pmos, 1 to 8 um
  against 4 um in the nmos), which fall in other model bins.
- The pmos copy that feeds the nmos reference (xmpn) has its drain at vnl,
  0.25 V above the diode's, so at L = 0.5 um it carried 9% more than the
  pmos diode.
- The pmos data switch, 3k um wide, dropped 0.57 V at typical. At slow_cold
  it left the pmos source 0.26 V, at the edge of saturation, and the sourced
  current fell 25% short.

The sources are now fingers of exactly the diodes' widths (6 um pmos, 1.5 um
nmos, eight to a reference, with the two lowest gain bits and the lowest post
bit at three quarters of a finger), and xmpn has 7 of the diode's 8 fingers.
The taps' steps moved with the fingers: the fixed tap is 0.394 of I_tx and the
gain step 0.0141 of I_tx before the 7/8 scaling.

Widening the pmos switches (data switch 5k um, code switch 12k um, main data
inverter 14/7 um) was tried as well. It took another 5 mV off the slow_cold
offset, but it slowed the replica's falling edge, and the step-run code fit
at typical rose from 41 to 63 mV of peak residual (standalone lane bench,
schematic). It was taken out again.

Operating points after the change (same deck, static data, gain 0, 16 and
31, schematic): the mean of the one and zero levels lies 4.7 to 5.6 mV below
the idle level at typical, 6.9 to 8.3 mV at slow and 6.9 to 8.1 mV at fast,
against 14 to 23 mV before. At slow_cold it is still 24 to 27 mV below at
every gain code. Sourced and sunk currents differ by 11% there, because the
pmos sources keep only 0.26 V of drain voltage at ss and -40 °C, and the front
end adds its own part: it turns the pad's nearly symmetric -36 and +35 mV into
-292 and +251 mV at sum, so it compresses on one side. Both are listed in
signoff/pending.
