* ==============================================================================
* rx_frontend.spice        regulated-cascode receiver with echo summing node
* ==============================================================================

.subckt rx_frontend vdd vss ib pad sum ref

* bias
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=1    $ 50 uA unit, long for matching
xmbp   pb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2    $ 100 uA into the pmos diode
xmpd   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=1    $ pmos reference, same L as the aux load

* termination and common gate
xrs1   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs2   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs3   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs4   pad  in   vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xm2    sum  g2   in   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=8    $ low vgs leaves headroom at g2
xmsk   in   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=24   $ 1.2 mA covers the 0.9 mA input peak
xr2    vdd  sum  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9

* inverter auxiliary amplifier
xm1    g2   in   vss  vss  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=4    $ sets the input level
xm5    g2   pg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=4    $ 400 uA mirror of the pmos diode
xcc    pg   in   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbias pb   pg   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=40

* local shunt feedback
xm3    vdd  g2   fb   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=1    $ follower at the input stage's density
xmsf   fb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=3    $ 150 uA follower bias
xrf    fb   in   vss  sky130_fd_pr__res_high_po w=1.41 l=4

* reference branch
xm2r   ref  g2   inr  vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=2    $ quarter of the input stage
xmskr  inr  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=6    $ quarter of the input sink
xr2r1  vdd  rr1  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r2  rr1  rr2  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r3  rr2  rr3  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xr2r4  rr3  ref  vss  sky130_fd_pr__res_high_po w=5.73 l=6.9
xcref  ref  vdd  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends rx_frontend
