Echo calibration failed on the measured typical parameters
==========================================================

On the model parameters measured on the schematic at the typical corner
(tests/cases/model_typical.json) both ends' bring-up ended in the error
state at the lane's phase, with codes far from the model's best fit. End a
stopped at pre -6, main 33, post1 30, post2 -7, post3 -16 and post4 -16,
and end b at 11, 17, 9, -12, 15 and -12. The best fit is 13, 22, 3, 2, 2
and 1 with 24.9 mV of peak residual (logic bench, code run, schematic).

Two causes were found with a trace of the search in the same run.

The lag search runs with every tap at zero and the trims at the idle
level. Without the replica's DC level the slicer then decides on the OR of
the echo's two large cursors (214.6 and 194.9 mV at the lane's phase). A
NumPy emulation gave a correlation of 0.50 on each of the two bits, against
0.98 on the newer one with the slicer on the median. In PRBS7 the OR of two
neighbouring bits also correlates with the bit six places newer, and end a
took that bit (a total of 50 at lag 10, against 48 and 42 at lags 16 and
17).

The frame rule took b0 one bit newer than the echo's peak, then the peak.
In the measured circuits the replica lags the echo. Per code the main tap
gives 2.2 mV on the sample of its own bit and 8.4 mV on the next one, so
its pulse sits one bit older than the echo's peak, which neither pass
tried. With the lag fixed alone, the newer frame ran onto the rails, the
peak frame wandered and a third pass at the older bit settled within one
code of the best fit. The two sweeps and three passes then took longer than
the end's echo window of 3008 words, the end stopped transmitting during
the final pass, and the taps and trims drifted onto their rails.

The trims now follow the decisions' balance during the lag search, over
12 candidates before the sweep that counts and through that sweep. The
first pass takes b0 one bit older than the echo's peak and the second takes
the peak, so the bring-up at the lane's phase needs a single pass. A third
pass at one bit newer than the peak was tried and dropped. It pushed the
search past the echo window, so the cases whose taps or trims can't
converge (echo_beyond_reach, dc_beyond_trim, dc_error_01 in run
build/logic_fix/full_v3) reported echo_timeout instead of their own fault.

In run build/logic_fix/run both ends reach the run state with pre 14,
main 21, post1 3, post2 2, post3 1 and post4 1, and trims of 18 and 18
(end a) and 18 and 19 (end b). The peak residual is 26.4 mV, against
24.9 mV at the best fit (schematic, typical corner).

The whole logic bench on the same parameters (run build/logic_fix/full)
gives 21 failures in 951 checks and no unknown output. The misses left are
trims three codes low at -0.5 UI (lane_00, lane_12), main three codes low
at +0.5 UI (lane_02), 43.1 mV of residual on end b of lane_07 and lane_10
at the lane's phase against 39.3 mV allowed, taps 4 to 8 codes off at
+0.125 UI (phase_03) and taps 3 to 6 codes off with 93.5 mV of residual on
end a of dc_error_01.

Parameters of the changed driver
--------------------------------

With the driver's lines leading the pad current (failure note "Replica taps
lagged the echo by their own delay") the typical parameters were measured
again (tests/cases/model_typical.json, schematic). At the lane's phase the
model's best fit moved to pre 7, main 29, post1 3, post2 2, post3 1 and
post4 1, and its peak residual rose from 24.9 to 45.4 mV, because the sample
sits on the end's own transitions, where the echo's rising and falling
edges differ in shape. The logic bench on those parameters gives 59
failures in 1029 checks. The logic settles the main tap at 33 or 34 in
most cases at the lane's phase, where the sign-sign search balances the
decisions rather than the peak residual, and the trims three or four codes
below the median's. The DC-error cases lose their premise, since ten trim
steps (35.5 mV) no longer exceed the best fit's residual, and dc_error_01
ends in the error state with echo_trim. The two geometry cases, which train
end b at its own phase, reach the run state with every code but main
within two codes of the fit. The logic was not changed for these parameters.
