loops block testbench
* ==============================================================================
* loops_tb.sp              local loop stability at g2, receiver and replica
* ==============================================================================

* The loop gain is taken on a second deck that tools/break_loop.py writes at
* run time from this netlist and from spice/, with g2 split in both blocks, so
* the broken copies always match the product netlists. The ring-down runs on
* the unbroken blocks below.

.include build/corners/typical.spice
.include spice/pad_esd.spice
.include spice/rx_frontend.spice
.include spice/replica_driver.spice

* ==============================================================================
* Sources
* ==============================================================================

vdd    vdd   0     dc {vdd}
ibrx   0     ibrx  dc 50u
ibrep  0     ibrep dc 50u
ibgm   0     ibgm  dc 50u

* enabled, swing code 5, main 32, other taps 0, data idle low
ven    en    0    dc {vdd}
vseg0  seg0  0    dc {vdd}
vseg1  seg1  0    dc 0
vseg2  seg2  0    dc {vdd}
vgain0 gain0 0    dc 0
vgain1 gain1 0    dc 0
vgain2 gain2 0    dc 0
vgain3 gain3 0    dc 0
vgain4 gain4 0    dc 0
vcoar  coarse 0   dc {vdd}
vpost  post  0    dc 0
vtxn   txnext 0   dc 0
vtxd   txd   0    dc 0
vtxdb  txdb  0    dc {vdd}
vlate  late  0    dc 0

* ==============================================================================
* Blocks as wired in the lane
* ==============================================================================

* The far end is a 50 ohm source at the pad's own level, so no DC flows in it.
xesd   pad   vdd  0    pad_esd
cwpad  pad   0    12f
rline  pad   far  50
cfar   far   0    1u

xrx    vdd   0    ibrx pad  sum  ref  0 0 0 0 0 0 0 0 rx_frontend
* Every signed tap's bits share the grounded post net, so those taps sit at code 0.
xrep   vdd   0    ibrep ibgm seg0 seg1 seg2 txnext txd txdb late late late late
+ en en en en en en gain0 gain1 gain2 gain3 gain4 coarse
+ post post post post post post post post post post post
+ post post post post post post post post post post post
+ post post post post sum replica_driver

* two slicers and wire
csum   sum   0    30f
cref   ref   0    30f

* receiver input current for the bias sweep
ipad   0     pad       dc 0

* ring-down steps, pad at 0.5 ns and dummy input at 1.5 ns
* The dummy's input has no port, so its step is wired to the flattened node
* name xrep.dpad.
istrx  0     pad       pwl(0 0 0.5n 0 0.52n 20u)
istrep 0     xrep.dpad pwl(0 0 1.5n 0 1.52n 10u)

.control
set num_threads=1

* ==============================================================================
* Operating point, product netlists
* ==============================================================================

op
let rx_gate_v   = v(xrx.g2)
let rx_input_v  = v(xrx.in)
let rep_gate_v  = v(xrep.g2)
let rep_input_v = v(xrep.din)
let sum_v       = v(sum)
print rx_gate_v rx_input_v rep_gate_v rep_input_v sum_v
set op_plot = $curplot

* ==============================================================================
* Loop gain at g2, Tian double injection
* ==============================================================================

* loop deck named after the corner header
set header = build/corners/typical.spice
strstr end $header ".spice"
let length = $end - 14
strslice corner $header 14 $&length
shell python3 tools/break_loop.py benches/blocks/loops_tb.sp $header build/loops/{$corner}.sp
source build/loops/{$corner}.sp

* the split must leave the operating point where it was
op
let shift = vector(5)
let shift[0] = v(xrx.g2)   - {$op_plot}.rx_gate_v
let shift[1] = v(xrx.in)   - {$op_plot}.rx_input_v
let shift[2] = v(xrep.g2)  - {$op_plot}.rep_gate_v
let shift[3] = v(xrep.din) - {$op_plot}.rep_input_v
let shift[4] = v(sum)      - {$op_plot}.sum_v
let op_shift_uv = 1e6*vecmax(abs(shift))
echo "op_shift_uv = $&op_shift_uv"
if op_shift_uv gt 10
  echo "error: operating point moved by the loop break"
end

* Rest first, then the input current range (uA into the pad) and txd high.
* Only the rest point is printed in full.
let supply = v(vdd)
set supply_v = "$&supply"
setplot new
set worst_plot = $curplot
let rx_pm_worst  = 360
let rep_pm_worst = 360
foreach state rest -900 -375 375 900 high
  strcmp is_rest $state "rest"
  strcmp is_high $state "high"
  if $is_high = 0
    alter ipad dc = 0
    alter vtxd dc = $supply_v
    alter vtxdb dc = 0
  end
  if $is_rest ne 0
    if $is_high ne 0
      alter ipad dc = {$state}u
    end
  end

  * T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the series source, Ti from the shunt one
  foreach loop rx rep
    alter @vbreak_{$loop}[acmag] = 1
    alter @ibreak_{$loop}[acmag] = 0
    ac dec 40 10k 100g
    let tv = -v(x{$loop}.g2)/v(x{$loop}.g2l)
    set voltage_plot = $curplot

    alter @vbreak_{$loop}[acmag] = 0
    alter @ibreak_{$loop}[acmag] = 1
    ac dec 40 10k 100g
    alter @ibreak_{$loop}[acmag] = 0
    let ti = (1 + i(vbreak_{$loop}))/(-i(vbreak_{$loop}))
    let tv = {$voltage_plot}.tv
    let gain      = (tv*ti - 1)/(tv + ti + 2)
    let magnitude = mag(gain)
    let gain_db   = db(gain)
    let phase     = cph(gain)*180/pi

    if vecmax(magnitude) lt 1
      echo "{$loop}_state_{$state} : loop gain below unity everywhere"
    else
      meas ac phase_low find phase at=10meg
      meas ac ugf when magnitude=1 fall=last
      meas ac phase_ugf find phase at=ugf
      let pm = 180 + phase_ugf
      if abs(phase_low) gt 30
        echo "error: {$loop} loop phase at 10 MHz is $&phase_low deg at $state, expected near 0"
      end
      set pm_v = "$&pm"
      set loop_plot = $curplot
      setplot $worst_plot
      let lower = $pm_v lt {$loop}_pm_worst
      if lower
        let {$loop}_pm_worst = $pm_v
        set {$loop}_state_worst = $state
      end
      setplot $loop_plot
      if $is_rest = 0
        meas ac gain_mid find gain_db at=100meg
        let ugf_ghz = ugf/1e9
        echo "{$loop}_gain_mid_db = $&gain_mid"
        echo "{$loop}_ugf_ghz = $&ugf_ghz"
        echo "{$loop}_pm_deg = $&pm"
        if vecmin(phase) lt -180
          meas ac f180 when phase=-180 cross=1
          meas ac gain_180 find gain_db at=f180
          let gm = -gain_180
          echo "{$loop}_gm_db = $&gm"
        else
          echo "{$loop}_gm_db = none, phase stays above -180 deg"
        end
      end
    end
  end
end

setplot $worst_plot
echo "rx_pm_worst_deg = $&rx_pm_worst ($rx_state_worst)"
echo "rep_pm_worst_deg = $&rep_pm_worst ($rep_state_worst)"
if rx_pm_worst lt 45
  echo "error: receiver loop phase margin below 45 deg"
end
if rep_pm_worst lt 45
  echo "error: replica dummy loop phase margin below 45 deg"
end

* ==============================================================================
* Ring-down, product netlists
* ==============================================================================

* Gear integration with abstol at 100 pA. The ring-down used to stop on
* "timestep too small" at slow and slow_cold; the cause was the rounding noise
* of the former pad diodes (failure note "Rounding noise of the p+/n-well
* diode stalled every lane run"), and with the kit's ESD diode cells it runs
* at every corner. The steps are measured against a run without them, so
* that any drift after the operating point cancels.
setcirc 2
option method=gear vntol=1e-5 abstol=1e-10 chgtol=1e-13
tran 1p 2.5n
let last = time[length(time)-1]
set step_end = "$&last"
set step_plot = $curplot
alter @istrx[pwl]  = [ 0 0 0.5n 0 0.52n 0 ]
alter @istrep[pwl] = [ 0 0 1.5n 0 1.52n 0 ]
tran 1p 2.5n
let last = time[length(time)-1]
set reference_end = "$&last"

let finished = 0
if $step_end ge 2.49e-9
  if $reference_end ge 2.49e-9
    let finished = 1
  end
end
if finished = 0
  echo "error: ring-down transient stopped at $step_end s (steps) and $reference_end s (reference)"
else
  linearize v(sum) v(xrx.g2) v(xrep.g2)
  set reference_plot = $curplot
  setplot $step_plot
  linearize v(sum) v(xrx.g2) v(xrep.g2)
  set step_plot = $curplot
  setplot $reference_plot

  * 2 % band, ring cycles counted as excursions above it
  let start = vector(4)
  let start[0] = 0.5n
  let start[1] = 0.5n
  let start[2] = 1.5n
  let start[3] = 1.5n
  let swing     = vector(4)
  let overshoot = vector(4)
  let settle    = vector(4)
  let cycles    = vector(4)
  let w = 0
  while w lt 4
    if w = 0
      let wave = {$step_plot}.v(sum) - v(sum)
    end
    if w = 1
      let wave = {$step_plot}.v(xrx.g2) - v(xrx.g2)
    end
    if w = 2
      let wave = {$step_plot}.v(sum) - v(sum)
    end
    if w = 3
      let wave = {$step_plot}.v(xrep.g2) - v(xrep.g2)
    end
    let i0 = floor(start[w]/1p + 0.5)
    let i1 = i0 + 1000
    let final = mean(wave[i1-200,i1-1])
    let swing[w] = final
    let error = wave[i0,i1]/final - 1
    let overshoot[w] = vecmax(error)*100
    let state = -1
    let count = 0
    let last  = 0
    let k = 0
    while k lt length(error)
      if abs(error[k]) gt 0.02
        let last = k
      end
      if state lt 0
        if error[k] gt 0.02
          let state = 1
          let count = count + 1
        end
      else
        if error[k] lt -0.02
          let state = -1
        end
      end
      let k = k + 1
    end
    let settle[w] = last
    let cycles[w] = count
    let w = w + 1
  end

  let rx_sum_step_mv         = swing[0]*1e3
  let rx_sum_overshoot_pct   = overshoot[0]
  let rx_sum_settle_ps       = settle[0]
  let rx_gate_step_mv        = swing[1]*1e3
  let rx_gate_overshoot_pct  = overshoot[1]
  let rx_gate_settle_ps      = settle[1]
  let rx_gate_ring_cycles    = cycles[1]
  let rep_sum_step_mv        = swing[2]*1e3
  let rep_sum_overshoot_pct  = overshoot[2]
  let rep_sum_settle_ps      = settle[2]
  let rep_gate_step_mv       = swing[3]*1e3
  let rep_gate_overshoot_pct = overshoot[3]
  let rep_gate_settle_ps     = settle[3]
  let rep_gate_ring_cycles   = cycles[3]
  echo "rx_sum_step_mv = $&rx_sum_step_mv"
  echo "rx_sum_overshoot_pct = $&rx_sum_overshoot_pct"
  echo "rx_sum_settle_ps = $&rx_sum_settle_ps"
  echo "rx_gate_step_mv = $&rx_gate_step_mv"
  echo "rx_gate_overshoot_pct = $&rx_gate_overshoot_pct"
  echo "rx_gate_settle_ps = $&rx_gate_settle_ps"
  echo "rx_gate_ring_cycles = $&rx_gate_ring_cycles"
  echo "rep_sum_step_mv = $&rep_sum_step_mv"
  echo "rep_sum_overshoot_pct = $&rep_sum_overshoot_pct"
  echo "rep_sum_settle_ps = $&rep_sum_settle_ps"
  echo "rep_gate_step_mv = $&rep_gate_step_mv"
  echo "rep_gate_overshoot_pct = $&rep_gate_overshoot_pct"
  echo "rep_gate_settle_ps = $&rep_gate_settle_ps"
  echo "rep_gate_ring_cycles = $&rep_gate_ring_cycles"
  if abs(rx_sum_step_mv) lt 1
    echo "error: receiver step at sum below 1 mV"
  end
  if abs(rep_sum_step_mv) lt 1
    echo "error: dummy step at sum below 1 mV"
  end
end
.endc

.end
