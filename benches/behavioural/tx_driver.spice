* ==============================================================================
* tx_driver.spice          behavioural stand-in: ideal push-pull driver
* ==============================================================================

.subckt tx_driver vdd vss ib en clk clkb d_even d_odd seg0 seg1 seg2 pad txd txdb txd_late
rib ib vss 10k

* mux and edge shaping
bmux  mux  vss v = v(clk,vss) > 0.9 ? (v(d_even,vss) > 0.9 ? 1 : 0) : (v(d_odd,vss) > 0.9 ? 1 : 0)
rmux  mux  bit 1k
cmux  bit  vss 30f

* previous bit through a matched delay line
blin  lin  vss v = v(bit,vss)
rlin  lin  lsrc 50
tlate lsrc vss lout vss z0=50 td=625p
rlout lout vss 50

btxd  txd      vss v = 1.8*v(bit,vss)
btxdb txdb     vss v = 1.8*(1 - v(bit,vss))
blate txd_late vss v = 3.6*v(lout,vss)

* segments, seg+1 of 167 uA
bout  vss pad i = (v(en,vss) > 0.9 ? 1 : 0) * 167u * (1 + (v(seg0,vss) > 0.9 ? 1 : 0) + 2*(v(seg1,vss) > 0.9 ? 1 : 0) + 4*(v(seg2,vss) > 0.9 ? 1 : 0)) * (2*v(bit,vss) - 1)
.ends tx_driver
