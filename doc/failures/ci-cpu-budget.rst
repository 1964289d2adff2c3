CI run past its CPU budget on a second run of the same commit's benches
=======================================================================

The clean-clone ``.ci/run`` at 4cb2fe5 took 148.5 CPU minutes, within the
150-minute budget, after the changes of doc/run_time.rst section 3. The
clean-clone run at 7387b27, whose benches are the same, gave every figure
value for value, with the same 175 ngspice runs and the same number of
runs at the fitted codes at every corner, and took 160.7 CPU minutes. Each
bench took 5 to 18% more CPU in the second run (model 37.0 to 43.5 minutes,
lane 94.1 to 98.3), so the difference lies in how the single-thread runs
shared the machine's eight cores and memory, which signoff schedules, not
in the work done. Nothing else ran on the machine during either run.

Tried, with what each gave (doc/run_time.rst section 3): the step runs in
two sessions a corner (model bench 853 to 525 CPU seconds at typical), the
slicer samples stopped after their row (18.6 to 5.0 CPU seconds each), the
front end's short sweeps (69 to 5.7 at fast), the logic plant's cached
inputs (442 to 339), the slicer fault stopped by the ramps (884 to 59 CPU
seconds), and a 15 or 20 ps maximum step on the lane deck and the step runs,
not kept because it gave the lane 4% and moved the fitted codes.

What is left is the two-end lane deck, about 40% of the run, and the step
runs of the lane and model benches, about 30%. The item stays in
signoff/pending as ci_cpu_budget with both runs' figures; the next changes
to weigh are the lane deck's source breakpoints (11.8 a UI, each restarting
the step at a tenth) and fewer parallel runs at once, whose effect on the
CPU figure was not measured.

With the flow built, the clean-clone run at 6465296 took 217.9 CPU minutes
and 33.8 minutes of wall time. The flow took 23.0 CPU minutes against its
line of 10, after cell padding, layer adjustments and an antenna repair with
margin had brought it down from 37 to 38 (doc/flow.rst section 5). The logic
bench took 11.2, twice its earlier cost, on the pipelined and dithered echo
search (10.5 standalone on an idle machine). The two-end lane ran at 4.58 to
5.01 CPU seconds a UI, 10 to 20% above the earlier runs, with the flow's two
threads beside it. The lane and model benches still make the same step runs
at each corner, about 40 CPU minutes, which is the largest saving left.
The run at 7cffbc6, with the same benches and figures, took 195.1 CPU
minutes and 29.9 minutes of wall time, the flow 19.9 of them.
