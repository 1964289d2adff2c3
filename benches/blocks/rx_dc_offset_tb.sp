rx_frontend DC-offset DAC testbench
* ==============================================================================
* rx_dc_offset_tb.sp       front-end DC-offset DAC steps, reach and hold
* ==============================================================================

.include build/corners/typical.spice
.include spice/pad_esd.spice
.include spice/bias.spice
.include spice/rx_frontend.spice
.include spice/slicer.spice

* ------------------------------------------------------------------------------
* Supply, bias and front end as placed in lane_end
* ------------------------------------------------------------------------------

vdd      vdd     0       dc {vdd}
iiref    0       iref    50u
rrref    iref    0       1meg
xbias    vdd 0 iref ib_tx ib_rep ib_gm ib_rx ib_slc ib_clk bias
xpad     pad vdd 0 pad_esd
xrx      vdd 0 ib_rx pad sum ref dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 rx_frontend

* slicers as in the frontend bench, codes at mid scale
vclk     clks    0       dc {vdd}
rclk     clks    clk     50
vclkb    clkbs   0       dc 0
rclkb    clkbs   clkb    50
xslc_e   vdd 0 ib_slc clk  sum ref 0 0 0 0 vdd 0 0 0 0 0 vdd q_even slicer
xslc_o   vdd 0 ib_slc clkb sum ref 0 0 0 0 vdd 0 0 0 0 0 vdd q_odd  slicer

* estimated wire loads, as in lane_end
cw_pad    pad     0      12f
cw_sum    sum     0      16f
cw_ref    ref     0      12f
cw_ib_rx  ib_rx   0      20f
cw_ib_slc ib_slc  0      24f

* ------------------------------------------------------------------------------
* Code and pad current
* ------------------------------------------------------------------------------

* The code is a swept voltage and each bit a static CMOS level through 1 kohm,
* as the register block drives it. word is the code as an unsigned byte, half
* a code up, so that rounding in the sweep never drops a bit.
vcode    code    0       dc 0
bword    word    0       v = v(code) < 0 ? v(code) + 256.5 : v(code) + 0.5
bdc0     dcs0    0       v = {vdd} * (floor(v(word) / 1) - 2 * floor(v(word) / 2))
bdc1     dcs1    0       v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bdc2     dcs2    0       v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bdc3     dcs3    0       v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bdc4     dcs4    0       v = {vdd} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bdc5     dcs5    0       v = {vdd} * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
bdc6     dcs6    0       v = {vdd} * (floor(v(word) / 64) - 2 * floor(v(word) / 128))
bdc7     dcs7    0       v = {vdd} * (floor(v(word) / 128) - 2 * floor(v(word) / 256))
rdc0     dcs0    dc0     1k
rdc1     dcs1    dc1     1k
rdc2     dcs2    dc2     1k
rdc3     dcs3    dc3     1k
rdc4     dcs4    dc4     1k
rdc5     dcs5    dc5     1k
rdc6     dcs6    dc6     1k
rdc7     dcs7    dc7     1k

* pad current into the pad, DC for the reach and a long run for the hold
iin      0       pad     dc 0 pwl(
+ 0 -0.375m 1n -0.375m 1.04n 0.375m 1.625n 0.375m 1.665n -0.375m 2.25n -0.375m
+ 2.29n 0.375m 2.875n 0.375m 2.915n -0.375m 3.5n -0.375m 3.54n 0.375m
+ 4.125n 0.375m 4.165n -0.375m 4.75n -0.375m 4.79n 0.375m 5.375n 0.375m
+ 5.415n -0.375m 6n -0.375m 6.04n 0.375m 6.625n 0.375m 6.665n -0.375m
+ 7.25n -0.375m 7.29n 0.375m 7.875n 0.375m 7.915n -0.375m 8.5n -0.375m
+ 8.54n 0.375m 9.125n 0.375m 9.165n -0.375m 9.75n -0.375m 9.79n 0.375m
+ 10.375n 0.375m 10.415n -0.375m 11n -0.375m 11.04n 0.375m 211n 0.375m
+ 211.04n -0.375m )

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transfer over every code, pad open
* ------------------------------------------------------------------------------

dc vcode -128 127 1
let offset = v(sum) - v(ref)
let step = offset[1,255] - offset[0,254]
let step_min_mv = vecmin(step) * 1e3
let step_max_mv = vecmax(step) * 1e3
let zero_mv = offset[128] * 1e3
let low_mv = offset[0] * 1e3
let high_mv = offset[255] * 1e3
* least-squares step over codes -16 to 15, where the lane's codes sit
let near = offset[112,143]
let index = vector(32) - 15.5
let step_mv = mean(index * (near - mean(near))) / mean(index * index) * 1e3
* Worst step against the least-squares one over the same codes. With the
* pad open, sum leaves the common-gate device's headroom below about code
* -20 at slow, so wider spans read the front end's compression.
let inner = offset[113,143] - offset[112,142]
let dnl = max(abs(vecmax(inner) * 1e3 / step_mv - 1), abs(vecmin(inner) * 1e3 / step_mv - 1))
let sum_low = vecmin(v(sum))
let ref_low = vecmin(v(ref))
echo dac_step_mv = $&step_mv
echo dac_step_min_mv = $&step_min_mv
echo dac_step_max_mv = $&step_max_mv
echo dac_dnl = $&dnl
echo dac_zero_mv = $&zero_mv
echo dac_low_mv = $&low_mv
echo dac_high_mv = $&high_mv
echo dac_sum_low_v = $&sum_low
echo dac_ref_low_v = $&ref_low
if step_min_mv > 0
  echo dac_monotonic = 1
else
  echo dac_monotonic = 0
end

* the next analyses open plots of their own, so the figures go into variables
set step_mv = $&step_mv
set zero_mv = $&zero_mv
set low_mv = $&low_mv
set high_mv = $&high_mv

* ------------------------------------------------------------------------------
* Reach referred to the input
* ------------------------------------------------------------------------------

* transimpedance about the pad's idle level
dc iin -50u 50u 50u
let zt = (v(sum)[2] - v(sum)[0]) / 100u
let step_ua = $step_mv * 1e-3 / zt * 1e6
let reach_high_ma = ($high_mv - $zero_mv) / zt
let reach_low_ma = ($low_mv - $zero_mv) / zt
let pad_idle = v(pad)[1]
set pad_idle = $&pad_idle
echo transimpedance_ohm = $&zt
echo dac_step_input_ua = $&step_ua
echo reach_high_ma = $&reach_high_ma
echo reach_low_ma = $&reach_low_ma

* The code that balances sum against ref with 1 mA into the pad and out of
* it, and how far the pad has moved from its idle level there. A move far
* beyond 50 mV means the input stage has left its range.
alter iin dc = 1m
dc vcode -128 127 1
let offset = v(sum) - v(ref)
meas dc code_in_1ma when offset=0 cross=1
meas dc pad_in_1ma find v(pad) when offset=0 cross=1
let pad_move_in_mv = (pad_in_1ma - $pad_idle) * 1e3
echo balance_code_in_1ma = $&code_in_1ma
echo balance_pad_move_in_1ma_mv = $&pad_move_in_mv
alter iin dc = -1m
dc vcode -128 127 1
let offset = v(sum) - v(ref)
meas dc code_out_1ma when offset=0 cross=1
meas dc pad_out_1ma find v(pad) when offset=0 cross=1
let pad_move_out_mv = (pad_out_1ma - $pad_idle) * 1e3
echo balance_code_out_1ma = $&code_out_1ma
echo balance_pad_move_out_1ma_mv = $&pad_move_out_mv
alter iin dc = 0

* ------------------------------------------------------------------------------
* Code held through long runs
* ------------------------------------------------------------------------------

* 16 UI of alternating bits, then 320 UI of ones and 320 UI of zeros at the
* far end's swing (0.375 mA) with 40 ps edges, on code -20. Each run's drift
* is its level over its last 8 UI less that over UI 8 to 16, and its gap is
* the last 8 UI less the operating point at the same current. The bound on
* both is 3 mV, about one slicer trim step.
alter vcode dc = -20
dc iin -0.375m 0.375m 0.75m
let held_zero = (v(sum)[0] - v(ref)[0]) * 1e3
let held_one = (v(sum)[1] - v(ref)[1]) * 1e3
set held_zero = $&held_zero
set held_one = $&held_one
tran 10p 411n 0 20p
let offset = v(sum) - v(ref)
meas tran one_start  avg offset from=16n  to=21n
meas tran one_end    avg offset from=206n to=211n
meas tran zero_start avg offset from=216n to=221n
meas tran zero_end   avg offset from=406n to=411n
let level_one_mv  = one_end * 1e3
let level_zero_mv = zero_end * 1e3
let drift_one_mv  = (one_end - one_start) * 1e3
let drift_zero_mv = (zero_end - zero_start) * 1e3
let gap_one_mv    = level_one_mv - $held_one
let gap_zero_mv   = level_zero_mv - $held_zero
let worst = max(abs(drift_one_mv), abs(drift_zero_mv))
let worst = max(worst, max(abs(gap_one_mv), abs(gap_zero_mv)))
echo hold_level_one_mv = $&level_one_mv
echo hold_level_zero_mv = $&level_zero_mv
echo hold_drift_one_mv = $&drift_one_mv
echo hold_drift_zero_mv = $&drift_zero_mv
echo hold_gap_one_mv = $&gap_one_mv
echo hold_gap_zero_mv = $&gap_zero_mv
echo hold_worst_mv = $&worst
if worst <= 3
  echo hold_within_bound = 1
else
  echo hold_within_bound = 0
end
.endc

.end
