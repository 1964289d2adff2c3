* tx_driver testbench: pad current, edges, delays, leakage and supply
* ==============================================================================
* tx_driver_tb.sp          tx_driver block testbench
* ==============================================================================

.include build/corners/typical.spice
.include spice/tx_driver.spice
.include spice/pad_esd.spice

* ==============================================================================
* Sources
* ==============================================================================

vdd    vdd   0  {vdd}
vddesd vdde  0  {vdd}
iib    0     ib 50u
ven    en    0  {vdd}
vs0    seg0  0  {vdd}
vs1    seg1  0  0
vs2    seg2  0  {vdd}

* 800 MHz clocks, first rising edge at 525 ps (50% point)
vclk  clks  0 pulse(0 {vdd} 500p 50p 50p 575p 1250p)
vclkb clkbs 0 pulse({vdd} 0 500p 50p 50p 575p 1250p)
rclk  clks  clk  50
rclkb clkbs clkb 50

* bits by UI: 0000 1111 0000 1010 0110 1100 1000 1111
vde d_even 0 pwl(0 0 2687p 0 2737p {vdd} 5187p {vdd} 5237p 0 7687p 0 7737p {vdd} 10187p {vdd} 10237p 0
+ 11437p 0 11487p {vdd} 13937p {vdd} 13987p 0 15187p 0 15237p {vdd} 16437p {vdd} 16487p 0 17687p 0 17737p {vdd})
vdo d_odd 0 pwl(0 0 3312p 0 3362p {vdd} 5812p {vdd} 5862p 0 10812p 0 10862p {vdd} 12062p {vdd} 12112p 0
+ 13312p 0 13362p {vdd} 14562p {vdd} 14612p 0 18312p 0 18362p {vdd})

* ==============================================================================
* Driver and load
* ==============================================================================

x1 vdd 0 ib en clk clkb d_even d_odd seg0 seg1 seg2 pdrv txd txdb txd_late tx_driver
vmeas pdrv pad 0
xesd pad vdde 0 pad_esd
rterm pad vt 25
vt vt 0 0.8
ctxd  txd      0 10f
ctxdb txdb     0 10f
ctxdl txd_late 0 10f

* ==============================================================================
* Measurements
* ==============================================================================

* UI n starts at 525 ps + n x 625 ps. UIs 6 to 7 hold a one, 10 to 11 a zero.
* A skew is the pad current's 50% point minus the 50% crossing of txd or
* txdb. lateskew compares txd_late with txd one UI earlier.
* Edges: 0 to 1 at UI 4 (rising clk), 1 to 0 at UI 8 (rising clk),
* 1 to 0 at UI 13 and 0 to 1 at UI 17 (falling clk).
.control
set num_threads=1

tran 2p 12.5n
let ipad = i(vmeas)
let vsup = v(vdd)[0]
set supply = "$&vsup"
let vh = vsup/2
meas tran ione  avg ipad from=4.6n to=5.4n
meas tran izero avg ipad from=7.1n to=7.9n
let i10 = ione - 0.1*(ione-izero)
let i90 = izero + 0.1*(ione-izero)
let imid = 0.5*(ione+izero)
meas tran trise  trig ipad val=$&i90 td=2.9n rise=1 targ ipad val=$&i10 td=2.9n rise=1
meas tran tfall  trig ipad val=$&i10 td=5.4n fall=1 targ ipad val=$&i90 td=5.4n fall=1
meas tran dclkr  trig v(clk) val=$&vh td=2.9n rise=1 targ ipad val=$&imid td=2.9n rise=1
meas tran dclkrf trig v(clk) val=$&vh td=5.4n rise=1 targ ipad val=$&imid td=5.4n fall=1
meas tran dclkf  trig v(clk) val=$&vh td=8.6n fall=1 targ ipad val=$&imid td=8.6n fall=1
meas tran dclkfr trig v(clk) val=$&vh td=11.1n fall=1 targ ipad val=$&imid td=11.1n rise=1
meas tran skewr  trig v(txd) val=$&vh td=2.9n rise=1 targ ipad val=$&imid td=2.9n rise=1
meas tran skewf  trig v(txd) val=$&vh td=5.4n fall=1 targ ipad val=$&imid td=5.4n fall=1
meas tran skewbr trig v(txdb) val=$&vh td=5.4n rise=1 targ ipad val=$&imid td=5.4n fall=1
meas tran skewlr trig v(txd) val=$&vh td=8.6n fall=1 targ v(txd_late) val=$&vh td=8.6n fall=1
let lateskew = skewlr - 625p
meas tran isupply avg i(vdd) from=2.4n to=12.4n
meas tran ipeak  max ipad from=2.9n to=12.4n
meas tran imin   min ipad from=2.9n to=12.4n
print ione izero trise tfall dclkr dclkrf dclkf dclkfr skewr skewf skewbr lateskew isupply ipeak imin

* swing codes 0 and 7
alter vs0 dc=0
alter vs2 dc=0
tran 4p 8n
meas tran ione0  avg i(vmeas) from=4.6n to=5.4n
meas tran izero0 avg i(vmeas) from=7.1n to=7.9n
alter vs0 dc=$supply
alter vs1 dc=$supply
alter vs2 dc=$supply
tran 4p 8n
meas tran ione7  avg i(vmeas) from=4.6n to=5.4n
meas tran izero7 avg i(vmeas) from=7.1n to=7.9n
print ione0 izero0 ione7 izero7

* static zero and one at seg 7, pad swept over its range
* At DC the clock is low, so d_odd sets the bit.
dc vt 0.5 1.1 0.1
let izeropad = i(vmeas)
print izeropad
alter vdo pwl = [ 0 $supply 1n $supply ]
dc vt 0.5 1.1 0.1
let ionepad = i(vmeas)
print ionepad

* enable low at seg 7, pad swept over its range
alter ven dc=0
dc vt 0.5 1.1 0.1
let ileak = i(vmeas)
print ileak
.endc
.end
