frontend sign-off bench: rx_frontend input match, pad capacitance and pad level
* ==============================================================================
* frontend.sp              front-end match, pad load and pad level
* ==============================================================================

* signoff supplies the models, the corner's temperature and vdd.
.include ../spice/pad_esd.spice
.include ../spice/bias.spice
.include ../spice/rx_frontend.spice
.include ../spice/slicer.spice

* ------------------------------------------------------------------------------
* Supply and reference current
* ------------------------------------------------------------------------------

vdd      vdd     0       dc {vdd} ac 0
iiref    0       iref    50u
rrref    iref    0       1meg

* ------------------------------------------------------------------------------
* Front end as placed in lane_end
* ------------------------------------------------------------------------------

* ib_tx, ib_rep and ib_clk are left open and their mirrors carry no
* current. The front end's supply and bias inputs pass through 0 V sources
* that read the block's current.
xbias    vdd 0 iref ib_tx ib_rep ib_rx ib_sink ib_slc ib_clk bias
xpad     pad vdd 0 pad_esd
xrx      vdd_rx 0 ib_rx_in ib_sink_in pad echo sum ref
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 rx_frontend
vrx_vdd  vdd     vdd_rx   dc 0
vrx_ib   ib_rx   ib_rx_in dc 0
vrx_ibs  ib_sink ib_sink_in dc 0

* DC-offset code, a swept voltage whose bits reach the pins as static CMOS
* levels. word is the code as an unsigned byte, half a code up, so that
* rounding never drops a bit.
vcode    code    0       dc 0
bword    word    0       v = v(code) < 0 ? v(code) + 256.5 : v(code) + 0.5
bdc0     dc0     0       v = {vdd} * (floor(v(word) / 1) - 2 * floor(v(word) / 2))
bdc1     dc1     0       v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bdc2     dc2     0       v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bdc3     dc3     0       v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bdc4     dc4     0       v = {vdd} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bdc5     dc5     0       v = {vdd} * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
bdc6     dc6     0       v = {vdd} * (floor(v(word) / 64) - 2 * floor(v(word) / 128))
bdc7     dc7     0       v = {vdd} * (floor(v(word) / 128) - 2 * floor(v(word) / 256))

* Both slicers are placed as cells rather than as capacitors. Their load on
* ref is about 160 fF at 100 MHz and falls with frequency, since it sits
* behind the threshold DAC's 13 kohm resistors, and it moves with the corner
* and with the clock phase. The even slicer is held in evaluation and the odd
* one in precharge, as at any instant in the lane. Codes sit at mid scale
* (trim 16, threshold 32).
vclk     clks    0       dc {vdd}
rclk     clks    clk     50
vclkb    clkbs   0       dc 0
rclkb    clkbs   clkb    50
xslc_e   vdd 0 ib_slc clk  sum ref 0 0 0 0 vdd 0 0 0 0 0 vdd q_even slicer
xslc_o   vdd 0 ib_slc clkb sum ref 0 0 0 0 vdd 0 0 0 0 0 vdd q_odd  slicer

* estimated wire loads, as in lane_end
cw_pad     pad     0     12f
cw_sum     sum     0     16f
cw_ref     ref     0     12f
cw_ib_rx   ib_rx   0     20f
cw_ib_slc  ib_slc  0     24f

* ac probe into the pad, no DC, so the pad rests at its own level
iprobe   0       pad     dc 0 ac 1

* Current steps of 0.6 mA into and out of the pad about zero, 40 ps edges,
* each held for 3.2 ns (over 5 UI). The deck sets the DC value to the
* waveform's first level before the transient.
istep    0       pad     dc 0 pwl(0 -0.3m 1n -0.3m 1.04n 0.3m 4.2n 0.3m 4.24n -0.3m)

* ------------------------------------------------------------------------------
* Pad capacitance copy
* ------------------------------------------------------------------------------

* pad_esd alone with its wire load, held at the pad level found by the op
vpadc    padc    0       dc 0.7 ac 1
xpadc    padc vdd 0 pad_esd
cw_padc  padc    0       12f

.control
set num_threads=1
save all @m.xrx.xm2.msky130_fd_pr__nfet_01v8_lvt[id]

* ------------------------------------------------------------------------------
* Pad level
* ------------------------------------------------------------------------------

op
let pad_level  = v(pad)
let vdd_nom    = v(vdd)
let sum_level  = v(sum)
let ref_level  = v(ref)
let idd_ma     = -i(vdd)*1e3
let rx_ma      = (i(vrx_vdd) + i(vrx_ib) + i(vrx_ibs))*1e3
let offset_zero = v(sum) - v(ref)
echo pad_level_v = $&pad_level
echo sum_level_v = $&sum_level
echo ref_level_v = $&ref_level
echo supply_ma = $&idd_ma
echo rx_supply_ma = $&rx_ma
set offset_zero = "$&offset_zero"

* Set the copy's level now, because the dc sweep opens a new plot that hides
* pad_level.
alter vpadc dc = $&pad_level

* central difference over +/-25 mV about the corner's vdd
let vdd_lo = vdd_nom - 0.025
let vdd_hi = vdd_nom + 0.025
dc vdd $&vdd_lo $&vdd_hi 0.025
let slope = (v(pad)[2] - v(pad)[0]) / 0.05
echo pad_level_per_vdd = $&slope

* ------------------------------------------------------------------------------
* Linearity and termination
* ------------------------------------------------------------------------------

* The chord transimpedance to each end of a range is compared with the slope
* at zero, and the part lost is the compression. 0.5 mA is the far current and
* the residual, 0.9 mA the full echo and the far current of a replica that is
* off. Short sweeps keep the points few, since under signoff's simulator
* settings every point takes the operating point's iterations. The slope
* sweep also gives the termination resistor's value between pad and echo.
dc iprobe -10u 10u 10u
let swing = v(sum) - v(ref)
let slope_zero = (swing[2] - swing[0]) / 20u
let rterm = ((v(pad)[2] - v(echo)[2]) - (v(pad)[0] - v(echo)[0])) / 20u
set slopezero = "$&slope_zero"
set rterm = "$&rterm"
echo rx_termination_ohm = $&rterm

dc iprobe -0.5m 0.5m 0.5m
let swing = v(sum) - v(ref)
let slope_zero = $slopezero
let loss_low = 100 * (1 - (swing[1] - swing[0]) / 0.5m / slope_zero)
let loss_high = 100 * (1 - (swing[2] - swing[1]) / 0.5m / slope_zero)
let loss_half = max(abs(loss_low), abs(loss_high))
echo rx_compression_0p5ma_pct = $&loss_half

dc iprobe -0.9m 0.9m 0.9m
let swing = v(sum) - v(ref)
let slope_zero = $slopezero
let chord_low = (swing[1] - swing[0]) / 0.9m
let chord_high = (swing[2] - swing[1]) / 0.9m
let loss_low = 100 * (1 - chord_low / slope_zero)
let loss_high = 100 * (1 - chord_high / slope_zero)
let loss_full = max(abs(loss_low), abs(loss_high))
echo zt_zero_ohm = $&slope_zero
echo compression_low_pct = $&loss_low
echo compression_high_pct = $&loss_high
echo rx_compression_0p9ma_pct = $&loss_full

* ------------------------------------------------------------------------------
* Input match, input node and pad capacitance
* ------------------------------------------------------------------------------

ac dec 100 10e6 1.6e9

* rin_ohm is 1/Re(Y) at 10 MHz, Y being the pad admittance. pad_esd and the
* wire load add only susceptance there, so the real part is the front end's.
let gpad = real(1/v(pad))
let g_pad_10mhz = -1
meas ac g_pad_10mhz find gpad at=10e6
if g_pad_10mhz <= 0
  echo "error: no pad conductance at 10 MHz"
  quit 1
end
let rin = 1/g_pad_10mhz
echo rin_ohm = $&rin

* S11 against 50 ohm from the pad impedance under the 1 A probe
let s11db = db((v(pad) - 50)/(v(pad) + 50))
let s11_peak = 1e3
meas ac s11_peak max s11db from=10e6 to=1.6e9
if s11_peak > 1e2
  echo "error: no return loss"
  quit 1
end
echo s11_worst_db = $&s11_peak

* The input node's own impedance, the termination branch excluded: the
* current through the termination is the pad-to-echo drop over its value.
let zecho = mag($rterm * v(echo) / (v(pad) - v(echo)))
let zecho_peak = -1
let zecho_low = -1
meas ac zecho_peak max zecho from=10e6 to=800e6
meas ac zecho_low find zecho at=10e6
if (zecho_peak <= 0) | (zecho_low <= 0)
  echo "error: no input node impedance"
  quit 1
end
echo rx_echo_impedance_ohm = $&zecho_peak
echo rx_echo_impedance_10mhz_ohm = $&zecho_low

* pad capacitance at 800 MHz
let cpadc = -imag(i(vpadc))/(2*pi*frequency)
let c_pad_800mhz = -1
meas ac c_pad_800mhz find cpadc at=800e6
if c_pad_800mhz <= 0
  echo "error: no pad capacitance"
  quit 1
end
let cpad_ff = c_pad_800mhz*1e15
echo pad_cap_ff = $&cpad_ff

* ------------------------------------------------------------------------------
* Open-circuit pad level against vdd, DC to 1.6 GHz
* ------------------------------------------------------------------------------

alter iprobe acmag = 0
alter vpadc acmag = 0
alter vdd acmag = 1
ac dec 20 100 1.6e9
let pad_gain = mag(v(pad))
let pad_peak = -1
meas ac pad_peak max pad_gain from=100 to=1.6e9
if pad_peak < 0
  echo "error: no pad level gain"
  quit 1
end
echo pad_level_peak_per_vdd = $&pad_peak
alter vdd acmag = 0

* ------------------------------------------------------------------------------
* DC-offset code
* ------------------------------------------------------------------------------

* sum - ref per code about code 0, from codes -1 and +1
alter vcode dc = 1
op
let offset_up = v(sum) - v(ref)
set offset_up = "$&offset_up"
alter vcode dc = -1
op
let offset_down = v(sum) - v(ref)
let code_step = ($offset_up - offset_down) / 2
echo rx_dc_step_v = $&code_step
set code_step = "$&code_step"
if code_step <= 0
  echo "error: the DC-offset code steps the wrong way or not at all"
  quit 1
end

* ------------------------------------------------------------------------------
* DC input range with the offset loop settled
* ------------------------------------------------------------------------------

* At -1, 0 and +1 mA into the pad the code that best restores sum - ref to its
* level at zero input and code 0 is found by two Newton steps on the code and
* a look at both neighbours. Each case then reads the common-gate current,
* sum and ref at that code, and the input resistance and transimpedance over
* +/-10 uA about that current.
foreach case -1 0 1
  let input = $case * 1m
  set input = "$&input"
  set label = "0"
  if $case < 0
    set label = "m1"
  end
  if $case > 0
    set label = "p1"
  end
  alter iprobe dc = $input
  set code = 0
  set pass = 0
  while $pass < 2
    alter vcode dc = $code
    op
    let error = v(sum) - v(ref) - $offset_zero
    let next = $code - floor(error / $code_step + 0.5)
    let next = max(min(next, 127), -128)
    set code = "$&next"
    let next = $pass + 1
    set pass = "$&next"
  end
  set best = $code
  set best_error = 1e3
  let trial = $code - 1
  set trial = "$&trial"
  let last = $code + 1
  set last = "$&last"
  while $trial <= $last
    if ($trial >= -128) & ($trial <= 127)
      alter vcode dc = $trial
      op
      let error = abs(v(sum) - v(ref) - $offset_zero)
      if error < $best_error
        set best = $trial
        set best_error = "$&error"
      end
    end
    let next = $trial + 1
    set trial = "$&next"
  end
  alter vcode dc = $best
  let low = $input - 10u
  let high = $input + 10u
  set low = "$&low"
  set high = "$&high"
  dc iprobe $low $high 10u
  let cg_ma = @m.xrx.xm2.msky130_fd_pr__nfet_01v8_lvt[id][1] * 1e3
  let sum_v = v(sum)[1]
  let ref_v = v(ref)[1]
  let rin_dc = (v(pad)[2] - v(pad)[0]) / 20u
  let zt_dc = ((v(sum)[2] - v(ref)[2]) - (v(sum)[0] - v(ref)[0])) / 20u
  let residual_mv = $best_error * 1e3
  echo rx_dc_{$label}ma_code = $best
  echo rx_dc_{$label}ma_residual_mv = $&residual_mv
  echo rx_dc_{$label}ma_cg_ma = $&cg_ma
  echo rx_dc_{$label}ma_sum_v = $&sum_v
  echo rx_dc_{$label}ma_ref_v = $&ref_v
  echo rx_dc_{$label}ma_rin_ohm = $&rin_dc
  echo rx_dc_{$label}ma_zt_ohm = $&zt_dc
end
alter iprobe dc = 0
alter vcode dc = 0

* ------------------------------------------------------------------------------
* Step asymmetry
* ------------------------------------------------------------------------------

* r and f are the rising and falling responses of sum - ref, each less its
* level at its own source edge and timed from that edge. The figure is the
* largest |r + f| from the rising response's half-way crossing to 4 UI after.
alter @istep[dc] = -0.3m
tran 2p 7n 0 5p
linearize v(sum) v(ref)
if length(time) < 3501
  echo "error: the linearized step run is short"
  quit 1
end
let swing = v(sum) - v(ref)
let rise = swing[500,1850] - swing[500]
let fall = swing[2100,3450] - swing[2100]
let half = rise[1350] / 2
let crossing = -1
let index = 0
while index < 1350
  if (crossing < 0) & (abs(rise[index]) >= abs(half))
    let crossing = index
  end
  let index = index + 1
end
let last = crossing + 1250
if (crossing < 0) | (last > 1350)
  echo "error: the rising step's crossing is missing or late"
  quit 1
end
let both = abs(rise[$&crossing,$&last] + fall[$&crossing,$&last])
let asymmetry = vecmax(both) * 1e3
let step_mv = rise[1350] * 1e3
echo rx_step_mv = $&step_mv
echo rx_step_asymmetry_mv = $&asymmetry
.endc

.end
