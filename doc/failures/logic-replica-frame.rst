Echo correlation placed the replica taps one bit off
====================================================

The first six-tap echo calibration took b0 from the echo's correlation
peak in the lag search, moving to the newer or older neighbour when that
correlated at least half as well, as the two-tap search did. On the first
dev six-tap parameters (build/dev/model_six_tap.json, synthesised from the
schematic steps of the typical corner) both ends ran pre, main and post1
onto their rails at a lane phase of +0.125 UI and ended in error with
echo_pre, echo_main and echo_post1 (logic bench, case phase_03, run
build/logic_dev/r1). At the lane's phase they settled 7 to 8 codes from
the model's best fit (pre -10 and main 29 against -3 and 21), leaving 56
to 62 mV of peak residual against 28 mV.

The sign correlation of the decisions with a local bit saturates. With
every tap at zero the echo's largest cursor sets each decision, so the
correlation reads 0.98 on one bit and 0.01 on its neighbours from -0.5 to
+0.19 UI (a NumPy emulation of the search on the same parameters). The lag
search therefore shows where the echo's pulse is largest, not how a
replica tap's pulse divides between b0 and the older bit. In these
parameters the main tap's pulse splits evenly between the two at about
-0.03 UI and the echo's at about +0.22 UI, so the replica leads the echo
by about a quarter of a UI. A tap that is correlated with the bit carrying
the smaller share of its own pulse is driven by its neighbour's cursor,
and the search runs away.

The search now starts with b0 one bit newer than the echo's peak, since
the replica leads the echo. A first pass that ends with a code on a rail,
or with a code that moved by more than 6 over its last 32 updates, runs
again with b0 at the echo's peak. Where the second pass looks no better
and the first did not end on a rail, the first pass's codes and lag are
taken back. The wandering test was added after run build/logic_dev/r2, in
which the wrong frame at +/-0.5 UI wandered without reaching a rail and
post2 then timed out on its rail in the final pass. The fallback was added
after run build/logic_dev/full3, in which the right frame at the lane's
phase was judged to wander (post3 moved 7 codes) and the second frame ran
pre onto its rail.

In run build/logic_dev/full4 (the dev parameters as regenerated with the
model's fix of the falling edge's level) every end of the 24 lane and
phase cases ends within two codes of the best fit on every tap. b0 stays
at the newer bit at 0 and +0.125 UI and moves to the echo's peak at -0.5
to -0.125 UI and at +0.25 to +0.5 UI. One end at the lane's phase took its
first pass back.

The rule rests on the replica leading the echo. A replica that lags the
echo would at some phases need b0 older than the echo's peak, which the
search does not try.

The parameters measured on the transistor circuits later showed exactly
that case, and the first pass now takes b0 one bit older than the echo's
peak (failure note "Echo calibration failed on the measured typical
parameters").
