* ==============================================================================
* tx_driver.spice          behavioural stand-in: ideal push-pull driver
* ==============================================================================

* one UI of ideal delay, unit gain
.subckt tx_driver_delay in out vss
bsrc  src   vss v = v(in,vss)
rsrc  src   lin 50
tline lin   vss lout vss z0=50 td=625p
rend  lout  vss 50
bout  out   vss v = 2*v(lout,vss)
.ends tx_driver_delay

* track while g is above half the supply, hold otherwise
.subckt tx_driver_hold d q g vdd vss
btrack vss q i = (v(g,vss) > 0.5*v(vdd,vss) ? 1m : 0) * (v(d,vss) - v(q,vss))
chold  q   vss 10f
.ends tx_driver_hold

.subckt tx_driver vdd vss ib en clk clkb d_even d_odd seg0 seg1 seg2 pad txd_next txd txdb
+ txd_late1 txd_late2 txd_late3 txd_late4 en_next en_main en_late1 en_late2 en_late3 en_late4
rib   ib    vss 10k

* mux and edge shaping, bit k in UI k
bmux  mux   vss v = v(clk,vss) > 0.9 ? (v(d_even,vss) > 0.9 ? 1 : 0) : (v(d_odd,vss) > 0.9 ? 1 : 0)
rmux  mux   bit 1k
cmux  bit   vss 30f

* shift chain in UI steps
xd1   bit   b1  vss tx_driver_delay
xd2   b1    b2  vss tx_driver_delay
xd3   b2    b3  vss tx_driver_delay
xd4   b3    b4  vss tx_driver_delay
xd5   b4    b5  vss tx_driver_delay

* en taken on the rising edge of clk
xhm   en    enm clkb vdd vss tx_driver_hold
xhs   enm   ens clk  vdd vss tx_driver_hold
bens  e0    vss v = v(ens,vss) > 0.9 ? 1 : 0
xe1   e0    e1  vss tx_driver_delay
xe2   e1    e2  vss tx_driver_delay
xe3   e2    e3  vss tx_driver_delay
xe4   e3    e4  vss tx_driver_delay
xe5   e4    e5  vss tx_driver_delay

* lines
bnext txd_next  vss v = 1.8*v(bit,vss)
btxd  txd       vss v = 1.8*v(b1,vss)
btxdb txdb      vss v = 1.8*(1 - v(b1,vss))
bl1   txd_late1 vss v = 1.8*v(b2,vss)
bl2   txd_late2 vss v = 1.8*v(b3,vss)
bl3   txd_late3 vss v = 1.8*v(b4,vss)
bl4   txd_late4 vss v = 1.8*v(b5,vss)
benn  en_next   vss v = 1.8*v(e0,vss)
benm  en_main   vss v = 1.8*v(e1,vss)
bel1  en_late1  vss v = 1.8*v(e2,vss)
bel2  en_late2  vss v = 1.8*v(e3,vss)
bel3  en_late3  vss v = 1.8*v(e4,vss)
bel4  en_late4  vss v = 1.8*v(e5,vss)

* segments, seg+1 of 167 uA, sending txd while en_main is high
bout  vss pad i = v(e1,vss) * 167u * (1 + (v(seg0,vss) > 0.9 ? 1 : 0) + 2*(v(seg1,vss) > 0.9 ? 1 : 0) + 4*(v(seg2,vss) > 0.9 ? 1 : 0)) * (2*v(b1,vss) - 1)
.ends tx_driver
