* ==============================================================================
* rx_frontend.spice        behavioural stand-in: 50 ohm input, 220 ohm gain
* ==============================================================================

.subckt rx_frontend vdd vss ib pad sum ref
rib ib vss 10k

* termination and sense
rin    pad   xin   50
vsense xin   vdc   0
vdc    vdc   vss   0.8

* transimpedance with a 40 ps pole
bsense vss   filt  i = i(vsense)
rfilt  filt  vss   1k
cfilt  filt  vss   40f
binj   vss   sum   i = v(filt,vss)/1k
rload  sum   vcm   220
vcm    vcm   vss   1.2
rref   ref   vcmr  220
vcmr   vcmr  vss   1.2
.ends rx_frontend
