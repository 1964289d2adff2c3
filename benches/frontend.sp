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

* ib_tx, ib_rep, ib_gm and ib_clk are left open and their mirrors carry no
* current. The DC-offset code is 0.
xbias    vdd 0 iref ib_tx ib_rep ib_gm ib_rx ib_slc ib_clk bias
xpad     pad vdd 0 pad_esd
xrx      vdd 0 ib_rx pad sum ref 0 0 0 0 0 0 0 0 rx_frontend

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
cw_ib_rx   ib_rx   0     20f
cw_ib_slc  ib_slc  0     24f

* ac probe into the pad, no DC, so the pad rests at its own level
iprobe   0       pad     dc 0 ac 1

* ------------------------------------------------------------------------------
* Pad capacitance copy
* ------------------------------------------------------------------------------

* pad_esd alone with its wire load, held at the pad level found by the op
vpadc    padc    0       dc 0.7 ac 1
xpadc    padc vdd 0 pad_esd
cw_padc  padc    0       12f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Pad level
* ------------------------------------------------------------------------------

op
let pad_level  = v(pad)
let vdd_nom    = v(vdd)
let sum_level  = v(sum)
let ref_level  = v(ref)
let idd_ma     = -i(vdd)*1e3
echo pad_level_v = $&pad_level
echo sum_level_v = $&sum_level
echo ref_level_v = $&ref_level
echo supply_ma = $&idd_ma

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
* Linearity at the full echo plus far current
* ------------------------------------------------------------------------------

* 0.9 mA into the pad is the full echo (half of 1.0 mA) and the far current
* (0.375 mA) together. The chord transimpedance to each end of that range is
* compared with the slope at zero; the worst part lost is the compression.
* Two short sweeps give the five points. A 10 uA sweep across the whole range
* gave the same figures, but under signoff's simulator settings each of its
* 181 points took the operating point's iterations, 64 of 69 CPU seconds at
* fast.
dc iprobe -10u 10u 10u
let swing = v(sum) - v(ref)
let slope_zero = (swing[2] - swing[0]) / 20u
set slopezero = "$&slope_zero"
dc iprobe -0.9m 0.9m 0.9m
let swing = v(sum) - v(ref)
let chord_low = (swing[1] - swing[0]) / 0.9m
let chord_high = (swing[2] - swing[1]) / 0.9m
let slope_zero = $slopezero
let loss_low = 100 * (1 - chord_low / slope_zero)
let loss_high = 100 * (1 - chord_high / slope_zero)
echo zt_zero_ohm = $&slope_zero
echo compression_low_pct = $&loss_low
echo compression_high_pct = $&loss_high

* ------------------------------------------------------------------------------
* Input match and pad capacitance
* ------------------------------------------------------------------------------

ac dec 100 10e6 1.6e9

* rin_ohm is 1/Re(Y) at 10 MHz, Y being the pad admittance. pad_esd and the
* wire load add only susceptance there, so the real part is the front end's.
let gpad = real(1/v(pad))
meas ac g_pad_10mhz find gpad at=10e6
let rin = 1/g_pad_10mhz
echo rin_ohm = $&rin

* S11 against 50 ohm from the pad impedance under the 1 A probe
let s11db = db((v(pad) - 50)/(v(pad) + 50))
meas ac s11_peak max s11db from=10e6 to=1.6e9
echo s11_worst_db = $&s11_peak

* pad capacitance at 800 MHz
let cpadc = -imag(i(vpadc))/(2*pi*frequency)
meas ac c_pad_800mhz find cpadc at=800e6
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
meas ac pad_peak max pad_gain from=100 to=1.6e9
echo pad_level_peak_per_vdd = $&pad_peak
.endc

.end
