* ==============================================================================
* rx_frontend.spice        regulated-cascode receiver with echo summing node
* ==============================================================================

.subckt rx_frontend vdd vss ib pad sum ref

* bias
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1    $ 50 uA unit, long for matching
xmbp   pb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2    $ 100 uA into the pmos diode
xmpd   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=2    $ pmos reference, same L as the aux load

* termination and common gate
xrs1   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs2   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs3   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs4   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xm2    sum  g2   in   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=16   $ wide and lvt, keeps g2 clear of vdd at slow
xmsk   in   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=24   $ 1.2 mA covers the 0.9 mA input peak
* zobel on the pad against the input stage's inductive rise
xrz    pad  zb   vss  sky130_fd_pr__res_high_po w=5.73 l=1.5 
xcz    zb   vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xr2    vdd  sum  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9

* inverter auxiliary amplifier
xm1    g2   in   vss  vss  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=9    $ sets the input level
xm5    g2   pg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=12   $ 600 uA, low vsd at slow
xcc    pg   in   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbias pb   pg   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=40

* local shunt feedback
xm3    vdd  g2   fb   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=2    $ follower at the input stage's density
xmsf   fb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=3    $ 150 uA follower bias
xrf    fb   in   vss  sky130_fd_pr__res_high_po w=1.41 l=4

* reference branch
xm2r   ref  g2   inr  vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=2    $ eighth of the input stage
xmskr  inr  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=3    $ eighth of the input sink
xr2r1  vdd  rr1  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r2  rr1  rr2  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r3  rr2  rr3  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r4  rr3  rr4  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r5  rr4  rr5  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r6  rr5  rr6  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r7  rr6  rr7  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r8  rr7  ref  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xcref  ref  vdd  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends rx_frontend
