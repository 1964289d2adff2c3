* ==============================================================================
* tx_driver.spice          segmented push-pull current-mode driver
* ==============================================================================

* ==============================================================================
* Gates
* ==============================================================================

* inverter with its own rails, for the rail-limited switch drivers
.subckt tx_driver_inv a y vh vl bp bn wp=2 wn=1 lenp=0.15 lenn=0.15
xp y a vh bp sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vl bn sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_driver_inv

* same, with a low-threshold pull-up for a rail near 1 V
.subckt tx_driver_invlvt a y vh vl bp bn wp=2 wn=1
xp y a vh bp sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vl bn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_driver_invlvt

.subckt tx_driver_nor2 a b y vdd vss wp=2 wn=0.5
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_driver_nor2

.subckt tx_driver_nand2 a b y vdd vss wp=1 wn=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_driver_nand2

* transmission gate, on while g is high
.subckt tx_driver_tgate a y g gb vdd vss w=1
xn a g y vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xp a gb y vdd sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={0.58*w} as={0.58*w} pd={2*(2*w+0.29)} ps={2*(2*w+0.29)}
.ends tx_driver_tgate

* 2:1 mux, a while s is high
.subckt tx_driver_mux a b y s sb vdd vss
xta a y s sb vdd vss tx_driver_tgate w=1
xtb b y sb s vdd vss tx_driver_tgate w=1
.ends tx_driver_mux

* latch, transparent while g is high
.subckt tx_driver_latch d q g gb vdd vss
xtin d x g gb vdd vss tx_driver_tgate w=0.5
xi1 x xb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xi2 xb q vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xtfb q x gb g vdd vss tx_driver_tgate w=0.42
.ends tx_driver_latch

* ==============================================================================
* Output bank of k segments
* ==============================================================================

* The bank's enable gates its current-source mirrors and leaves its switches
* toggling, so the switch-gate load and the driver delay do not change with
* the swing code.
.subckt tx_driver_bank vdd vss pad gp gn vbp vbn e k=1
xie e eb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xtn vbn gbn e eb vdd vss tx_driver_tgate w=0.5
xtp vbp gbp e eb vdd vss tx_driver_tgate w=0.5
xoffn gbn eb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a disabled bank off
xoffp gbp e vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a disabled bank off
xsn nn gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={10*k} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 units of the ib diode, 167 uA a segment
xwn pad gn nn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m={k} ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch and cascode, gate at vcn
xsp np gbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m={10*k} ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 units of the pmos diode
xwp pad gp np vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m={k} ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switch and cascode, gate at vcp
.ends tx_driver_bank

* ==============================================================================
* Driver
* ==============================================================================

.subckt tx_driver vdd vss ib en clk clkb d_even d_odd seg0 seg1 seg2 pad txd txdb txd_late

* bias
* Each reference diode sits under a replica of the segment switch at the same
* current density, so the mirrors see the segments' drain voltages.
xnib nr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ib diode, 3 units
xnibw ib vcn nr vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ switch replica, 3/10 of a segment
xnrp nq ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA into the pmos diode
xnrpw vbp vcn nq vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ same drain voltage as the ib diode
xpd pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos diode, 3 units
xpdw vbp vcp pr vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ switch replica, 3/10 of a segment
xcbn ib vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds vbn against drain kick
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds vbp against drain kick

* cascode rails
* vcn and vcp also feed the switch drivers, so each rail carries a decoupling
* capacitor that supplies the gate charge of one edge.
xpcn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA into the vcn diode
xncn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets vcn about 0.3 V above the switch gate-source drop
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xncp vcp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA out of the vcp diode
xpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets vcp about 0.3 V below the switch gate-source drop
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* input buffers
xide d_even deb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xido d_odd dob vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xite deb det vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xito dob dot vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xien en enb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5

* bit and previous bit
xle det le clk clkb vdd vss tx_driver_latch
xlo dot lo clkb clk vdd vss tx_driver_latch
xmt det dot mt clk clkb vdd vss tx_driver_mux
xmc deb dob mc clk clkb vdd vss tx_driver_mux
xml lo le ml clk clkb vdd vss tx_driver_mux

* switch drivers
xpa mc enb pa vdd vss tx_driver_nor2 wp=2 wn=0.5
xgp pa gp vdd vcp vdd vss tx_driver_inv wp=4 wn=3 $ gp swings vdd to vcp
xna mc en na vdd vss tx_driver_nand2 wp=1 wn=1
xgn na gn vcn vss vcn vss tx_driver_invlvt wp=6 wn=2 $ gn swings vss to vcn

* replica outputs
* Each output sees the same two gate stages as the switch gates, so its edge
* lands with the switching. The nor2 with a grounded input matches the delay.
xta mc vss ta vdd vss tx_driver_nor2 wp=2 wn=0.5
xtdb ta txdb vdd vss vdd vss tx_driver_inv wp=3 wn=1.5
xtb mt vss tb vdd vss tx_driver_nor2 wp=2 wn=0.5
xtd tb txd vdd vss vdd vss tx_driver_inv wp=3 wn=1.5
xtl ml vss tl vdd vss tx_driver_nor2 wp=2 wn=0.5
xtdl tl txd_late vdd vss vdd vss tx_driver_inv wp=3 wn=1.5

* load match
* mt and ml carry the same gate load as mc.
xdmt1 mt vss dmt1 vdd vss tx_driver_nor2 wp=2 wn=0.5
xdmt2 mt en dmt2 vdd vss tx_driver_nand2 wp=1 wn=1
xdml1 ml vss dml1 vdd vss tx_driver_nor2 wp=2 wn=0.5
xdml2 ml en dml2 vdd vss tx_driver_nand2 wp=1 wn=1

* segments
xb0 vdd vss pad gp gn vbp ib vdd tx_driver_bank k=1
xb1 vdd vss pad gp gn vbp ib seg0 tx_driver_bank k=1
xb2 vdd vss pad gp gn vbp ib seg1 tx_driver_bank k=2
xb3 vdd vss pad gp gn vbp ib seg2 tx_driver_bank k=4

.ends tx_driver
