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
xp a gb y vdd sky130_fd_pr__pfet_01v8 w={3*w} l=0.15 ad={0.87*w} as={0.87*w} pd={2*(3*w+0.29)} ps={2*(3*w+0.29)}
.ends tx_driver_tgate

* 2:1 mux, a while s is high
* NAND-NAND, so that a rising and a falling output each take one series
* stack. A pass-gate mux was tried first and made txd rise up to 75 ps later
* than it fell, relative to the pad current.
.subckt tx_driver_mux a b y s sb vdd vss
xna a s ya vdd vss tx_driver_nand2 wp=2 wn=2 $ drives one nand2 input
xnb b sb yb vdd vss tx_driver_nand2 wp=2 wn=2
xny ya yb y vdd vss tx_driver_nand2 wp=4 wn=8 $ series pull-down doubled, it sits in the same path as the series pull-up of xpa
.ends tx_driver_mux

* latch, transparent while g is high
.subckt tx_driver_latch d q qb g gb vdd vss
xtin d x g gb vdd vss tx_driver_tgate w=0.5 $ half a UI to settle
xi1 x xb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5 $ drives only the feedback path
xi2 xb q vdd vss vdd vss tx_driver_inv wp=4 wn=2 $ as strong as the data input buffers
xi3 x qb vdd vss vdd vss tx_driver_inv wp=4 wn=2
xtfb q x gb g vdd vss tx_driver_tgate w=0.42 $ weak keeper
.ends tx_driver_latch

* ==============================================================================
* Output bank of k segments
* ==============================================================================

* The bank's enable opens a switch in series with the source of each current
* source and leaves the output switches toggling, so the switch-gate load and
* the driver delay do not change with the swing code.
.subckt tx_driver_bank vdd vss pad gp gn vbp vbn e k=1
xie e eb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5 $ static
xen sn e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={k} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank enable, 20 mV at 167 uA
xsn nn vbn sn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={10*k} ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 10 units of the ib diode, short to keep its channel charge small
xwn pad gn nn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m={k} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch and cascode, gate at vcn
xep sp eb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m={k} ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bank enable, 20 mV at 167 uA
xsp np vbp sp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m={10*k} ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 10 units of the pmos diode
xwp pad gp np vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m={k} ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch and cascode, gate at vcp
.ends tx_driver_bank

* ==============================================================================
* Driver
* ==============================================================================

.subckt tx_driver vdd vss ib en clk clkb d_even d_odd seg0 seg1 seg2 pad txd txdb txd_late

* bias
* Each reference diode sits on a replica of the bank enable and under a
* replica of the segment switch, at 3/10 of a segment's current, so the
* mirrors see the segments' drain voltages.
xnibe nre vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ enable replica
xnib nr ib nre vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ ib diode, 3 units
xnibw ib vcn nr vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ switch replica
xnrpe nqe vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ enable replica
xnrp nq ib nqe vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 50 uA into the pmos diode
xnrpw vbp vcn nq vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ same drain voltage as the ib diode
xpde pre vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ enable replica
xpd pr vbp pre vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pmos diode, 3 units
xpdw vbp vcp pr vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ switch replica
xcbn ib vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vbn against drain kick
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ holds vbp against drain kick

* cascode rails
* vcn and vcp also feed the switch drivers, so each rail carries a decoupling
* capacitor that supplies the gate charge of one edge.
* vcn takes its current from a plain mirror, because the cascoded reference
* diodes need vcn to start.
xnrc vbc ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 120 uA at typical, its drain sits well above the ib diode's
xpdc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ plain pmos diode
xpcn vcn vbc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 120 uA into the vcn diode
xncn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcn 1.24 V, nmos sources at 0.28 V
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xncp vcp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 110 uA out of the vcp diode
xpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcp 0.11 V, pmos sources at 0.46 V
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* input buffers
xide d_even deb vdd vss vdd vss tx_driver_inv wp=4 wn=2 $ drives a mux and a latch through pass gates
xido d_odd dob vdd vss vdd vss tx_driver_inv wp=4 wn=2
xite deb det vdd vss vdd vss tx_driver_inv wp=4 wn=2 $ same as xide, so mt and mc switch together
xito dob dot vdd vss vdd vss tx_driver_inv wp=4 wn=2
xien en enb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5 $ static

* bit and previous bit
xle det le leb clk clkb vdd vss tx_driver_latch
xlo dot lo lob clkb clk vdd vss tx_driver_latch
xmt det dot mt clk clkb vdd vss tx_driver_mux
xmc deb dob mc clk clkb vdd vss tx_driver_mux
xml lo le ml clk clkb vdd vss tx_driver_mux
xmlc lob leb mlc clk clkb vdd vss tx_driver_mux

* switch drivers
xpa mc enb pa vdd vss tx_driver_nor2 wp=4 wn=1 $ series pull-up doubled
xgp pa gp vdd vcp vdd vss tx_driver_inv wp=4 wn=2 $ gp swings vdd to vcp, pull-down sets the 10-90% rise near 60 ps
xna mc en na vdd vss tx_driver_nand2 wp=6 wn=6 $ drives the wide lvt pull-up of xgn
xgn na gn vcn vss vcn vss tx_driver_invlvt wp=16 wn=2 $ gn swings vss to vcn, lvt because vcn leaves little gate drive

* replica outputs
* Each output sees the same two gate stages as the switch gates, so its edge
* lands with the switching. The nor2 with a grounded input matches the delay.
xta mc vss ta vdd vss tx_driver_nor2 wp=8 wn=2 $ same stages as xpa and xgp
xtdb ta txdb vdd vss vdd vss tx_driver_inv wp=6 wn=3 $ 10 fF and the replica's gates
xtb mt vss tb vdd vss tx_driver_nor2 wp=8 wn=2
xtd tb txd vdd vss vdd vss tx_driver_inv wp=6 wn=3
xkab ta tb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5 $ cross-coupled pair, aligns the crossings of ta and tb
xkba tb ta vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xtl ml vss tl vdd vss tx_driver_nor2 wp=8 wn=2
xtdl tl txd_late vdd vss vdd vss tx_driver_inv wp=6 wn=3
xtlc mlc vss tlc vdd vss tx_driver_nor2 wp=8 wn=2
xtdlc tlc tlcb vdd vss vdd vss tx_driver_inv wp=6 wn=3 $ dummy, loads tlc as txd loads tb
xklc tl tlc vdd vss vdd vss tx_driver_inv wp=1 wn=0.5 $ same cross-coupled pair as on ta and tb
xkcl tlc tl vdd vss vdd vss tx_driver_inv wp=1 wn=0.5

* load match
* mt, ml and mlc carry the same gate load as mc.
xdmt1 mt vss dmt1 vdd vss tx_driver_nor2 wp=4 wn=1
xdmt2 mt en dmt2 vdd vss tx_driver_nand2 wp=6 wn=6
xdml1 ml vss dml1 vdd vss tx_driver_nor2 wp=4 wn=1
xdml2 ml en dml2 vdd vss tx_driver_nand2 wp=6 wn=6
xdmc1 mlc vss dmc1 vdd vss tx_driver_nor2 wp=4 wn=1
xdmc2 mlc en dmc2 vdd vss tx_driver_nand2 wp=6 wn=6

* segments
xb0 vdd vss pad gp gn vbp ib vdd tx_driver_bank k=1
xb1 vdd vss pad gp gn vbp ib seg0 tx_driver_bank k=1
xb2 vdd vss pad gp gn vbp ib seg1 tx_driver_bank k=2
xb3 vdd vss pad gp gn vbp ib seg2 tx_driver_bank k=4

.ends tx_driver
