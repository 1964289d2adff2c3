Model eye against the transistors' eye
======================================

The model's eye height on the lane's own bits, neighbours' bits included,
must lie within 20% of the transistors' at every corner. Three lane runs on
the canceller's successive versions (schematic) missed it, each at slow_cold
worst. The figures are the error at typical, slow, slow_cold and fast.

First attempt. With the pulse taken as the mean of the two edges and no
neighbour crosstalk in the comparison (CI run at 26505c3) the model stood
111.7, 92.8, 527.8 and 81.2% above the transistors.

Second attempt. With rising and falling steps kept apart, the taps measured
about the fitted codes and the neighbours' crosstalk added (CI run at
829c0c6) the error fell to 16.9, 40.7, 227.6 and 8.9%.

Third attempt. With the driver's lines leading the pad current and each end
trained at its own phase (signoff sim of the lane at aa5f422) the error is
20.6, 51.9, 280.2 and 18.8%. End B's transistor eye is 157.7 mV at slow and
49.3 mV at slow_cold against the model's 239.6 and 187.3 mV, and at
slow_cold the lane runs with the trims on their rail.

In every run the model overstates the eye where the echo and the far signal
are large together. The model adds the echo's and the far end's steps, each
measured alone, while the front end compresses their sum (at slow_cold the
echo alone swings sum by -292 and +251 mV). A front end that stays linear
within 3% at the full echo plus the far current (rx_echo_compression) is
the fix, and it belongs to the quiet front end's work.

Fourth attempt. The echo cancelled at the front end's input node, so that
the front end no longer compresses the echo (commit ddc90cb, failure note
"Input-node cancellation failed in the lane"): 166.8% at typical, 80.4% at
slow, 284.2% at slow_cold and 317.0% at fast (signoff sim of the lane at each corner,
schematic, standalone), since the lane itself made bit errors on codes that
the logic trained on a closed model eye. The design was not kept.

Fifth attempt. The input-node blocks with the replica's edges matched to the
echo's (failure note "Replica's rising and falling bits crossed echo
apart"): 312.3% at typical, 383.5% at slow, 214.2% at slow_cold and 77.5% at
fast (signoff sim of the lane at each corner, schematic, standalone), with
bit errors at every corner and the echo search on the trims' rails at three
of them. The design was not kept.
