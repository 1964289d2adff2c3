* ==============================================================================
* lane_end.spice           one end of the lane: analog blocks wired
* ==============================================================================

.subckt lane_end vdd vss iref pad clk_tx clk_txb d_even d_odd clk_fwd en
+ seg0 seg1 seg2 gain0 gain1 gain2 gain3 gain4 coarse
+ pre0 pre1 pre2 pre3 pre4
+ post1_0 post1_1 post1_2 post1_3 post1_4 post1_5
+ post2_0 post2_1 post2_2 post2_3 post2_4
+ post3_0 post3_1 post3_2 post3_3 post3_4
+ post4_0 post4_1 post4_2 post4_3 post4_4
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 thr_e0 thr_e1 thr_e2 thr_e3 thr_e4 thr_e5
+ trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 thr_o0 thr_o1 thr_o2 thr_o3 thr_o4 thr_o5
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
+ q_even q_odd

* bias
xbias vdd vss iref ib_tx ib_rep ib_gm ib_rx ib_slc ib_clk bias

* transmit
xtx vdd vss ib_tx en clk_tx clk_txb d_even d_odd seg0 seg1 seg2 pad
+ txd_next txd txdb txd_late1 txd_late2 txd_late3 txd_late4
+ en_next en_main en_late1 en_late2 en_late3 en_late4 tx_driver
xpad pad vdd vss pad_esd

* echo replica
xrep vdd vss ib_rep ib_gm seg0 seg1 seg2
+ txd_next txd txdb txd_late1 txd_late2 txd_late3 txd_late4
+ en_next en_main en_late1 en_late2 en_late3 en_late4
+ gain0 gain1 gain2 gain3 gain4 coarse pre0 pre1 pre2 pre3 pre4
+ post1_0 post1_1 post1_2 post1_3 post1_4 post1_5
+ post2_0 post2_1 post2_2 post2_3 post2_4
+ post3_0 post3_1 post3_2 post3_3 post3_4
+ post4_0 post4_1 post4_2 post4_3 post4_4 sum replica_driver

* receive
xrx vdd vss ib_rx pad sum ref dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 rx_frontend
xclk vdd vss ib_clk clk_fwd clk clkb clock_buffer
xslc_e vdd vss ib_slc clk sum ref trim_e0 trim_e1 trim_e2 trim_e3 trim_e4
+ thr_e0 thr_e1 thr_e2 thr_e3 thr_e4 thr_e5 q_even slicer
xslc_o vdd vss ib_slc clkb sum ref trim_o0 trim_o1 trim_o2 trim_o3 trim_o4
+ thr_o0 thr_o1 thr_o2 thr_o3 thr_o4 thr_o5 q_odd slicer

* estimated wire loads, 0.2 fF/um
cw_pad       pad       vss 12f   $ 60 um pad to driver and receiver
cw_clk       clk       vss 10f   $ 50 um buffer to even slicer
cw_clkb      clkb      vss 10f   $ 50 um buffer to odd slicer
cw_txd_next  txd_next  vss 8f    $ 40 um driver to replica pre-cursor cells
cw_txd       txd       vss 8f    $ 40 um driver to replica main cells
cw_txdb      txdb      vss 8f    $ 40 um driver to replica main cells
cw_txd_late1 txd_late1 vss 9f    $ 45 um driver to replica post1 cells
cw_txd_late2 txd_late2 vss 10f   $ 50 um driver to replica post2 cells
cw_txd_late3 txd_late3 vss 11f   $ 55 um driver to replica post3 cells
cw_txd_late4 txd_late4 vss 12f   $ 60 um driver to replica post4 cells
cw_en_next   en_next   vss 8f    $ 40 um driver to replica pre-cursor cells
cw_en_main   en_main   vss 8f    $ 40 um driver to replica main cells
cw_en_late1  en_late1  vss 9f    $ 45 um driver to replica post1 cells
cw_en_late2  en_late2  vss 10f   $ 50 um driver to replica post2 cells
cw_en_late3  en_late3  vss 11f   $ 55 um driver to replica post3 cells
cw_en_late4  en_late4  vss 12f   $ 60 um driver to replica post4 cells
cw_ib_tx     ib_tx     vss 20f   $ 100 um bias to driver
cw_ib_rep    ib_rep    vss 20f   $ 100 um bias to replica
cw_ib_gm     ib_gm     vss 20f   $ 100 um bias to replica
cw_ib_rx     ib_rx     vss 20f   $ 100 um bias to receiver
cw_ib_slc    ib_slc    vss 24f   $ 120 um bias to both slicers
cw_ib_clk    ib_clk    vss 20f   $ 100 um bias to clock buffer

.ends lane_end
