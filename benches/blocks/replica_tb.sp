replica_driver block testbench
* ==============================================================================
* replica_tb.sp            replica taps against the echo of a driven wire
* ==============================================================================

.include build/corners/typical.spice
.include spice/pad_esd.spice
.include spice/rx_frontend.spice
.include spice/replica_driver.spice
.include spice/tx_driver.spice
.include benches/channel_25mm.spice

* ==============================================================================
* Codes and timing
* ==============================================================================

.func bit(u, n) {floor(u/n) - 2*floor(u/(2*n))}
.param code_pre=0 code_main=32 code_post1=0 code_post2=0 code_post3=0 code_post4=0
.param enable=0

* ==============================================================================
* Sources
* ==============================================================================

vdd    vdd  0    dc {vdd}
vddf   vddf 0    dc {vdd}
iibtx  0    ibtx dc 50u
iibrep 0    ibrep dc 50u
iibrx  0    ibrx dc 50u
iibsnk 0    ibsnk dc 50u
iibrxf 0    ibrxf dc 50u
iibsnf 0    ibsnf dc 50u
ven    entx 0    dc {vdd}
venr   en_rep 0  dc {vdd*enable}
vseg0  seg0 0    dc {vdd}
vseg1  seg1 0    dc 0
vseg2  seg2 0    dc {vdd}

* codes, two's complement on the signed taps
vgain0  gain0  0 dc {vdd*bit(code_main, 1)}
vgain1  gain1  0 dc {vdd*bit(code_main, 2)}
vgain2  gain2  0 dc {vdd*bit(code_main, 4)}
vgain3  gain3  0 dc {vdd*bit(code_main, 8)}
vgain4  gain4  0 dc {vdd*bit(code_main, 16)}
vcoarse coarse 0 dc {vdd*bit(code_main, 32)}
vpre0   pre0   0 dc {vdd*bit(code_pre+32, 1)}
vpre1   pre1   0 dc {vdd*bit(code_pre+32, 2)}
vpre2   pre2   0 dc {vdd*bit(code_pre+32, 4)}
vpre3   pre3   0 dc {vdd*bit(code_pre+32, 8)}
vpre4   pre4   0 dc {vdd*bit(code_pre+32, 16)}
vpost1_0 post1_0 0 dc {vdd*bit(code_post1+64, 1)}
vpost1_1 post1_1 0 dc {vdd*bit(code_post1+64, 2)}
vpost1_2 post1_2 0 dc {vdd*bit(code_post1+64, 4)}
vpost1_3 post1_3 0 dc {vdd*bit(code_post1+64, 8)}
vpost1_4 post1_4 0 dc {vdd*bit(code_post1+64, 16)}
vpost1_5 post1_5 0 dc {vdd*bit(code_post1+64, 32)}
vpost2_0 post2_0 0 dc {vdd*bit(code_post2+32, 1)}
vpost2_1 post2_1 0 dc {vdd*bit(code_post2+32, 2)}
vpost2_2 post2_2 0 dc {vdd*bit(code_post2+32, 4)}
vpost2_3 post2_3 0 dc {vdd*bit(code_post2+32, 8)}
vpost2_4 post2_4 0 dc {vdd*bit(code_post2+32, 16)}
vpost3_0 post3_0 0 dc {vdd*bit(code_post3+32, 1)}
vpost3_1 post3_1 0 dc {vdd*bit(code_post3+32, 2)}
vpost3_2 post3_2 0 dc {vdd*bit(code_post3+32, 4)}
vpost3_3 post3_3 0 dc {vdd*bit(code_post3+32, 8)}
vpost3_4 post3_4 0 dc {vdd*bit(code_post3+32, 16)}
vpost4_0 post4_0 0 dc {vdd*bit(code_post4+32, 1)}
vpost4_1 post4_1 0 dc {vdd*bit(code_post4+32, 2)}
vpost4_2 post4_2 0 dc {vdd*bit(code_post4+32, 4)}
vpost4_3 post4_3 0 dc {vdd*bit(code_post4+32, 8)}
vpost4_4 post4_4 0 dc {vdd*bit(code_post4+32, 16)}

* half-rate clocks, rising 50% crossings at 3250 ps + n x 1250 ps
vclk   clk_src  0 pulse(0 {vdd} 725p 50p 50p 575p 1250p)
vclkb  clkb_src 0 pulse({vdd} 0 725p 50p 50p 575p 1250p)
rclk   clk_src  clk  50
rclkb  clkb_src clkb 50

* bits by UI: 0000 11111111 00000000, launched from UI 0 at 3250 ps
vde    d_even 0 pwl(0 0 5437.5p 0 5487.5p {vdd} 10437.5p {vdd} 10487.5p 0)
vdo    d_odd  0 pwl(0 0 6062.5p 0 6112.5p {vdd} 11062.5p {vdd} 11112.5p 0)

* ==============================================================================
* Near end, wire and far end
* ==============================================================================

xtx    vdd  0    ibtx entx clk clkb d_even d_odd seg0 seg1 seg2 pad txd_next txd txdb late1 late2 late3 late4
+ en_next en_main en_late1 en_late2 en_late3 en_late4 tx_driver
xpad   pad  vdd  0    pad_esd
xrx    vdd  0    ibrx ibsnk pad echo sum ref 0 0 0 0 0 0 0 0 rx_frontend
xrep vdd 0 ibrep seg0 seg1 seg2 txd_next txd txdb late1 late2 late3
+ late4 en_rep en_rep en_rep en_rep en_rep en_rep gain0 gain1 gain2 gain3 gain4 coarse pre0 pre1 pre2 pre3 pre4 post1_0 post1_1 post1_2 post1_3 post1_4 post1_5 post2_0 post2_1 post2_2 post2_3 post2_4 post3_0 post3_1 post3_2 post3_3 post3_4 post4_0 post4_1 post4_2 post4_3 post4_4 echo_rep replica_driver
vrep   echo_rep echo 0  $ senses the replica's current into echo
cw_pad  pad      0 12f
cw_sum  sum      0 30f  $ wire and two slicers
cw_echo echo     0 10f  $ replica to front end
cw_ref  ref      0 30f
cw_txdn txd_next 0 8f
cw_txd  txd      0 8f
cw_txdb txdb     0 8f
cw_l1   late1    0 8f
cw_l2   late2    0 8f
cw_l3   late3    0 8f
cw_l4   late4    0 8f

xwire  pad  nb1a nb2a padf nb1f nb2f channel_25mm
rnb1a  nb1a 0 50
cnb1a  nb1a 0 200f
rnb2a  nb2a 0 50
cnb2a  nb2a 0 200f
rnb1f  nb1f 0 50
cnb1f  nb1f 0 200f
rnb2f  nb2f 0 50
cnb2f  nb2f 0 200f
xpadf  padf vddf 0   pad_esd
xrxf   vddf 0    ibrxf ibsnf padf echof sumf reff 0 0 0 0 0 0 0 0 rx_frontend
cw_padf padf 0 12f
cw_sumf sumf 0 30f
cw_reff reff 0 30f

* replica and termination currents into echo
.save i(vrep) @r.xrx.xrs1.rbody[i] @r.xrx.xrs2.rbody[i] @r.xrx.xrs3.rbody[i] @r.xrx.xrs4.rbody[i]
.save v(vdd) v(sum) v(ref) v(txd) v(txdb) v(txd_next) v(pad) v(echo) v(xrep.gem) v(xrep.gdm) v(xrep.gepre) v(xrep.gdpre)
.save v(xrep.xcfix.s) @m.xrx.xm2.msky130_fd_pr__nfet_01v8_lvt[id]

* The tap sources' drains rest near a rail while their data switch is open.
.options abstol=1e-10
.control
set num_threads=1
let ui = 625e-12

* ==============================================================================
* Echo alone
* ==============================================================================

* taps disabled, every code at its top, so the echo alone and the idle current
alterparam code_pre=-1
alterparam code_main=63
alterparam code_post1=-1
alterparam code_post2=-1
alterparam code_post3=-1
alterparam code_post4=-1
alterparam enable=0
reset
tran 5p 16.6n
let vh = v(vdd)[0]/2
meas tran t_txd when v(txd)=$&vh rise=1 from=5n
meas tran t_txdb_f when v(txdb)=$&vh fall=1 from=5n
meas tran t_txd_f when v(txd)=$&vh fall=1 from=9n
meas tran t_txdb_r when v(txdb)=$&vh rise=1 from=9n
meas tran t_next_r when v(txd_next)=$&vh rise=1 from=4.5n
meas tran t_next_f when v(txd_next)=$&vh fall=1 from=9n
let txd_txdb_rise_ps = (t_txd - t_txdb_f)*1e12
let txd_txdb_fall_ps = (t_txd_f - t_txdb_r)*1e12
let next_txd_rise_ps = (t_next_r + 625e-12 - t_txd)*1e12
let next_txd_fall_ps = (t_next_f + 625e-12 - t_txd_f)*1e12
print txd_txdb_rise_ps txd_txdb_fall_ps next_txd_rise_ps next_txd_fall_ps
meas tran idle_hi avg i(vrep) from=9n to=10n
meas tran idle_lo avg i(vrep) from=15n to=16n
let idle_hi_ua = idle_hi*1e6
let idle_lo_ua = idle_lo*1e6
let idle_max_ua = vecmax(abs(i(vrep)))*1e6
print idle_hi_ua idle_lo_ua idle_max_ua

* the echo's edges land about 100 ps after txd
let t_rise = t_txd
let t_fall = t_txd + 8*ui
set t_rise_s = "$&t_rise"
set t_fall_s = "$&t_fall"
set echo_plot = $curplot
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let ie_base = mean(iterm[ib0,ib1])
let ie_high = mean(iterm[ib0+n8,ib1+n8])
let ie_half = (ie_base + ie_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran ie_tr when iterm=$&ie_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran ie_tf when iterm=$&ie_half cross=1 from=$&ta
set echo_tr_s = "$&ie_tr"
set echo_tf_s = "$&ie_tf"
set echo_base_s = "$&ie_base"
set echo_high_s = "$&ie_high"
let k0 = floor($echo_tr_s/dt + 0.5)
let rstep = iterm[k0,k0+n4] - ie_base
let fstep = iterm[k0+n8,k0+n8+n4] - ie_high
let echo_step_asymmetry_ua = vecmax(abs(rstep + fstep))*1e6
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let e_base = mean(vsr[ib0,ib1])
let e_high = mean(vsr[ib0+n8,ib1+n8])
let e_half = (e_base + e_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran e_tr when vsr=$&e_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran e_tf when vsr=$&e_half cross=1 from=$&ta
let ta = $t_rise_s + 0.75*ui
meas tran e_c find vsr at=$&ta
meas tran e_rmax max vsr from=$t_rise_s to=$t_fall_s
meas tran e_rmin min vsr from=$t_rise_s to=$t_fall_s
let echo_cursor_mv = (e_c - e_base)*1e3
let echo_peak_mv = (e_rmax - e_base)*1e3
if abs(e_rmin - e_base) > abs(e_rmax - e_base)
  let echo_peak_mv = (e_rmin - e_base)*1e3
end
let echo_hi_mv = (e_high - e_base)*1e3
let echo_step_ua = (ie_high - ie_base)*1e6
let echo_rise_ps = (ie_tr - $t_rise_s)*1e12
let echo_fall_ps = (ie_tf - $t_fall_s)*1e12
print echo_cursor_mv echo_peak_mv echo_hi_mv echo_step_ua echo_rise_ps echo_fall_ps echo_step_asymmetry_ua
set echo_sum_s = "$&e_base"
set echo_sum_high_s = "$&e_high"
set echo_c_s = "$&e_c"

* ==============================================================================
* Base codes
* ==============================================================================

* main 32, other taps 0
alterparam code_pre=0
alterparam code_main=32
alterparam code_post1=0
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let vh = v(vdd)[0]/2
meas tran t_gdm when v(xrep.gdm)=$&vh fall=1 from=5n
meas tran t_gem when v(xrep.gem)=$&vh fall=1 from=9n
let gate_main_rise_ps = (t_gdm - $t_rise_s)*1e12
let gate_main_fall_ps = (t_gem - $t_fall_s)*1e12
print gate_main_rise_ps gate_main_fall_ps
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let ir_base = mean(irep[ib0,ib1])
let ir_high = mean(irep[ib0+n8,ib1+n8])
let ir_half = (ir_base + ir_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran ir_tr when irep=$&ir_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran ir_tf when irep=$&ir_half cross=1 from=$&ta
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let ie_base = mean(iterm[ib0,ib1])
let ie_high = mean(iterm[ib0+n8,ib1+n8])
let ie_half = (ie_base + ie_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran ie_tr when iterm=$&ie_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran ie_tf when iterm=$&ie_half cross=1 from=$&ta
let k0 = floor($echo_tr_s/dt + 0.5)
let rstep = irep[k0,k0+n4] - ir_base
let fstep = irep[k0+n8,k0+n8+n4] - ir_high
let base_step_asymmetry_ua = vecmax(abs(rstep + fstep))*1e6
let k0 = floor($echo_tr_s/dt + 0.5)
let drise = irep[k0,k0+n4] - ir_base + iterm[k0,k0+n4] - ie_base
let dfall = irep[k0+n8,k0+n8+n4] - ir_high + iterm[k0+n8,k0+n8+n4] - ie_high
let base_difference_rise_ua = vecmax(abs(drise))*1e6
let base_difference_fall_ua = vecmax(abs(dfall))*1e6
let base_settled_ua = (ir_high - ir_base + ie_high - ie_base)*1e6
let base_step_ua = (ir_high - ir_base)*1e6
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let e_base = mean(vsr[ib0,ib1])
let e_high = mean(vsr[ib0+n8,ib1+n8])
let e_half = (e_base + e_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran e_tr when vsr=$&e_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran e_tf when vsr=$&e_half cross=1 from=$&ta
let skew_main_rise_ps = (ir_tr - $echo_tr_s)*1e12
let skew_main_fall_ps = (ir_tf - $echo_tf_s)*1e12
let skew_main_ps = (skew_main_rise_ps + skew_main_fall_ps)/2
let replica_dc_offset_ua = (ir_base + ir_high)/2*1e6
let dc_shift_mv = ((e_base + e_high)/2 - ($echo_sum_s + $echo_sum_high_s)/2)*1e3
let base_main_step_ua = base_step_ua
print skew_main_rise_ps skew_main_fall_ps skew_main_ps replica_dc_offset_ua dc_shift_mv base_main_step_ua
set base_settled_s = "$&base_settled_ua"
set base_step_s = "$&base_step_ua"
set base_sum_s = "$&e_base"
set base_plot = $curplot

* ==============================================================================
* Main tap step
* ==============================================================================

alterparam code_pre=0
alterparam code_main=40
alterparam code_post1=0
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let ir_base = mean(irep[ib0,ib1])
let ir_high = mean(irep[ib0+n8,ib1+n8])
let ir_half = (ir_base + ir_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran ir_tr when irep=$&ir_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran ir_tf when irep=$&ir_half cross=1 from=$&ta
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let ie_base = mean(iterm[ib0,ib1])
let ie_high = mean(iterm[ib0+n8,ib1+n8])
let ie_half = (ie_base + ie_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran ie_tr when iterm=$&ie_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran ie_tf when iterm=$&ie_half cross=1 from=$&ta
let k0 = floor(($t_rise_s + 0.75*ui)/dt + 0.5)
let main_settled_ua = (ir_high - ir_base + ie_high - ie_base)*1e6
let step_main_ua = ((ir_high - ir_base)*1e6 - $base_step_s)/8
let w = vsr - {$base_plot}.vsr
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let step_main_mv = (w[k0] - w_base)/8*1e3
let settled_main_mv = (mean(w[wb0+n8,wb1+n8]) - w_base)/8*1e3
print step_main_ua step_main_mv settled_main_mv
set step_main_s = "$&step_main_mv"
let per_code = (main_settled_ua - $base_settled_s)/8
let best = floor(32 - $base_settled_s/per_code + 0.5)
if best < 0
  let best = 0
end
if best > 63
  let best = 63
end
let replica_best_main_code = best
print replica_best_main_code
set best_code = "$&best"

* ==============================================================================
* Main tap at the echo's settled step
* ==============================================================================

alterparam code_pre=0
alterparam code_main=$best_code
alterparam code_post1=0
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let ir_base = mean(irep[ib0,ib1])
let ir_high = mean(irep[ib0+n8,ib1+n8])
let ir_half = (ir_base + ir_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran ir_tr when irep=$&ir_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran ir_tf when irep=$&ir_half cross=1 from=$&ta
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let ie_base = mean(iterm[ib0,ib1])
let ie_high = mean(iterm[ib0+n8,ib1+n8])
let ie_half = (ie_base + ie_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran ie_tr when iterm=$&ie_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran ie_tf when iterm=$&ie_half cross=1 from=$&ta
let k0 = floor($echo_tr_s/dt + 0.5)
let rstep = irep[k0,k0+n4] - ir_base
let fstep = irep[k0+n8,k0+n8+n4] - ir_high
let best_step_asymmetry_ua = vecmax(abs(rstep + fstep))*1e6
let k0 = floor($echo_tr_s/dt + 0.5)
let drise = irep[k0,k0+n4] - ir_base + iterm[k0,k0+n4] - ie_base
let dfall = irep[k0+n8,k0+n8+n4] - ir_high + iterm[k0+n8,k0+n8+n4] - ie_high
let best_difference_rise_ua = vecmax(abs(drise))*1e6
let best_difference_fall_ua = vecmax(abs(dfall))*1e6
let best_settled_ua = (ir_high - ir_base + ie_high - ie_base)*1e6
let best_step_ua = (ir_high - ir_base)*1e6
let ib0 = floor(($t_rise_s + (0-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (0-1.5)*ui)/dt + 0.5)
let e_base = mean(vsr[ib0,ib1])
let e_high = mean(vsr[ib0+n8,ib1+n8])
let e_half = (e_base + e_high)/2
let ta = $t_rise_s + (0-0.6)*ui
meas tran e_tr when vsr=$&e_half cross=1 from=$&ta
let ta = $t_fall_s + (0-0.6)*ui
meas tran e_tf when vsr=$&e_half cross=1 from=$&ta
let replica_step_asymmetry_ua = best_step_asymmetry_ua
let replica_echo_difference_ua = best_difference_rise_ua
if best_difference_fall_ua > best_difference_rise_ua
  let replica_echo_difference_ua = best_difference_fall_ua
end
let replica_echo_difference_rise_ua = best_difference_rise_ua
let replica_echo_difference_fall_ua = best_difference_fall_ua
let best_settled_ua = best_settled_ua
print replica_step_asymmetry_ua replica_echo_difference_ua replica_echo_difference_rise_ua replica_echo_difference_fall_ua best_settled_ua

* ==============================================================================
* Signed tap steps
* ==============================================================================

* pre, code 8 against the base
alterparam code_pre=8
alterparam code_main=32
alterparam code_post1=0
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let vh = v(vdd)[0]/2
meas tran t_gdp when v(xrep.gdpre)=$&vh fall=1 from=4.5n
meas tran t_gep when v(xrep.gepre)=$&vh fall=1 from=9n
let gate_pre_rise_ps = (t_gdp - tran1.t_next_r)*1e12
let gate_pre_fall_ps = (t_gep - tran1.t_next_f)*1e12
print gate_pre_rise_ps gate_pre_fall_ps
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let w = vsr - {$base_plot}.vsr
let wi = irep - {$base_plot}.irep
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let k0 = floor(($t_rise_s + (-1+0.75)*ui)/dt + 0.5)
let kb0 = floor(($t_rise_s + (-1+5.6)*ui)/dt + 0.5)
let kb1 = floor(($t_rise_s + (-1+6.7)*ui)/dt + 0.5)
let step_pre_pos_mv = (w[k0] - w_base)/(8)*1e3
let settled_pre_pos_mv = (mean(w[kb0,kb1]) - w_base)/(8)*1e3
let step_pre_pos_ua = (mean(wi[kb0,kb1]) - mean(wi[wb0,wb1]))/(8)*1e6
print step_pre_pos_mv settled_pre_pos_mv step_pre_pos_ua
set step_pre_pos_s = "$&step_pre_pos_mv"
let ib0 = floor(($t_rise_s + (-1-2.2)*ui)/dt + 0.5)
let ib1 = floor(($t_rise_s + (-1-1.5)*ui)/dt + 0.5)
let ip_base = mean(wi[ib0,ib1])
let ip_high = mean(wi[ib0+n8,ib1+n8])
let ip_half = (ip_base + ip_high)/2
let ta = $t_rise_s + (-1-0.6)*ui
meas tran ip_tr when wi=$&ip_half cross=1 from=$&ta
let ta = $t_fall_s + (-1-0.6)*ui
meas tran ip_tf when wi=$&ip_half cross=1 from=$&ta
let skew_pre_rise_ps = (ip_tr + 625e-12 - $echo_tr_s)*1e12
let skew_pre_fall_ps = (ip_tf + 625e-12 - $echo_tf_s)*1e12
print skew_pre_rise_ps skew_pre_fall_ps

* pre, code -8 against the base
alterparam code_pre=-8
alterparam code_main=32
alterparam code_post1=0
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let w = vsr - {$base_plot}.vsr
let wi = irep - {$base_plot}.irep
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let k0 = floor(($t_rise_s + (-1+0.75)*ui)/dt + 0.5)
let kb0 = floor(($t_rise_s + (-1+5.6)*ui)/dt + 0.5)
let kb1 = floor(($t_rise_s + (-1+6.7)*ui)/dt + 0.5)
let step_pre_neg_mv = (w[k0] - w_base)/(-8)*1e3
let settled_pre_neg_mv = (mean(w[kb0,kb1]) - w_base)/(-8)*1e3
let step_pre_neg_ua = (mean(wi[kb0,kb1]) - mean(wi[wb0,wb1]))/(-8)*1e6
print step_pre_neg_mv settled_pre_neg_mv step_pre_neg_ua
set step_pre_neg_s = "$&step_pre_neg_mv"

* post1, code -8 against the base
alterparam code_pre=0
alterparam code_main=32
alterparam code_post1=-8
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let w = vsr - {$base_plot}.vsr
let wi = irep - {$base_plot}.irep
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let k0 = floor(($t_rise_s + (1+0.75)*ui)/dt + 0.5)
let kb0 = floor(($t_rise_s + (1+5.6)*ui)/dt + 0.5)
let kb1 = floor(($t_rise_s + (1+6.7)*ui)/dt + 0.5)
let step_first_post_mv = (w[k0] - w_base)/(-8)*1e3
let settled_first_post_mv = (mean(w[kb0,kb1]) - w_base)/(-8)*1e3
let step_first_post_ua = (mean(wi[kb0,kb1]) - mean(wi[wb0,wb1]))/(-8)*1e6
print step_first_post_mv settled_first_post_mv step_first_post_ua
set step_first_post_s = "$&step_first_post_mv"

* post1, code 8 against the base
alterparam code_pre=0
alterparam code_main=32
alterparam code_post1=8
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let w = vsr - {$base_plot}.vsr
let wi = irep - {$base_plot}.irep
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let k0 = floor(($t_rise_s + (1+0.75)*ui)/dt + 0.5)
let kb0 = floor(($t_rise_s + (1+5.6)*ui)/dt + 0.5)
let kb1 = floor(($t_rise_s + (1+6.7)*ui)/dt + 0.5)
let step_first_post_pos_mv = (w[k0] - w_base)/(8)*1e3
let settled_first_post_pos_mv = (mean(w[kb0,kb1]) - w_base)/(8)*1e3
let step_first_post_pos_ua = (mean(wi[kb0,kb1]) - mean(wi[wb0,wb1]))/(8)*1e6
print step_first_post_pos_mv settled_first_post_pos_mv step_first_post_pos_ua
set step_first_post_pos_s = "$&step_first_post_pos_mv"

* post2, code -8 against the base
alterparam code_pre=0
alterparam code_main=32
alterparam code_post1=0
alterparam code_post2=-8
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let w = vsr - {$base_plot}.vsr
let wi = irep - {$base_plot}.irep
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let k0 = floor(($t_rise_s + (2+0.75)*ui)/dt + 0.5)
let kb0 = floor(($t_rise_s + (2+5.6)*ui)/dt + 0.5)
let kb1 = floor(($t_rise_s + (2+6.7)*ui)/dt + 0.5)
let step_second_post_mv = (w[k0] - w_base)/(-8)*1e3
let settled_second_post_mv = (mean(w[kb0,kb1]) - w_base)/(-8)*1e3
let step_second_post_ua = (mean(wi[kb0,kb1]) - mean(wi[wb0,wb1]))/(-8)*1e6
print step_second_post_mv settled_second_post_mv step_second_post_ua
set step_second_post_s = "$&step_second_post_mv"

* post3, code -8 against the base
alterparam code_pre=0
alterparam code_main=32
alterparam code_post1=0
alterparam code_post2=0
alterparam code_post3=-8
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let w = vsr - {$base_plot}.vsr
let wi = irep - {$base_plot}.irep
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let k0 = floor(($t_rise_s + (3+0.75)*ui)/dt + 0.5)
let kb0 = floor(($t_rise_s + (3+5.6)*ui)/dt + 0.5)
let kb1 = floor(($t_rise_s + (3+6.7)*ui)/dt + 0.5)
let step_third_post_mv = (w[k0] - w_base)/(-8)*1e3
let settled_third_post_mv = (mean(w[kb0,kb1]) - w_base)/(-8)*1e3
let step_third_post_ua = (mean(wi[kb0,kb1]) - mean(wi[wb0,wb1]))/(-8)*1e6
print step_third_post_mv settled_third_post_mv step_third_post_ua
set step_third_post_s = "$&step_third_post_mv"

* post4, code -8 against the base
alterparam code_pre=0
alterparam code_main=32
alterparam code_post1=0
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=-8
alterparam enable=1
reset
tran 5p 16.6n
let iterm = @r.xrx.xrs1.rbody[i] + @r.xrx.xrs2.rbody[i] + @r.xrx.xrs3.rbody[i] + @r.xrx.xrs4.rbody[i]
let irep = i(vrep)
let vsr = v(sum) - v(ref)
linearize iterm irep vsr
let dt = time[1] - time[0]
let n8 = floor(8*ui/dt + 0.5)
let n4 = floor(4*ui/dt + 0.5)
let w = vsr - {$base_plot}.vsr
let wi = irep - {$base_plot}.irep
let wb0 = floor(($t_rise_s - 2.2*ui)/dt + 0.5)
let wb1 = floor(($t_rise_s - 1.5*ui)/dt + 0.5)
let w_base = mean(w[wb0,wb1])
let k0 = floor(($t_rise_s + (4+0.75)*ui)/dt + 0.5)
let kb0 = floor(($t_rise_s + (4+5.6)*ui)/dt + 0.5)
let kb1 = floor(($t_rise_s + (4+6.7)*ui)/dt + 0.5)
let step_fourth_post_mv = (w[k0] - w_base)/(-8)*1e3
let settled_fourth_post_mv = (mean(w[kb0,kb1]) - w_base)/(-8)*1e3
let step_fourth_post_ua = (mean(wi[kb0,kb1]) - mean(wi[wb0,wb1]))/(-8)*1e6
print step_fourth_post_mv settled_fourth_post_mv step_fourth_post_ua
set step_fourth_post_s = "$&step_fourth_post_mv"

* Rounding all six codes at the worst pattern. A step figure is a whole 0 to 1
* transition, twice the tap's amplitude, so half a code is a quarter of it.
let s_pre = (abs($step_pre_pos_s) + abs($step_pre_neg_s))/2
let s_first = (abs($step_first_post_s) + abs($step_first_post_pos_s))/2
let replica_rounding_mv = (abs($step_main_s) + s_pre + s_first + abs($step_second_post_s) + abs($step_third_post_s) + abs($step_fourth_post_s))/4
print replica_rounding_mv

* ==============================================================================
* Headroom at the fits' largest codes
* ==============================================================================

* main 63 and first post 31 together, sourcing and sinking about 1.25 I_tx
alterparam code_pre=0
alterparam code_main=63
alterparam code_post1=31
alterparam code_post2=0
alterparam code_post3=0
alterparam code_post4=0
alterparam enable=1
reset
tran 5p 16.6n
let ixm2 = @m.xrx.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let srcvsd = v(vdd) - v(xrep.xcfix.s)
let ta = tran1.t_rise
let tb = tran1.t_fall + 7*ui
meas tran fit_min_cg_ua min ixm2 from=$&ta to=$&tb
meas tran fit_source_vsd min srcvsd from=$&ta to=$&tb
meas tran fit_echo_min_v min v(echo) from=$&ta to=$&tb
meas tran fit_echo_max_v max v(echo) from=$&ta to=$&tb
let fit_min_cg_ua = fit_min_cg_ua*1e6
print fit_min_cg_ua fit_source_vsd fit_echo_min_v fit_echo_max_v
.endc

.end
