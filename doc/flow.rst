.. ==============================================================================
.. flow.rst                 the logic through the stock OpenROAD flow
.. ==============================================================================

===================
Logic physical flow
===================

1. Design
=========

The logic of one lane end (winbidi_logic and the blocks under it) goes
through the kit's stock OpenROAD flow for sky130hd, from the SystemVerilog
in rtl/ to a routed GDS. flow/run.py runs the flow's own Makefile on
flow/config.mk in a work folder and reads four figures from the flow's own
reports. The configuration adds two hooks of its own, flow/fastroute.tcl
for the global router's layers and flow/post_global_route.tcl for an
antenna repair with margin, and changes no script of the flow.

The logic runs on the word clock of 100 MHz (16-bit words at 1.6 Gb/s). It
is timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries of sky130_fd_sc_hd together, with a 5% derate on every delay, and
every repair step of the flow sees both corners. flow/constraint.sdc sets
the constraints listed below.

=========================  ==============================================
Constraint                 Value
=========================  ==============================================
Clock                      clk, 10.0 ns, 0.25 ns uncertainty
Input and output budgets   2.0 ns on each side of every port but clk
Drivers and loads          sky130_fd_sc_hd__buf_2 on inputs, 20 fF on outputs
Derate                     0.95 early, 1.05 late
False path                 from far_clock_seen, which meets a two-stage
                           synchroniser
=========================  ==============================================

rst_n is timed as an input, so its recovery and removal checks count.

2. Configuration
================

The settings of flow/config.mk that differ from the platform's are listed
below with the reason for each.

====================================  =========  ============================================
Setting                               Value      Reason
====================================  =========  ============================================
SYNTH_HDL_FRONTEND                    slang      the RTL is SystemVerilog with packages
SYNTH_ARGS                            -noabc     keeps adders off slow ripple chains
CORNERS                               slow fast  ss_100C_1v60 and ff_n40C_1v95
CORE_UTILIZATION                      35%        a site of padding a cell still places
PLACE_DENSITY                         0.60       platform value
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT    2          fewer met1 shorts beside the pins
CELL_PAD_IN_SITES_DETAIL_PLACEMENT    1          as above
HOLD_SLACK_MARGIN                     0.10 ns    hold held at the fast corner with margin
OR_SEED                               1          the run repeats
FASTROUTE_TCL                         own file   met1 cut by 0.6, met2 by 0.4, met3 to met5 by 0.2
POST_GLOBAL_ROUTE_TCL                 own file   diodes at half the antenna ratio
====================================  =========  ============================================

The logic first missed the slow corner by 10.3 ns, on bit counts written as
running sums and on the echo search's word sums. The RTL was changed to
close it, and failure note logic-slow-corner-timing gives the changes.

3. Results
==========

The run below is ``make flow`` on commit 6465296 (standalone, two threads,
work folder /tmp/flows12), whose figures are those that the flow bench of
signoff/winbidi.toml judges. Figures are from the flow's own reports of the
routed layout, with parasitics that OpenRCX extracted from its wires.

=============================  ============  =========  =============================================
Figure                         Value         Limit      Report
=============================  ============  =========  =============================================
flow.route_violations          0             0          5_2_route.json and 5_route_drc.rpt
flow.antenna_violations        0             0          5_2_route.json and 5_2_route.log
flow.setup_slack_ns            +0.279 ns     >= 0       6_report.json (slow corner)
flow.hold_slack_ns             +0.090 ns     >= 0       6_report.json (fast corner)
Standard cells                 11,335                   the flow's count
Cell area                      88,839 um2
Die                            456 x 456 um             35% placed, 43% after repair
Antenna diodes                 3                        added after detailed routing
=============================  ============  =========  =============================================

The worst setup path runs at the slow corner from the echo search's sample
count register to a tap's bit count, through the new count stage, and the
worst hold path at the fast corner from a margin-scan register to itself.
The reset's worst recovery check keeps 1.11 ns. The global router's final
congestion report shows no overflow on any layer, with met1 at 66% and met2
at 51% of their adjusted capacity.

The routed layout is doc/plots/logic_layout.png (tools/plot_layout.py,
``make flow-plot RUN=...``), drawn from the GDS of the same run.

4. Checks not run
=================

The flow's own ``make lvs`` fails as installed, so no LVS of the logic's
layout is run. KLayout's DRC deck was not run on the logic's GDS either.
The router's own design-rule count and the antenna check are the checks of
its layout, as the flow bench reports them.

5. Run time
===========

The standalone run above took 12.3 minutes of wall time and 22.2 CPU minutes
on two threads. Detailed routing took 909 CPU seconds of that, global routing
244 and placement 70, and each router began with about two CPU minutes of
pin access. Detailed routing began with 2,066 violations and cleared them
in seven passes, and the antenna repair after it added three diodes and
routed again. On the first configuration (40% utilization, no padding, the
platform's layer adjustments) the run took 37 to 38 CPU minutes on two and
four threads: its detailed router began with 3,990 to 4,247 violations and
its antenna repairs routed the block twice more. The 22 CPU minutes are past
the 10 minutes of the flow's line in the plan's budget, and ci_cpu_budget in
signoff/pending carries the whole run's figure.
