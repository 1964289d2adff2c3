* ==============================================================================
* rx_frontend.spice        behavioural stand-in: 50 ohm input, 220 ohm gain
* ==============================================================================

.subckt rx_frontend vdd vss ib ib_sink pad echo sum ref
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
rib ib vss 10k
ribs ib_sink vss 10k

* termination and sense
rin    pad   echo  50
vnode  echo  xin   0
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

* DC-offset DAC, 12.5 uA a code at the input node, sinking below code 0 and
* sourcing above
bcode  code  vss   v = (v(dc0) > v(vdd)/2) + 2*(v(dc1) > v(vdd)/2) + 4*(v(dc2) > v(vdd)/2)
+ + 8*(v(dc3) > v(vdd)/2) + 16*(v(dc4) > v(vdd)/2) + 32*(v(dc5) > v(vdd)/2)
+ + 64*(v(dc6) > v(vdd)/2) - 128*(v(dc7) > v(vdd)/2)
bdac   vss   xin   i = 12.5u*v(code)
.ends rx_frontend
