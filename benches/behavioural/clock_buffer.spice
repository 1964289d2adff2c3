* ==============================================================================
* clock_buffer.spice       behavioural stand-in: fixed-delay clock buffer
* ==============================================================================

.subckt clock_buffer vdd vss ib clkin clk clkb
rib ib vss 10k

* 50 ps delay line
bin   lin  vss v = v(clkin,vss) > 0.9 ? 1 : 0
rin   lin  lsrc 50
tdel  lsrc vss lout vss z0=50 td=50p
rout  lout vss 50
bclk  clk  vss v = 3.6*v(lout,vss)
bclkb clkb vss v = 1.8 - 3.6*v(lout,vss)
.ends clock_buffer
