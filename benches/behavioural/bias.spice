* ==============================================================================
* bias.spice               behavioural stand-in: ideal bias currents
* ==============================================================================

.subckt bias vdd vss iref ib_tx ib_rep ib_gm ib_rx ib_slc ib_clk
rref  iref   vss 10k
itx   vdd ib_tx  50u
irep  vdd ib_rep 50u
igm   vdd ib_gm  50u
irx   vdd ib_rx  50u
islc  vdd ib_slc 100u
iclk  vdd ib_clk 50u
.ends bias
