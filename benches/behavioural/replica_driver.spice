* ==============================================================================
* replica_driver.spice     behavioural stand-in: two-tap echo replica
* ==============================================================================

.subckt replica_driver vdd vss ib ib_gm en seg0 seg1 seg2 txd txdb txd_late
+ gain0 gain1 gain2 gain3 gain4 post0 post1 post2 post3 sum
rib  ib    vss 10k
rgm  ib_gm vss 10k

* codes
bseg  nseg  vss v = 1 + (v(seg0,vss) > 0.9 ? 1 : 0) + 2*(v(seg1,vss) > 0.9 ? 1 : 0) + 4*(v(seg2,vss) > 0.9 ? 1 : 0)
bgain gain  vss v = (v(gain0,vss) > 0.9 ? 1 : 0) + 2*(v(gain1,vss) > 0.9 ? 1 : 0) + 4*(v(gain2,vss) > 0.9 ? 1 : 0) + 8*(v(gain3,vss) > 0.9 ? 1 : 0) + 16*(v(gain4,vss) > 0.9 ? 1 : 0)
bpost post  vss v = (v(post0,vss) > 0.9 ? 1 : 0) + 2*(v(post1,vss) > 0.9 ? 1 : 0) + 4*(v(post2,vss) > 0.9 ? 1 : 0) - 8*(v(post3,vss) > 0.9 ? 1 : 0)

* taps through the pad and input-stage poles
btap  tap   vss v = (v(en,vss) > 0.9 ? 1 : 0) * 167u * v(nseg,vss) * ((0.40 + 0.45*v(gain,vss)/31) * (2*v(txd,vss)/1.8 - 1) + 0.15*v(post,vss)/8 * (2*v(txd_late,vss)/1.8 - 1))
rtap1 tap   tap1  1k
ctap1 tap1  vss   10f
btap2 vss   tap2  i = v(tap1,vss)/1k
rtap2 tap2  vss   1k
ctap2 tap2  vss   40f
bsum  sum   vss   i = v(tap2,vss)
.ends replica_driver
