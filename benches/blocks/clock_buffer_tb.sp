* clock_buffer testbench: delays, duty cycle, crossing, supply current
* ==============================================================================
* clock_buffer_tb.sp       clock_buffer block testbench
* ==============================================================================

.include build/corners/typical.spice
.include spice/clock_buffer.spice

* ==============================================================================
* Sources and load
* ==============================================================================

vdd   vdd  0 {vdd}
iib   0    ib 50u
vclk  clks 0 pulse(0 {vdd} 500p 50p 50p 575p 1250p)
rclk  clks clkin 50

x1 vdd 0 ib clkin clk clkb clock_buffer

* two slicer clock inputs of 15 fF and 10 fF of wire on each output
cclk  clk  0 40f
cclkb clkb 0 40f

* ==============================================================================
* Measurements
* ==============================================================================

* Edges are measured in the third period, 3 ns to 4.25 ns.
.control
set num_threads=1
let count = 0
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
end
.endc
.end
