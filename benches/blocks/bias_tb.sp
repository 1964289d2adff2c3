* ==============================================================================
* bias_tb.sp               bias block currents, gm, compliance and start-up
* ==============================================================================

.include build/corners/typical.spice
.include spice/bias.spice

* ------------------------------------------------------------------------------
* operating point, every output into a W=4 L=1 diode
* ------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
iref   0 iref 50u
rref   iref 0 100k
xbias  vdd 0 iref tx rep gm rx slc clk bias

vtx    tx  ltx  0
vrep   rep lrep 0
vgm    gm  lgm  0
vrx    rx  lrx  0
vslc   slc lslc 0
vclk   clk lclk 0
xltx   ltx  ltx  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrep  lrep lrep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlgm   lgm  lgm  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrx   lrx  lrx  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlslc  lslc lslc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlclk  lclk lclk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* compliance, ib_tx and ib_rx forced by vout
* ------------------------------------------------------------------------------

vddc   vddc 0 {vdd}
vout   out 0 0.9
iref2  0 iref2 50u
rref2  iref2 0 100k
xcomp  vddc 0 iref2 ctx crep cgm crx cslc cclk bias
vctx   ctx out 0
vcrx   crx out 0
xcrep  crep crep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcgm   cgm  cgm  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcslc  cslc cslc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcclk  cclk cclk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* start-up, vdd ramps from 0 over 1 us
* ------------------------------------------------------------------------------

vramp  vdds 0 pwl(0 0 1u {vdd})
iref3  0 iref3 50u
rref3  iref3 0 100k
xstart vdds 0 iref3 stx srep sgm srx sslc sclk bias
vsrx   srx lsrx 0
xsrx   lsrx lsrx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstx   stx  stx  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrep  srep srep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsgm   sgm  sgm  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsslc  sslc sslc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsclk  sclk sclk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save all @m.xbias.xn2.msky130_fd_pr__nfet_01v8[id] @m.xlrx.msky130_fd_pr__nfet_01v8[gm] @m.xltx.msky130_fd_pr__nfet_01v8[gm]

* operating point
op
let i_tx  = i(vtx)*1e6
let i_rep = i(vrep)*1e6
let i_gm  = i(vgm)*1e6
let i_rx  = i(vrx)*1e6
let i_slc = i(vslc)*1e6
let i_clk = i(vclk)*1e6
let i_vdd = -i(vdd)*1e6
let gm_rx = @m.xlrx.msky130_fd_pr__nfet_01v8[gm]*1e6
let gm_tx = @m.xltx.msky130_fd_pr__nfet_01v8[gm]*1e6
let r_s = v(xbias.ns)/@m.xbias.xn2.msky130_fd_pr__nfet_01v8[id]/1e3
let gm_r = gm_rx*r_s/1e3
let v_iref = v(iref)
let v_ib = v(lrx)
echo "bias_tb: currents uA  tx $&i_tx rep $&i_rep gm $&i_gm rx $&i_rx slc $&i_slc clk $&i_clk"
echo "bias_tb: supply uA    $&i_vdd"
echo "bias_tb: gm uS        rx load $&gm_rx tx load $&gm_tx"
echo "bias_tb: core        Rs $&r_s kohm, gm x Rs of rx load $&gm_r"
echo "bias_tb: levels V     iref $&v_iref ib_rx $&v_ib"

* compliance
dc vout 0 1.5 0.01
let i_ctx = i(vctx)*1e6
let i_crx = i(vcrx)*1e6
meas dc tx_at_03 find i_ctx at=0.3
meas dc tx_at_09 find i_ctx at=0.9
meas dc tx_at_12 find i_ctx at=1.2
meas dc rx_at_03 find i_crx at=0.3
meas dc rx_at_09 find i_crx at=0.9
meas dc rx_at_12 find i_crx at=1.2
let rout_tx = 0.6/(tx_at_03 - tx_at_09)
let rout_rx = 0.6/(rx_at_03 - rx_at_09)
let rhi_tx = 0.3/(tx_at_09 - tx_at_12)
let rhi_rx = 0.3/(rx_at_09 - rx_at_12)
echo "bias_tb: compliance uA ib_tx $&tx_at_03 $&tx_at_09 $&tx_at_12 ib_rx $&rx_at_03 $&rx_at_09 $&rx_at_12 (0.3, 0.9, 1.2 V)"
echo "bias_tb: rout Mohm    ib_tx $&rout_tx ib_rx $&rout_rx (0.3 to 0.9 V), ib_tx $&rhi_tx ib_rx $&rhi_rx (0.9 to 1.2 V)"
wrdata build/work/bias/compliance i_ctx i_crx

* start-up
tran 2n 3u
let i_srx = i(vsrx)*1e6
meas tran rx_start find i_srx at=3u
meas tran su_end find v(xstart.su) at=3u
meas tran t_start when i_srx=25 rise=1
echo "bias_tb: start-up     ib_rx $&rx_start uA at 3 us, half current at $&t_start s, start-up gate $&su_end V"
wrdata build/work/bias/startup v(vdds) i_srx v(xstart.su) v(xstart.ng)
.endc
.end
