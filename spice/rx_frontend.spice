* ==============================================================================
* rx_frontend.spice        regulated-cascode receiver with echo summing node
* ==============================================================================

.subckt rx_frontend vdd vss ib pad sum ref
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7

* quiet rails
* vqa feeds the auxiliary amplifier's pmos and its reference diode. Its
* corner (about 11 MHz) sits well below the amplifier's coupling corner, so
* the amplifier's trip point never follows vdd; vql feeds both loads alike.
xrqa   vdd  vqa  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9 m=2 $ about 58 ohm, 60 mV at 0.7 mA
xcqa   vss  vqa  vss  vss  sky130_fd_pr__nfet_01v8     w=25   l=10   ad=7.25  as=7.25  pd=50.58  ps=50.58  m=120  $ about 250 pF of gate, rows short enough for a tap within 15 um
xrql   vdd  vql  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9 m=10 $ about 12 ohm, so the signal current moves vql by a few mV only
xcql   vss  vql  vss  vss  sky130_fd_pr__nfet_01v8     w=25   l=10   ad=7.25  as=7.25  pd=50.58  ps=50.58  m=160  $ about 340 pF, corner near 40 MHz

* bias
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1    $ 50 uA unit, long for matching
xmbp   pb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2    $ 100 uA into the pmos diode
xmpd   pb   pb   vqa  vqa  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=2    $ pmos reference, same L as the aux load

* termination and common gate
xrs1   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs2   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs3   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs4   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xm2    sum  g2   in   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=20   $ wide and lvt, keeps g2 clear of the quiet rail at slow
xmsk   in   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=32   $ 1.0 mA at slow_cold, past the 0.9 mA input peak, so the echo does not cut xm2 off
* zobel on the pad against the input stage's inductive rise
xrz    pad  zb   vss  sky130_fd_pr__res_high_po w=5.73 l=1.5 
xcz    zb   vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xr2    vql  sum  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86 $ 345 ohm, sum level as before at the larger sink current

* inverter auxiliary amplifier
xm1    g2   in   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=14   $ lvt and wide, a lower input level leaves the rail's drop to xm5
xm5    g2   pg   vqa  vqa  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=12   $ 600 uA, low vsd at slow
xcc    pg   in   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbias pb   pg   vss  sky130_fd_pr__res_high_po w=0.69 l=1.99 $ 1.46 kohm, with xcc couples pg to in only above about 100 MHz

* local shunt feedback
xm3    vdd  g2   fb   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=2    $ follower at the input stage's density
xmsf   fb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=3    $ 150 uA follower bias
xrf    fb   in   vss  sky130_fd_pr__res_high_po w=1.41 l=4

* reference branch
xm2r   ref  g2   inr  vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=2    $ eighth of the input stage
xmskr  inr  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=4    $ eighth of the input sink
xr2r1  vql  rr1  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xr2r2  rr1  rr2  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xr2r3  rr2  rr3  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xr2r4  rr3  rr4  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xr2r5  rr4  rr5  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xr2r6  rr5  rr6  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xr2r7  rr6  rr7  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xr2r8  rr7  ref  vss  sky130_fd_pr__res_high_po w=5.73 l=4.86
xcref  ref  vdd  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches the pull of the replica's drains on sum above 1 GHz

* ------------------------------------------------------------------------------
* DC-offset DAC
* ------------------------------------------------------------------------------

* dc0 to dc7 is a two's complement code in steps of half the ib current. A
* negative code sinks its magnitude from sum. A positive code sinks from rr1
* instead, so that no source is needed, and ref falls by the same step because
* the first resistor of the reference string matches xr2. Code 0 opens every
* switch and leaves the operating point as it was.

* code complements
xdcv0  vdd  vss  dc0  dcb0 rx_frontend_inv
xdcv1  vdd  vss  dc1  dcb1 rx_frontend_inv
xdcv2  vdd  vss  dc2  dcb2 rx_frontend_inv
xdcv3  vdd  vss  dc3  dcb3 rx_frontend_inv
xdcv4  vdd  vss  dc4  dcb4 rx_frontend_inv
xdcv5  vdd  vss  dc5  dcb5 rx_frontend_inv
xdcv6  vdd  vss  dc6  dcb6 rx_frontend_inv
xdcv7  vdd  vss  dc7  dcb7 rx_frontend_inv

* switch drives
xdcn0  vdd  vss  dcb7 dc0  dsn0 rx_frontend_nor
xdcn1  vdd  vss  dcb7 dc1  dsn1 rx_frontend_nor
xdcn2  vdd  vss  dcb7 dc2  dsn2 rx_frontend_nor
xdcn3  vdd  vss  dcb7 dc3  dsn3 rx_frontend_nor
xdcn4  vdd  vss  dcb7 dc4  dsn4 rx_frontend_nor
xdcn5  vdd  vss  dcb7 dc5  dsn5 rx_frontend_nor
xdcn6  vdd  vss  dcb7 dc6  dsn6 rx_frontend_nor
xdcp0  vdd  vss  dc7  dcb0 dsp0 rx_frontend_nor
xdcp1  vdd  vss  dc7  dcb1 dsp1 rx_frontend_nor
xdcp2  vdd  vss  dc7  dcb2 dsp2 rx_frontend_nor
xdcp3  vdd  vss  dc7  dcb3 dsp3 rx_frontend_nor
xdcp4  vdd  vss  dc7  dcb4 dsp4 rx_frontend_nor
xdcp5  vdd  vss  dc7  dcb5 dsp5 rx_frontend_nor
xdcp6  vdd  vss  dc7  dcb6 dsp6 rx_frontend_nor

* binary sinks, each shared by a sum switch and a reference switch
xdck0a dt0  ib   dk0  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ two xmb units in series for half of ib
xdck0b dk0  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ lower half of the stack
xdck1  dt1  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ 1 xmb unit, 2 steps
xdck2  dt2  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2  $ 2 xmb units, 4 steps
xdck3  dt3  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4  $ 4 xmb units, 8 steps
xdck4  dt4  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8  $ 8 xmb units, 16 steps
xdck5  dt5  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16 $ 16 xmb units, 32 steps
xdck6  dt6  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=32 $ 32 xmb units, 64 steps
xdcka  dta  ib   dka  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ the extra step of a negative code
xdckb  dka  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ lower half of the stack

* switches
xdcs0  sum  dsn0 dt0  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcs1  sum  dsn1 dt1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcs2  sum  dsn2 dt2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7    ps=1.7    m=1  $ 0.14 um a step, sink held above 0.35 V at slow
xdcs3  sum  dsn3 dt3  vss  sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82   ps=2.82   m=1  $ 0.14 um a step, sink held above 0.35 V at slow
xdcs4  sum  dsn4 dt4  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=1  $ 0.14 um a step, sink held above 0.35 V at slow
xdcs5  sum  dsn5 dt5  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=2  $ 0.14 um a step, sink held above 0.35 V at slow
xdcs6  sum  dsn6 dt6  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=4  $ 0.14 um a step, sink held above 0.35 V at slow
xdcsa  sum  dc7  dta  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcr0  rr1  dsp0 dt0  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcr1  rr1  dsp1 dt1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcr2  rr1  dsp2 dt2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7    ps=1.7    m=1  $ as xdcs2
xdcr3  rr1  dsp3 dt3  vss  sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82   ps=2.82   m=1  $ as xdcs3
xdcr4  rr1  dsp4 dt4  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=1  $ as xdcs4
xdcr5  rr1  dsp5 dt5  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=2  $ as xdcs5
xdcr6  rr1  dsp6 dt6  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=4  $ as xdcs6

.ends rx_frontend

* ==============================================================================
* DC-offset DAC gates
* ==============================================================================

.subckt rx_frontend_inv vdd vss a y
xp     y    a    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26   as=0.26   pd=2.52 ps=2.52 $ the kit's inv_1, static code line
xn     y    a    vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.169  as=0.169  pd=1.82 ps=1.82 $ as inv_1
.ends rx_frontend_inv

.subckt rx_frontend_nor vdd vss a b y
xpa    mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.135  as=0.26   pd=1.27 ps=2.52 $ the kit's nor2_1, a on the vdd side
xpb    y    b    mid  vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26   as=0.135  pd=2.52 ps=1.27 $ as nor2_1
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.0878 as=0.169  pd=0.92 ps=1.82 $ as nor2_1
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.0878 as=0.169  pd=0.92 ps=1.82 $ as nor2_1
.ends rx_frontend_nor
