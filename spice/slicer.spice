* ==============================================================================
* slicer.spice             StrongARM slicer with trim and threshold DACs
* ==============================================================================

.subckt slicer vdd vss ib clk inp ref trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4
+ thr5 q

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* One unit of 0.25 uA is 1/200 of ib, mirrored at equal W and L.
xdiode   ib    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=200 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 200 units of the DAC unit, 50 uA

* pmos source reference, 8 threshold units and 4 trim units
xrefthr  pref  ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold unit
xreftrim pref  ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim unit, longer for 5/6 of the current
xpdiode  pref  pref  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive, na rises to 0.18 V below vdd

* ------------------------------------------------------------------------------
* Aux gate nodes
* ------------------------------------------------------------------------------

* The pmos sources put 32 threshold and 16 trim units into each of na and nb,
* and the steered sinks take them out again, so the pair of resistors returns
* no net current into ref. nb - na = R x (sink current on na - sink current on nb).
xsrca    na    pref  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the reference
xsrcb    nb    pref  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the reference
xresa    na    ref   vss  sky130_fd_pr__res_high_po w=0.5 l=10 $ 7.2 kohm with its head, 1.8 mV per unit
xresb    nb    ref   vss  sky130_fd_pr__res_high_po w=0.5 l=10 $ 7.2 kohm with its head, 1.8 mV per unit

* Kickback from the aux pair moved na and nb by 80 mV through the 7.2 kohm
* resistors, and the step left behind depended on the last decision.
xcapa    na    vss  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, holds na through the evaluation
xcapb    nb    vss  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, holds nb through the evaluation

* ------------------------------------------------------------------------------
* Threshold DAC
* ------------------------------------------------------------------------------

* Each bit steers 2^k units to na when set and to nb when clear. The fixed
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
xthrsnk1 thrs1 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units
xthrsnk2 thrs2 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 units
xthrsnk3 thrs3 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units
xthrsnk4 thrs4 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 units
xthrsnk5 thrs5 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xthrsnkf thrsf ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed unit

xthrswa0 na    thr0  thrs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb0 nb    thrb0 thrs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa1 na    thr1  thrs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb1 nb    thrb1 thrs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa2 na    thr2  thrs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb2 nb    thrb2 thrs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa3 na    thr3  thrs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb3 nb    thrb3 thrs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa4 na    thr4  thrs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb4 nb    thrb4 thrs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswa5 na    thr5  thrs5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswb5 nb    thrb5 thrs5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xthrswbf nb    vdd   thrsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the others

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* Same scheme with a unit of about 5/6 of the threshold unit and zero at code 16.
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

xtrmsnk0 trms0 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 trim unit
xtrmsnk1 trms1 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 trim units
xtrmsnk2 trms2 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 trim units
xtrmsnk3 trms3 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 trim units
xtrmsnk4 trms4 ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 trim units
xtrmsnkf trmsf ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed trim unit

xtrmswa0 na    trim0 trms0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb0 nb    trmb0 trms0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa1 na    trim1 trms1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb1 nb    trmb1 trms1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa2 na    trim2 trms2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb2 nb    trmb2 trms2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa3 na    trim3 trms3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb3 nb    trmb3 trms3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswa4 na    trim4 trms4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswb4 nb    trmb4 trms4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one per unit, same density
xtrmswbf nb    vdd   trmsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the others

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* The aux pair is a copy of the input pair on the same tail, with its gates
* centred on ref, so its gm equals the input pair's at every corner and
* common mode. The input-referred threshold is then nb - na, and its step is
* the unit current times the kit resistor.
xin      dip   inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.9 V common mode at slow_cold
xrf      din   ref   tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.9 V common mode at slow_cold
xauxa    dip   na    tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the input pair, unity gm ratio
xauxb    din   nb    tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the input pair, unity gm ratio
xtail    tail  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries both pairs

* cross-coupled pair
xlnp     outp  outn  dip  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlnn     outn  outp  din  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlpp     outp  outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlpn     outn  outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm

* precharge
xpcop    outp  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in half a cycle
xpcon    outn  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in half a cycle
xpcdp    dip   clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in half a cycle
xpcdn    din   clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in half a cycle

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* outp falls when inp wins, so its inverted copy sets q
xbfpn    set   outp  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light equal load on both outputs
xbfpp    set   outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light equal load on both outputs
xbfnn    reset outn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light equal load on both outputs
xbfnp    reset outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light equal load on both outputs

* nor latch, qb = nor(set, qi) and qi = nor(reset, qb)
xnr1n1   qb    set   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum drive
xnr1n2   qb    qi    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum drive
xnr1p1   nr1   set   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, twice the nmos
xnr1p2   qb    qi    nr1  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, twice the nmos
xnr2n1   qi    reset vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum drive
xnr2n2   qi    qb    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum drive
xnr2p1   nr2   reset vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, twice the nmos
xnr2p2   qi    qb    nr2  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, twice the nmos

* output driver
xoutn    q     qb    vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 10 fF of wire
xoutp    q     qb    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 10 fF of wire

.ends slicer
