* ==============================================================================
* replica_driver.spice     echo replica taps through a dummy input stage
* ==============================================================================

* ==============================================================================
* Gates
* ==============================================================================

.subckt replica_driver_inv vdd vss a y wp=2 wn=1
xp     y    a    vdd  vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn     y    a    vss  vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends replica_driver_inv

.subckt replica_driver_nand vdd vss a b y wp=2 wn=2
xpa    y    a    vdd  vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb    y    b    vdd  vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna    y    a    mid  vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb    mid  b    vss  vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends replica_driver_nand

.subckt replica_driver_nor vdd vss a b y wp=4 wn=1
xpa    mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb    y    b    mid  vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends replica_driver_nor

* ==============================================================================
* Push-pull tap cell
* ==============================================================================

* k is the cell's current in units of the 0.15 I_tx reference and sizes the
* switches over f fingers. The current sources are units fingers of exactly
* the reference diodes' width, eight to a reference, because fingers of other
* widths fall in other model bins and the sourced and sunk currents then part.
* The code switch, which also carries the enable, sits next to the rail and
* the data switch next to the output, so data edges see no gating delay and a
* code change never moves the output's charge.
.subckt replica_driver_cell vdd vss vpl vnl bit bitb dp dn out k=1 f=1 units=8 wp=6 wn=1.5
xps    a    vpl  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w={wp}          l=0.5  ad={0.29*wp}         as={0.29*wp}         pd={2*(wp+0.29)}         ps={2*(wp+0.29)}         m={units}
xpb    b    bitb a    vdd  sky130_fd_pr__pfet_01v8     w={(8*k+0.5)/f} l=0.15 ad={0.29*(8*k+0.5)/f} as={0.29*(8*k+0.5)/f} pd={2*((8*k+0.5)/f+0.29)} ps={2*((8*k+0.5)/f+0.29)} m={f}
xpd    out  dp   b    vdd  sky130_fd_pr__pfet_01v8     w={(3*k+0.5)/f} l=0.15 ad={0.29*(3*k+0.5)/f} as={0.29*(3*k+0.5)/f} pd={2*((3*k+0.5)/f+0.29)} ps={2*((3*k+0.5)/f+0.29)} m={f}
xnd    out  dn   c    vss  sky130_fd_pr__nfet_01v8     w={(1.5*k+0.42)/f} l=0.15 ad={0.29*(1.5*k+0.42)/f} as={0.29*(1.5*k+0.42)/f} pd={2*((1.5*k+0.42)/f+0.29)} ps={2*((1.5*k+0.42)/f+0.29)} m={f}
xnb    c    bit  e    vss  sky130_fd_pr__nfet_01v8     w={(4*k+0.42)/f} l=0.15 ad={0.29*(4*k+0.42)/f} as={0.29*(4*k+0.42)/f} pd={2*((4*k+0.42)/f+0.29)} ps={2*((4*k+0.42)/f+0.29)} m={f}
xns    e    vnl  vss  vss  sky130_fd_pr__nfet_01v8     w={wn}          l=1    ad={0.29*wn}         as={0.29*wn}         pd={2*(wn+0.29)}         ps={2*(wn+0.29)}         m={units}
.ends replica_driver_cell

* code bit gated by the enable
.subckt replica_driver_code vdd vss code en bit bitb
xna    bitb code mid  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xnb    mid  en   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpa    bitb code vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpb    bitb en   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpi    bit  bitb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xni    bit  bitb vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
.ends replica_driver_code

* ==============================================================================
* Replica driver
* ==============================================================================

.subckt replica_driver vdd vss ib ib_gm en seg0 seg1 seg2 txd txdb txd_late gain0 gain1 gain2 gain3
+ gain4 post0 post1 post2 post3 sum

* tap reference, 25 uA per enabled segment
xmib   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 50 uA unit matched to the driver's mirror
xsl0   vpl  ib   s0   vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 25 uA, always on
xsw0   s0   vdd  vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xsl1   vpl  ib   s1   vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   m=1
xsw1   s1   seg0 vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   m=1
xsl2   vpl  ib   s2   vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   m=2
xsw2   s2   seg1 vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   m=2
xsl3   vpl  ib   s3   vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   m=4
xsw3   s3   seg2 vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   m=4
xmpl   vpl  vpl  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58  m=8    $ lvt at low density keeps the slices saturated, the cells' finger
xmpn   vnl  vpl  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5  ad=1.74  as=1.74  pd=12.58  ps=12.58  m=7    $ 7 of the diode's 8: its drain sits 0.25 V above vpl, and the cells' pmos sources about as far below
xmnl   vnl  vnl  vss  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=1    ad=0.435 as=0.435 pd=3.58   ps=3.58   m=8    $ the cells' finger

* enables and data
* The main tap's switches follow txdb through one inverter. The post tap's
* positive cells take txd_late directly and its sign cell through one
* inverter, which keeps its load on txd_late small.
xinve  vdd  vss  en       enb   replica_driver_inv
xinvm  vdd  vss  txdb     dm    replica_driver_inv wp=10 wn=5
xinvs  vdd  vss  txd_late ds    replica_driver_inv wp=4.5 wn=2.25

* gated codes
xcgain0 vdd vss gain0 en cg0 cg0b replica_driver_code
xcgain1 vdd vss gain1 en cg1 cg1b replica_driver_code
xcgain2 vdd vss gain2 en cg2 cg2b replica_driver_code
xcgain3 vdd vss gain3 en cg3 cg3b replica_driver_code
xcgain4 vdd vss gain4 en cg4 cg4b replica_driver_code
xcpost0 vdd vss post0 en cp0 cp0b replica_driver_code
xcpost1 vdd vss post1 en cp1 cp1b replica_driver_code
xcpost2 vdd vss post2 en cp2 cp2b replica_driver_code
xcpost3 vdd vss post3 en cp3 cp3b replica_driver_code

* main tap
* A one on txd sinks current from the dummy pad, which lowers sum.
xcfix  vdd vss vpl vnl en  enb dm dm dpad replica_driver_cell k=2.625  f=4 units=21 $ 0.394 of I_tx
xcg0   vdd vss vpl vnl cg0 cg0b dm dm dpad replica_driver_cell k=0.0938 units=1 wp=4.5 wn=1.125 $ 0.0141 of I_tx, three quarters of a finger
xcg1   vdd vss vpl vnl cg1 cg1b dm dm dpad replica_driver_cell k=0.1875 units=2 wp=4.5 wn=1.125
xcg2   vdd vss vpl vnl cg2 cg2b dm dm dpad replica_driver_cell k=0.375  units=3
xcg3   vdd vss vpl vnl cg3 cg3b dm dm dpad replica_driver_cell k=0.75   f=2 units=6
xcg4   vdd vss vpl vnl cg4 cg4b dm dm dpad replica_driver_cell k=1.5    f=2 units=12

* post tap
xcp0   vdd vss vpl vnl cp0 cp0b txd_late txd_late dpad replica_driver_cell k=0.1875 units=2 wp=4.5 wn=1.125 $ 0.028 of I_tx, twice three quarters of a finger
xcp1   vdd vss vpl vnl cp1 cp1b txd_late txd_late dpad replica_driver_cell k=0.375  units=3
xcp2   vdd vss vpl vnl cp2 cp2b txd_late txd_late dpad replica_driver_cell k=0.75   units=6
xcps   vdd vss vpl vnl cp3 cp3b ds       ds       dpad replica_driver_cell k=1.5    f=2 units=12 $ sign, -8 steps

* dummy pad load
* the pad's own ESD diode cells, so that the dummy pad follows the pad
xdn    vss  dpad sky130_fd_pr__diode_pw2nd_05v5_esd area=32.47 perim=20 $ 50 um2 of junction
xdp    dpad vdd  sky130_fd_pr__diode_pd2nw_05v5_esd area=32.47 perim=20 $ 50 um2 of junction
xrz    dpad zb   vss  sky130_fd_pr__res_high_po w=2.85 l=1.5
xcz    zb   vss  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* dummy input stage
* The common gate's DC comes from the tap reference, so it scales with seg
* and stays above the peak sourced tap current at every corner.
xrs1   dpad din  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs2   dpad din  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xm2    sum  g2   din  vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=12   $ the receiver's density at 1.0 I_tx
xmsk   din  vnl  vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=20   $ 1.0 I_tx, 1.4 times the calibrated tap peak

* auxiliary amplifier on the constant-gm current
xmg    ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 50 uA constant-gm unit
xmgp   pb   ib_gm vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2
xmpd   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=2    $ same reference as the receiver
xm1    g2   din  vss  vss  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=5    $ the receiver's density, same input level
xm5    g2   pg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=7    $ 350 uA
xcc    pg   din  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb    pb   pg   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=40
xm3    vdd  g2   fb   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=1
xmsf   fb   ib_gm vss vss  sky130_fd_pr__nfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 75 uA follower bias
xrf    fb   din  vss  sky130_fd_pr__res_high_po w=0.69 l=4

* dc return into sum
* The return source is 1 um long, because its output resistance loads sum
* and takes transimpedance from echo and far signal alike.
xmnb   vpb  vnl  vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=3    $ copy of the reference
xmpb   vpb  vpb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58  m=8
xmbal  sum  vpb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=1.16  as=2.32  pd=8.58   ps=16.58  m=40   $ shared drains, 1.0 I_tx

.ends replica_driver
