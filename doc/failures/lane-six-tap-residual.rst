Residual echo of the six-tap canceller at the lane's phase
==========================================================

The lane places each end's own transitions on its sampling instants, where
the echo at sum slews several millivolts a picosecond. There the residual
follows the replica's timing against the echo more than its tap weights.
The first three attempts were run at the typical corner on the schematic,
before the clean-clone CI run at 829c0c6.

First attempt. The first six-tap replica's rising edges lagged the echo by 47
to 77 ps and its falling edges by -31 to +22 ps (benches/blocks/replica_tb.sp),
and the main range was 0.44 to 0.97 of I_tx. The model bench's fit at the
lane's phase put the pre-cursor tap on its top code and the main tap on its
bottom code (pre 15, main 0) with 84.0 mV of peak residual, and both ends'
logic ended in the error state. The lane (benches/lane.py --corner typical,
standalone) ran on the codes the logic held: residual_echo 131% and 290% of
the swing at ends A and B, 72 errors in 133 bits each way, and 5.56 CPU
seconds a UI for the two-end deck.

Second attempt. The tap gates were rebalanced so that the main tap's rise and
fall lag the echo alike (+43/+39 ps at typical, failure note "Replica tap
edges still lag the echo after the gate rework"), and the fixed main cell was cut from 106 to 56 fingers, because
the measured steps ask 0.45 to 0.55 of I_tx at typical, near the bottom of
the old range. The model bench (benches/model.py --corner typical) then fits
main 20 and the pre-cursor tap on its top code (+15 of I_tx/120) with 41.7 mV
of peak residual at the lane's phase, against a received swing of 314 mV.

Third attempt. The pre-cursor tap's step was raised from I_tx/120 to I_tx/80
(the first post tap's cells), since the fit used it to move the replica's
crossing earlier. The fit at the lane's phase is then pre 13, main 22, post1
3, post2 2, post3 2, post4 1 with 24.9 mV of peak residual (8% of the swing),
and 25.6 to 46.0 mV at the other phases. The logic ends within one code of
it (failure note "Echo calibration failed on the measured typical parameters").

What remains is the replica's common lag of 23 to 77 ps over the corners. The
driver's lines follow the pad current, and the replica adds an inverter, a
gate and a switch before its dummy pad. Lines that lead the pad current by
40 to 60 ps would remove it, which changes the driver's line timing.

The clean-clone CI run at 829c0c6 (schematic) carried the third attempt to
every corner. End A's residual is 11.4%, 17.4% and 9.0% of the swing at
typical, slow_cold and fast, and end B's 41.1%, 13.2% and 48.3%. End B's
codes come from the logic's bring-up at the lane's phase, which places end
A's own transitions on end A's sampling instants, while end B samples 0.09
UI before its own transitions at typical and fast (lane.model_phase_b_ui).
The logic bench's plant runs both ends at one phase, so training each end at
its own phase is the next change. At slow the fit puts the pre-cursor tap on
its top code with 60.4 mV of peak residual, both ends' logic rests on a rail
and ends in the error state, and the lane makes 48 errors in 133 bits each
way with a residual of 136%.

Fourth attempt. The driver's lines now lead the pad current by about the
replica's own delay, so the main tap's crossings at sum follow the echo's
within 14 ps at every corner, and end B is trained at its own phase
(-0.095, -0.258, +0.020 and -0.093 UI at typical, slow, slow_cold and fast).
The lane at aa5f422 (signoff sim at each corner, schematic) makes no error
at any corner, and its eye is 152.5, 157.7, 49.3 and 107.8 mV. The residual
is 17.7, 25.3, 31.1 and 25.5% of the swing at end A and 16.8, 19.2, 29.6 and
17.0% at end B. The model's best fit at end A's phase now leaves 45.4 mV at
typical, against 24.9 mV with the lagging replica, because at that phase the
sample sits on the end's own transitions. There the echo's rising and
falling edges at sum part by about 40 ps and differ in shape, as the front
end compresses the echo's swing of about 480 mV, while the replica's edges
are alike. A linear front end (rx_echo_compression) is the remaining step,
and it belongs to the quiet front end's work.

Fifth attempt. The echo was cancelled at the front end's input node, with a
steering replica injecting into that node, a steering driver and a front end
with a 42 ohm termination and its DC-offset DAC at the node (commit ddc90cb,
failure notes "Input node impedance above 8 ohm", "Replica at the input node
still misses its edge targets" and "Pull-up stack node made the rising pad
current overshoot"). The lane on those blocks (signoff sim at each corner,
schematic, standalone) gave 60.1 and 21.9% at typical (ends A and B), 131
and 162% at slow, 187 and 272% at slow_cold and 149 and 49% at fast, with
1, 109, 117 and 10 bit errors, on the codes that the logic found on a model whose worst-phase eye
was closed. The replica's mean timing met the echo at typical, but its
rising bits crossed 30 to 75 ps ahead of its falling bits at every corner
(benches/blocks/replica_tb.sp), and no linear FIR cancels that. The blocks
were returned to the fourth attempt's design, which the CI run named in the
README carries, and the failure note "Input-node cancellation failed in the
lane" gives the runs.

Sixth attempt. The input-node blocks of ddc90cb with the replica's edges
matched to the echo's (failure note "Replica's rising and falling bits
crossed echo apart"): on the replica testbench its rise and fall part by at
most 10 ps at every corner against 36 to 64 ps before, and the lane (signoff
sim at each corner, schematic, standalone) gave 53.6 and 21.3% at typical
(ends A and B), 37.7 and 37.8% at slow, 80.8 and 117.2% at slow_cold and 66.7
and 119.5% at fast, with 9, 20, 62 and 20 bit errors. Once an end transmits,
sum moves by -160 to +184 mV, with the sign of the steering driver's level
mismatch, and the echo search ends on the trims' rails at slow, slow_cold and
fast.

Seventh attempt. The sixth attempt's blocks with every tap's timing set on
the model bench (the taps' mean crossings within 8 ps of the echo's at
typical) and the driver's sources held at twice its sinks by a regulated
reference (tx_level_mismatch_pct 3.9, 7.2, 6.2 and 4.3% against 8.8, 8.0,
22.4 and 24.0%). The lane gave 28.4 and 30.2% at typical and 38.5 and 39.3%
at fast (ends A and B) with 1 and 0 bit errors, slow was not run and slow_cold
not counted (signoff sim at each corner, schematic, standalone, failure note
"Replica's rising and falling bits crossed echo apart", section 2). The
blocks stay at the fourth attempt's design.
