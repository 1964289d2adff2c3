* ==============================================================================
* tx_driver.spice          segmented current-mode driver with tap shift chain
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

* 2:1 mux, inverting, y = not a while s is high
* Two clocked inverters on one output. Each has its own stack nodes, so a
* conducting path never passes a node left by the other input's data, and
* the clock devices sit next to the output, so the edge follows the clock.
.subckt tx_driver_mux a b y s sb vdd vss wp=4 wn=2
xpa pa a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpsa y sb pa vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnsa y s na vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna na a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpb pb b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpsb y s pb vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnsb y sb nb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb nb b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_driver_mux

* latch, transparent while g is high
.subckt tx_driver_stage d q g gb vdd vss
xtin d x g gb vdd vss tx_driver_tgate w=0.5 $ half a UI to settle
xi1 x xb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5 $ drives only the feedback path
xi2 xb q vdd vss vdd vss tx_driver_inv wp=2 wn=1 $ next latch and a mux input, or an enable line
xtfb q x gb g vdd vss tx_driver_tgate w=0.42 $ weak keeper
.ends tx_driver_stage

* same, with the complement, for en_main
.subckt tx_driver_latch d q qb g gb vdd vss
xtin d x g gb vdd vss tx_driver_tgate w=0.5
xi1 x xb vdd vss vdd vss tx_driver_inv wp=1 wn=0.5
xi2 xb q vdd vss vdd vss tx_driver_inv wp=4 wn=2 $ xna, the next latch and the replica
xi3 x qb vdd vss vdd vss tx_driver_inv wp=4 wn=2 $ xpa
xtfb q x gb g vdd vss tx_driver_tgate w=0.42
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

.subckt tx_driver vdd vss ib en clk clkb d_even d_odd seg0 seg1 seg2 pad txd_next txd txdb
+ txd_late1 txd_late2 txd_late3 txd_late4 en_next en_main en_late1 en_late2 en_late3 en_late4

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
xide  d_even deb vdd vss vdd vss tx_driver_inv wp=2 wn=1
xido  d_odd  dob vdd vss vdd vss tx_driver_inv wp=2 wn=1
xite  deb    det vdd vss vdd vss tx_driver_inv wp=4 wn=2 $ a latch and the next-bit mux
xito  dob    dot vdd vss vdd vss tx_driver_inv wp=4 wn=2

* shift chain
* Counting UI from the clk rising edge where even bit n enters the next-bit
* mux, stage j of the even chain holds bit n from edge j-1 to edge j+1 and
* its mux selects it from edge j to j+1. Every latch is transparent while its
* mux selects the other stream, so each mux input is steady a UI before it
* is selected and moves one latch delay after it is released.
xle   det  le  clk  clkb vdd vss tx_driver_stage
xlo   dot  lo  clkb clk  vdd vss tx_driver_stage
xle2  le   e2  clkb clk  vdd vss tx_driver_stage
xlo2  lo   o2  clk  clkb vdd vss tx_driver_stage
xle3  e2   e3  clk  clkb vdd vss tx_driver_stage
xlo3  o2   o3  clkb clk  vdd vss tx_driver_stage
xle4  e3   e4  clkb clk  vdd vss tx_driver_stage
xlo4  o3   o4  clk  clkb vdd vss tx_driver_stage
xle5  e4   e5  clk  clkb vdd vss tx_driver_stage
xlo5  o4   o5  clkb clk  vdd vss tx_driver_stage

* line muxes, first input while clk is high
* mc drives the switch-gate gates and the txd and txdb buffers, 28 um of
* gates. The other muxes drive one 7.5 um buffer and are scaled to that load,
* so they switch as mc.
xmn   det  dot  mn  clk clkb vdd vss tx_driver_mux wp=3.1 wn=1.6 $ next bit
xmc   lo   le   mc  clk clkb vdd vss tx_driver_mux wp=10  wn=5   $ bit at the pad, inverted
xm1   e2   o2   m1  clk clkb vdd vss tx_driver_mux wp=3.1 wn=1.6
xm2   o3   e3   m2  clk clkb vdd vss tx_driver_mux wp=3.1 wn=1.6
xm3   e4   o4   m3  clk clkb vdd vss tx_driver_mux wp=3.1 wn=1.6
xm4   o5   e5   m4  clk clkb vdd vss tx_driver_mux wp=3.1 wn=1.6

* enable chain
* en is taken on the rising edge of clk, with the even bit that enters the
* next-bit mux at that edge. Each further latch passes it one UI later, so
* en_main opens the switches with that even bit at the pad.
xlcap en       encap    clkb clk  vdd vss tx_driver_stage
xlnx  encap    en_next  clk  clkb vdd vss tx_driver_stage
xlmn  en_next  en_main  enb  clkb clk  vdd vss tx_driver_latch
xll1  en_main  en_late1 clk  clkb vdd vss tx_driver_stage
xll2  en_late1 en_late2 clkb clk  vdd vss tx_driver_stage
xll3  en_late2 en_late3 clk  clkb vdd vss tx_driver_stage
xll4  en_late3 en_late4 clkb clk  vdd vss tx_driver_stage

* switch drivers
xpa mc enb pa vdd vss tx_driver_nor2 wp=4 wn=1 $ series pull-up doubled
xgp pa gp vdd vcp vdd vss tx_driver_inv wp=4 wn=2 $ gp swings vdd to vcp, pull-down sets the 10-90% rise near 60 ps
xna mc en_main na vdd vss tx_driver_nand2 wp=6 wn=6 $ drives the wide lvt pull-up of xgn
xgn na gn vcn vss vcn vss tx_driver_invlvt wp=16 wn=2 $ gn swings vss to vcn, lvt because vcn leaves little gate drive

* replica lines
* Each line is three plain inverters behind its mux, where the pad current
* comes two gates and a switch behind mc. The lines therefore lead the pad
* current by about the replica's own inverter, gate and data switch, and the
* taps' currents reach sum with the echo's. The lead is about 44 ps on rising
* and 25 ps on falling bits at typical. txdb takes a small two-stage path
* from mc, because the replica leaves it unloaded.
xrd   mc   rd   vdd vss vdd vss tx_driver_inv wp=5   wn=2.5 $ sets the lead, a smaller one lightens mc and speeds the pad as well
xsd   rd   sd   vdd vss vdd vss tx_driver_inv wp=6   wn=3   $ fan-out near 1.2, short edges into the last stage
xod   sd   txd       vdd vss vdd vss tx_driver_inv wp=6.5 wn=3.8 $ 8 fF of wire and the replica's gates
xrb   mc   rb   vdd vss vdd vss tx_driver_inv wp=2.5 wn=1.25 $ light on mc
xob   rb   txdb      vdd vss vdd vss tx_driver_inv wp=6   wn=2.5 $ crosses with txd

* other lines, sized as txd's
xrn   mn   rn   vdd vss vdd vss tx_driver_inv wp=5   wn=2.5
xsn   rn   sn   vdd vss vdd vss tx_driver_inv wp=6   wn=3
xon   sn   txd_next  vdd vss vdd vss tx_driver_inv wp=6.5 wn=3.8
xrl1  m1   rl1  vdd vss vdd vss tx_driver_inv wp=5   wn=2.5
xsl1  rl1  sl1  vdd vss vdd vss tx_driver_inv wp=6   wn=3
xol1  sl1  txd_late1 vdd vss vdd vss tx_driver_inv wp=6.5 wn=3.8
xrl2  m2   rl2  vdd vss vdd vss tx_driver_inv wp=5   wn=2.5
xsl2  rl2  sl2  vdd vss vdd vss tx_driver_inv wp=6   wn=3
xol2  sl2  txd_late2 vdd vss vdd vss tx_driver_inv wp=6.5 wn=3.8
xrl3  m3   rl3  vdd vss vdd vss tx_driver_inv wp=5   wn=2.5
xsl3  rl3  sl3  vdd vss vdd vss tx_driver_inv wp=6   wn=3
xol3  sl3  txd_late3 vdd vss vdd vss tx_driver_inv wp=6.5 wn=3.8
xrl4  m4   rl4  vdd vss vdd vss tx_driver_inv wp=5   wn=2.5
xsl4  rl4  sl4  vdd vss vdd vss tx_driver_inv wp=6   wn=3
xol4  sl4  txd_late4 vdd vss vdd vss tx_driver_inv wp=6.5 wn=3.8

* segments
xb0 vdd vss pad gp gn vbp ib vdd tx_driver_bank k=1
xb1 vdd vss pad gp gn vbp ib seg0 tx_driver_bank k=1
xb2 vdd vss pad gp gn vbp ib seg1 tx_driver_bank k=2
xb3 vdd vss pad gp gn vbp ib seg2 tx_driver_bank k=4

.ends tx_driver
