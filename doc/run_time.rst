.. ==============================================================================
.. run_time.rst             CPU time of a CI run and where it goes
.. ==============================================================================

==============
CI run time
==============

1. Budget
=========

A CI machine may have two cores, and a run has 120 minutes, so a whole
``.ci/run`` must stay within 180 CPU minutes, with the drawn front end's
analog configuration and the logic's flow in it and every row, corner and
mismatch sample of the specification run (150 CPU minutes before the front
end was drawn). .ci/run switches on the kernel's
process accounting for the run, and tools/run_cost.py charges each process to
the bench and corner whose run folder signoff wrote for it, to a fault, to
signoff itself or to the installation, build and pytest. The table is printed
at the end of every run. No test fails on seconds: the budget is read from the
table.

2. Where the CPU went
=====================

The table below is the run-time table of a clean-clone ``.ci/run`` at commit
6b39fc3 with an empty HOME on this machine (8 cores), which ended in SIGNOFF
OPEN after 43.3 minutes of wall time and 257.0 CPU minutes. Two to three
single-thread ngspice runs of other work shared the machine during it. The
table comes from the same accounting that .ci/run now makes, read afterwards
by tools/run_cost.py.

===================================  ============  ===========  ====================
Bench (four corners unless noted)    ngspice runs  CPU minutes  CPU seconds a corner
===================================  ============  ===========  ====================
lane                                 45            121.2        1,755 to 1,863
model                                41            60.7         854 to 990
slicer (31 runs a corner)            124           46.9         650 to 838
faults                               8             17.2         see below
logic (one corner)                   0             7.4          442
frontend                             4             2.5          16 to 74
channel                              4             0.0          0.3
installation, build and pytest       2             0.8
signoff itself                       0             0.4
whole run                            228           257.0
===================================  ============  ===========  ====================

The slicer fault cost 884 CPU seconds, the front-end fault 142 and the logic
fault 3. The slicer fault reran the model bench at four corners, each up to
its first two-end step run, where the slicer ramps stopped it.

The lane and model benches each measure the blocks in step runs at every
corner (benches share no results): 10 to 12 ngspice processes a corner, 742
to 908 CPU seconds in the lane bench. The largest runs split as follows
(standalone runs of that run's decks at typical, CPU seconds).

==========================================  =========================  ==================  =========
Run                                         Parsing and kit expansion  Operating point     Transient
==========================================  =========================  ==================  =========
two-end lane deck, 209 UI                   87                         12                  about 880
two-end step circuit with six slicers       153                        26                  about 40
one-end step circuit, 25 UI                 22                         3                   about 29
slicer mismatch sample                      0.5                        under 0.1           18
==========================================  =========================  ==================  =========

ngspice's own timers, which count wall time, split the one-end circuit's 22
CPU seconds of loading into 0.6 s of reading, 9.3 s of parsing and 31.0 s of
subcircuit and parameter expansion while that CI run shared the machine, so
the expansion is most of it. The kit's subcircuit expansion grows faster
than the device count: the
two-end step circuit with its six ramp slicers takes longer to expand than the
whole lane deck. A slicer sample spent about 4 of its 18 CPU seconds on the
trim search and the trimmed offset, its only row, and the rest on the trim
reach and the 64-code threshold scan, which are judged at the nominal point
alone.

The two-end lane deck takes 127 time points a UI: the 10 ps maximum step sets
62.5 of them, and the rest follow the 11.8 source corners a UI of both ends'
clocks, data and forwarded clocks, after each of which ngspice restarts at a
tenth of the step.

3. Changes
==========

The changes below take the cost out of how the benches run. Each kept one
was measured against the run of section 2, on the schematic at typical
unless said, standalone or by ``signoff sim`` with other runs on the
machine.

Step runs in sessions. The model bench, which the lane bench also runs,
keeps one ngspice process for each circuit and moves the replica codes with
alter between its runs, each code pin hanging on a 1 kohm resistor to its
supply and one to ground, one of them opened. The slicer ramps run first as
a circuit of their own. A two-end session then runs the supply sweep and the
nominal steps with the far supply step, and closes. A one-end session, end a
against the far receiver's Thevenin equivalent, runs the nominal and the six
moved-tap steps and one to three runs at the fitted codes. A bench never
holds two circuits at once. Each run after a session's first starts with a
throw-away transient, because ngspice 45 leaves a wrong operating point
after a transient in a circuit with coupled inductors (failure note
session-mutual-operating-point). The runs at the fitted codes take the far
receiver's difference from the two nominal runs back: at typical the
corrected one-end echo lay within 0.16 mV of the two-end run at the same
codes, against 1.7 mV uncorrected. Under ``signoff sim`` at typical the
model bench fell from 853 to 653 CPU seconds with the echo runs still on
both ends, and standalone to 525 with them on end a. Its figures moved
within the solver's accuracy: eye width 0.0996 to 0.1003 UI, tap steps
within 0.006 mV a code, skews within 0.2 ps, supply gains unchanged. At
slow_cold the logic then settled two codes of end a one step apart from the
run of section 2, and the lane's eye height went from 50.50 to 50.17 mV.

Slicer samples. A mismatch sample stops after the trim search and the
trimmed offset, its only row, and scans no thresholds: 18.6 to 5.0 CPU
seconds a sample standalone, with the same offsets and trim codes in the
three samples compared. The nominal run is unchanged.

Slicer fault. The slicer ramps run before any step circuit, so the planted
threshold fault stops the model bench after about 15 CPU seconds a corner in
place of about 220.

Front end. The compression figures come from two sweeps of three points in
place of one of 181. Under signoff's simulator settings (ngspice's HSPICE
compatibility mode) each point of the long sweep took the operating point's
iterations: the bench at fast took 69 CPU seconds and now takes 5.7, with
the same figures to the fourth digit. The front-end fault runs the same
bench.

Logic bench. The plant keeps the model's slicer inputs for each set of codes
and reads each port once a step. Standalone the bench fell from 442 to 339
CPU seconds with the same 56 misses in the same 1,252 checks.

Lane deck step. make lane-accuracy at typical put the bench's options 2.20,
2.39 and 2.17 mV from reltol 1e-4 at a 10, 15 and 20 ps maximum step, so the
step does not set the accuracy, which is past the 2 mV bar at every step
(signoff/pending, lane_accuracy). The bench's own window took 447, 389 and
368 CPU seconds. On the whole lane at slow_cold, on the same codes, 20 ps
took 949 CPU seconds against 985 at 10 ps, since the Newton iterations a
point rose from 3.4 to 3.7, and moved the eye height from 50.34 to 50.69 mV.
A 4% gain for a moved figure was not kept, and the deck stays at 10 ps.
The step runs at 20 ps took a third less in the one-end session (153 against
221 CPU seconds) with the tap steps within 0.94 mV of a four-code move, but
the first fit at typical moved by up to two codes (pre 8 to 6), so they too
stay at 10 ps.

4. Result
=========

The clean-clone ``.ci/run`` at 4cb2fe5 with an empty HOME ran every row,
corner and mismatch sample of section 2 and ended its sign-off in SIGNOFF
OPEN with the same rows met, after 25.3 minutes of wall time. Its own CPU
table stopped on a pairing fault of tools/run_cost.py (two decks that began
in the same second took each other's folders), which the next commit fixed
by pairing processes and folders by the least total miss. The table below is
that run's accounting file read by the fixed tool.

===================================  ============  ===========  ====================
Bench (four corners unless noted)    ngspice runs  CPU minutes  CPU seconds a corner
===================================  ============  ===========  ====================
lane                                 16            94.1         1,383 to 1,438
model                                12            37.0         525 to 612
slicer (31 runs a corner)            124           9.3          136 to 147
logic (one corner)                   0             5.7          341
faults                               8             1.3          see below
frontend                             4             0.2          2 to 5
channel                              4             0.0          0.3 to 0.4
installation, build and pytest       7             0.7
signoff itself                       0             0.3
whole run                            175           148.5
===================================  ============  ===========  ====================

The slicer fault cost 59 CPU seconds, the front-end fault 14 and the logic
fault 4. The whole run was within the 150 CPU minutes, with 1.5 to spare.
The clean-clone ``.ci/run`` at 7387b27, with the same benches, gave the same
figures and runs, ended in SIGNOFF OPEN after 26.6 minutes, and took 160.7
CPU minutes (lane 98.3, model 43.5, slicer 10.5, logic 5.7), every bench 5
to 18% above the first run, so the budget is not held with the margin it
needs (failure note ci-cpu-budget). The
two-end lane deck, 874 to 952 CPU seconds a corner, is now 41% of the run
and the step runs of the lane and model benches 28%; neither has a change
left here that keeps its figures, since a larger maximum step gave the lane
4% for a moved eye height and the step runs moved codes (section 3).

5. Drawn front end
==================

The clean-clone ``.ci/run`` at d556a0d, the first with the extracted front
end in every bench and with signoff/rx_frontend.toml, took 154.5 CPU minutes
and 28.4 minutes of wall time (lane 98.9, model 37.1, slicer 9.3, logic 5.3,
faults 1.5, frontend 0.4, signoff itself 1.1, installation, build and pytest
0.8). The front end's DRC, LVS, extraction, frontend row and layout fault
took about 1.5 CPU minutes. The two-end lane deck took 4.46 to 4.67 CPU
seconds a UI on the merged extraction, against 4.18 to 4.56 on the
schematic at 4cb2fe5; without the merge of parallel fingers the front end
alone would have held 567 device instances in place of 141.
