* ==============================================================================
* replica_driver.spice     six-tap echo replica into the input node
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

* always-on pass gate, the non-inverting twin of replica_driver_inv
.subckt replica_driver_pass vdd vss a y wp=2 wn=1
xp     a    vss  y    vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn     a    vdd  y    vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends replica_driver_pass

* ==============================================================================
* Steering tap cell
* ==============================================================================

* units is the cell's current at echo in fingers of I_tx/240 at swing code 5.
* The pmos source carries twice that and is steered, never switched: ge low
* sends it into echo, gd low into vss. A constant nmos sink takes units
* fingers from echo, so echo sees +units while sourcing and -units while
* dumping. Both steering switches stay saturated with their gates at 0 V
* (echo sits near 0.5 V, below the switches' threshold), so the source node s
* holds one level in both states and has no charge to give up at an edge.
* The codes select the sources' and sinks' gates, so no switch sits in series
* with a source and no bias gate moves while the lane runs. The enable steers
* the sink into vdd while the tap is off: gating its gate instead left the
* sinks near cut-off for several ns after each enable edge, while their gates
* charged through the pass switch and pulled vnl down.
.subckt replica_driver_cell vdd vss vpl vnl code codeb en ge gd out units=2 ws=0.3
xgpp   gp   codeb vpl  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgpu   gp   code  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgand  vdd  vss   code en   gnb  replica_driver_nand wp=0.42 wn=0.42
xgiv   vdd  vss   gnb  gnx  replica_driver_inv  wp=0.42 wn=0.42
xgnp   gn   code  vnl  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgnd   gn   codeb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps    s    gp    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58 m={2*units}
xse    out  ge    s    vdd  sky130_fd_pr__pfet_01v8     w={ws*units} l=0.15 ad={0.29*ws*units} as={0.29*ws*units} pd={2*(ws*units+0.29)} ps={2*(ws*units+0.29)}
xsd    vss  gd    s    vdd  sky130_fd_pr__pfet_01v8     w={ws*units} l=0.15 ad={0.29*ws*units} as={0.29*ws*units} pd={2*(ws*units+0.29)} ps={2*(ws*units+0.29)}
xns    d    gn    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units}
xnso   out  gnx   d    vss  sky130_fd_pr__nfet_01v8     w={max(0.42,0.08*units)} l=0.15 ad={0.29*max(0.42,0.08*units)} as={0.29*max(0.42,0.08*units)} pd={2*(max(0.42,0.08*units)+0.29)} ps={2*(max(0.42,0.08*units)+0.29)} $ about 50 mV at the cell's current
xnsd   vdd  gnb   d    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dump while the tap is off
.ends replica_driver_cell

* ==============================================================================
* Tap data drive
* ==============================================================================

* The line passes two inverters sized per tap for its delay, because the
* steering driver's pad current crosses 50 to 90 ps later after its line than
* the taps' cells would. It is then split into its complement through an
* inverter and its copy through a pass gate of the same delay, and each is
* gated with the enable.
* ge falls (echo switch on) while the bit is zero and gd while it is one. The
* NANDs pull down faster than they pull up, so the switch that turns on
* closes before the other opens and s never floats. A disabled tap holds both
* gates high, so its sources starve and nothing reaches echo.
.subckt replica_driver_drive vdd vss d en ge gd wi=2 wp=1 wn=2 wd=2 wr=4
xdl1   vdd  vss  d    d1   replica_driver_inv  wp={wd} wn={wd/2}
xdl2   vdd  vss  d1   dd   replica_driver_inv  wp={wr} wn={wr/2}
xinv   vdd  vss  dd   db   replica_driver_inv  wp={wi} wn={wi/2}
xpass  vdd  vss  dd   dt   replica_driver_pass wp={wi} wn={wi/2}
xne    vdd  vss  db   en   ge   replica_driver_nand wp={wp} wn={wn}
xnd    vdd  vss  dt   en   gd   replica_driver_nand wp={wp} wn={wn}
.ends replica_driver_drive

* ==============================================================================
* Replica driver
* ==============================================================================

.subckt replica_driver vdd vss ib seg0 seg1 seg2 txd_next txd txdb txd_late1 txd_late2
+ txd_late3 txd_late4 en_next en_main en_late1 en_late2 en_late3 en_late4 gain0 gain1 gain2
+ gain3 gain4 coarse pre0 pre1 pre2 pre3 pre4 post1_0 post1_1 post1_2 post1_3 post1_4 post1_5
+ post2_0 post2_1 post2_2 post2_3 post2_4 post3_0 post3_1 post3_2 post3_3 post3_4
+ post4_0 post4_1 post4_2 post4_3 post4_4 echo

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
xmpl   vpl  vpl  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    ad=0.87  as=0.87  pd=6.58   ps=6.58    m=31   $ the cells' finger
xmpn   vnl  vpl  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    ad=0.87  as=0.87  pd=6.58   ps=6.58    m=37   $ sets the sunk finger equal to the sourced one
xmnl   vnl  vnl  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42   ps=1.42   m=36   $ the cells' finger

* tap data
xdpre  vdd  vss  txd_next  en_next  gepre gdpre replica_driver_drive wi=3.2 wp=0.8 wn=3.2 wd=2 wr=6 $ main's sizes times 93/229, the chain 83 ps later
xdm    vdd  vss  txd       en_main  gem   gdm   replica_driver_drive wi=8   wp=2   wn=8 wd=16 wr=32 $ chain 50 ps later
xd1    vdd  vss  txd_late1 en_late1 ge1   gd1   replica_driver_drive wi=6.6 wp=1.6 wn=6.6 wd=6 wr=12 $ chain 66 ps later
xd2    vdd  vss  txd_late2 en_late2 ge2   gd2   replica_driver_drive wi=2.2 wp=0.55 wn=2.2 wd=1.2 wr=3 $ chain 90 ps later
xd3    vdd  vss  txd_late3 en_late3 ge3   gd3   replica_driver_drive wi=2.2 wp=0.55 wn=2.2 wd=1.2 wr=3 $ chain 90 ps later
xd4    vdd  vss  txd_late4 en_late4 ge4   gd4   replica_driver_drive wi=2.2 wp=0.55 wn=2.2 wd=1.2 wr=3 $ chain 90 ps later

* code complements
xig0   vdd vss gain0   gain0b   replica_driver_inv wp=1 wn=0.5
xig1   vdd vss gain1   gain1b   replica_driver_inv wp=1 wn=0.5
xig2   vdd vss gain2   gain2b   replica_driver_inv wp=1 wn=0.5
xig3   vdd vss gain3   gain3b   replica_driver_inv wp=1 wn=0.5
xig4   vdd vss gain4   gain4b   replica_driver_inv wp=1 wn=0.5
xic    vdd vss coarse  coarseb  replica_driver_inv wp=1 wn=0.5
xipr0  vdd vss pre0    pre0b    replica_driver_inv wp=1 wn=0.5
xipr1  vdd vss pre1    pre1b    replica_driver_inv wp=1 wn=0.5
xipr2  vdd vss pre2    pre2b    replica_driver_inv wp=1 wn=0.5
xipr3  vdd vss pre3    pre3b    replica_driver_inv wp=1 wn=0.5
xipr4  vdd vss pre4    pre4b    replica_driver_inv wp=1 wn=0.5
xi10   vdd vss post1_0 post1_0b replica_driver_inv wp=1 wn=0.5
xi11   vdd vss post1_1 post1_1b replica_driver_inv wp=1 wn=0.5
xi12   vdd vss post1_2 post1_2b replica_driver_inv wp=1 wn=0.5
xi13   vdd vss post1_3 post1_3b replica_driver_inv wp=1 wn=0.5
xi14   vdd vss post1_4 post1_4b replica_driver_inv wp=1 wn=0.5
xi15   vdd vss post1_5 post1_5b replica_driver_inv wp=1 wn=0.5
xi20   vdd vss post2_0 post2_0b replica_driver_inv wp=1 wn=0.5
xi21   vdd vss post2_1 post2_1b replica_driver_inv wp=1 wn=0.5
xi22   vdd vss post2_2 post2_2b replica_driver_inv wp=1 wn=0.5
xi23   vdd vss post2_3 post2_3b replica_driver_inv wp=1 wn=0.5
xi24   vdd vss post2_4 post2_4b replica_driver_inv wp=1 wn=0.5
xi30   vdd vss post3_0 post3_0b replica_driver_inv wp=1 wn=0.5
xi31   vdd vss post3_1 post3_1b replica_driver_inv wp=1 wn=0.5
xi32   vdd vss post3_2 post3_2b replica_driver_inv wp=1 wn=0.5
xi33   vdd vss post3_3 post3_3b replica_driver_inv wp=1 wn=0.5
xi34   vdd vss post3_4 post3_4b replica_driver_inv wp=1 wn=0.5
xi40   vdd vss post4_0 post4_0b replica_driver_inv wp=1 wn=0.5
xi41   vdd vss post4_1 post4_1b replica_driver_inv wp=1 wn=0.5
xi42   vdd vss post4_2 post4_2b replica_driver_inv wp=1 wn=0.5
xi43   vdd vss post4_3 post4_3b replica_driver_inv wp=1 wn=0.5
xi44   vdd vss post4_4 post4_4b replica_driver_inv wp=1 wn=0.5

* main tap, 0.25 to 0.78 of I_tx in steps of I_tx/120 by finger count
* A one on txd steers the sources to vss and takes current out of echo. In the
* lane the cells deliver about 1.4 times their finger count at echo, so the
* fixed part is 60 fingers and the codes the lane needs sit mid-range.
xcfix  vdd vss vpl vnl vdd    vss     en_main gem gdm echo replica_driver_cell units=60
xcg0   vdd vss vpl vnl gain0  gain0b  en_main gem gdm echo replica_driver_cell units=2
xcg1   vdd vss vpl vnl gain1  gain1b  en_main gem gdm echo replica_driver_cell units=4
xcg2   vdd vss vpl vnl gain2  gain2b  en_main gem gdm echo replica_driver_cell units=8
xcg3   vdd vss vpl vnl gain3  gain3b  en_main gem gdm echo replica_driver_cell units=16
xcg4   vdd vss vpl vnl gain4  gain4b  en_main gem gdm echo replica_driver_cell units=32
xccr   vdd vss vpl vnl coarse coarseb en_main gem gdm echo replica_driver_cell units=64

* pre-cursor tap, -16 to 15 steps of I_tx/80
* Sign cells take the steering gates crossed, so they act on the inverted bit.
xcpr0  vdd vss vpl vnl pre0 pre0b en_next gepre gdpre echo replica_driver_cell units=3
xcpr1  vdd vss vpl vnl pre1 pre1b en_next gepre gdpre echo replica_driver_cell units=6
xcpr2  vdd vss vpl vnl pre2 pre2b en_next gepre gdpre echo replica_driver_cell units=12
xcpr3  vdd vss vpl vnl pre3 pre3b en_next gepre gdpre echo replica_driver_cell units=24
xcpr4  vdd vss vpl vnl pre4 pre4b en_next gdpre gepre echo replica_driver_cell units=48

* first post tap, -32 to 31 steps of I_tx/80
xc10   vdd vss vpl vnl post1_0 post1_0b en_late1 ge1 gd1 echo replica_driver_cell units=3
xc11   vdd vss vpl vnl post1_1 post1_1b en_late1 ge1 gd1 echo replica_driver_cell units=6
xc12   vdd vss vpl vnl post1_2 post1_2b en_late1 ge1 gd1 echo replica_driver_cell units=12
xc13   vdd vss vpl vnl post1_3 post1_3b en_late1 ge1 gd1 echo replica_driver_cell units=24
xc14   vdd vss vpl vnl post1_4 post1_4b en_late1 ge1 gd1 echo replica_driver_cell units=48
xc15   vdd vss vpl vnl post1_5 post1_5b en_late1 gd1 ge1 echo replica_driver_cell units=96

* post taps 2 to 4, -16 to 15 steps of I_tx/120
xc20   vdd vss vpl vnl post2_0 post2_0b en_late2 ge2 gd2 echo replica_driver_cell units=2
xc21   vdd vss vpl vnl post2_1 post2_1b en_late2 ge2 gd2 echo replica_driver_cell units=4
xc22   vdd vss vpl vnl post2_2 post2_2b en_late2 ge2 gd2 echo replica_driver_cell units=8
xc23   vdd vss vpl vnl post2_3 post2_3b en_late2 ge2 gd2 echo replica_driver_cell units=16
xc24   vdd vss vpl vnl post2_4 post2_4b en_late2 gd2 ge2 echo replica_driver_cell units=32
xc30   vdd vss vpl vnl post3_0 post3_0b en_late3 ge3 gd3 echo replica_driver_cell units=2
xc31   vdd vss vpl vnl post3_1 post3_1b en_late3 ge3 gd3 echo replica_driver_cell units=4
xc32   vdd vss vpl vnl post3_2 post3_2b en_late3 ge3 gd3 echo replica_driver_cell units=8
xc33   vdd vss vpl vnl post3_3 post3_3b en_late3 ge3 gd3 echo replica_driver_cell units=16
xc34   vdd vss vpl vnl post3_4 post3_4b en_late3 gd3 ge3 echo replica_driver_cell units=32
xc40   vdd vss vpl vnl post4_0 post4_0b en_late4 ge4 gd4 echo replica_driver_cell units=2
xc41   vdd vss vpl vnl post4_1 post4_1b en_late4 ge4 gd4 echo replica_driver_cell units=4
xc42   vdd vss vpl vnl post4_2 post4_2b en_late4 ge4 gd4 echo replica_driver_cell units=8
xc43   vdd vss vpl vnl post4_3 post4_3b en_late4 ge4 gd4 echo replica_driver_cell units=16
xc44   vdd vss vpl vnl post4_4 post4_4b en_late4 gd4 ge4 echo replica_driver_cell units=32

.ends replica_driver
