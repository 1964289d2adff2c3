.. ==============================================================================
.. datasheet.rst            winbidi lane datasheet
.. ==============================================================================

=======================
winbidi lane datasheet
=======================

winbidi is one lane of a die-to-die interface for chiplets on an organic
package, built on SKY130 at 1.8 V. A single-ended wire carries 1.6 Gb/s NRZ
in each direction at once. Each end drives the wire with a segmented
current-mode driver, terminates it in a regulated-cascode (RGC) receiver of
50 ohm, and removes its own transmit current (the echo) at the receiver's
summing node with a six-tap replica driver. Two half-rate StrongARM slicers
sample the far end's data on an 800 MHz clock forwarded on its own wire.
SystemVerilog logic brings the lane up and calibrates the replica, the front
end's DC offset and the slicers.

Figures in this datasheet name their run and their source. "Schematic with
the extracted front end" means a transistor-level run in which rx_frontend
is its merged Magic extraction (section 6) and the other blocks are their
hand-written netlists with estimated wire loads. "Model" means the
statistical model of section 5 on parameters measured in the same run.

1. Operation and timing
=======================

1.1 Signalling
--------------

Each end sources +I_tx into its pad for a one and sinks I_tx for a zero.
About half of the current enters the local receiver as echo and half is
launched into the wire. A one on the wire raises sum above ref at the far
end, and the slicer then returns q = 1. The lane's electrical parameters are
listed below.

==========================  ==================================================
Parameter                   Value
==========================  ==================================================
Line rate, each direction   1.6 Gb/s NRZ
Unit interval (UI)          625 ps
Forwarded clock             800 MHz, half rate, one wire each direction
Logic word clock            100 MHz, 16-bit words, bit 0 sent first
Drive current I_tx          1.0 mA at swing code 5 (six segments of 167 uA)
Swing code seg              0 to 7, seg+1 segments enabled
Receiver input resistance   50 ohm nominal
Supply                      1.8 V (1.71 to 1.89 V)
Temperature                 -40 to 105 C
Bias reference iref         50 uA into the bias block, 1 Mohm source
==========================  ==================================================

1.2 Clocks and sampling
-----------------------

Each end launches its even bit while its local clock clk_tx is high and its
odd bit while clk_tx is low. The forwarded clock leaves 0.5 UI after the
data, so that its rising edge reaches the far pad in the middle of an even
bit. clock_buffer delays it to the centre of the far pulse at sum, where the
even slicer evaluates on the rising edge of clk and the odd slicer on the
rising edge of clkb. Each slicer holds q in an SR latch until its next edge.

The replica's taps are timed from the driver's shift chain. In the UI in
which the pad launches bit k, txd carries bit k, txd_next bit k+1 and
txd_late1 to txd_late4 bits k-1 to k-4. The lines lead the pad current by
about the replica's own delay, so that the taps' currents reach sum with the
echo.

1.3 Enable and start-up
-----------------------

en is captured on the rising edge of clk_tx and travels down the driver's
shift chain with the data. en_main gates the driver's segments, and en_next
and en_late1 to en_late4 gate the replica's taps one UI apart, so that each
tap turns on and off with its own bit. With en low both switches of every
segment and tap are open. The logic drives en with tx_enable, which the
sequencer of section 4 asserts only in the end's own windows and from LOCK
on.

Bring-up takes the two ends through a fixed schedule of windows counted in
words. The follower starts its schedule when it sees the leader's forwarded
clock, and every calibration waits a guard of 48 words into its window and
ends 48 words before the window closes. The reset skew between the dies must
stay within 32 words. The windows are given in section 4.1.

In the lane testbench each end starts from a nodeset, and after 2 ns of
start-up end A transmits alone for 30 UI, end B alone for 30 UI, and then
both ends send PRBS7 for 144 UI, of which 127 bits or more are compared each
way.

Every eye height in this datasheet assumes the lane testbench's package.
Each end's vdd comes from an ideal source through 0.5 nH and 50 mohm, with
500 pF and 0.5 ohm of decoupling on the die, and the die also supplies 15
other lanes of 7.1 mA each, whose independent 1 mA steps fall on the end's
clock edges. The die's ground is the channel's reference, an ideal ground
with no package in it. Inductance in the ground return with the other lanes
switching together lowers the eye height, and the figures do not include
it. With 0.25 nH and 50 mohm in both vdd and vss of each end and the 15
other lanes switching together, the lane with the slicer of section 2.6 made
bit errors at slow_cold at both ends, on the lane testbench's phase and the
codes of section 2.8.

1.4 Latency
-----------

The delays below are measured from the instant at which the driver takes a
bit into txd_next, one UI before its launch at the pad, in the model bench's
step runs of the clean-clone CI run at 6465296 (schematic with the extracted
front end).

======================================  ========  ========  =========  ========  ======  ==================================
Delay                                   typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
Launch to own pad (half level)          841.4     899.7     897.1      791.7     ps      model bench
Launch to far pad (half level)          1071.0    1136.3    1125.0     1019.7    ps      model bench
Launch to echo half-way at sum          951.0     1071.2    1010.2     867.5     ps      lane bench
Pad to sum - ref, fitted delay          32.0      44.0      40.0       28.0      ps      model bench
Pad to sum - ref, time constant         138.0     184.0     154.0      96.0      ps      model bench
clkin to clk, clock_buffer              167.4     195.9     208.6      140.5     ps      model bench
======================================  ========  ========  =========  ========  ======  ==================================

The logic registers the received word once before the checker and the
calibrations. The transmit gearbox and the receive deserialiser are not part
of the IP, and the testbenches' sources stand in for them.

2. Blocks
=========

Every block is one hand-written SPICE subcircuit in spice/ on the kit's
devices. Bus bits are separate ports, least significant first, and every
code and enable is a static CMOS level at vdd and vss. Every ib pin takes a
current that the bias block sources into it, nominally 50 uA at typical, and
the receiving block holds it with a diode-connected NFET.
spice/lane_end.spice wires one end with an estimated wire load of 0.2 fF per
um on every net between blocks.

The corners of the locked limits are listed below. Every block figure in
this section is taken from the bench logs and report.json of the clean-clone
CI run at 6465296, unless a row names another run.

=========  =======  ======  ===========  ========================
Corner     Process  vdd     Temperature  Resistors and capacitors
=========  =======  ======  ===========  ========================
typical    tt       1.80 V  27 C         nominal
slow       ss       1.71 V  105 C        high
slow_cold  ss       1.71 V  -40 C        high
fast       ff       1.89 V  -40 C        low
=========  =======  ======  ===========  ========================

2.1 pad_esd
-----------

pad_esd is the bump pad with the kit's ESD diode pair, an n+ to p-well diode
to vss and a p+ to n-well diode to vdd of 162 um2 each. Its ports are listed
below.

====  =========  =====================================================
Port  Direction  Function
====  =========  =====================================================
pad   inout      bump, to the channel and to tx_driver and rx_frontend
vdd   supply     diode to the supply
vss   supply     diode to ground
====  =========  =====================================================

The pad's capacitance is that of pad_esd alone at the pad's DC level, read
at 800 MHz on the frontend bench. Its figures are listed below.

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
Pad and ESD capacitance                 272.2     312.8     291.1      229.9     fF      frontend bench, schematic pad_esd
======================================  ========  ========  =========  ========  ======  ==================================

2.2 bias
--------

The bias block mirrors iref into the driver, replica, slicer and clock
currents, and a constant-gm core set by a kit poly resistor gives the
receiver's current and the replica's dummy stage. Its ports are listed
below.

=========  =========  ==================================================
Port       Direction  Function
=========  =========  ==================================================
vdd, vss   supply     supply and ground
iref       in         50 uA reference, held by a diode-connected NFET
ib_tx      out        iref mirror, 50 uA, to tx_driver
ib_rep     out        iref mirror, 50 uA, to the replica's taps (ib)
ib_gm      out        constant-gm, to the replica's dummy input stage
ib_rx      out        constant-gm, to rx_frontend
ib_slc     out        iref mirror, 100 uA, shared by both slicers
ib_clk     out        iref mirror, 50 uA, to clock_buffer
=========  =========  ==================================================

No CI bench prints the bias block's own currents. The constant-gm output
ib_rx, from benches/blocks/bias_tb.sp in the crossed-corner run on the
netlists of 221a960 (schematic, doc/crossed_corners.rst section 3), is
listed below. spice/bias.spice has not changed since that run.

======  =======  ====  =========  ====  ====  ==================
Figure  typical  slow  slow_cold  fast  Unit  Source
======  =======  ====  =========  ====  ====  ==================
ib_rx   49.9     52.0  31.9       47.8  uA    bias_tb, schematic
======  =======  ====  =========  ====  ====  ==================

The block draws 0.39 mA at typical with ib_slc at 100 uA (bias_tb,
schematic, design review finding C9).

2.3 tx_driver
-------------

tx_driver is a segmented current-mode driver with a clocked shift chain that
also feeds the replica's data and enable lines. seg enables seg+1 segments
of 167 uA. Its ports are listed below.

======================  =========  ============================================
Port                    Direction  Function
======================  =========  ============================================
vdd, vss                supply     supply and ground
ib                      in         bias from ib_tx
en                      in         transmit enable, captured on the rising edge
                                   of clk
clk, clkb               in         local half-rate clock clk_tx and its
                                   complement
d_even                  in         even bit, stable while clk is high
d_odd                   in         odd bit, stable while clk is low
seg0 to seg2            in         swing code
pad                     out        drive current into the pad
txd_next                out        bit k+1, to the pre-cursor tap
txd, txdb               out        bit k and its complement, to the main tap
txd_late1 to txd_late4  out        bits k-1 to k-4, to the post taps
en_next, en_main        out        enable one UI early and on the pad's bit
en_late1 to en_late4    out        enable one to four UI late
======================  =========  ============================================

The driver's figures from the model bench's step runs (schematic, far end
through the channel) are listed below.

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
Drive current I_tx                      1.164     1.174     1.125      1.183     mA      model bench
Pad rise time (linear edge)             79.0      96.3      126.0      60.2      ps      model bench
Launch to own pad                       841.4     899.7     897.1      791.7     ps      model bench
======================================  ========  ========  =========  ========  ======  ==================================

The driver's supply current, 1.73 mA at typical against its 1.3 mA budget,
and its edge asymmetry are measured by benches/blocks/tx_driver_tb.sp
outside CI and listed in signoff/pending (tx_driver_current,
tx_edge_symmetry).

2.4 replica_driver
------------------

replica_driver is a six-tap FIR of push-pull cells whose current reaches sum
through a dummy pad load and input stage. Its cells are fingers of I_tx/240
scaled with the enabled segments, so each tap is a fixed share of I_tx at
every swing code. A positive code acts in the sense of the main tap. Its
ports are listed below.

===========================================  =========  ========================================
Port                                         Direction  Function
===========================================  =========  ========================================
vdd, vss                                     supply     supply and ground
ib                                           in         tap bias from ib_rep (iref mirror)
ib_gm                                        in         dummy stage bias (constant-gm)
seg0 to seg2                                 in         swing code, as tx_driver
txd_next, txd, txdb, txd_late1 to txd_late4  in         tap data from tx_driver
en_next, en_main, en_late1 to en_late4       in         tap enables from tx_driver
gain0 to gain4, coarse                       in         main code, gain + 32 coarse
pre0 to pre4                                 in         pre-cursor code, two's complement
post1_0 to post1_5                           in         first post-cursor code, two's complement
post2_0 to post4_4                           in         post2 to post4 codes, 5 bits each, two's
                                                        complement
sum                                          out        replica current into the receiver's
                                                        summing node
===========================================  =========  ========================================

The taps are listed below. Steps and reach are shares of I_tx.

=====  =========  =========  =====  =================
Tap    Line       Codes      Step   Reach
=====  =========  =========  =====  =================
pre    txd_next   -16 to 15  1/80   -0.200 to +0.1875
main   txd        0 to 63    1/120  0.233 to 0.758
post1  txd_late1  -32 to 31  1/80   -0.400 to +0.3875
post2  txd_late2  -16 to 15  1/120  -0.133 to +0.125
post3  txd_late3  -16 to 15  1/120  -0.133 to +0.125
post4  txd_late4  -16 to 15  1/120  -0.133 to +0.125
=====  =========  =========  =====  =================

The replica's figures from the model bench's step runs are listed below. A
tap step is the settled change of sum - ref for one code about the nominal
codes, and a skew is the half-way crossing of the tap's rising step at sum
against the echo's, less the tap's lag.

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
pre tap step per code                   -8.12     -8.96     -7.83      -6.78     mV      model bench
main tap step per code                  -5.43     -6.05     -5.23      -4.52     mV      model bench
post1 tap step per code                 -8.12     -9.14     -7.87      -6.75     mV      model bench
post2 tap step per code                 -5.45     -6.94     -5.76      -4.51     mV      model bench
post3 tap step per code                 -5.51     -4.43     -3.86      -4.53     mV      model bench
post4 tap step per code                 -5.90     -3.08     -2.61      -4.65     mV      model bench
pre skew against the echo               8.4       -0.3      7.5        8.4       ps      model bench
main skew against the echo              -14.0     -33.1     -15.2      -11.6     ps      model bench
post1 skew against the echo             24.7      18.4      33.5       17.3      ps      model bench
post2 skew against the echo             -4.3      -28.4     -8.3       -2.4      ps      model bench
post3 skew against the echo             -3.0      15.0      17.6       -1.1      ps      model bench
post4 skew against the echo             -7.9      45.6      37.1       -2.1      ps      model bench
======================================  ========  ========  =========  ========  ======  ==================================

2.5 rx_frontend
---------------

rx_frontend is an RGC receiver with dual shunt feedback and an inverter
auxiliary amplifier. Four kit poly resistors terminate the pad, the common-
gate device carries the pad current into the sum load, and ref is a matched
dummy branch at the DC level of sum. An 8-bit DAC sets the DC offset, and
the amplifier and loads run from quiet RC rails inside the block. The drawn
block is described in section 6. Its ports are listed below.

==========  =========  ==================================================
Port        Direction  Function
==========  =========  ==================================================
vdd, vss    supply     supply and ground
ib          in         bias from ib_rx (constant-gm)
pad         in         terminated input, 50 ohm
sum         out        summing node, to the replica and both slicers' inp
ref         out        reference level, to both slicers
dc0 to dc7  in         DC-offset code, two's complement, half of ib a
                       step
==========  =========  ==================================================

The front end's figures come from the frontend bench, which simulates the
merged extraction with pad_esd, bias and the slicers as schematics, and from
the model bench (schematic with the extracted front end). They are listed
below.

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
Input resistance (rx_input_resistance)  49.5      57.5      54.0       44.3      ohm     frontend bench, extracted layout
Worst S11 to 1.6 GHz (pad_return_loss)  -28.3     -17.6     -18.4      -22.7     dB      frontend bench, extracted layout
Transimpedance at DC                    333       392       371        277       ohm     frontend bench, extracted layout
Compression, low side (-0.9 mA)         -0.28     4.80      -0.44      -0.35     %       frontend bench, extracted layout
Compression, high side (+0.9 mA)        0.86      0.85      2.24       0.87      %       frontend bench, extracted layout
Pad level against vdd, DC               0.024     0.041     0.027      0.023     V/V     frontend bench, extracted layout
Pad level against vdd, peak to 1.6 GHz  0.051     0.068     0.064      0.040     V/V     frontend bench, extracted layout
sum level                               1.235     1.015     1.307      1.442     V       frontend bench, extracted layout
Supply current                          2.81      2.90      1.85       2.86      mA      frontend bench, extracted layout
Input resistance in the lane            49.1      57.2      53.7       43.5      ohm     model bench
Transimpedance in the lane              298       360       316        233       ohm     model bench
Peak supply gain, own die               0.19      0.28      0.28       0.22      V/V     model bench
Peak supply gain, far die               0.11      0.14      0.13       0.09      V/V     model bench
======================================  ========  ========  =========  ========  ======  ==================================

2.6 slicer
----------

slicer is a StrongARM latch with an SR output latch. A second input pair
carries the trim and threshold, set by unit currents into kit resistors, so
the steps follow the sheet resistance rather than gm. Trim code 16 and
threshold code 32 are zero, and a higher code raises the level at which q
turns to one. Each end has two, the even slicer on clk and the odd slicer on
clkb. Its ports are listed below.

==============  =========  ==================================================
Port            Direction  Function
==============  =========  ==================================================
vdd, vss        supply     supply and ground
ib              in         50 uA, half of ib_slc
clk             in         evaluates on the rising edge
inp, ref        in         sum and ref of rx_frontend
trim0 to trim4  in         offset trim, about 3.8 mV a step
thr0 to thr5    in         threshold, nominally 3.5 mV a step
q               out        decision, held until the next rising edge of clk
==============  =========  ==================================================

The slicer bench runs the schematic at its nominal point and 30 fixed-seed
mismatch samples a corner, with inp and ref at the front end's idle level of
sum at the corner (1.235, 1.015, 1.307 and 1.442 V). At the nominal point it
also replays one tail sample of the kit's mismatch model on every device
(tests/cases/slicer_tail_sample.spice) and trims it again. Over 400
fixed-seed samples of the bench's circuit the untrimmed offset spreads 12.6 mV
rms at slow_cold and 12.4 mV rms at fast (schematic, failure note
slicer-tail-offset). The model bench reads its steps from clocked ramps on
slicers of their own at vdd less 0.55 V. Those steps are larger than the
slicer bench's single-decision steps, before the resizing as well, and the
difference was not traced. The slicer's figures from the clean-clone CI run
at 1e5f10c are listed below.

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
Offset after trim, worst of 30 samples  3.7       4.9       5.7        2.5       mV      slicer bench, mismatch samples
Tail sample, offset before trim         -40.5     -38.7     -51.3      -42.3     mV      slicer bench
Tail sample, offset after trim          3.5       2.1       0.1        0.1       mV      slicer bench
Trim reach, smaller side                57.1      64.6      58.8       49.6      mV      slicer bench
Highest threshold                       109.6     123.6     112.7      95.0      mV      slicer bench
Lowest threshold, magnitude             109.2     116.6     113.3      97.8      mV      slicer bench
Largest threshold step                  3.7       4.1       3.8        3.2       mV      slicer bench
Smallest threshold step                 3.2       3.2       3.3        2.9       mV      slicer bench
Threshold step in the lane              4.55      4.91      4.46       4.00      mV      model bench
Trim step in the lane                   4.92      5.40      4.83       4.35      mV      model bench
======================================  ========  ========  =========  ========  ======  ==================================

2.7 clock_buffer
----------------

clock_buffer delays the forwarded clock through current-starved stages
biased from ib_clk, so that the slicers sample at the centre of the far
pulse at sum. Its ports are listed below.

==========  =========  ========================================
Port        Direction  Function
==========  =========  ========================================
vdd, vss    supply     supply and ground
ib          in         bias from ib_clk
clkin       in         forwarded clock from the far end
clk, clkb   out        even and odd slicer clocks
==========  =========  ========================================

The buffer's figures from the model bench's step runs are listed below. The
duty-cycle error is the clkb delay less the clk delay, and the supply
sensitivity is taken from a 30 mV step of the end's own supply.

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
clkin to clk delay                      167.4     195.9     208.6      140.5     ps      model bench
Duty-cycle error                        -0.1      -1.2      0.9        2.0       ps      model bench
Delay against own supply                -0.090    -0.129    -0.178     -0.057    ps/mV   model bench
======================================  ========  ========  =========  ========  ======  ==================================

2.8 Logic
---------

rtl/winbidi_logic.sv is the logic of one end, the same module at both ends
with role tied low at the leader and high at the follower. Its ports are
listed below.

=============================  =========  ======  ==============================================
Port                           Direction  Width   Function
=============================  =========  ======  ==============================================
clk                            in         1       word clock, 100 MHz
rst_n                          in         1       asynchronous reset, active low
role                           in         1       0 leader, 1 follower
bias_ready                     in         1       bias settled, checked at the end of BIAS
far_clock_seen                 in         1       far clock detected, synchronised by two flip-
                                                  flops
rx_word                        in         16      received bits, even slicer on even bits
reg_address                    in         4       register address
reg_write                      in         1       register write strobe
reg_write_data                 in         16      register write data
reg_read_data                  out        16      register read data, one clock after the
                                                  address
tx_word                        out        16      PRBS7 word, zero while tx_enable is low
tx_enable                      out        1       to tx_driver en
replica_enable                 out        1       equal to tx_enable
clock_forward_enable           out        1       forwarded clock on
pre                            out        5       to pre0 to pre4
main                           out        6       to gain0 to gain4 and coarse
post1                          out        6       to post1_0 to post1_5
post2, post3, post4            out        5 each  to post2_0 to post4_4
dc_code                        out        8       to rx_frontend dc0 to dc7
trim_even, trim_odd            out        5 each  slicer trims
threshold_even, threshold_odd  out        6 each  slicer thresholds
state                          out        4       sequencer state (section 4.1)
error                          out        1       sequencer in ERROR
echo_update                    out        1       one pulse for each echo update
=============================  =========  ======  ==============================================

The logic bench (benches/logic) closes both ends' loops around the model in
Icarus through cocotb. It runs on tests/cases/model_typical.json, which the
model bench wrote at typical from the schematic netlists of 0bd3e51. Its
figures in the clean-clone CI run at 6465296 are listed below.

====================================================  ================  ========================
Figure                                                Value             Source
====================================================  ================  ========================
Checks made                                           1252              RTL on the typical model
Checks missed                                         50                RTL on the typical model
Unknown outputs after reset                           0                 RTL
Largest end error, pre, main, post1 to post4 (codes)  2, 3, 2, 2, 2, 1  RTL on the typical model
Worst-pattern residual at the logic's codes           56.2 mV           RTL on the typical model
Part of it from the codes                             28.7 mV           RTL on the typical model
====================================================  ================  ========================

The codes that each end's logic found on the model of each corner, which the
lane bench then simulates, are listed below (lane bench, RTL on the model on
the schematic with the extracted front end). End A trains at phase 0 and end
B at the phase that the forwarded clocks give it.

======================================  ========  ========  =========  ========  ======  ==================================
Code                                    typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
End A pre                               9         12        7          7                 lane bench
End A main                              30        29        34         33                lane bench
End A post1                             3         5         4          2                 lane bench
End A post2                             3         3         2          2                 lane bench
End A post3                             0         0         1          1                 lane bench
End A post4                             2         2         2          1                 lane bench
End A trims (even, odd)                 10, 11    10, 11    10, 9      11, 12            lane bench
End A DC-offset code                    -2        -1        0          -2                lane bench
End A trained phase                     +0.000    +0.000    +0.000     +0.000    UI      lane bench
End B pre                               6         7         7          4                 lane bench
End B main                              32        32        36         35                lane bench
End B post1                             4         6         5          3                 lane bench
End B post2                             2         2         3          2                 lane bench
End B post3                             1         1         2          1                 lane bench
End B post4                             1         3         1          1                 lane bench
End B trims (even, odd)                 16, 16    18, 19    6, 7       18, 17            lane bench
End B DC-offset code                    -2        -1        0          -2                lane bench
End B trained phase                     -0.080    -0.165    +0.035     -0.063    UI      lane bench
Ends not in RUN                         0         0         0          0                 lane bench
======================================  ========  ========  =========  ========  ======  ==================================

3. Channel
==========

The channel is 25 mm of fine-line package trace on an organic substrate,
three coupled conductors (the victim between two neighbours) as an RLGC
ladder of 16 pi sections with skin-effect and dielectric cells.
channel/ladder.toml holds every value, tools/make_channel.py writes the
SPICE subcircuit channel_25mm in benches/channel_25mm.spice, and
winbidi/channel.py builds the same ladder in scikit-rf for the model. The
lossless impedance is 30 ohm, which puts the characteristic impedance at 50
ohm in magnitude at 800 MHz. doc/channel.rst gives the per-unit-length
values and the section-count check.

The subcircuit's ports are listed below, in order.

============  ===================================
Port          Meaning
============  ===================================
a_vic, b_vic  victim at end A and end B
a_nb1, b_nb1  first neighbour at end A and end B
a_nb2, b_nb2  second neighbour at end A and end B
============  ===================================

The channel bench (benches/channel.sp) places pad_esd at all six pads, rests
every pad at vdd/2 through 50 ohm ports, and reads S21, the crosstalk of the
first neighbour and the victim's input impedance. Only pad_esd and the pads'
level move with the corner, since the ladder's elements are ideal. Its
figures in the clean-clone CI run at 6465296 are listed below.

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
Loss at 800 MHz (channel_loss)          4.22      4.25      4.24       4.20      dB      channel bench, schematic pad_esd
NEXT at 800 MHz (channel_next)          -27.36    -27.43    -27.40     -27.30    dB      channel bench, schematic pad_esd
FEXT at 800 MHz                         -29.67    -29.74    -29.71     -29.59    dB      channel bench, schematic pad_esd
Input impedance at DC                   68.1      68.1      68.1       68.1      ohm     channel bench, schematic pad_esd
Input impedance, lowest                 41.0      40.9      41.0       41.1      ohm     channel bench, schematic pad_esd
Input impedance, highest                74.1      74.0      74.1       74.3      ohm     channel bench, schematic pad_esd
======================================  ========  ========  =========  ========  ======  ==================================

.. figure:: plots/channel.png

   Insertion loss and crosstalk of channel/ladder.toml at 50 ohm ports
   (doc/plots/channel.png), from the model (winbidi/channel.py,
   tools/plot_channel.py), with no simulation run behind it.

4. Calibration sequence and registers
=====================================

4.1 Sequence
------------

rtl/winbidi_sequencer.sv steps both ends through the states below, in the
order given. Each window lasts the words shown at both ends. A calibration
starts 48 words into its window and must report done 48 words before the
window ends, or the state's time-out fault is set. Any fault sends the end
to ERROR, which holds until reset with the cause in the fault bits.

====  =================  =========  =================  ==================================================
Code  State              Words      Ends transmitting  Action
====  =================  =========  =================  ==================================================
0     RESET              1          none               loads the PRBS7 seed (0x7F leader, 0x35 follower)
1     WAIT_CLOCK         up to 512  none               leader passes at once, follower waits for the
                                                       leader's forwarded clock
2     BIAS               64         none               bias wait, then bias_ready and the far clock are
                                                       checked
11    DC_LEADER          224        none               leader's DC-offset search
12    DC_FOLLOWER        224        none               follower's DC-offset search
3     OFFSET             192        none               offset search of both slicers at both ends
4     ECHO_LEADER        3,600      leader             leader's echo calibration
5     ECHO_FOLLOWER      3,600      follower           follower's echo calibration
6     PREAMBLE_LEADER    96         leader             preamble, follower idle
7     PREAMBLE_FOLLOWER  96         follower           preamble, leader idle
8     LOCK               up to 128  both               checker must lock after the guard
9     MARGIN             up to 832  both               threshold scan, checker lock held
10    RUN                           both               error counts run from 4 words into RUN
15    ERROR                         none               holds until reset
====  =================  =========  =================  ==================================================

The leader enables its forwarded clock on leaving reset and the follower on
leaving WAIT_CLOCK. In the windows of one end the other end idles, so its
receiver sees only its own echo.

The codes are found at bring-up and must be found again after a change of
temperature or swing code, since held codes were seen to fail.

4.2 Searches
------------

The DC-offset search (rtl/winbidi_dc_cal.sv) sets the front end's 8-bit code
with both ends idle and the slicer trims at mid code. It is a binary search
in offset binary from the top bit, on the decisions of both slicers
together, and keeps each trial bit while fewer than half of the decisions
are ones. Each of its eight trials and the final check takes 3 words to
settle and 8 words of decisions (128). The code holds after the search until
reset or a write to DC_OFFSET, so long runs of equal bits keep their level.

The offset search (rtl/winbidi_offset_cal.sv) trims both slicers at once
with both ends idle. It is a 5-bit binary search from trim code 16 that
keeps a trial bit while the slicer still decides one on more than half of
its 64 decisions, with 2 words to settle and 8 words of decisions a step.

The echo calibration (rtl/winbidi_echo_cal.sv) runs with the far end idle,
so each decision is the sign of the residual echo against the slicer's
level. It runs in four phases:

- Lag search. With every tap at zero the trims first follow the balance of
  the decisions over 12 candidate lags, and then the correlation of the
  decisions with the local bit is summed over 40 lags of 6 words each. The
  search starts one bit older than the correlation's peak, because the
  replica lags the echo, and fails (ECHO_LAG) when the peak is below 40.
- First pass. From the start registers, 96 sign-sign updates of 4-word
  blocks move each tap by one code on the correlation of the decisions with
  its own bit. A sample on which the tap's bit equals the next older bit
  counts twice, and a sample at a local transition once, which tells the
  pre-cursor and main taps apart. Each slicer's trim moves one code toward a
  balance of ones and zeros. When a code ends on a rail or moved by more
  than 6 codes over the last 32 updates, the pass runs again at the lag of
  the peak, and the first pass's codes and lag are taken back when the
  second looks no better and the first did not end on a rail (STATUS retried
  and restored).
- Final pass. 40 updates of 16-word blocks. In each block one slicer's
  threshold steps every word through 16 codes over +/-15 codes about mid
  code, and the taps count only that slicer's samples, so that a block's
  decisions follow the residual itself and not its sign against one level.
  The slicers take turns block by block, and each trim moves only in the
  blocks where its slicer is not dithered. Each code ends on the rounded mean
  of its last 32 updates. A tap or trim that pushes on its rail for 12
  updates in a row ends the search with ECHO_TAP or ECHO_TRIM.
- Trims. 8 more blocks of 16 words at the final codes, without dither, in
  which only the trims move.

Every sum runs two words behind the search's control, because the shift to
the lag, the bit counts and the sums take a word each to meet the word clock
at the slow corner, and every settle is two words longer to match (failure
note logic-slow-corner-timing).

The margin scan (rtl/winbidi_margin_scan.sv) holds every threshold code from
0 to 63 on both slicers for 3 words to settle and 8 words of counting, and
records the lowest and highest code without an error on the even and the odd
bits. The thresholds then return to code 32.

The PRBS7 generator and checker use x^7 + x^6 + 1 on 16-bit words. The
checker seeds itself from a received word, locks after two clean words, and
drops lock on 8 or more errors in one word except during the margin scan. It
counts errors on the even and odd bits apart, in saturating 16-bit counters,
and a word received out of lock counts as 8 errors on each.

.. figure:: plots/training_trace.png

   Echo calibration of both ends in case geometry_00, every tap and trim
   against the update count (doc/plots/training_trace.png), RTL on the typical
   model, logic bench in the clean-clone CI run at 4462db3.

.. figure:: plots/margin_scan.png

   Margin scan of both ends' slicers in every logic bench case
   (doc/plots/margin_scan.png), RTL on the typical model
   (tests/cases/model_typical.json), logic bench in the clean-clone CI run at
   4462db3.

4.3 Fault bits
--------------

The sequencer's 18 fault bits are listed below. Bits 15 to 0 read in FAULTS
and bits 17 and 16 in DC_OFFSET.

========  ==============  ============================================================
Bit       Name            Set when
========  ==============  ============================================================
0         NO_FAR_CLOCK    no far clock 512 words into WAIT_CLOCK or at the end of BIAS
1         NO_BIAS         bias_ready low at the end of BIAS
2         OFFSET_EVEN     even trim ends on a rail with its decisions one-sided
3         OFFSET_ODD      odd trim ends on a rail with its decisions one-sided
4         OFFSET_TIMEOUT  offset search not done in its window
5         ECHO_LAG        echo correlation peak below 40
6         ECHO_TIMEOUT    echo calibration not done in its window
7         LOCK_TIMEOUT    checker not locked within 128 words
8         MARGIN_TIMEOUT  margin scan not done within 832 words
9         ECHO_TRIM       a trim held on its rail for 12 final-pass updates
10 to 15  ECHO_TAP        pre, main, post1 to post4 held on its rail for 12 final-pass
                          updates
16        DC_RANGE        DC-offset code ends on a rail with its decisions one-sided
17        DC_TIMEOUT      DC-offset search not done in its window
========  ==============  ============================================================

4.4 Registers
-------------

rtl/winbidi_registers.sv holds 16-bit registers at 4-bit addresses on the
word clock. Read data follows the address by one clock. Only the start
codes, CONTROL and DC_OFFSET take writes, and a write to DC_OFFSET loads the
front end's code at once. Unused bits and addresses read as 0, and signed
codes are two's complement in their own width. The register map is listed
below, with the reset value at the leader (STATUS reads 0x0010 at the
follower, whose role bit is set).

=======  ===========  ======================  ======  ======  ========================================
Address  Name         Bits                    Access  Reset   Contents
=======  ===========  ======================  ======  ======  ========================================
0x0      START_LOW    4:0, 10:5, 15:11        R/W     0x0400  start codes pre, main, post2
0x1      START_HIGH   5:0, 10:6, 15:11        R/W     0x0000  start codes post1, post3, post4
0x2      CODES_LOW    4:0, 10:5, 15:11        R       0x0400  codes pre, main, post2
0x3      CODES_HIGH   5:0, 10:6, 15:11        R       0x0000  codes post1, post3, post4
0x4      TRIMS        4:0, 9:5                R       0x0210  trim_even, trim_odd
0x5      STATUS       3:0, 4, 5, 11:6, 12,    R       0x0000  state, role, locked, lag, retried,
                      13                                      restored
0x6      FAULTS       15:0                    R       0x0000  fault bits 15 to 0
0x7      ERRORS_EVEN  15:0                    R       0x0000  even-bit error count, saturating
0x8      ERRORS_ODD   15:0                    R       0x0000  odd-bit error count, saturating
0x9      MARGIN_EVEN  5:0, 11:6, 12           R       0x0000  lowest and highest clean code, found
0xA      MARGIN_ODD   5:0, 11:6, 12           R       0x0000  lowest and highest clean code, found
0xB      UPDATES      15:0                    R       0x0000  echo updates, saturating
0xC      CONTROL      0                       W       0x0000  1 clears both error counts
0xD      DC_OFFSET    7:0, 9:8                R/W, R  0x0000  DC-offset code, fault bits 17 and 16
=======  ===========  ======================  ======  ======  ========================================

5. Model
========

5.1 Parameters
--------------

The statistical model (winbidi/model.py) builds the eye of one end from step
responses that benches/model.py measures on the blocks at the corner. The
model bench runs three ngspice sessions, and the lane bench runs the same
sessions before it trains the logic. The parameters and the runs that give
them are listed below.

==========================================  ==================================================
Parameter                                   Measured on
==========================================  ==================================================
slicer threshold and trim steps, offset     ramps of six slicers in one run
driver current, rise time, launch delay     two-end step run, end A's rising and falling bits
far step, input resistance, transimpedance  same run, at end B
front end delay and time constant           single-pole fit of pad to sum - ref at end B
clock buffer delay and duty-cycle error     same run, clk_fwd to clk and clkb
clock delay against supply                  30 mV step of end B's supply, on end B's buffer
peak supply gains, own and far die          ac sweep of both idle ends from 100 Hz to 1.6 GHz
echo and tap steps, rising and falling      one-end session: nominal, each tap moved by 4
                                            codes
echo at the fitted codes                    one to three runs at the fitted codes (pass B)
==========================================  ==================================================

Pass B is accepted when a refit moves no code by more than one. The one-end
runs end the wire in the far receiver's Thevenin equivalent, and the far
receiver's difference from the two-end run is added back.

5.2 Eye
-------

The slicer input (sum - ref) is the idle level plus the far data, the
residual of the end's own echo after the replica, and the crosstalk of the
two neighbours, each transmitting both ways. The far data and the echo are
each a chain over their own bits, in which every transition adds its own
rising or falling step, so the two edges keep their shapes and settled
levels apart. The crosstalk comes from the ladder's S-parameters through the
front end's fitted response. At each of 32 lane phases the replica codes are
fitted for the smallest peak residual at the sampling instant, and the
decision level is the trim step nearest the mean of sum - ref with the end
transmitting and the far end idle, as the echo calibration leaves it. The
distribution of the sum over random bits is widened by the supply noise of
both dies (bounded) and the slicer noise (Gaussian), and the bathtub is then
widened in time by random jitter, the duty-cycle error and the supply's pull
on the clock buffer. The eye width is the worst phase's width at the
estimated BER.

5.3 Assumptions
---------------

The assumptions of the eye are listed below. They are written into every
parameter file, and the BER is an estimate at these values.

==============================  =======================================================
Assumption                      Value
==============================  =======================================================
Lanes switching together        16 (two neighbours of the victim)
Supply noise of each die        60 mV peak to peak, uniform, times the peak supply
                                gains
Random jitter                   4 ps rms, Gaussian
Slicer noise                    2 mV rms, Gaussian
BER at which the eye is read    1e-12
Lane phases                     32 across the UI, codes refitted at each
Sampling span                   +/-0.75 UI about the far cursor, 128 points a UI
Voltage grid                    0.5 mV
Rate of the stretch row         2 Gb/s (0.8 of the UI) on the same steps
==============================  =======================================================

5.4 Figures
-----------

The model's figures at each corner, on the parameters that the model bench
measured in the clean-clone CI run at 6465296 (schematic with the extracted
front end), are listed below. The terms are read at the worst lane phase and
its best sampling time.

========================================  ========  ========  =========  ========  ======  ==================================
Figure                                    typical   slow      slow_cold  fast      Unit    Source
========================================  ========  ========  =========  ========  ======  ==================================
Eye width (model_eye_width)               0.086     0.087     0.095      0.000     UI      model
Eye width at 2 Gb/s (model_eye_width_2g)  0.000     0.000     0.000      0.000     UI      model
Eye width without supply noise            0.100     0.116     0.136      0.027     UI      model
Eye width without the echo                0.562     0.552     0.476      0.550     UI      model
Worst lane phase                          +0.094    -0.156    +0.125     +0.219    UI      model
Eye height, smallest over the phases      41.0      29.0      45.0       0.0       mV      model
Received swing                            236.8     285.8     244.7      185.0     mV      model
Intersymbol interference                  62.3      86.4      75.2       48.1      mV      model
Echo residual                             40.9      64.9      49.6       74.3      mV      model
NEXT                                      25.4      21.9      25.8       25.3      mV      model
FEXT                                      12.6      15.2      11.8       10.8      mV      model
Supply term                               18.0      24.9      24.5       18.7      mV      model
Far step at sum - ref                     287.4     357.0     296.7      223.6     mV      model bench
========================================  ========  ========  =========  ========  ======  ==================================

The model is compared with the transistors in the lane bench, on the same
codes and bits at both ends. The eye heights at the slicer input and the row
model_agreement are listed below (lane bench in the clean-clone CI run at
6465296).

======================================  ========  ========  =========  ========  ======  ==================================
Figure                                  typical   slow      slow_cold  fast      Unit    Source
======================================  ========  ========  =========  ========  ======  ==================================
Eye height, lane, end A                 128.0     122.3     144.0      103.6     mV      schematic, extracted front end
Eye height, model, end A                123.8     127.5     135.1      96.5      mV      model
Eye height, lane, end B                 157.7     160.1     109.6      127.5     mV      schematic, extracted front end
Eye height, model, end B                181.3     197.1     143.6      143.9     mV      model
Model against lane (model_agreement)    14.9      23.2      31.0       12.8      %       model against schematic
======================================  ========  ========  =========  ========  ======  ==================================

.. figure:: plots/eye_typical.png

   Slicer-input eye of both ends at typical, transistors and model side by
   side (doc/plots/eye_typical.png), from the lane bench in the clean-clone CI
   run at 4462db3 (schematic with the extracted front end).

.. figure:: plots/eye_slow.png

   The same at slow (doc/plots/eye_slow.png), from the same run.

.. figure:: plots/bathtub_corners.png

   Model bathtubs at every corner, the worst lane phase in red
   (doc/plots/bathtub_corners.png), on the parameters that the model bench
   measured in the clean-clone CI run at 4462db3 (schematic with the extracted
   front end).

6. Layout
=========

rx_frontend is drawn by layout/rx_frontend.py, a gdstk script that places
every device of spice/rx_frontend.spice and ties each net with met3 drops
onto a met2 trunk of its own in a horizontal channel. The block is 368.9 by
297.3 um, and the two quiet-rail capacitor arrays take 73.8% of it (figures
printed by layout/rx_frontend.py at d556a0d, doc/layout.rst section 3, whose
bounding box this run's area repeats). The DAC's gates are the kit's inv_1
and nor2_1 cells. The merged extraction stands in for the schematic in every
bench. doc/layout.rst gives the floorplan, the matched groups and the wiring
capacitance of each signal net.

The checks of signoff/rx_frontend.toml in the clean-clone CI run at 6465296
are listed below (extracted layout).

==========================================  ========================================
Check                                       Result
==========================================  ========================================
DRC (KLayout deck and Magic rules)          no violation
LVS (netgen, parallel devices merged)       131 devices and 14 ports match
Area (rx_frontend.area_um2)                 109,672 um2
Wiring capacitance (rx_frontend.wiring_fF)  3,559 fF
rx_input_resistance, four corners           49.5, 57.5, 54.0, 44.3 ohm
Layout fault layout_termination_open        caught by LVS
Verdict                                     SIGNOFF PASS
==========================================  ========================================

.. figure:: plots/rx_frontend_layout.png

   rx_frontend as drawn by layout/rx_frontend.py
   (doc/plots/rx_frontend_layout.png), plotted by make layout-plot at commit
   d556a0d.

7. Flow
=======

The logic of one end goes through the kit's stock OpenROAD flow (sky130hd)
by one script, flow/run.py, at 100 MHz with a 5% derate, timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries together. The
table below gives its figures from the flow bench of the clean-clone CI run
at 6465296 (routed layout with OpenRCX parasitics), and the die size from
``make flow`` on the same commit (standalone). doc/flow.rst describes its
configuration, paths and run time.

=========================  ============  =========
Figure                     Value         Limit
=========================  ============  =========
Route violations           0             0
Antenna violations         0             0
Setup slack, slow corner   +0.279 ns     >= 0
Hold slack, fast corner    +0.090 ns     >= 0
Standard cells             11,335
Die                        456 x 456 um
=========================  ============  =========

doc/plots/logic_layout.png shows the routed layout of the standalone run.

8. Design review
================

The faults found in the reviews of the plan are listed below, one row each,
with the fix, the test or run that covers it and its status. An open row
names its entry in signoff/pending. doc/design_review.rst gives each
finding's failing case, fix and cover in full.

====  ==================================  ========  ==============================  ==============================  ============================
Case  Fault                               Severity  Fix                             Covered by                      Status
====  ==================================  ========  ==============================  ==============================  ============================
R1    An idle end held by constant data   serious   en opens both switches of       lane idle windows,              built
      sinks 1 mA, 95 mV at the far                  every segment                   tx_driver_tb pad leakage with
      slicer                                                                        en low (0.9 nA at most)
R2    The replica skips pre-driver, pad   serious   replica current reaches sum     model bench                     open (replica_skew)
      and input stage, so 20 ps of skew             through a dummy pad load and    replica_main_skew_ps,
      leaves 9 to 21% of the swing                  input stage                     replica_tb
R3    At the lane's phase the sign-sign   serious   update only where the           logic bench on the typical      open (logic_failures)
      search follows the edge skew to a             neighbouring local bits are     model
      rail                                          equal
R4    The echo share moves from 0.52 to   serious   post taps on the previous       lane residual_echo, model       open (residual_echo)
      0.69 of I_tx with frequency                   local bits and a wide main tap  bench echo residual
R5    The pad level follows vdd at 0.5    serious   input level held by a replica-  frontend bench pad level, make  open (rx_input_level_loop)
      V/V                                           bias loop, a DC-offset loop,    lane-supply-split
                                                    each end on its own supply
R6    Rin of a high-gain RGC spreads      serious   constant-gm bias from a kit     frontend bench                  row met, design target open
      from 32 to 76 ohm with temperature            poly resistor                   rx_input_resistance             (rx_input_resistance_spread)
R7    The eye-width budget left out       serious   both terms counted              model bench eye terms           open (model_eye_width)
      slicer and supply noise
R8    The two dies' sequencers can't      serious   follower starts on the          logic bench, reset skew of 32   met on the typical model
      line up after a late reset                    leader's forwarded clock,       words in both orders
                                                    guards longer than the reset
                                                    skew
R9    The far-end reflection returns      moderate  counted in the echo budget,     lane residual_echo              open (residual_echo)
      8.6% of the swing on earlier local            post taps
      bits
R10   A fixed CMOS clock buffer samples   moderate  current-starved stages from     clock_buffer_tb (-10.2 to       built
      120 ps late at slow_cold                      ib_clk aimed at the far         +20.1 ps from target)
                                                    pulse's centre
R11   NEXT alone filled the crosstalk     moderate  NEXT and FEXT budgeted apart    channel bench FEXT              built
      line
R12   DAC reach shrinks with gm in the    moderate  trim of +/-45 mV, threshold     slicer_tb, slicer bench         built (slicer_trim_range
      cold                                          step from a ratio of kit                                        met)
                                                    resistors
R13   The nominal swing was the top code  minor     8 segments, nominal 6           tx_driver_tb at codes 0, 5 and  built
                                                                                    7
R14   The lane run's CPU time was         minor     lane budget of 330 s a corner   README run-time table           superseded by V2
      undercounted                                                                                                  (ci_cpu_budget)
S1    Replica taps on the constant-gm     serious   two bias pins, ib (iref         doc/model_cases.rst (model)     open
      current drift 17% of I_tx from 27             mirror) for the taps and ib_gm                                  (case_replica_temperature)
      to 60 C                                       for the dummy stage
S2    A DC-offset loop with a 1 MHz       serious   DAC in rx_frontend and a        rx_dc_offset_tb, logic bench    open (rx_dc_offset_hold)
      corner removes the data in long               binary search, each end in its
      runs                                          own window, code held
S3    Equal-bit updates fix only the sum  serious   taps' sum on equal-bit          logic bench from opposite       open (logic_failures)
      of the main and post taps                     samples, then transition        corners of the tap range
                                                    samples
S4    Echo correlation can't tell which   serious   bit-lag search ahead of the     logic bench over all 16 word    met on the typical model
      local bit a decision belongs to               taps                            alignments
S5    The replica ignored the swing code  serious   seg0 to seg2 into               doc/model_cases.rst (model)     open (case_swing_codes)
                                                    replica_driver, seg+1 unit
                                                    cells
C1    The dummy's common gate on ib_gm    serious   dummy DC sink of 1.0 I_tx from  operating points only, no       open
      cuts off on half the bits at -40 C            the tap reference               committed bench                 (replica_headroom_bench)
C2    The dummy's DC current flows into   moderate  matched PMOS source returns it  operating points (13 to 42 mV   open (replica_dc_offset)
      sum but not ref, 117 mV of offset                                             with en high)
C3    One ib_slc output fed two slicer    moderate  ib_slc carries 100 uA           bias_tb                         built
      diodes
C4    iref loses 7 to 9 uA in a 100 kohm  moderate  bench source of 1 Mohm          bias_tb, lane bench             built
      source
C5    txd_late switches at the sampling   moderate  first pass updates only on      logic bench                     open (logic_failures)
      instant, so the post update                   four equal local bits
      follows the skew
C6    The lane run's CPU time is about    moderate  tap DACs scaled once by seg+1   README run-time table           superseded by V2
      twice the plan's 330 s                                                                                        (ci_cpu_budget)
C7    A 2.9 mV trim step reaches only     minor     3.1 mV trim step at typical     slicer_tb, slicer bench         built (slicer_trim_range
      +43.5 mV                                                                                                      met)
C8    The post tap reaches only +0.131    minor     post cells scaled by 1.5        lane codes, logic bench         built
      of I_tx
C9    The bias block's current is over    minor     budget raised to 0.4 mA (0.39   bias_tb at typical              built
      its 0.3 mA budget                             mA drawn)
L1    The lane can't finish in CI         serious   KLU, short step runs, pad       lane bench CPU figures          built
                                                    diodes on the kit's ESD cells
L2    Gear chatters, and no local loop    serious   trapezoidal rule, loops_tb      loops_tb phase margin 72.6 to   built
      is checked                                                                    80.5 and 52.2 to 57.7 degrees
L3    Solver options decide the figures   serious   no bypass, default tolerances,  make lane-accuracy, make lane-  open (lane_accuracy)
                                                    10 ps step, checked             op
L4    Latches start at their metastable   moderate  nodeset on every latch, stack   two-end deck start              open (floating_stack_nodes)
      points, and stack nodes float                 nodes not held
L5    Source breakpoints at 12.8 a UI     moderate  sources step on their own       lane_breakpoints_per_ui         built
                                                    end's clock edges
L6    Residual echo at the lane's phase   serious   not fixed, codes set by the     lane residual_echo              open (residual_echo)
      is 13 to 21% of the swing                     logic on the measured model
D1    At the best delay the fit still     serious   delay trim not built, the       lane residual_echo              open (residual_echo)
      leaves 12.4 to 21.7% of the swing             residual is shape, not timing
D2    The trim only adds delay, while     serious   not built                       replica_tb skew                 open (replica_skew)
      the replica lags by 6.7 to 29.9 ps
D3    Sign-sign on transition samples     serious   not built                       not run                         not built
      misses the fit's best delay
D4    The trim codes span +10 to +74 ps   serious   not built                       not run                         not built
      while slow wants -10 ps
D5    A fixed post delay leaves 10 to 28  moderate  not built                       not run                         not built
      ps of post-tap skew
D6    The sign cells get the positive     minor     not built                       not run                         not built
      cells' polarity
D7    A DC offset freezes a sign-sign     moderate  not built, DC offset reduced    operating points                not built
      timing search                                 in the circuit (D9)
D8    A wrong bit lag or a phase of       moderate  not built                       not run                         not built
      +/-0.5 UI flips the search's sense
D9    The replica's offset is nearly      moderate  tap sources rebuilt from the    operating points (19 to 21 mV   open (replica_dc_offset)
      code-independent                              diodes' finger width            at slow_cold)
D10   A cold calibration run hot moves    moderate  not built                       lane with the fast corner's     open
      the best delay by about 5 codes                                               codes held at 105 C: bit        (case_replica_temperature)
                                                                                    errors in one direction
D11   MOS capacitors switched on a live   moderate  not built                       not run                         not built
      node give unequal steps
D12   Supply noise moves a long delay     minor     not built                       not run                         not built
      path by about 8 ps
D13   Moving the main tap from txdb to    minor     not built, main tap's inverter  tx_driver_tb                    not built
      txd changes the driver's loads                on txdb grew to 14/7 um
D14   A one-code dither can exceed the 8  minor     not built                       not run                         not built
      ps skew bar at slow_cold
K1    A main and one post tap leave 62    serious   six-tap FIR, each tap on its    replica_tb, model bench, lane   built, open (residual_echo)
      to 105 mV at the worst phase                  own line and enable             residual_echo
K3    The model overstates the eye by     serious   rising and falling steps kept   tests/test_model.py, lane       open (model_agreement)
      taking each pulse as a mean of its            apart, taps measured about the  model_agreement
      edges                                         fitted codes
K4    The eye's centre sits about 60 mV   serious   trims adapted as a DC term in   logic bench, lane sum shift,    built (prbs_errors and
      below the trimmed zero at                     the echo calibration            prbs_errors, eye_height         eye_height met)
      slow_cold
K7    The residual was read on six        moderate  30 UI windows, readings six UI  tests/test_lane.py, lane        built
      samples an end                                clear of enable edges           residual_samples
K8    The lane and model benches          minor     shared winbidi/bench.py         tests/test_lane.py              built
      imported each other
P1    A FIR switched in one step cancels  serious   enable travels down the         tx_driver_tb, lane readings     built
      bits never sent                               driver's shift chain as six
                                                    lines
P3    The main tap's top code was the     serious   main code 0 to 63, 0.233 to     model bench, logic bench, lane  built
      fit's need                                    0.758 of I_tx                   codes
P4    The width budget kept its first     serious   width judged per corner from    model bench                     built, open
      160 ps                                        the model's terms                                               (model_eye_width)
P5    A DC error larger than the          serious   DC trim inside the echo         logic bench dc_error cases,     built
      residual stalls the sign-sign                 calibration                     tests/test_model.py
      search
P7    The equal-bit rule can't train the  moderate  pre and main told apart on      logic bench                     open (logic_failures)
      pre and main taps apart                       transition samples
P8    Taps measured at the logic's codes  moderate  pass A at nominal codes, pass   model bench refit_code_moves    built
      need the model first                          B at fitted codes, at most
                                                    three
F1    Rounding all six codes leaves up    serious   extra code bit not built,       logic bench, lane               open (replica_rounding)
      to 10.9 mV at typical                         codes frozen at the mean of     residual_echo
                                                    their last 32
F2    The 5-bit taps reach only +0.125    moderate  not built                       model bench fitted codes        not built
      of I_tx
F3    Two's complement switches every     moderate  not built, each code's DC in    replica_tb at +8 and -8         open
      cell at code -1                               the model                                                       (replica_negative_codes)
F4    The pre and post lines are single-  moderate  complement by an inverter and   replica_tb skews                open (replica_skew)
      ended                                         a matched pass gate
F5    The slicer trim must hold offset    moderate  DC trim on the slicer trim,     logic bench                     built
      and echo mean together                        error state beyond its reach
F6    At the lane's phase the taps trade  moderate  pass B accepted on code moves,  model bench                     built
      against each other                            refit residual printed
F7    The passes are costly and           moderate  at most three pass B runs,      model bench CPU figures         built
      unbounded                                     Thevenin far end
F8    24 UI windows leave 13 samples      moderate  30 UI windows                   tests/test_lane.py, lane        built
      clear of the enable edges                                                     residual_samples
F9    Rail-code starts would clip on      moderate  not built                       not run on transistors          not run
      transistors
F10   The plan's port table shows one en  minor     six-tap ports in the plan       tests/test_lane.py              built
      into the replica
K2    sum - ref moved -0.70 to -0.93 V/V  serious   quiet rails, amplifier          model bench supply gains        open (rx_supply_rejection)
      with its own supply                           coupling corner near 100 MHz
K5    The slicer's untrimmed offset       serious   trim unit of 1.08 threshold     slicer bench                    built (slicer_offset_trimmed
      spreads 18 to 19 mV rms against               units from a half-scale                                         met)
      the trim's reach                              reference, then the sizes of
                                                    W1
K6    At ss with low resistors, 1.71 V    serious   lower input level and rail      make crossed (55.7 ohm, -17.2   built, pad level open
      and 105 C the RGC left saturation             headroom                        dB)                             (rx_bias_rescap_crossing)
P2    A three-cycle supply step can't     serious   peak of an ac sweep from 100    model bench,                    built
      judge a filtered rail                         Hz to 1.6 GHz                   tests/test_lane.py
P6    A pad-level limit of 0.04 V/V is    moderate  0.03 V/V design target          frontend bench pad level        open (rx_input_level_loop)
      looser than the far gain allows
Q6    A whole CI run took 222 to 257 CPU  moderate  one ngspice session a circuit,  .ci/run CPU table               open (ci_cpu_budget)
      minutes                                       shorter slicer and front-end
                                                    runs
T5    The lane and model benches ran 10   serious   two sessions a corner and       tests/test_session.py,          built
      to 12 ngspice processes a corner              bench                           tests/test_lane.py
U1    A standard-threshold common gate    serious   lvt devices, as the kept        frontend bench of ddc90cb       attempt not kept
      leaves 68 mV of headroom at                   design has
      slow_cold
U2    8 ohm to 800 MHz needs 9 to 12 GHz  serious   confirmed (8.9 to 15.6 ohm)     failure note rx-input-node      attempt not kept
      of auxiliary gain-bandwidth
U3    The swing code restores the         moderate  not built                       one-end run of ddc90cb          attempt not kept
      launched current only up to 20 ohm
U4    Rounding and a one-code error of    serious   code widths unchanged, search   replica_tb, logic bench         open (replica_rounding,
      the 5-bit taps leave 32 mV                    checked to one code                                             logic_failures)
U5    The tap ranges omit the share lost  moderate  main codes 6 to 18 needed in    model bench base codes          attempt not kept
      through the pad                               ddc90cb
U6    A sink-only DC correction can't     moderate  sink and source pair, not kept  frontend bench of ddc90cb       open (rx_dc_input_range)
      take -1 mA
U7    3% linearity needs more common-     moderate  confirmed                       frontend bench compression      open (rx_echo_compression)
      gate current than sum can carry
U8    Edge limits in time and in current  moderate  both kept                       tx_driver_tb, lane              open (tx_edge_symmetry)
      disagree with the shape term                                                  residual_echo
U9    The DC step and the trims can       moderate  DC search on both slicers       logic bench dc_range and        built, review's case not run
      exceed the trim's reach                       before the trims                dc_error cases
U10   The CPU budget sits below the       moderate  run-time work (Q6, T5)          .ci/run CPU table               open (ci_cpu_budget)
      measured rates
U11   24 UI windows sample at most 18 of  minor     not built                       lane residual_samples           not built
      the 64 six-bit patterns
Q1    The residual is an edge asymmetry   serious   located in the driver's and     tx_driver_tb, model bench       open (tx_edge_symmetry,
      that no linear FIR cancels                    replica's switching charge,     eye_width_no_echo_ui, lane      residual_echo)
                                                    steering fix not kept
Q2    The input sink follows the          serious   not built, an iref sink         frontend bench                  open (rx_dc_input_range,
      constant-gm current                           changes the bias block's ports                                  rx_echo_compression)
Q3    The block to be drawn has changed   serious   rx_frontend drawn on the        signoff/rx_frontend.toml, lane  built
                                                    summing-node design             on the extracted front end
Q4    No margin for the extraction at     serious   rows judged on the extracted    signoff/rx_frontend.toml, lane  built (eye_height met)
      slow_cold                                     front end, misses repaired in   on the extracted front end
                                                    the circuit
Q5    The logic is judged on a model of   moderate  tests/cases/model_typical.json  logic bench                     open (logic_failures)
      an old circuit                                regenerated (netlists of
                                                    0bd3e51)
Q7    A trained launch phase is not the   minor     not built                       none                            open for a later mode
      fix
T1    Edge symmetry judged at one         serious   benches print the largest       tx_driver_tb, replica_tb        open (tx_edge_symmetry,
      instant                                       rise-and-fall difference over                                   replica_edge_symmetry)
                                                    4 UI
T2    Cancelling at the input node cuts   serious   confirmed in ddc90cb (0.88 to   lane on ddc90cb                 attempt not kept
      the launched swing                            0.93 of the swing)
T3    Code error left out of the          serious   search held to one code of the  logic bench                     open (logic_failures)
      residual budget                               best fit, residual at its
                                                    codes printed
T4    The DC correction moves the         serious   not built in the kept design    frontend bench of ddc90cb       open (rx_dc_input_range)
      common-gate current
V1    The input-node cancellation made 1  serious   summing-node design kept        lane at four corners, 0 errors  built, echo rows open
      to 117 bit errors
V2    The same benches spread from 148.5  serious   budget of 180 CPU minutes with  README run-time table           open (ci_cpu_budget)
      to 172.8 CPU minutes                          a line for every bench
V3    A launch phase does not rescue the  moderate  Q7 stands                       model bench                     open
      width
V4    No margin for the extraction at     serious   extraction decides the row,     lane on the extracted front     built (eye_height met)
      slow_cold (50.34 mV at end B)                 misses repaired in the circuit  end
V5    Long failure notes and stale cited  moderate  notes cut, pending rows name    next review                     open
      runs                                          their run
V6    The replica's edges are about       serious   not built, planned as scaled    model bench skews and rise      open until built
      twice as fast as the echo's                   copies of the driver's          times
                                                    segments
W1    One slicer in 60 kept 20.5 mV       serious   long DAC sources, wider pairs   slicer bench                    built (slicer_offset_tail
      after trim at slow_cold                       and latch, narrow tail                                          met)
====  ==================================  ========  ==============================  ==============================  ============================

9. Results and open rows
========================

Every locked row of the specification, with its figure at each corner, its
source and its run, is in the results table of README.md. The rows not met
or not built, and the parts and cases not yet done, are listed with their
reasons in signoff/pending.

The locked rows still missed are listed below, each with its figures at
typical, slow, slow_cold and fast from the clean-clone CI run at 1e5f10c,
the recorded attempts at it and the failure notes that hold them. Each has
at least three attempts, so it may stand at a release once out_of_reach is
granted for it in the locked limits. The stretch rows energy_per_bit and
model_eye_width_2g gate nothing and need none.

===================  ===============================  ========  =============================================
Row                  Figures                          Attempts  Records in doc/failures/
===================  ===============================  ========  =============================================
residual_echo        19.3, 22.4, 24.7, 21.0 %         7         lane-six-tap-residual,
                                                                lane-input-node-cancellation,
                                                                replica-edge-split
model_agreement      13.9, 31.1, 32.7, 13.1 %         4         model-lane-agreement,
                                                                lane-input-node-cancellation,
                                                                replica-edge-split
model_eye_width      0.083, 0.087, 0.092, 0 UI        5         model-eye-width,
                                                                lane-input-node-cancellation,
                                                                replica-edge-split
logic_failures       50 of 1,252 checks (typical)     4         logic-real-model, logic-failures-attempts
===================  ===============================  ========  =============================================

The planted slicer fault (slicer_threshold_msb_swapped) is not caught: it
stops the model bench, which signoff counts as an error rather than a row
going from pass to fail, and no model row that a circuit moves passes on the
clean design while model_eye_width stays at 0.1 UI or less.
