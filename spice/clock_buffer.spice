* ==============================================================================
* clock_buffer.spice       current-starved slicer clock buffer
* ==============================================================================

* ==============================================================================
* Starved inverter
* ==============================================================================

* Header and footer are units of the bias mirrors (25 uA each at typical), so
* m sets the stage's peak current and with it the delay.
.subckt clock_buffer_stage a y vdd vss vbp vbn wp=4 wn=2 m=8
xph sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m={m} ad=1.16 as=1.16 pd=8.58 ps=8.58
xp y a sp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a sn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnf sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m={m} ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clock_buffer_stage

* ==============================================================================
* Buffer
* ==============================================================================

.subckt clock_buffer vdd vss ib clkin clk clkb

* bias
xnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, 2 units of 25 uA
xnr vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA into the pmos diode
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos diode, 2 units
xcn ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the footer bias through each edge
xcp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the header bias through each edge

* The delay pairs put the slicers' edges on the centre of the far pulse, which
* the channel's dispersion places about 90 ps after the front end's step delay
* at typical. Both stages of a pair carry about 1.3 um of load gate per unit of
* m, so their rise and fall asymmetries cancel and the paths stay matched.

* true path
xs1 clkin x1 vdd vss vbp ib clock_buffer_stage wp=8 wn=4 m=60 $ delay equal to the pass gate's into the light load of xa1
xa1 x1  a1  vdd vss vbp ib clock_buffer_stage wp=6  wn=3  m=14 $ starved delay, tracks ib
xa2 a1  a2  vdd vss vbp ib clock_buffer_stage wp=12 wn=6  m=23 $ starved delay and drive for xs2
xs2 a2  clk vdd vss vbp ib clock_buffer_stage wp=20 wn=10 m=96 $ output edge for the slicer

* complement path
xtn clkin vdd y1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, one inverter delay
xtp clkin vss y1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 y1  b1   vdd vss vbp ib clock_buffer_stage wp=6  wn=3  m=14 $ same as xa1
xb2 b1  b2   vdd vss vbp ib clock_buffer_stage wp=12 wn=6  m=23 $ same as xa2
xs2b b2 clkb vdd vss vbp ib clock_buffer_stage wp=20 wn=10 m=96 $ same as the true output stage

* crossing alignment
xk1 clk clkb vdd vss vbp ib clock_buffer_stage wp=2 wn=1 m=4
xk2 clkb clk vdd vss vbp ib clock_buffer_stage wp=2 wn=1 m=4

.ends clock_buffer
