* ==============================================================================
* rx_frontend.spice        regulated-cascode receiver with echo summing node
* ==============================================================================

.subckt rx_frontend vdd vss ib ib_sink pad echo sum ref
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7

* quiet rails
* vqa feeds the auxiliary amplifier's pmos and its reference diode. Its
* corner (about 11 MHz) sits well below the amplifier's coupling corner, so
* the amplifier's trip point never follows vdd; vql feeds both loads alike.
xrqa   vdd  vqa  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9 m=2 $ about 58 ohm, 60 mV at 0.7 mA
xcqa   vss  vqa  vss  vss  sky130_fd_pr__nfet_01v8     w=10   l=10   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=300  $ about 250 pF of gate
xrql   vdd  vql  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9 m=10 $ about 12 ohm, so the signal current moves vql by a few mV only
xcql   vss  vql  vss  vss  sky130_fd_pr__nfet_01v8     w=10   l=10   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=400  $ about 340 pF, corner near 40 MHz

* bias
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1    $ 50 uA unit, long for matching
xmbs   ib_sink ib_sink vss vss sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1    $ 50 uA unit from iref
xmbp   pb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2    $ 100 uA into the pmos diode
xmpd   pb   pb   vqa  vqa  sky130_fd_pr__pfet_01v8     w=14   l=0.25 ad=4.06  as=4.06  pd=28.58  ps=28.58  m=1    $ pmos reference, one finger of xm5

* termination and common gate
xrs1   pad  echo vss  sky130_fd_pr__res_high_po w=5.73 l=1.7 $ four in parallel, about 42 ohm with heads
xrs2   pad  echo vss  sky130_fd_pr__res_high_po w=5.73 l=1.7
xrs3   pad  echo vss  sky130_fd_pr__res_high_po w=5.73 l=1.7
xrs4   pad  echo vss  sky130_fd_pr__res_high_po w=5.73 l=1.7
xm2    sum  g2   echo vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=12   $ narrow for a light load on g2, lvt keeps g2 clear of the rail
xmsk   echo ib_sink vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=24   $ 1.2 mA, room for 0.475 mA either way
* zobel on the pad against the input stage's inductive rise
xrz    pad  zb   vss  sky130_fd_pr__res_high_po w=5.73 l=1.5
xcz    zb   vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xr2    vql  sum  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9

* inverter auxiliary amplifier
xm1    g2   echo vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=10   $ lvt, sized with xm5 for the loop's bandwidth
xm5    g2   pg   vqa  vqa  sky130_fd_pr__pfet_01v8     w=14   l=0.25 ad=4.06  as=4.06  pd=28.58  ps=28.58  m=7    $ 700 uA, short and wide for vsd at slow
xcc    pg   echo sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbias pb   pg   vss  sky130_fd_pr__res_high_po w=0.35 l=0.5 $ with xcc, couples pg to echo only above about 100 MHz

* local shunt feedback
xm3    vdd  g2   fb   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=2    $ follower at the input stage's density
xmsf   fb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2    $ 100 uA follower bias
xrf    fb   echo vss  sky130_fd_pr__res_high_po w=1.41 l=4

* reference branch
xm2r   ref  g2   inr  vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=1    $ twelfth of the input stage
xmskr  inr  ib_sink vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2    $ twelfth of the input sink
xr2r1  vql  rr1  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r2  rr1  rr2  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r3  rr2  rr3  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r4  rr3  rr4  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r5  rr4  rr5  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r6  rr5  rr6  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r7  rr6  rr7  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r8  rr7  rr8  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r9  rr8  rr9  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r10 rr9  rr10 vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r11 rr10 rr11 vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r12 rr11 ref  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xcref  ref  vdd  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches the pull of the replica's drains on sum above 1 GHz

* ------------------------------------------------------------------------------
* DC-offset DAC
* ------------------------------------------------------------------------------

* dc0 to dc7 is a two's complement code in units of 12.5 uA at echo. A
* negative code sinks its magnitude from echo and a positive code sources it,
* so the common-gate current stays put. Code 0 opens every switch.

* code complements
xdcv0  vdd  vss  dc0  dcb0 rx_frontend_inv
xdcv1  vdd  vss  dc1  dcb1 rx_frontend_inv
xdcv2  vdd  vss  dc2  dcb2 rx_frontend_inv
xdcv3  vdd  vss  dc3  dcb3 rx_frontend_inv
xdcv4  vdd  vss  dc4  dcb4 rx_frontend_inv
xdcv5  vdd  vss  dc5  dcb5 rx_frontend_inv
xdcv6  vdd  vss  dc6  dcb6 rx_frontend_inv
xdcv7  vdd  vss  dc7  dcb7 rx_frontend_inv

* sink switch drives, high on a negative code and a low bit
xdcn0  vdd  vss  dcb7 dc0  dsn0 rx_frontend_nor
xdcn1  vdd  vss  dcb7 dc1  dsn1 rx_frontend_nor
xdcn2  vdd  vss  dcb7 dc2  dsn2 rx_frontend_nor
xdcn3  vdd  vss  dcb7 dc3  dsn3 rx_frontend_nor
xdcn4  vdd  vss  dcb7 dc4  dsn4 rx_frontend_nor
xdcn5  vdd  vss  dcb7 dc5  dsn5 rx_frontend_nor
xdcn6  vdd  vss  dcb7 dc6  dsn6 rx_frontend_nor

* source switch drives, low on a positive code and a high bit
xdcp0  vdd  vss  dcb7 dc0  dsp0 rx_frontend_nand
xdcp1  vdd  vss  dcb7 dc1  dsp1 rx_frontend_nand
xdcp2  vdd  vss  dcb7 dc2  dsp2 rx_frontend_nand
xdcp3  vdd  vss  dcb7 dc3  dsp3 rx_frontend_nand
xdcp4  vdd  vss  dcb7 dc4  dsp4 rx_frontend_nand
xdcp5  vdd  vss  dcb7 dc5  dsp5 rx_frontend_nand
xdcp6  vdd  vss  dcb7 dc6  dsp6 rx_frontend_nand

* pmos reference, one sink unit into a source unit
xdcrn  dpb  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1  $ quarter of xmbs, 12.5 uA
xdcrp  dpb  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ source unit as a diode
xdccp  dpb  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8     w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58  m=2  $ about 2 pF, holds the sources' gates on vdd above a few MHz

* sinks, binary in units of 12.5 uA
xdck0  dk0  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1  $ quarter of xmbs, long for matching
xdck1  dk1  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=2  $ 2 units
xdck2  dk2  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4  $ 4 units
xdck3  dk3  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=8  $ 8 units
xdck4  dk4  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=16 $ 16 units
xdck5  dk5  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=32 $ 32 units
xdck6  dk6  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=64 $ 64 units
xdcka  dka  ib_sink vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1  $ the extra unit of a negative code

* sink switches
xdcs0  echo dsn0 dk0  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcs1  echo dsn1 dk1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcs2  echo dsn2 dk2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width
xdcs3  echo dsn3 dk3  vss  sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7    ps=1.7    m=1  $ 0.07 um a unit
xdcs4  echo dsn4 dk4  vss  sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82   ps=2.82   m=1  $ 0.07 um a unit
xdcs5  echo dsn5 dk5  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=1  $ 0.07 um a unit
xdcs6  echo dsn6 dk6  vss  sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06   ps=5.06   m=2  $ 0.07 um a unit
xdcsa  echo dc7  dka  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ smallest width

* sources, binary in units of xdcrp
xdcq0  dq0  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ 12.5 uA, long for matching
xdcq1  dq1  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2  $ 2 units
xdcq2  dq2  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4  $ 4 units
xdcq3  dq3  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8  $ 8 units
xdcq4  dq4  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16 $ 16 units
xdcq5  dq5  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=32 $ 32 units
xdcq6  dq6  dpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=64 $ 64 units

* source switches
xdcp0s echo dsp0 dq0  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ smallest width
xdcp1s echo dsp1 dq1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ smallest width
xdcp2s echo dsp2 dq2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.56 l=0.35 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 m=1  $ 0.07 um a unit
xdcp3s echo dsp3 dq3  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 m=1  $ 0.07 um a unit, lvt leaves the source its vsd
xdcp4s echo dsp4 dq4  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.24 l=0.35 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 m=1  $ 0.07 um a unit, lvt leaves the source its vsd
xdcp5s echo dsp5 dq5  vdd  sky130_fd_pr__pfet_01v8_lvt w=4.48 l=0.35 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 m=1  $ 0.07 um a unit, lvt leaves the source its vsd
xdcp6s echo dsp6 dq6  vdd  sky130_fd_pr__pfet_01v8_lvt w=4.48 l=0.35 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 m=2  $ 0.07 um a unit, lvt leaves the source its vsd

.ends rx_frontend

* ==============================================================================
* DC-offset DAC gates
* ==============================================================================

.subckt rx_frontend_inv vdd vss a y
xp     y    a    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code line, small devices
xn     y    a    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest width
.ends rx_frontend_inv

.subckt rx_frontend_nand vdd vss a b y
xpa    y    a    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code line, small devices
xpb    y    b    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpa
xna    y    a    mid  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest width
xnb    mid  b    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest width
.ends rx_frontend_nand

.subckt rx_frontend_nor vdd vss a b y
xpa    mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code line, small devices
xpb    y    b    mid  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xpa
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest width
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest width
.ends rx_frontend_nor
