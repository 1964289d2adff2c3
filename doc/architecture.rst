.. ==============================================================================
.. architecture.rst         winbidi lane plan and block interfaces
.. ==============================================================================

=======================
winbidi lane plan
=======================

1. Design
=========

winbidi carries 1.6 Gb/s NRZ in each direction at once on one single-ended
wire between two SKY130 dies at 1.8 V (1.71 to 1.89 V, -40 to 105 °C). Each
end drives the wire with a push-pull current-mode driver and terminates it
with a regulated-cascode (RGC) receiver whose input resistance is 50 ohm. A
replica driver removes the local transmit current (the echo) at the
receiver's summing node, so that the two half-rate StrongARM slicers see the
far end's data. Each direction forwards an 800 MHz half-rate clock on its own
wire. The logic works on 16-bit words at 100 MHz.

This document is the project's working plan. It follows the plan of the
winbidi lane architecture, with the changes of section 6, and fixes the
electrical conventions between blocks so that each block can be designed and
tested on its own.

2. Signalling and timing
========================

The unit interval (UI) is 625 ps and the half-rate clock period is 1250 ps.
A driver sources +I_tx into its pad for a one and sinks I_tx for a zero, with
I_tx = 1.0 mA at the nominal swing code. About half of that current enters
the local receiver as echo and half is launched. The far receiver sees about
0.75 mA peak to peak.

Each end launches its even bit while its local clock (clk_tx) is high and its
odd bit while clk_tx is low. The forwarded clock leaves 0.5 UI after the data,
so that its rising edge arrives in the middle of an even bit. The even slicer
evaluates on the rising edge of clk, the odd slicer on the rising edge of
clkb. The lane testbench places end B's launch so that end A's own
transitions fall on end A's sampling instants.

3. Block interfaces
===================

The table below gives each leaf block's ports in order. Bus bits are separate
ports, least significant first.

=================  =============================================================================
Block              Ports
=================  =============================================================================
pad_esd            pad vdd vss
bias               vdd vss iref ib_tx ib_rep ib_gm ib_rx ib_slc ib_clk
tx_driver          vdd vss ib en clk clkb d_even d_odd seg0 seg1 seg2 pad txd_next txd txdb
                   txd_late1 txd_late2 txd_late3 txd_late4 en_next en_main en_late1 en_late2
                   en_late3 en_late4
replica_driver     vdd vss ib ib_gm seg0 seg1 seg2 txd_next txd txdb txd_late1 txd_late2
                   txd_late3 txd_late4 en_next en_main en_late1 en_late2 en_late3 en_late4
                   gain0 gain1 gain2 gain3 gain4 coarse pre0 pre1 pre2 pre3 pre4 post1_0
                   post1_1 post1_2 post1_3 post1_4 post1_5 post2_0 post2_1 post2_2 post2_3
                   post2_4 post3_0 post3_1 post3_2 post3_3 post3_4 post4_0 post4_1 post4_2
                   post4_3 post4_4 sum
rx_frontend        vdd vss ib pad sum ref dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
slicer             vdd vss ib clk inp ref trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4
                   thr5 q
clock_buffer       vdd vss ib clkin clk clkb
=================  =============================================================================

The conventions that every block keeps are listed below.

- Supplies are vdd (1.71 to 1.89 V) and vss (0 V). Every block runs from the
  same vdd as its end.
- Every ib pin takes a current that the bias block sources into it, nominally
  50 uA at the typical corner. ib_slc carries 100 uA, because the two slicers
  of an end share it and each takes 50 uA. The receiving block holds the pin with a
  diode-connected NFET to vss and mirrors from it. ib_tx, ib_rep, ib_slc and
  ib_clk are mirrors of iref. ib_rx and ib_gm come from the constant-gm core.
- iref is 50 uA from a bench source with 1 Mohm in parallel, flowing into
  the bias block, which holds it with a diode-connected NFET.
- Digital inputs (en, codes, data, clocks) are CMOS levels at vdd and vss.
  The codes and enables are static.
- en is captured on the rising edge of clk and travels down the driver's
  shift chain with the data. en_main gates the driver's segments, and
  en_next, en_late1 to en_late4 gate the replica's taps, so that each tap
  turns on and off with its own bit. With every enable low both switches of
  every segment and tap are open, with at most 5 uA left at pad and at sum.
- The swing code seg (0 to 7) enables seg+1 segments of 167 uA. The nominal
  code is 5 (six segments, 1.0 mA).
- d_even is stable while clk is high and changes in the middle of the low
  half. d_odd is stable while clk is low and changes in the middle of the
  high half. The bench's sources stand in for the transmit gearbox.
- In the UI in which the pad launches bit k, txd carries bit k and txdb its
  complement, txd_next carries bit k+1 and txd_late1 to txd_late4 carry bits
  k-1 to k-4. Every line is CMOS and switches on the same clocked stages as
  the pad's switch path. The lines lead the pad current by about the
  replica's own delay, so that the taps' currents reach sum with the echo's.
  At typical txd crosses 44 ps before the pad current on rising bits and
  25 ps before it on falling bits (17 to 56 ps over the corners), and the
  other data lines cross within 7 ps of txd (benches/blocks/tx_driver_tb.sp,
  schematic). Bit k enters txd_next one UI
  before the pad launches it, and the model's steps are timed from that
  instant.
- A one on the wire (current into the pad) raises sum above ref at the far
  end, and the slicer then returns q = 1.
- The replica is a six-tap FIR with the taps of the table below, each built
  from source fingers of I_tx/240 and scaled with the number of enabled
  segments. A positive code acts in the same sense as the main tap, so that
  a one on the tap's bit lowers sum. The signed taps are two's-complement
  codes whose sign cell sits on the inverted bit. The main code is
  gain + 32 coarse.
- sum and ref rest between 0.9 and 1.45 V. ref is a matched dummy branch at
  the DC level of sum.
- The front end's DC-offset code dc0 to dc7 is two's complement, from -128
  to 127, in steps of half the front end's ib current. A higher code raises
  sum against ref. A negative code sinks from sum and a positive code sinks
  from the top of the reference string, so no source is needed. Code 0
  leaves every DAC switch open and the front end as it is without the DAC.
- The slicer's trim code 16 and threshold code 32 are zero. A higher trim or
  threshold code raises the input level at which q turns to one. The trim
  step is about 2.9 mV (at least +/-45 mV nominal reach). The threshold step
  is nominally 3.5 mV, at most 5 mV, with at least +/-90 mV of reach.
- q is a CMOS level held by an SR latch from shortly after the rising edge
  of clk until the next one.
- clk follows clkin and clkb is its complement. The buffer's delay puts the
  slicers' edges at the centre of the far pulse's half-maximum window at sum,
  which lies later than the receiver's pad-to-sum step delay because of the
  channel's dispersion (failure note "Slicers sampled the far data about
  85 ps before the eye centre"). benches/blocks/clock_buffer_tb.sp prints the delay against that
  target at every corner.

The replica's taps are listed below. Steps and reach are shares of I_tx by
the cells' finger counts.

=====  ===========  ==============  ========  ===========  ===================
Tap    Line         Code bits       Codes     Step         Reach
=====  ===========  ==============  ========  ===========  ===================
pre    txd_next     pre0 to pre4    -16..15   1/80         -0.200 to +0.1875
main   txd          gain0 to gain4, 0..63     1/120        0.233 to 0.758
                    coarse
post1  txd_late1    post1_0 to      -32..31   1/80         -0.400 to +0.3875
                    post1_5
post2  txd_late2    post2_0 to      -16..15   1/120        -0.133 to +0.125
                    post2_4
post3  txd_late3    post3_0 to      -16..15   1/120        -0.133 to +0.125
                    post3_4
post4  txd_late4    post4_0 to      -16..15   1/120        -0.133 to +0.125
                    post4_4
=====  ===========  ==============  ========  ===========  ===================

4. One end and the lane
=======================

spice/lane_end.spice wires the leaf blocks of one end, with two slicer
instances. Each net between blocks carries an estimated wire load (a
capacitor named cw_*, 0.2 fF per um of estimated length). The lane testbench
holds two ends, the coupled channel with two driven neighbour traces, each
end's supply through package inductance shared with the currents of 15 other
lanes, and bench sources with real edges and source impedance for the
clocks, data and iref.

5. Budgets at the typical corner
================================

The current budgets of one end are listed below.

================  ==========
Block             Current
================  ==========
bias              0.3 mA
tx_driver         1.3 mA
replica_driver    1.5 mA
rx_frontend       2.5 mA
slicer (each)     0.2 mA
clock_buffer      1.0 mA
================  ==========

6. Changes to the architecture plan
===================================

Two faults of the plan were found in a second reading and are fixed here.

The replica's taps must track the driver's current, which is a mirror of the
fixed iref, while the replica's dummy input stage must track the receiver,
which runs on the constant-gm current. One ib pin can't serve both, and a tap
biased from the constant-gm current drifts by about 17% of I_tx between 27
and 60 °C. replica_driver therefore has two bias pins. ib is a mirror of
iref matched to ib_tx and feeds the taps. ib_gm is a constant-gm current and
feeds the dummy input stage. The bias block gains the output ib_gm, and
ib_rep becomes a mirror of iref.

The replica's taps did not follow the driver's swing code, so at two
segments the lowest main tap overcancelled the echo by more than the far
end's signal. replica_driver therefore takes seg0 to seg2, and both taps are
built from seg+1 unit cells, so that the tap range is a fixed share of I_tx
at every swing code.

Two more changes followed from the lane's first runs at every corner. The
post tap reached only 0.131 of I_tx (finding C8), and the code fit and the
logic both rested on its top code, so its cells were scaled by 1.5 to reach
+/-0.225 of I_tx over the same 4-bit code. The tap cells' current sources
were rebuilt from fingers of the reference diodes' own width, because
fingers of other widths fell in other model bins and the sourced and sunk
currents parted by 18% (failure note "Replica taps sourced less than they
sank"). A replica delay trim was reviewed and not built (design review,
section 5).

The clock buffer first matched the receiver's pad-to-sum step delay, as the
plan has it, and so sampled 175 to 190 ps ahead of the far pulse's peak at
every corner. It now has two more current-starved stages in each path and
aims at the centre of the far pulse. The lane bench places end B by the
echo's half-way crossing at sum, not by the pad, so that end A's own
transitions stay on its sampling instants whatever the buffer's delay.

The plan's DC-offset loop is a DAC in rx_frontend and a binary search in
the logic. The search runs after the bias wait and ahead of the slicers'
offset calibration, with both ends idle and the trims at mid code, on the
decisions of both slicers together. It ends within one step below the
balance, reports failure when the code rests on a rail, and the code then
holds until reset or a register write, so long runs of equal bits keep
their level. Each end searches in a window of its own, the leader's first,
because a trial code far from the balance drives sum to the bottom of its
range, the common-gate device then pulls the input, and the far end's pad
moves with it (208 mV at slow and 37 mV at typical at code -64, with the
pad open). The DAC has 8 bits because the constant-gm core gives only
31.9 uA at slow_cold, where 7 bits would reach 0.99 mA referred to the
input. Its switches add about 10 fF at sum, which cost 5.6 to 6.7% of the
front end's bandwidth and 2.3 to 4.3 ps of its delay (rx_frontend_tb,
schematic).

The DAC's figures from benches/blocks/rx_dc_offset_tb.sp (schematic,
standalone runs) are listed below. The step and its worst deviation are
taken over codes -16 to 15 with the pad open. The reach is the change of
sum - ref from code 0 to either end code, divided by the transimpedance.
The drift is the largest change of sum - ref over a run of 320 equal bits
at the far end's swing on a held code, with 3 mV as its bound.

==========  =========  ===========  ==========  ===================  ==========
Corner      Step       Step at pad  Worst step  Reach at pad         Drift
==========  =========  ===========  ==========  ===================  ==========
typical     10.9 mV    24.7 uA      9.1%        -2.08 to +2.47 mA    0.17 mV
slow        12.8 mV    24.5 uA      12.6%       -1.44 to +1.74 mA    1.92 mV
slow_cold   7.7 mV     15.7 uA      9.9%        -1.72 to +1.89 mA    0.21 mV
fast        8.8 mV     24.1 uA      8.7%        -2.48 to +2.92 mA    0.10 mV
==========  =========  ===========  ==========  ===================  ==========

The transfer is monotonic over all 256 codes at every corner. A DC current
of 1 mA into the pad can't be balanced at slow_cold, where the input stage's
sink carries only 0.77 mA and the common-gate device cuts off (failure note
"Front end can't take 1 mA into the pad at slow_cold").

7. Quiet rails
==============

rx_frontend and the replica's dummy input stage take their supply through
RC filters of their own, made of kit high-resistance poly and nfet gate
capacitance. Each filter is placed inside its block, so no port changes.
The table below gives the sizes and the reason for each.

===========  ======================  ========  =========  ===============================================================
Rail         Feeds                   Resistor  Capacitor  Reason
===========  ======================  ========  =========  ===============================================================
rx vqa       xm5 and xmpd            58 ohm    250 pF     corner near 11 MHz, far below the amplifier's coupling corner
rx vql       xr2 and the ref string  12 ohm    340 pF     one rail for both loads, so its ripple is common to sum and ref
replica vqa  dummy xm5 and xmpd      116 ohm   125 pF     the front end's vqa at the dummy's current
===========  ======================  ========  =========  ===============================================================

Resistances and capacitances are approximate, at the typical corner.

The auxiliary amplifier acts as an inverter only above the corner of xcc
and xrbias, which moved from about 1 MHz to about 100 MHz. Below it the
amplifier's pmos is a mirror of the pb diode, whose current does not follow
the supply, and above it the amplifier's rail is already filtered, so its
trip point does not follow vdd at any frequency. An RC filter alone could not
do this with the old coupling corner: it would have needed a corner near
100 kHz, that is tens of nanofarads at the amplifier's 0.7 mA.

The filters cost headroom, which the input stage gave back: xm1 is now an
lvt nfet 140 um wide and xm2 150 um of lvt nfet, which lowered the input
level by 60 to 100 mV. At 1.71 V and 105 C (slow corner) vqa sits at
1.64 V, g2 at 1.32 V and sum at 1.03 V, so xm5 keeps 0.32 V of drain
headroom (0.26 V at slow_cold). The rails' gate capacitance takes about
85,000 um2 per end (30,000 and 40,000 um2 in the front end and 15,000 um2 in
the replica), which a layout can place under the MIM capacitors and the
routing.

vql carries the far end's signal current, so it moves with long runs of
equal bits. In a run of 320 ones at typical with vql at 23 ohm, vql rose
6.0 mV and sum 5.9 mV between the eighth UI and the last, while ref rose
9.4 mV, so the front end's level moved 4.7 mV over the run
(benches/blocks/rx_dc_offset_tb.sp, schematic), against 0.15 mV with vql
held by an ideal source. The slicers load ref through their threshold DACs'
13 kohm resistors, which is the likely path, but it was not isolated. At
12 ohm and 340 pF the same run moves 2.6 mV, inside that bench's 3 mV
bound.

The model bench runs an ac sweep of both ends idle through the channel
from 100 Hz to 1.6 GHz, with each die's supply moving in turn, and the
model takes the peak of sum - ref against either supply. The figures with
the rails are in the failure note "Receiver input level followed the
supply", since they are still above the 0.15 V/V design target.
