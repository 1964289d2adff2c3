* ==============================================================================
* rx_frontend.spice        behavioural stand-in: 50 ohm input, 220 ohm gain
* ==============================================================================

.subckt rx_frontend vdd vss ib pad sum ref
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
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

* DC-offset DAC, 25 uA a code, sinking from sum below code 0 and from ref above
bcode  code  vss   v = (v(dc0) > v(vdd)/2) + 2*(v(dc1) > v(vdd)/2) + 4*(v(dc2) > v(vdd)/2)
+ + 8*(v(dc3) > v(vdd)/2) + 16*(v(dc4) > v(vdd)/2) + 32*(v(dc5) > v(vdd)/2)
+ + 64*(v(dc6) > v(vdd)/2) - 128*(v(dc7) > v(vdd)/2)
bdcs   sum   vss   i = v(code) < 0 ? -25u*v(code) : 0
bdcr   ref   vss   i = v(code) > 0 ? 25u*v(code) : 0
.ends rx_frontend
