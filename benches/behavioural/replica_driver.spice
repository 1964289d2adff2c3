* ==============================================================================
* replica_driver.spice     behavioural stand-in: six-tap echo replica
* ==============================================================================

.subckt replica_driver vdd vss ib ib_gm seg0 seg1 seg2 txd_next txd txdb txd_late1 txd_late2
+ txd_late3 txd_late4 en_next en_main en_late1 en_late2 en_late3 en_late4 gain0 gain1 gain2
+ gain3 gain4 coarse pre0 pre1 pre2 pre3 pre4 post1_0 post1_1 post1_2 post1_3 post1_4 post1_5
+ post2_0 post2_1 post2_2 post2_3 post2_4 post3_0 post3_1 post3_2 post3_3 post3_4
+ post4_0 post4_1 post4_2 post4_3 post4_4 sum
rib   ib    vss 10k
rgm   ib_gm vss 10k

* codes
bseg   nseg   vss v = 1 + (v(seg0,vss) > 0.9 ? 1 : 0) + 2*(v(seg1,vss) > 0.9 ? 1 : 0) + 4*(v(seg2,vss) > 0.9 ? 1 : 0)
bmain  cmain  vss v = 1*(v(gain0,vss) > 0.9 ? 1 : 0) + 2*(v(gain1,vss) > 0.9 ? 1 : 0) + 4*(v(gain2,vss) > 0.9 ? 1 : 0) + 8*(v(gain3,vss) > 0.9 ? 1 : 0) + 16*(v(gain4,vss) > 0.9 ? 1 : 0) + 32*(v(coarse,vss) > 0.9 ? 1 : 0)
bpre   cpre   vss v = 1*(v(pre0,vss) > 0.9 ? 1 : 0) + 2*(v(pre1,vss) > 0.9 ? 1 : 0) + 4*(v(pre2,vss) > 0.9 ? 1 : 0) + 8*(v(pre3,vss) > 0.9 ? 1 : 0) + -16*(v(pre4,vss) > 0.9 ? 1 : 0)
bpost1 cpost1 vss v = 1*(v(post1_0,vss) > 0.9 ? 1 : 0) + 2*(v(post1_1,vss) > 0.9 ? 1 : 0) + 4*(v(post1_2,vss) > 0.9 ? 1 : 0) + 8*(v(post1_3,vss) > 0.9 ? 1 : 0) + 16*(v(post1_4,vss) > 0.9 ? 1 : 0) + -32*(v(post1_5,vss) > 0.9 ? 1 : 0)
bpost2 cpost2 vss v = 1*(v(post2_0,vss) > 0.9 ? 1 : 0) + 2*(v(post2_1,vss) > 0.9 ? 1 : 0) + 4*(v(post2_2,vss) > 0.9 ? 1 : 0) + 8*(v(post2_3,vss) > 0.9 ? 1 : 0) + -16*(v(post2_4,vss) > 0.9 ? 1 : 0)
bpost3 cpost3 vss v = 1*(v(post3_0,vss) > 0.9 ? 1 : 0) + 2*(v(post3_1,vss) > 0.9 ? 1 : 0) + 4*(v(post3_2,vss) > 0.9 ? 1 : 0) + 8*(v(post3_3,vss) > 0.9 ? 1 : 0) + -16*(v(post3_4,vss) > 0.9 ? 1 : 0)
bpost4 cpost4 vss v = 1*(v(post4_0,vss) > 0.9 ? 1 : 0) + 2*(v(post4_1,vss) > 0.9 ? 1 : 0) + 4*(v(post4_2,vss) > 0.9 ? 1 : 0) + 8*(v(post4_3,vss) > 0.9 ? 1 : 0) + -16*(v(post4_4,vss) > 0.9 ? 1 : 0)

* taps in units of I_tx, each with its own enable
bpre_t   tpre   vss v = (v(en_next,vss) > 0.9 ? 1 : 0) * v(cpre,vss)/120 * (2*v(txd_next,vss)/1.8 - 1)
bmain_t  tmain  vss v = (v(en_main,vss) > 0.9 ? 1 : 0) * (0.44 + v(cmain,vss)/120) * (2*v(txd,vss)/1.8 - 1)
bpost1_t tpost1 vss v = (v(en_late1,vss) > 0.9 ? 1 : 0) * v(cpost1,vss)/80 * (2*v(txd_late1,vss)/1.8 - 1)
bpost2_t tpost2 vss v = (v(en_late2,vss) > 0.9 ? 1 : 0) * v(cpost2,vss)/120 * (2*v(txd_late2,vss)/1.8 - 1)
bpost3_t tpost3 vss v = (v(en_late3,vss) > 0.9 ? 1 : 0) * v(cpost3,vss)/120 * (2*v(txd_late3,vss)/1.8 - 1)
bpost4_t tpost4 vss v = (v(en_late4,vss) > 0.9 ? 1 : 0) * v(cpost4,vss)/120 * (2*v(txd_late4,vss)/1.8 - 1)

* sum of the taps through the pad and input-stage poles
btap  tap   vss v = 167u * v(nseg,vss) * (v(tpre,vss) + v(tmain,vss) + v(tpost1,vss) + v(tpost2,vss) + v(tpost3,vss) + v(tpost4,vss))
rtap1 tap   tap1  1k
ctap1 tap1  vss   10f
btap2 vss   tap2  i = v(tap1,vss)/1k
rtap2 tap2  vss   1k
ctap2 tap2  vss   40f
bsum  sum   vss   i = v(tap2,vss)
.ends replica_driver
