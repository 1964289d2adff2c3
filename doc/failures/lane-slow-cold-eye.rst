Eye height at slow_cold below the bar
=====================================

The eye-height row is judged at slow and slow_cold. Three lane runs on the
canceller's successive versions (schematic) missed it at one of the two.

First attempt. With a main and one post tap (CI run at 26505c3) the eye at
slow_cold was 36.4 mV, with 18 errors. With both ends on, the eye's centre
sat about 60 mV below the slicers' trimmed zero, from the replica's offset
and the front end's compression of the echo.

Second attempt. The six-tap FIR with each slicer's trim adapted as a DC term
(CI run at 829c0c6) gave 65.6 mV at slow_cold and no error. At slow the fit
rested the pre-cursor tap on its top code, both ends ended in the error
state and the eye was -417.3 mV with 48 errors.

Third attempt. With the driver's lines leading the pad current and each end
trained at its own phase (signoff sim of the lane at aa5f422), slow gives
157.7 mV and slow_cold 49.3 mV, both with no error. At slow_cold both ends'
echo calibration ends in the error state with echo_trim. The offset
calibration with both ends idle spends part of the trims' reach (16 steps of
3.45 mV) on the front end's idle offset, -23.7 mV on the model, and with
the end transmitting the residual's median moves a further 40 mV at the
lane's phase. The trims then rest on their rail, and the lane runs on the
codes held there.

A DC-offset loop in the front end, which settles while both ends idle,
would return the idle level to the slicers' zero and leave the trims' reach
to the echo's mean. It is part of the quiet front end's work.
