* ==============================================================================
* bias.spice               constant-gm core and reference mirrors
* ==============================================================================

.subckt bias vdd vss iref ib_tx ib_rep ib_gm ib_rx ib_slc ib_clk

* ------------------------------------------------------------------------------
* iref mirror
* ------------------------------------------------------------------------------

* iref diode and 7:2 sink
xnref  iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 m=7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 17, lvt keeps the pin near 0.5 V, long against CLM
xnsink cr   iref vss vss sky130_fd_pr__nfet_01v8_lvt w=19 l=4 m=2 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 2 units of xnref, 5% narrow for its higher VDS

* pmos reference with low-voltage cascode
xpmr   ar   pr   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 11 at 12.5 uA, long for matching
xpcr   pr   cr   ar  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode, low Vdsat
xrcr   pr   cr   vss sky130_fd_pr__res_high_po w=0.35 l=19 $ about 20 kohm with head, holds xpmr out of triode

* mirror outputs, 4 units each and 8 for the slicers
xpmtx  atx  pr   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units of xpmr
xpctx  ib_tx  cr atx vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 units of xpcr
xpmrep arep pr   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units of xpmr
xpcrep ib_rep cr arep vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 units of xpcr
xpmslc aslc pr   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8 units, both slicers share it
xpcslc ib_slc cr aslc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units of xpcr
xpmclk aclk pr   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units of xpmr
xpcclk ib_clk cr aclk vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 units of xpcr

* ------------------------------------------------------------------------------
* constant-gm core
* ------------------------------------------------------------------------------

* diode branch
xpma   aa   pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same unit as the iref mirror
xpca   ng   cg   aa  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xn1    ng   ng   vss vss sky130_fd_pr__nfet_01v8 w=1  l=1   m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12.5 uA/um, the density of the W=4 L=1 loads

* resistor branch
xpmb   ab   pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same unit as xpma
xpcb   pg   cg   ab  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xrcg   pg   cg   vss sky130_fd_pr__res_high_po w=0.35 l=19 $ about 20 kohm with head, holds xpmb out of triode
xn2    cg   ng   ns  vss sky130_fd_pr__nfet_01v8 w=1  l=1   m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K = 4 units of xn1
xrs    ns   vss  vss sky130_fd_pr__res_high_po w=0.69 l=23 $ Rs about 11.3 kohm sets gm of xn1 near 1/Rs

* core outputs, 4 units each
xpmrx  arx  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units of xpma
xpcrx  ib_rx  cg arx vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 units of xpca
xpmgm  agm  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   m=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units of xpma
xpcgm  ib_gm  cg agm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 units of xpca

* start-up
xpsu   su   vss  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up of about 1 uA, L=10 because the L=20 bin fails its ss parameter check
xnsen  su   ng   vss vss sky130_fd_pr__nfet_01v8 w=1    l=1  m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of xn1 pulls su low once the core runs
xnst   pg   su   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick pulls pg low while su is high

.ends bias
