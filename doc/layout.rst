.. ==============================================================================
.. layout.rst               rx_frontend layout, checks and extraction
.. ==============================================================================

=========================
rx_frontend layout
=========================

1. Floorplan
============

rx_frontend is drawn by layout/rx_frontend.py, a gdstk script that places
every device of spice/rx_frontend.spice by hand and ties each net with met3
drops onto one met2 trunk of its own in a horizontal channel. The block is
368.9 by 297.3 um. Its upper row holds, from the pad side, the zobel
capacitor xcz, the zobel and termination resistors, the input stage in its
guard ring, the amplifier loads in their own n-well, the coupling capacitor
xcc, xrbias and xrf, the sum load beside the reference string, xcref and the
vql rail resistors. The channel of 52 tracks lies below it, and under the
channel the vqa rail resistors, the DC-offset DAC's sinks and switches in
one substrate ring, and the DAC's gates as a row of the kit's inv_1 and
nor2_1 cells. The two quiet-rail capacitor arrays fill the lower 222 um.
doc/plots/rx_frontend_layout.png shows the drawn layout (make layout-plot).

The table below gives where each port is labelled. Every label sits on
metal in the top cell.

=========  =====  ==============================================================
Port       Layer  Place
=========  =====  ==============================================================
pad        met1   left end of the bar that joins the termination resistors' pad heads
sum        met2   its trunk (track 2), at the left end, the middle and the right end, where the replica's output and the two slicers land
ref        met2   left end of its trunk (track 3)
vdd, vss   met2   left end of their trunks (tracks 10 and 11)
ib         met2   left end of its trunk (track 9)
dc0-dc7    met2   left end of their trunks (tracks 14 to 21)
=========  =====  ==============================================================

The trunk of a net spans only its own drops, so the sensitive nodes (in,
g2, sum, ref) use the tracks nearest the upper row, and the DAC's static
code lines the tracks nearest the lower row.

2. Devices and matching
=======================

Devices are drawn as the netlist has them, with these exceptions made in
the netlist too: the quiet-rail capacitors are 120 and 160 devices of 25 by
10 um (failure note layout-capacitor-taps), xrbias is 0.69 by 1.99 um of
the same resistance (failure note layout-narrow-poly-resistor), and the
DAC's gates are the kit's inv_1 and nor2_1 with their own device sizes
(nfet 0.65 um, hvt pfet 1.0 um) in place of the former 0.42 and 0.84 um.

The matched groups are placed as follows.

=================  ======================================================================
Group              Arrangement
=================  ======================================================================
xm2, xm2r          ten xm2 fingers, the two xm2r fingers, ten xm2 fingers (common centroid), one shared g2 strap
xmsk, xmskr        sixteen xmsk fingers, the four xmskr fingers, sixteen xmsk fingers (common centroid), one ib strap with xmb, xmbp and xmsf
xm5, xmpd          six xm5 fingers, the two xmpd fingers, six xm5 fingers (common centroid) in one n-well on vqa
xr2, xr2r1-xr2r8   nine resistors side by side at a 6.33 um pitch, xr2 first, the string joined head to head
xrs1-xrs4, xrz     side by side at the same pitch, pad heads on one met1 bar, in heads on another that continues as a 1 um met2 strap to xm2's sources and xm1's gate
=================  ======================================================================

The input stage (xm1, xm2, xm2r, xm3, the input sinks and the bias mirrors)
sits inside one p-tap guard ring, and the amplifier loads inside an n-tap
ring on vqa. vss is the only net that taps the substrate. The MIM
capacitors sit beside the nodes they load rather than over them, since the
channel's drops use met3 under any met3 plate.

3. Area
=======

The block takes 109,672 um2, of which the two quiet-rail capacitor arrays
with their tap rings take 80,891 um2 (73.8%). The 16 front ends of a
16-lane macro's die therefore take about 1.75 mm2, 1.29 mm2 of it in the
rails' capacitors (figures printed by layout/rx_frontend.py at commit
d556a0d; signoff's rx_frontend.area_um2 in the CI run at that commit is the
same bounding box).

4. Extraction
=============

signoff extracts the layout with Magic (capacitance only). make layout
writes Magic's netlist with signoff extract, and tools/merge_parallel.py
writes it again with its parallel MOS and MIM devices as one instance each
(567 devices as 141 instances, resistors kept apart, failure note
layout-resistor-multiplier). Both configurations simulate that merged
netlist (the extracted key of rx_frontend), and the lane and model benches
print which netlist each block came from.

The table below gives the wiring capacitance of the front end's signal
nets in that netlist (tools/net_capacitance.py on the layout of commit
d556a0d, which the clean-clone CI runs at d556a0d and 5331f8b extracted,
extracted layout), which replaces the estimated loads of 16 fF on
sum and 12 fF on ref.

=====  =============
Net    Capacitance
=====  =============
pad    8.0 fF
in     137.7 fF
sum    71.3 fF
ref    36.0 fF
g2     77.4 fF
=====  =============

The whole extraction holds 3,559 fF of wiring (rx_frontend.wiring_fF).

5. Checks
=========

signoff/rx_frontend.toml holds the block to its checks. In the clean-clone
CI run at d556a0d the kit's KLayout DRC deck and Magic's rules found no
violation, LVS matched 131 devices and 14 ports after parallel devices were
merged, the extraction held 3,559 fF of wiring, and rx_input_resistance on
the extracted front end was 49.5, 57.5, 54.0 and 44.3 ohm at typical, slow,
slow_cold and fast, so that configuration ended in SIGNOFF PASS. Its fault,
tests/faults/layout_termination_open.patch, stops the met1 bar of the
termination's top heads short of the fourth resistor, and LVS catches it.
