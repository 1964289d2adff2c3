* clock_buffer testbench: delays, duty cycle, crossing, supply current
* ==============================================================================
* clock_buffer_tb.sp       clock_buffer block testbench
* ==============================================================================

.include build/corners/typical.spice
.include spice/clock_buffer.spice

* ==============================================================================
* Sources and load
* ==============================================================================

vdd      vdd      0      {vdd}
iib      0        ib     50u
vclk     clks     0      pulse(0 {vdd} 500p 50p 50p 575p 1250p)
rclk     clks     clkin  50

x1 vdd 0 ib clkin clk clkb clock_buffer

* Each output drives one slicer in lane_end, so each load is one slicer clock
* input (14 to 18 fF) and the 10 fF of its wire.
cclk     clk      0      25f
cclkb    clkb     0      25f

* corner temperature, read back in the control block
bcelsius celsius  0      v=temper
rcelsius celsius  0      1k

* ==============================================================================
* Measurements
* ==============================================================================

* Edges are measured in the third period, 3 ns to 4.25 ns.
.control
set num_threads=1

* corner supply and temperature
op
let nominal = v(vdd)
let celsius = v(celsius)
set nominal = "$&nominal"

* Sampling target
* The target is the clkin-to-clk delay that puts the slicers' edges at the
* centre of the far pulse's half-maximum window in the lane (model bench step
* runs, schematic). It is the lane's own buffer delay plus the offset of that
* centre from the lane's sampling instant with the previous buffer, taken at
* each locked corner. The corners are told apart by supply and temperature,
* so a crossed corner takes the target of the locked corner that shares them.
let target = 164e-12
if nominal < 1.75
  if celsius < 0
    let target = 193e-12
  else
    let target = 209e-12
  end
end
if nominal > 1.85
  let target = 132e-12
end
print target
set target = "$&target"

* delays, duty cycle and crossing at three supplies
foreach supply 1.71 1.80 1.89
  alter vdd dc=$supply
  alter vclk pulse = [ 0 $supply 500p 50p 50p 575p 1250p ]
  tran 1p 5n
  let vh = $supply/2
  meas tran dclkr   trig v(clkin) val=$&vh rise=3 targ v(clk)  val=$&vh rise=3
  meas tran dclkf   trig v(clkin) val=$&vh fall=3 targ v(clk)  val=$&vh fall=3
  meas tran dclkbf  trig v(clkin) val=$&vh rise=3 targ v(clkb) val=$&vh fall=3
  meas tran dclkbr  trig v(clkin) val=$&vh fall=3 targ v(clkb) val=$&vh rise=3
  meas tran thigh   trig v(clk)   val=$&vh rise=3 targ v(clk)  val=$&vh fall=3
  meas tran thighb  trig v(clkb)  val=$&vh rise=3 targ v(clkb) val=$&vh fall=4
  meas tran xskew   trig v(clkb)  val=$&vh fall=3 targ v(clk)  val=$&vh rise=3
  meas tran isupply avg i(vdd) from=1.775n to=4.275n
  let dutyerr  = thigh - 625p
  let dutyerrb = thighb - 625p
  echo "vdd = $supply"
  print dclkr dclkf dclkbf dclkbr dutyerr dutyerrb xskew isupply
  let applied = $supply
  if abs(applied - $nominal) < 1e-3
    let tracking = dclkr - $target
    print tracking
  end
end

* Supply sensitivity
* The corner supply is moved by 30 mV each way and the slope of the clk and
* clkb delays is given in ps/mV.
let low  = $nominal - 0.03
let high = $nominal + 0.03
foreach supply $&low $&high
  alter vdd dc=$supply
  alter vclk pulse = [ 0 $supply 500p 50p 50p 575p 1250p ]
  tran 1p 5n
  let vh = $supply/2
  meas tran dclkr   trig v(clkin) val=$&vh rise=3 targ v(clk)  val=$&vh rise=3
  meas tran dclkbf  trig v(clkin) val=$&vh rise=3 targ v(clkb) val=$&vh fall=3
  let applied = $supply
  if applied < $nominal
    set low_clk  = "$&dclkr"
    set low_clkb = "$&dclkbf"
  else
    set high_clk  = "$&dclkr"
    set high_clkb = "$&dclkbf"
  end
end
let supply_ps_per_mv  = ($high_clk - $low_clk) / 60e-12
let supply_ps_per_mvb = ($high_clkb - $low_clkb) / 60e-12
print supply_ps_per_mv supply_ps_per_mvb
.endc
.end
