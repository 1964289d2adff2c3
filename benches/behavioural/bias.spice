* ==============================================================================
* bias.spice               behavioural stand-in: ideal bias currents
* ==============================================================================

.subckt bias vdd vss iref ib_tx ib_rep ib_rx ib_sink ib_slc ib_clk
rref  iref   vss 10k
itx   vdd ib_tx  50u
irep  vdd ib_rep 50u
irx   vdd ib_rx  50u
isink vdd ib_sink 50u
islc  vdd ib_slc 100u
iclk  vdd ib_clk 50u
.ends bias
