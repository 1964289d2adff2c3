* ==============================================================================
* replica_driver.spice     six-tap echo replica through a dummy input stage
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

* a is the data input, so its pmos sits next to the output
.subckt replica_driver_nor vdd vss a b y wp=4 wn=1
xpb    mid  b    vdd  vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa    y    a    mid  vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends replica_driver_nor

* always-on pass gate, the non-inverting twin of replica_driver_inv
.subckt replica_driver_pass vdd vss a y wp=2 wn=1
xp     a    vss  y    vdd  sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn     a    vdd  y    vss  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends replica_driver_pass

* ==============================================================================
* Push-pull tap cell
* ==============================================================================

* units is the cell's current in source fingers of I_tx/240 at swing code 5,
* and k the same current in units of the 0.15 I_tx reference (units/36), which
* sizes the switches over f folds. Every source finger has exactly the
* reference diodes' width and length, because fingers of other widths fall in
* other model bins and the sourced and sunk currents then part.
* The code switch sits next to the rail and the data switch next to the
* output, so data edges see no gating delay. While the code bit is low the
* two keepers tie the stack nodes b and c to the output, so they never float
* between two open switches, and they carry no current because the code
* switches are open.
.subckt replica_driver_cell vdd vss vpl vnl code codeb dp dn out k=0.0556 units=2 f=1
xps    a    vpl   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3   l=1   ad=0.87  as=0.87  pd=6.58 ps=6.58 m={units} $ 1 um long, so its current holds at the lower Vsd below the switches
xpc    b    codeb a    vdd  sky130_fd_pr__pfet_01v8_lvt w={(8*k+0.5)/f} l=0.35 ad={0.29*(8*k+0.5)/f} as={0.29*(8*k+0.5)/f} pd={2*((8*k+0.5)/f+0.29)} ps={2*((8*k+0.5)/f+0.29)} m={f} $ lvt, the body effect starves a standard pmos here
xpd    out  dp    b    vdd  sky130_fd_pr__pfet_01v8_lvt w={(4*k+0.5)/f} l=0.35 ad={0.29*(4*k+0.5)/f} as={0.29*(4*k+0.5)/f} pd={2*((4*k+0.5)/f+0.29)} ps={2*((4*k+0.5)/f+0.29)} m={f} $ lvt, its source sits near 1.1 V with the body at vdd
xnd    out  dn    c    vss  sky130_fd_pr__nfet_01v8     w={(1.5*k+0.42)/f} l=0.15 ad={0.29*(1.5*k+0.42)/f} as={0.29*(1.5*k+0.42)/f} pd={2*((1.5*k+0.42)/f+0.29)} ps={2*((1.5*k+0.42)/f+0.29)} m={f}
xnc    c    code  e    vss  sky130_fd_pr__nfet_01v8     w={(4*k+0.42)/f} l=0.15 ad={0.29*(4*k+0.42)/f} as={0.29*(4*k+0.42)/f} pd={2*((4*k+0.42)/f+0.29)} ps={2*((4*k+0.42)/f+0.29)} m={f}
xns    e    vnl   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units}
xkp    b    codeb out  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, nmos because out sits near 0.5 V
xkn    c    codeb out  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
.ends replica_driver_cell

* ==============================================================================
* Tap data buffers
* ==============================================================================

* The enable gates each tap's data once. dp is a NAND and dn a NOR of the
* complement of the data with the enable, so a disabled tap holds its pmos
* data switches at vdd and its nmos data switches at vss and both open.
* An enabled cell sinks while its data is high.
* A rising bit reaches the switches through the gates' pull-ups and a falling
* bit through their pull-downs, so the pull-ups are sized well above the
* pull-downs to give both edges one delay.
.subckt replica_driver_gate vdd vss db en enb dp dn wpp=2 wnp=2 wpn=3 wnn=1
xdp    vdd  vss  db   en   dp   replica_driver_nand wp={wpp} wn={wnp}
xdn    vdd  vss  db   enb  dn   replica_driver_nor  wp={wpn} wn={wnn}
.ends replica_driver_gate

* Signed tap. The positive cells take the data's complement through an
* inverter and the sign cell the data itself through a pass gate of the same
* delay, so the two halves of a negative code switch together. The sign
* cell's gate sees each bit with the opposite edge, so it has sizes of its own.
.subckt replica_driver_signed vdd vss d en dpp dnp dps dns wi=2 wpp=2 wnp=2 wpn=3 wnn=1 spp=2 snp=2 spn=3 snn=1
xien   vdd  vss  en   enb  replica_driver_inv wp=1 wn=0.5
xinv   vdd  vss  d    db   replica_driver_inv wp={wi} wn={wi/2}
xpass  vdd  vss  d    dt   replica_driver_pass wp={wi} wn={wi/2}
xgp    vdd  vss  db   en   enb  dpp  dnp  replica_driver_gate wpp={wpp} wnp={wnp} wpn={wpn} wnn={wnn}
xgs    vdd  vss  dt   en   enb  dps  dns  replica_driver_gate wpp={spp} wnp={snp} wpn={spn} wnn={snn}
.ends replica_driver_signed

* ==============================================================================
* Replica driver
* ==============================================================================

.subckt replica_driver vdd vss ib ib_gm seg0 seg1 seg2 txd_next txd txdb txd_late1 txd_late2
+ txd_late3 txd_late4 en_next en_main en_late1 en_late2 en_late3 en_late4 gain0 gain1 gain2
+ gain3 gain4 coarse pre0 pre1 pre2 pre3 pre4 post1_0 post1_1 post1_2 post1_3 post1_4 post1_5
+ post2_0 post2_1 post2_2 post2_3 post2_4 post3_0 post3_1 post3_2 post3_3 post3_4
+ post4_0 post4_1 post4_2 post4_3 post4_4 sum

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
xmpl   vpl  vpl  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    ad=0.87  as=0.87  pd=6.58   ps=6.58    m=31   $ the cells' finger; 31, not 36, because the cells' sources sit at a lower Vsd
xmpn   vnl  vpl  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    ad=0.87  as=0.87  pd=6.58   ps=6.58    m=36   $ sets the sunk finger equal to the sourced one
xmnl   vnl  vnl  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42   ps=1.42   m=36   $ the cells' finger

* tap data
* Every tap inverts its line once and then gates it, so the pre-cursor and
* main taps have the same two stages behind lines that switch together. The
* main tap takes txd rather than txdb, which is left unloaded.
xienm  vdd  vss  en_main enbm replica_driver_inv wp=1 wn=0.5
xinm   vdd  vss  txd  txdm replica_driver_inv wp=8 wn=4
xgm    vdd  vss  txdm en_main enbm dpm dnm replica_driver_gate wpp=12 wnp=4 wpn=9 wnn=0.8 $ 29 um of lvt pmos and 13 um of nmos switch gates
xdpre  vdd  vss  txd_next  en_next  dppre dnpre dpres dnres replica_driver_signed wi=6 wpp=9 wnp=2 wpn=10 wnn=0.42 spp=5 snp=5 spn=5 snn=1
xdp1   vdd  vss  txd_late1 en_late1 dpp1  dnp1  dps1  dns1  replica_driver_signed wi=8 wpp=8 wnp=8 wpn=8 wnn=2    spp=8 snp=8 spn=8 snn=2
xdp2   vdd  vss  txd_late2 en_late2 dpp2  dnp2  dps2  dns2  replica_driver_signed wi=6 wpp=5 wnp=5 wpn=5 wnn=1    spp=5 snp=5 spn=5 snn=1
xdp3   vdd  vss  txd_late3 en_late3 dpp3  dnp3  dps3  dns3  replica_driver_signed wi=6 wpp=5 wnp=5 wpn=5 wnn=1    spp=5 snp=5 spn=5 snn=1
xdp4   vdd  vss  txd_late4 en_late4 dpp4  dnp4  dps4  dns4  replica_driver_signed wi=6 wpp=5 wnp=5 wpn=5 wnn=1    spp=5 snp=5 spn=5 snn=1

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

* main tap, 0.23 to 0.76 of I_tx in steps of I_tx/120
* A one on txd sinks current from the dummy pad, which lowers sum.
xcfix  vdd vss vpl vnl vdd    vss     dpm dnm dpad replica_driver_cell k=1.556  units=56  f=2 $ 0.23 of I_tx, on with en_main; the fits need 0.5 at typical
xcg0   vdd vss vpl vnl gain0  gain0b  dpm dnm dpad replica_driver_cell k=0.0556 units=2
xcg1   vdd vss vpl vnl gain1  gain1b  dpm dnm dpad replica_driver_cell k=0.111  units=4
xcg2   vdd vss vpl vnl gain2  gain2b  dpm dnm dpad replica_driver_cell k=0.222  units=8
xcg3   vdd vss vpl vnl gain3  gain3b  dpm dnm dpad replica_driver_cell k=0.444  units=16
xcg4   vdd vss vpl vnl gain4  gain4b  dpm dnm dpad replica_driver_cell k=0.889  units=32
xccr   vdd vss vpl vnl coarse coarseb dpm dnm dpad replica_driver_cell k=1.778  units=64 f=2

* pre-cursor tap, -16 to 15 steps of I_tx/80, the same cells as the first post tap
xcpr0  vdd vss vpl vnl pre0 pre0b dppre dnpre dpad replica_driver_cell k=0.0833 units=3
xcpr1  vdd vss vpl vnl pre1 pre1b dppre dnpre dpad replica_driver_cell k=0.1667 units=6
xcpr2  vdd vss vpl vnl pre2 pre2b dppre dnpre dpad replica_driver_cell k=0.333  units=12
xcpr3  vdd vss vpl vnl pre3 pre3b dppre dnpre dpad replica_driver_cell k=0.667  units=24
xcpr4  vdd vss vpl vnl pre4 pre4b dpres dnres dpad replica_driver_cell k=1.333  units=48 f=2 $ sign, on the inverted bit

* first post tap, -32 to 31 steps of I_tx/80
xc10   vdd vss vpl vnl post1_0 post1_0b dpp1 dnp1 dpad replica_driver_cell k=0.0833 units=3
xc11   vdd vss vpl vnl post1_1 post1_1b dpp1 dnp1 dpad replica_driver_cell k=0.1667 units=6
xc12   vdd vss vpl vnl post1_2 post1_2b dpp1 dnp1 dpad replica_driver_cell k=0.333  units=12
xc13   vdd vss vpl vnl post1_3 post1_3b dpp1 dnp1 dpad replica_driver_cell k=0.667  units=24
xc14   vdd vss vpl vnl post1_4 post1_4b dpp1 dnp1 dpad replica_driver_cell k=1.333  units=48 f=2
xc15   vdd vss vpl vnl post1_5 post1_5b dps1 dns1 dpad replica_driver_cell k=2.667  units=96 f=4 $ sign

* post taps 2 to 4, -16 to 15 steps of I_tx/120
xc20   vdd vss vpl vnl post2_0 post2_0b dpp2 dnp2 dpad replica_driver_cell k=0.0556 units=2
xc21   vdd vss vpl vnl post2_1 post2_1b dpp2 dnp2 dpad replica_driver_cell k=0.111  units=4
xc22   vdd vss vpl vnl post2_2 post2_2b dpp2 dnp2 dpad replica_driver_cell k=0.222  units=8
xc23   vdd vss vpl vnl post2_3 post2_3b dpp2 dnp2 dpad replica_driver_cell k=0.444  units=16
xc24   vdd vss vpl vnl post2_4 post2_4b dps2 dns2 dpad replica_driver_cell k=0.889  units=32 $ sign
xc30   vdd vss vpl vnl post3_0 post3_0b dpp3 dnp3 dpad replica_driver_cell k=0.0556 units=2
xc31   vdd vss vpl vnl post3_1 post3_1b dpp3 dnp3 dpad replica_driver_cell k=0.111  units=4
xc32   vdd vss vpl vnl post3_2 post3_2b dpp3 dnp3 dpad replica_driver_cell k=0.222  units=8
xc33   vdd vss vpl vnl post3_3 post3_3b dpp3 dnp3 dpad replica_driver_cell k=0.444  units=16
xc34   vdd vss vpl vnl post3_4 post3_4b dps3 dns3 dpad replica_driver_cell k=0.889  units=32 $ sign
xc40   vdd vss vpl vnl post4_0 post4_0b dpp4 dnp4 dpad replica_driver_cell k=0.0556 units=2
xc41   vdd vss vpl vnl post4_1 post4_1b dpp4 dnp4 dpad replica_driver_cell k=0.111  units=4
xc42   vdd vss vpl vnl post4_2 post4_2b dpp4 dnp4 dpad replica_driver_cell k=0.222  units=8
xc43   vdd vss vpl vnl post4_3 post4_3b dpp4 dnp4 dpad replica_driver_cell k=0.444  units=16
xc44   vdd vss vpl vnl post4_4 post4_4b dps4 dns4 dpad replica_driver_cell k=0.889  units=32 $ sign

* dummy pad load
* the pad's own ESD diode cells, so that the dummy pad follows the pad
xdn    vss  dpad sky130_fd_pr__diode_pw2nd_05v5_esd area=32.47 perim=20 $ 50 um2 of junction
xdp    dpad vdd  sky130_fd_pr__diode_pd2nw_05v5_esd area=32.47 perim=20 $ 50 um2 of junction
xrz    dpad zb   vss  sky130_fd_pr__res_high_po w=2.85 l=1.5
xcz    zb   vss  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* quiet rail of the dummy stage, the front end's at its own current
xrqa   vdd  vqa  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9 $ about 116 ohm, 50 mV at 0.45 mA
xcqa   vss  vqa  vss  vss  sky130_fd_pr__nfet_01v8     w=10   l=10   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=150  $ about 125 pF of gate

* dummy input stage
* The common gate's DC comes from the tap reference, so it scales with seg.
* It is 1.5 I_tx because the fits' codes source up to about 1.4 I_tx when
* the main, first post and tail taps line up (main 0.85, post1 0.40).
xrs1   dpad din  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs2   dpad din  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs3   dpad din  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xrs4   dpad din  vss  sky130_fd_pr__res_high_po w=5.73 l=1.9
xm2    sum  g2   din  vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=22   $ the receiver's density at 1.5 I_tx
xmsk   din  vnl  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42   ps=1.42   m=360  $ 1.5 I_tx in the cells' finger

* auxiliary amplifier on the constant-gm current
xmg    ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 50 uA constant-gm unit
xmgp   pb   ib_gm vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2
xmpd   pb   pb   vqa  vqa  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=2    $ same reference as the receiver
xm1    g2   din  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=8    $ the receiver's density, same input level
xm5    g2   pg   vqa  vqa  sky130_fd_pr__pfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58  ps=20.58  m=7    $ 350 uA
xcc    pg   din  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb    pb   pg   vss  sky130_fd_pr__res_high_po w=0.35 l=0.5
xm3    vdd  g2   fb   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  m=1
xmsf   fb   ib_gm vss vss  sky130_fd_pr__nfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 75 uA follower bias
xrf    fb   din  vss  sky130_fd_pr__res_high_po w=0.69 l=4

* dc return into sum
* The return source is 1 um long, because its output resistance loads sum
* and takes transimpedance from echo and far signal alike.
xmnb   vpb  vnl  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42   ps=1.42   m=54   $ 1.5 times the reference
xmpb   vpb  vpb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58  m=8
xmbal  sum  vpb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=1.16  as=2.32  pd=8.58   ps=16.58  m=40   $ shared drains, 1.5 I_tx

.ends replica_driver
