# winbidi

winbidi is a die-to-die lane for chiplets on an organic package, built on
SKY130 at 1.8 V. One single-ended wire carries 1.6 Gb/s NRZ in each direction
at once. Each end drives the wire with a segmented current-mode driver and
terminates it in a regulated-cascode (RGC) receiver of 50 ohm. A six-tap
replica driver (a pre-cursor, a main and four post-cursor taps) subtracts the
local transmit current at the receiver's summing node, and two half-rate
StrongARM slicers sample the far end's data on a forwarded 800 MHz clock.
Every block is a hand-written SPICE subcircuit on the kit's devices. The front
end is drawn by a gdstk script, passes the kit's DRC and LVS, and its
extraction stands in for its schematic in every bench. SystemVerilog logic
calibrates the replica, the front end's DC offset and the slicers on a
statistical model of the lane, and the lane bench runs both ends as
transistors through the project's coupled channel model in ngspice, on the
codes that the logic found. The datasheet is doc/datasheet.rst.

```
                     clk_tx, clk_txb (local half-rate clock)
                          |
 d_even, d_odd --> [ tx_driver ] ---------------+-- [ pad_esd ] == 25 mm trace == far end
 en, seg[2:0]           | txd_next, txd, txdb,  |                 (two driven neighbours)
                        | txd_late1-4, and one  |
                        | enable for each line  |
                        v                       v
 gain[4:0], coarse -> [ replica_driver ] -> [ rx_frontend ]  RGC, dual shunt feedback,
 pre, post1 to post4   (six-tap FIR through     |   ref       inverter auxiliary amplifier
 seg[2:0]               a dummy input stage)    |
                                      sum ------+
 trim_e[4:0], thr_e[5:0] --> [ slicer (even) ] <-- clk  --> q_even
 trim_o[4:0], thr_o[5:0] --> [ slicer (odd)  ] <-- clkb --> q_odd
 clk_fwd (from far end) ---> [ clock_buffer ] --> clk, clkb
 iref ---------------------> [ bias ] --> constant-gm and mirrored currents

 rtl/ (per end): PRBS7 generator and checker, sequencer, registers,
 DC-offset search, echo calibration of six taps and both trims, offset
 calibration, margin scan
```

## Results

The table below gives every locked row of signoff/winbidi.limits.toml and
signoff/rx_frontend.limits.toml with its limit and its figure at each corner
it is locked for, and the project's own row slicer_offset_tail of
signoff/winbidi.toml. Every figure comes from one `.ci/run` on a clean clone
at commit 1e5f10c with an empty HOME and a copy of the shared folder beside
it, on this machine (8 cores), whose sign-off ended in SIGNOFF PASS for
signoff/rx_frontend.toml and SIGNOFF OPEN for signoff/winbidi.toml after 33.3
minutes of wall time. A figure marked "schematic with the extracted front end"
comes from a transistor-level simulation in which rx_frontend is its merged
Magic extraction (doc/layout.rst section 4) and the other six blocks are
hand-written netlists with estimated wire loads between blocks. signoff's own
table names these rows "on the schematic", since six of the seven blocks are
schematics. A figure marked model comes from the statistical model, whose
parameters that same run measured on those netlists at the corner, and a
figure marked RTL from the logic bench in Icarus. Rows not met or not built
are listed in signoff/pending with their reasons. Corners are given in the
order typical, slow, slow_cold, fast.

| Row | What | Limit | Figure | Source |
|---|---|---|---|---|
| prbs_errors_typical | PRBS7 bit errors both ways, typical | = 0 | 0 (met) | schematic with the extracted front end |
| prbs_bits_typical | PRBS7 bits compared each way, typical | >= 127 | 133 (met) | schematic with the extracted front end |
| prbs_errors | PRBS7 bit errors both ways | = 0 | 0 at every corner (met) | schematic with the extracted front end |
| prbs_bits | PRBS7 bits compared each way | >= 127 | 133 at every corner (met) | schematic with the extracted front end |
| lane_rate | line rate each way | >= 1.6 Gb/s | 1.6 at every corner (met) | schematic with the extracted front end |
| lane_aggressors | neighbour traces driven | >= 2 | 2 at every corner (met) | schematic with the extracted front end |
| lane_supply_lanes | lanes on the shared package supply | >= 16 | 16 at every corner (met) | schematic with the extracted front end |
| eye_height | eye height at the slicer input, slow corners | >= 50 mV | slow 119.0 and slow_cold 109.8 mV (met), with typical 124.4 and fast 103.6 mV outside the row | schematic with the extracted front end |
| residual_echo | residual echo, share of received swing | <= 10 % | 19.3, 22.4, 24.7, 21.0 % (not met) | schematic with the extracted front end |
| model_agreement | model against transistors on eye height | <= 20 % | 13.9, 31.1, 32.7, 13.1 % (not met at slow and slow_cold) | model against schematic with the extracted front end |
| energy_per_bit | energy per bit, stretch | <= 3 pJ/b | 10.09, 9.48, 7.80, 10.79 pJ/b (not met, stretch) | schematic with the extracted front end |
| rx_input_resistance | receiver input resistance (both configurations) | 38 to 62 ohm | 49.5, 57.5, 54.0, 44.3 ohm (met) | frontend bench, extracted front end |
| pad_return_loss | pad return loss to 1.6 GHz | <= -12 dB | -28.2, -17.6, -18.5, -22.8 dB (met) | frontend bench, extracted front end |
| pad_capacitance | pad and ESD capacitance | >= 200 fF | 272.2, 312.8, 291.1, 229.9 fF (met) | schematic (pad_esd) |
| slicer_offset_trimmed | slicer offset after trim, worst of 30 samples | <= 10 mV | 3.7, 4.9, 5.7, 2.5 mV (met) | schematic |
| slicer_trim_range | trim reach, smaller side | >= 35 mV | 57.1, 64.6, 58.8, 49.6 mV (met) | schematic |
| slicer_threshold_high | highest threshold | >= 90 mV | 109.6, 123.6, 112.7, 95.0 mV (met) | schematic |
| slicer_threshold_low | lowest threshold, magnitude | >= 90 mV | 109.2, 116.6, 113.3, 97.8 mV (met) | schematic |
| slicer_threshold_step | largest threshold step | <= 5 mV | 3.7, 4.1, 3.8, 3.2 mV (met) | schematic |
| slicer_threshold_monotonic | smallest threshold step | >= 0 mV | 3.2, 3.2, 3.3, 2.9 mV (met) | schematic |
| slicer_offset_tail | slicer offset after trim, tail sample replayed (project's row) | <= 10 mV | 3.5, 2.1, 0.1, 0.1 mV (met) | schematic |
| channel_loss | channel loss at 800 MHz | >= 4 dB | 4.22, 4.25, 4.24, 4.20 dB (met) | schematic (pad_esd) and ideal ladder |
| channel_next | NEXT from one neighbour at 800 MHz | >= -28 dB | -27.36, -27.43, -27.40, -27.30 dB (met) | schematic (pad_esd) and ideal ladder |
| model_eye_width | model eye width at 1e-12, 16 lanes | >= 0.45 UI | 0.083, 0.087, 0.092, 0 UI (not met) | model |
| model_eye_width_2g | model eye width at 2 Gb/s, stretch | >= 0.3 UI | 0 at every corner (not met, stretch) | model |
| model_rate | model line rate | >= 1.6 Gb/s | 1.6 at every corner (met) | model |
| model_lanes | lanes in the model | >= 16 | 16 at every corner (met) | model |
| model_ber | BER at which the model eye is read, log10 | <= -12 | -12 at every corner (met, an estimate) | model |
| model_supply_noise | supply noise that the model assumes | >= 60 mV pp | 60 at every corner (met) | model |
| model_random_jitter | random jitter that the model assumes | >= 4 ps rms | 4 at every corner (met) | model |
| model_slicer_noise | slicer noise that the model assumes | >= 2 mV rms | 2 at every corner (met) | model |
| logic_failures | logic bench failures | = 0 | 50 of 1252 checks (not met, each code held to one step of the best fit, parameters of 0bd3e51) | RTL on the typical model |
| logic_checks | logic bench checks | >= 50 | 1252 (met) | RTL on the typical model |
| logic_unknown_outputs | unknown outputs after reset | = 0 | 0 (met) | RTL |
| flow_route_violations | route violations | = 0 | 0 (met) | layout of the logic, stock flow |
| flow_antenna_violations | antenna violations | = 0 | 0 (met) | layout of the logic, stock flow |
| flow_setup_slack | setup slack, slow and fast | >= 0 ns | +0.279 ns (met) | layout of the logic, stock flow |
| flow_hold_slack | hold slack, slow and fast | >= 0 ns | +0.090 ns (met) | layout of the logic, stock flow |

signoff/rx_frontend.toml also holds the drawn block to the kit's DRC
(KLayout's deck and Magic's rules, no violation), to LVS (131 devices and 14
ports match after parallel devices are merged) and to its extraction (3,559 fF
of wiring), and its layout fault is caught by LVS. The block is 368.9 by 297.3
um (109,672 um2), 73.8% of it the quiet rails' capacitors, so the 16 front
ends of one die of a 16-lane macro take about 1.75 mm2 (doc/layout.rst section
3). The input sink was raised from 24 to 32 units of ib, with the sum load and
reference string at 345 ohm, after the extracted lane made 3 errors at
slow_cold (failure note lane-extracted-slow-cold).

The slicer bench runs at the front end's idle level of sum at each corner,
and slicer_offset_tail replays one tail sample of the kit's mismatch model on
the nominal slicer (tests/cases/slicer_tail_sample.spice), whose untrimmed
offset is -40.5, -38.7, -51.3 and -42.3 mV in that run (failure note
slicer-tail-offset).

A short lane run proves no low error rate: each direction compares 133 bits at
every corner. The eye heights assume the lane testbench's package, with an
ideal ground (doc/datasheet.rst section 1.3). The model's BER is an estimate
at 60 mV pp of supply noise on each die, 4 ps rms of random jitter and 2 mV
rms of slicer noise.

The replica is a six-tap FIR trained by the logic on the model, each end at
its own lane phase: end A at 0 (its own transitions on its sampling instants)
and end B at the phase that the forwarded clocks then give it (-0.088, -0.173,
+0.026 and -0.071 UI). In that run both ends reached the run state at every
corner (typical, end A: pre 8, main 30, post1 3, post2 3, post3 0, post4 2,
DC-offset code -2), and the DC-offset search found codes of -2 to 1 at both
ends. The residual is set by the end's own transitions on its sampling
instants, where the echo's rising and falling edges at sum differ in shape and
the replica's do not (failure note lane-six-tap-residual). With both ends on,
sum - ref moved by -2.6 and 13.4 mV (typical), -3.1 and 22.2 mV (slow), -11.9
and -28.4 mV (slow_cold), -4.8 and 10.0 mV (fast) at ends A and B against its
idle level. With the echo removed the model gives 0.558, 0.556, 0.469 and
0.540 UI, so the echo residual holds the model's width (failure note
model-eye-width). doc/datasheet.rst gives every block figure, the model's
terms and the codes at each corner.

The plots named here come from the clean-clone CI run at 4462db3 unless named
otherwise, and doc/datasheet.rst carries each with its caption.
doc/plots/eye_typical.png and doc/plots/eye_slow.png show the slicer-input
eyes of the lane bench at typical and slow (schematic with the extracted front
end), with the transistors' and the model's values at the sampling instants
side by side. doc/plots/bathtub_corners.png shows the model's bathtubs at
every corner on the parameters that the model bench measured.
doc/plots/training_trace.png (case geometry_00) and doc/plots/margin_scan.png
come from the logic bench, RTL on the typical model. doc/plots/channel.png is
the scikit-rf model of the channel, with no simulator run, and
doc/plots/rx_frontend_layout.png is the drawn front end, plotted by
`make layout-plot` at commit d556a0d.

## Set-up

Every target first draws the front end and extracts it (`make layout`, about
20 seconds). The main job runs the lane at the typical corner from a clean
clone: the model bench's step runs, the logic's bring-up on the model in
Icarus and the two-end lane on the codes found. It prints each stage as it
starts, ends with the rows met and missed, writes the eye plot
build/eye_typical.png and leaves the committed files as they were. It takes
about 25 CPU minutes and exits 0 when every row is met, 1 when a row is missed
and 2 when the run itself failed:

    make lane

The tests (pytest, then `signoff run` on every configuration in signoff/, then
the pending list) are run by the command below, which `.ci/run` calls after it
installs the Python packages pinned in requirements.txt into build/venv:

    make test

Other targets, outside CI, are `make layout-plot`, `make plots` (the plots of
doc/plots from a named run), `make lane-accuracy`, `make lane-op`, `make
lane-supply-split` (end A at 1.71 V and end B at 1.89 V), `make blocks` (the
block testbenches at one corner) and `make crossed` (the block testbenches at
the crossed corners).

## Tools

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Icarus Verilog
(iverilog and vvp), Debian's acct package (accton and dump-acct, which .ci/run
installs where they are missing) and the sign-off command `signoff`, which
judges every locked row of signoff/winbidi.limits.toml and
signoff/rx_frontend.limits.toml and, for the drawn front end, runs the kit's
KLayout DRC deck, Magic's rules, Magic's extraction and netgen's LVS (Magic,
netgen and KLayout come with the machine). Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure is listed in
signoff/pending. Python 3.11 with NumPy, SciPy, scikit-rf, Matplotlib, pytest,
cocotb and gdstk serves the measurement code, the model, the logic bench, the
layout script and the plots; the layout script reads the kit's inv_1, nor2_1
and tap cells from the sky130_fd_sc_hd GDS under $PDK_ROOT. The logic goes through the stock OpenROAD flow in $FLOW_HOME (sky130hd, with
Yosys's built-in read_slang) by flow/run.py; `make flow` runs it in
build/flow and `make flow-plot RUN=...` draws its routed layout
(doc/flow.rst).

## Run time

A whole `.ci/run` must stay within 180 CPU minutes, with the drawn front end's
analog configuration and the logic's flow in it, so that it fits a two-core
machine's 120 minutes with room for the run-to-run spread. .ci/run switches on
the kernel's process accounting (Debian's acct package) for its run and ends
by printing the CPU seconds of every bench and corner, the faults, signoff
itself and the installation, build and pytest, from tools/run_cost.py.
doc/run_time.rst gives where the CPU went before and what each change of the
benches gave.

The table below comes from the clean-clone `.ci/run` at de4bde2 with an empty
HOME, on this machine (8 cores, signoff's default of one run a core), which
ended in SIGNOFF PASS for signoff/rx_frontend.toml and SIGNOFF OPEN for
signoff/winbidi.toml with the same figure for every row as the run at 1e5f10c
that the results table names (the commits since changed documents alone). It
took 204.2 CPU minutes and 32.3 minutes of wall time, past the 180-minute
budget (listed in signoff/pending as ci_cpu_budget). Wall time is each
bench's span from its first start to its last end, while the benches run side
by side. The last column is the clean-clone run at 1431ada, with the same
benches, which took 170.7 CPU minutes and 26.6 minutes.

| Bench | Corners | ngspice runs | CPU minutes | Wall minutes | CPU minutes at 1431ada |
|---|---|---|---|---|---|
| lane | 4 | 16 | 112.7 | 30.1 | 93.1 |
| model | 4 | 12 | 46.8 | 13.5 | 37.6 |
| flow (one run, two threads) | 1 | 0 | 21.4 | 12.0 | 19.0 |
| logic | 1 | 0 | 10.3 | 10.3 | 9.0 |
| slicer (31 runs a corner) | 4 | 124 | 8.6 | 2.3 | 8.2 |
| faults (slicer_threshold_msb_swapped, frontend_termination_finger and logic_trim_reset in winbidi.toml, the layout fault layout_termination_open in rx_frontend.toml, caught by LVS) | 4 | 8 | 2.0 | 31.1 | 1.6 |
| frontend (both configurations) | 4 | 8 | 0.4 | 0.5 | 0.4 |
| channel | 4 | 4 | 0.0 | 0.0 | 0.0 |
| installation, build (with the layout and its extraction) and pytest | | 10 | 0.7 | 32.3 | 0.7 |
| signoff itself (with rx_frontend's DRC, LVS and extraction) | | 0 | 1.2 | 32.3 | 1.0 |
| whole run | | 182 | 204.2 | 32.3 | 170.7 |

Three clean-clone runs of the same decks and seeds, with the same figures,
took 217.4 (1e5f10c), 170.7 (1431ada) and 204.2 CPU minutes (de4bde2), so the
difference lies in how fast the machine ran them: the two-end lane took 4.57
to 4.84, 3.95 to 4.14 and 4.60 to 4.86 CPU seconds a UI in those runs
(lane_cpu_seconds_per_ui in the lane bench's log). What else ran on the
machine during them was not recorded. The budget is met in one run of the
three and is not held from run to run. The flow costs 19.0 to 23.0 CPU
minutes against the 10 of its line (doc/flow.rst section 5), and the logic
bench took 9.0 to 10.3 CPU minutes in the three runs against 5.3 at d556a0d,
since the pipelined and dithered echo search; where in the bench its time
goes was not measured. The lane and model benches both make the same step
runs at each corner, about 40 CPU minutes of the lane's line at 1e5f10c, and
sharing them needs an order between signoff's benches that the configuration
can't give. The drawn front end's analog configuration (DRC in KLayout and
Magic, LVS, extraction, the frontend bench and the layout fault) is counted
under signoff itself, frontend and faults, within the 5 minutes of its line.

The lane bench is the longest job: at each corner it runs the model bench's
step runs, the logic's bring-up in Icarus and the two-end lane of 209 UI after
2 ns of start-up, 1,415 to 1,583 CPU seconds a corner in the run at d556a0d
(1,378 to 1,451 at 0279c8b). The step runs are three ngspice processes: the
slicer ramps, a two-end session (the supply sweep and the nominal steps) and a
one-end session (the nominal and six moved-tap steps and one to three runs at
the fitted codes), 464 to 590 CPU seconds there. The two-end lane on the
extracted front end took 933 to 977 CPU seconds, 4.46 to 4.67 CPU seconds a UI
(lane_cpu_seconds_per_ui in the lane bench's log), against 874 to 952 CPU
seconds and 4.18 to 4.56 a UI on the schematic at 4cb2fe5. The merged
extraction holds 141 instances for 567 drawn devices; unmerged, each finger
would cost the lane about as much as a transistor. Every ngspice run is on one
thread, and the decks run on KLU with the trapezoidal rule at default
tolerances, a 10 ps maximum step and no device bypass, with every latch
started on one side by a nodeset. A two-end circuit holds about 2 GB, and a
bench holds one at a time. signoff runs its decks and the benches' ngspice in
ngspice's HSPICE compatibility mode.

`make lane-accuracy` compares the bench's options with reltol 1e-4 (10 ps
maximum step) from the lane's start to 10 ns into the both-way window. It runs
standalone, on the schematic netlists, and has not been run on the extracted
front end. Its run at typical (standalone at 4cb2fe5's netlists, schematic, on
the codes that the logic found) put them 2.20 mV apart at end A's sampling
instants and 0.46 mV at end B's, past the 2 mV bar (listed in signoff/pending
as lane_accuracy), at 447 CPU seconds for the bench's options and 647 for
reltol 1e-4; a 15 and a 20 ps maximum step gave 2.39 and 2.17 mV. The run at
aa5f422, before the quiet rails, had given 1.40 mV. `make lane-op` compares
the lane deck's operating point at the bench's options with a plain op. Its
run at fast (standalone at commit aa5f422, schematic) gave 5.975 mA for each
end in both, 0.0% apart.

## Documents

The project's documents are listed below.

| Document | Contents |
|---|---|
| doc/datasheet.rst | the datasheet: operation, blocks, channel, calibration and registers, model, layout, review |
| doc/architecture.rst | the working plan and the block interfaces |
| doc/channel.rst | the 25 mm coupled channel |
| doc/layout.rst | the drawn front end, its checks and extraction |
| doc/flow.rst | the logic's physical flow |
| doc/crossed_corners.rst | block results at the crossed corners |
| doc/model_cases.rst | swing-code and temperature cases of the replica |
| doc/run_time.rst | where the CPU of a CI run goes |
| doc/design_review.rst | faults found in the plan and the runs that cover them |
| doc/failures/ | design failures met on the way, one note each |
