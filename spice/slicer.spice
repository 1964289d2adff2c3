* ==============================================================================
* slicer.spice             StrongARM slicer with trim and threshold DACs
* ==============================================================================

.subckt slicer vdd vss ib clk inp ref trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4
+ thr5 q

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Every arrayed device carries mult equal to m. The kit scales its mismatch
* by 1/sqrt(w*l*mult), and ngspice does not pass m into the model, so without
* mult the m units of an array share one draw.

* DAC unit, 1/200 of ib at equal W and L (0.27 uA at typical)
xdiode   ib    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=200 mult=200 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 200 units of the DAC unit, 50 uA

* pmos source reference at half scale, 32 threshold units and 16 trim units
* The reference runs at half scale for a 1:1 pmos mirror. From a quarter-scale
* reference the error of its 12 nmos units reached nb four times over, and the
* lone diode added its own, which held a few slicers past the trim.
* The cascode puts the reference units at the sinks' drain voltage. Without it
* the sources came out 5% short of the sinks and nb sat 11 mV low at code 32.
xrefcas  pref  vdd   prefc vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=48 mult=48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same cascode as the steering switches
xrefthr  prefc ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold unit
xreftrim prefc ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.78 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim unit, shorter for 1.08 of the current
xpdiode  pref  pref  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xsrcb, low overdrive for 0.1 V headroom

* ------------------------------------------------------------------------------
* Aux gate nodes
* ------------------------------------------------------------------------------

* Trim and threshold move the gate of a second input pair rather than inject
* current into the integrating nodes. An injected current gives a step of
* I/gm, which shrinks in the cold. Here the step is the unit current times a
* kit resistor, so it follows only the sheet resistance of res_high_po.
* na is a quiet copy of ref and nb = ref + (code - 32) x 3.5 mV + (trim - 16)
* x 3.8 mV. With one aux gate at ref the aux pair mirrors the input pair at
* the switching point (inp = nb), so both pairs sit at one common mode and the
* threshold equals nb - ref for any pair law.
* Steered sinks take units either from nb or from the dump node nd, and the
* pmos sources put half of the full scale into each, so ref carries no net
* DAC current at any code.
* The pmos sources and their diode are long. Their drains sit at nb and nd,
* 0.35 V above the diode's at the front end's idle level at slow_cold, and at
* L = 1 um that step cut their current enough to put nb 15 mV below na.
xresa    na    ref   vss  sky130_fd_pr__res_high_po w=0.5 l=19.2 $ no current, matches xresb for equal kickback recovery
xcapa    na    vss  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, holds na through the evaluation
xresb    nb    ref   vss  sky130_fd_pr__res_high_po w=0.5 l=19.2 $ 13 kohm with its head, 3.5 mV per 0.27 uA unit
xcapb    nb    vss  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, holds nb through the evaluation
xcapab   na    nb   sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 290 fF, holds nb - na against unequal parasitics
xsrcb    nb    pref  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half scale, long for its drain above pref
xresd    nd    ref   vss  sky130_fd_pr__res_high_po w=0.5 l=7.6 $ dump return, any value with headroom
xsrcd    nd    pref  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half scale, matches xsrcb

* ------------------------------------------------------------------------------
* Threshold DAC
* ------------------------------------------------------------------------------

* Each bit steers 2^k units to nd when set and to nb when clear. The fixed
* unit on nb puts the zero at code 32. The steering switches run as cascodes,
* so the sinks see the same drain voltage whichever way they steer.
xthrinv0 thrb0 thr0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinp0 thrb0 thr0  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinv1 thrb1 thr1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinp1 thrb1 thr1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinv2 thrb2 thr2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinp2 thrb2 thr2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinv3 thrb3 thr3  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinp3 thrb3 thr3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinv4 thrb4 thr4  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinp4 thrb4 thr4  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinv5 thrb5 thr5  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xthrinp5 thrb5 thr5  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum

xthrsnk0 thrs0 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xthrsnk1 thrs1 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units
xthrsnk2 thrs2 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 units
xthrsnk3 thrs3 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units
xthrsnk4 thrs4 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 units
xthrsnk5 thrs5 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xthrsnkf thrsf ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed unit

xthrswa0 nd    thr0  thrs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb0 nb    thrb0 thrs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa1 nd    thr1  thrs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb1 nb    thrb1 thrs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa2 nd    thr2  thrs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb2 nb    thrb2 thrs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa3 nd    thr3  thrs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb3 nb    thrb3 thrs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa4 nd    thr4  thrs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb4 nb    thrb4 thrs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa5 nd    thr5  thrs5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb5 nb    thrb5 thrs5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswbf nb    vdd   thrsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the others

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* Same scheme with a unit of 1.08 of the threshold unit and zero at code 16.
xtrminv0 trmb0 trim0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminp0 trmb0 trim0 vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminv1 trmb1 trim1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminp1 trmb1 trim1 vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminv2 trmb2 trim2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminp2 trmb2 trim2 vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminv3 trmb3 trim3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminp3 trmb3 trim3 vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminv4 trmb4 trim4 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
xtrminp4 trmb4 trim4 vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum

xtrmsnk0 trms0 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.78 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 trim unit
xtrmsnk1 trms1 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.78 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 trim units
xtrmsnk2 trms2 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.78 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 trim units
xtrmsnk3 trms3 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.78 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 trim units
xtrmsnk4 trms4 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.78 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 trim units
xtrmsnkf trmsf ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.78 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed trim unit

xtrmswa0 nd    trim0 trms0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb0 nb    trmb0 trms0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa1 nd    trim1 trms1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb1 nb    trmb1 trms1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa2 nd    trim2 trms2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb2 nb    trmb2 trms2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa3 nd    trim3 trms3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb3 nb    trmb3 trms3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa4 nd    trim4 trms4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb4 nb    trmb4 trms4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswbf nb    vdd   trmsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the others

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* The aux pair is a copy of the input pair on the same tail. Its ref-side
* device takes nb, so a higher code needs a higher inp to win.
xin      dip   inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the 1.0 V level at slow, 7 mV rms pair mismatch
xrf      din   ref   tail vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the 1.0 V level at slow, 7 mV rms pair mismatch
xauxa    dip   na    tail vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the input pair, unity gm ratio
xauxb    din   nb    tail vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the input pair, unity gm ratio
xtail    tail  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow, keeps the pairs at high gm/ID at fast

* cross-coupled pair
xlnp     outp  outn  dip  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regeneration gm, area for 5 mV rms at the input
xlnn     outn  outp  din  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regeneration gm, area for 5 mV rms at the input
xlpp     outp  outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlpn     outn  outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm

* precharge
xpcop    outp  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the wider latch in half a cycle
xpcon    outn  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the wider latch in half a cycle
xpcdp    dip   clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the wider latch in half a cycle
xpcdn    din   clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the wider latch in half a cycle

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* outp falls when inp wins, so its inverted copy sets q
xbfpn    set   outp  vss  vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ equal load on both outputs
xbfpp    set   outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ equal load on both outputs
xbfnn    reset outn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ equal load on both outputs
xbfnp    reset outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ equal load on both outputs

* nor latch, qb = nor(set, q) and q = nor(reset, qb)
* q is taken from the latch itself. A buffer after qb cost one more gate on
* the falling edge, 80 ps at the slow corner.
xnr1n1   qb    set   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall into the q gates
xnr1n2   qb    q     vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall into the q gates
xnr1p1   nr1   set   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stacked pair
xnr1p2   qb    q     nr1  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stacked pair
xnr2n1   q     reset vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 10 fF of wire
xnr2n2   q     qb    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 10 fF of wire
xnr2p1   nr2   reset vdd  vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stacked pair for 10 fF of wire
xnr2p2   q     qb    nr2  vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stacked pair for 10 fF of wire

.ends slicer
