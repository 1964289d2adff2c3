# winbidi

winbidi is a die-to-die lane for chiplets on an organic package, built on
SKY130 at 1.8 V. One single-ended wire carries 1.6 Gb/s NRZ in each direction
at once. Each end drives the wire with a segmented current-mode driver and
terminates it with a regulated-cascode (RGC) receiver of 50 ohm input
resistance. A six-tap replica driver (a pre-cursor, a main and four
post-cursor taps) subtracts the local transmit current at the receiver's
summing node, and two half-rate StrongARM slicers sample the far
end's data on a forwarded 800 MHz clock. Every block is a hand-written SPICE
subcircuit on the kit's devices. SystemVerilog logic calibrates the replica
and the slicers on a statistical model of the lane, and the lane bench runs
both ends as transistors through the project's own coupled channel model in
ngspice, on the codes that the logic found.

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
 echo calibration of six taps and both trims, offset calibration, margin scan
```

The block interfaces and conventions are in doc/architecture.rst, the
channel in doc/channel.rst, the crossed corners in doc/crossed_corners.rst,
and the faults found in the plan, with the runs that cover them, in
doc/design_review.rst. Design failures met on the way are kept in
doc/failures/.

## Results

The table below gives every locked row of signoff/winbidi.limits.toml with
its limit and its figure at each corner it is locked for, from one `.ci/run`
on a clean clone at commit 26505c3, beside a copy of the shared lock, on this
machine (8 cores). An earlier run at b809b41, whose circuits, benches and
model were the same, gave identical figures. A figure marked schematic comes from a transistor-level
simulation of the hand-written netlists with estimated wire loads. No block
is drawn yet, so no figure comes from an extracted layout. A figure marked
model comes from the statistical model, whose parameters that same run
measured on the schematic at the corner, and a figure marked RTL from the
logic bench in Icarus. Rows not met or not built are listed in
signoff/pending with their reasons. Corners are given in the order typical,
slow, slow_cold, fast.

| Row | What | Limit | Figure | Source |
|---|---|---|---|---|
| prbs_errors_typical | PRBS7 bit errors both ways, typical | = 0 | 0 (met) | schematic |
| prbs_bits_typical | PRBS7 bits compared each way, typical | >= 127 | 134 (met) | schematic |
| prbs_errors | PRBS7 bit errors both ways | = 0 | 0, 0, 18, 0 (not met at slow_cold) | schematic |
| prbs_bits | PRBS7 bits compared each way | >= 127 | 134 at every corner (met) | schematic |
| lane_rate | line rate each way | >= 1.6 Gb/s | 1.6 at every corner (met) | schematic |
| lane_aggressors | neighbour traces driven | >= 2 | 2 at every corner (met) | schematic |
| lane_supply_lanes | lanes on the shared package supply | >= 16 | 16 at every corner (met) | schematic |
| eye_height | eye height at the slicer input, slow corners | >= 50 mV | slow 116.1, slow_cold 36.4 mV (not met at slow_cold); typical 81.7 and fast 70.3 mV, where the row does not apply | schematic |
| residual_echo | residual echo, share of received swing | <= 10 % | 29.2, 18.1, 45.0, 48.0 % (not met) | schematic |
| model_agreement | model against transistors on eye height | <= 20 % | 111.7, 92.8, 527.8, 81.2 % (not met) | model against schematic |
| energy_per_bit | energy per bit, stretch | <= 3 pJ/b | 8.00, 7.52, 6.12, 8.56 pJ/b (not met, stretch) | schematic |
| rx_input_resistance | receiver input resistance | 38 to 62 ohm | 48.2, 57.9, 54.4, 40.9 ohm (met) | schematic |
| pad_return_loss | pad return loss to 1.6 GHz | <= -12 dB | -25.8, -17.0, -16.5, -20.0 dB (met) | schematic |
| pad_capacitance | pad and ESD capacitance | >= 200 fF | 267.9, 308.4, 287.7, 225.1 fF (met) | schematic |
| slicer_offset_trimmed | slicer offset after trim, worst of 30 samples | <= 10 mV | 11.3, 3.9, 6.3, 18.5 mV (not met in 3 of 120 samples) | schematic |
| slicer_trim_range | trim reach, smaller side | >= 35 mV | 45.2, 51.9, 45.7, 39.4 mV (met) | schematic |
| slicer_threshold_high | highest threshold | >= 90 mV | 108.4, 123.5, 110.5, 94.0 mV (met) | schematic |
| slicer_threshold_low | lowest threshold, magnitude | >= 90 mV | 111.4, 126.1, 113.1, 97.2 mV (met) | schematic |
| slicer_threshold_step | largest threshold step | <= 5 mV | 3.6, 4.1, 3.7, 3.2 mV (met) | schematic |
| slicer_threshold_monotonic | smallest threshold step | >= 0 mV | 3.3, 3.7, 3.4, 2.9 mV (met) | schematic |
| channel_loss | channel loss at 800 MHz | >= 4 dB | 4.22, 4.25, 4.24, 4.20 dB (met) | schematic (pad_esd) and ideal ladder |
| channel_next | NEXT from one neighbour at 800 MHz | >= -28 dB | -27.36, -27.43, -27.40, -27.30 dB (met) | schematic (pad_esd) and ideal ladder |
| model_eye_width | model eye width at 1e-12, 16 lanes | >= 0.45 UI | 0.110, 0.212, 0, 0 UI (not met) | model |
| model_eye_width_2g | model eye width at 2 Gb/s, stretch | >= 0.3 UI | 0 at every corner (not met, stretch) | model |
| model_rate | model line rate | >= 1.6 Gb/s | 1.6 at every corner (met) | model |
| model_lanes | lanes in the model | >= 16 | 16 at every corner (met) | model |
| model_ber | BER at which the model eye is read, log10 | <= -12 | -12 at every corner (met, an estimate) | model |
| model_supply_noise | supply noise that the model assumes | >= 60 mV pp | 60 at every corner (met) | model |
| model_random_jitter | random jitter that the model assumes | >= 4 ps rms | 4 at every corner (met) | model |
| model_slicer_noise | slicer noise that the model assumes | >= 2 mV rms | 2 at every corner (met) | model |
| logic_failures | logic bench failures | = 0 | 18 of 408 checks (not met) | RTL on the typical model |
| logic_checks | logic bench checks | >= 50 | 408 (met) | RTL on the typical model |
| logic_unknown_outputs | unknown outputs after reset | = 0 | 0 (met) | RTL |
| flow_route_violations | route violations | = 0 | not built (flow) | layout of the logic |
| flow_antenna_violations | antenna violations | = 0 | not built (flow) | layout of the logic |
| flow_setup_slack | setup slack, slow and fast | >= 0 ns | not built (flow) | layout of the logic |
| flow_hold_slack | hold slack, slow and fast | >= 0 ns | not built (flow) | layout of the logic |

A short lane run proves no low error rate: each direction compares 134 bits
at each corner. The model's BER is an estimate at 60 mV pp of supply noise on
each die, 4 ps rms of random jitter and 2 mV rms of slicer noise.

The model's eye is closed mostly by two terms. The supply term (60 mV pp on
both dies times the front end's supply gains) is 102 to 149 mV, and the
echo residual at the worst lane phase is 53 to 75 mV, against a received
swing of 269 to 394 mV (model bench, same run). The model adds its step
responses linearly, while the transistors compress the sum of echo and far
signal, so it overstates the lane's eye (model_agreement).

The lane's replica and slicer codes come from both ends' logic, run in
Icarus on the model measured at the corner. In that run the logic put the
post tap on its top code (7) at every corner, and at slow both ends ended
their bring-up in the error state with echo_post set; the lane then ran on
the codes they held. The typical eye is doc/plots/eye_typical.png, drawn
by tools/plot_eye.py from that run's eye.npz. The model's bathtub at typical
(doc/plots/bathtub_typical.png, tools/plot_bathtub.py) comes from the
committed parameters in tests/cases/model_typical.json, which a standalone
model bench run wrote on the same netlists, and the logic's training trace
(doc/plots/training_trace.png, tools/plot_training.py) from case lane_04 of
that run's logic bench, on those same committed parameters.

## Set-up

The main job runs the lane at the typical corner from a clean clone. It
measures one end in the model bench's step runs (a nominal run with the
supply step and slicer ramps, seven one-end runs with each tap moved, and one
to three runs at the fitted codes), builds the model, runs both ends' logic on
it in Icarus, runs the two-end lane on the codes found, and writes the eye
plot doc/plots/eye_typical.png. It prints each stage on the terminal as it
starts and ends with the rows met and missed. It takes about 45 CPU minutes
and about 40 minutes of wall time on an idle machine:

    make lane

The job exits 0 when every row is met, 1 when a row is missed (the figures
and the plot are still written) and 2 when the run itself failed. make
reports a non-zero exit as "Error 1" or "Error 2".

The tests (pytest, then `signoff run` on every configuration in signoff/,
then the pending list) are run by:

    make test

`.ci/run` installs the Python packages (pinned in requirements.txt) into
build/venv and calls `make test`. Other targets, outside CI, are
`make lane-accuracy`, `make lane-op`, `make lane-supply-split` (end A at
1.71 V and end B at 1.89 V), `make blocks` (the block testbenches at one
corner) and `make crossed` (the block testbenches at the crossed corners).

## Tools

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Icarus
Verilog (iverilog and vvp) and the sign-off command `signoff`, which judges
every locked row of signoff/winbidi.limits.toml. Only a last line of SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failure is listed in
signoff/pending. Python 3.11 with NumPy, SciPy, scikit-rf, Matplotlib,
pytest and cocotb serves the measurement code, the model, the logic bench
and the plots. Yosys (with its built-in read_slang) was used by hand to
check that the logic synthesises without latches (3,453 cells for one end).

## Run time

The lane bench is the longest job. At each corner it runs the model bench's
two one-end step runs (side by side), the logic's bring-up in Icarus, and
then the two-end lane of 121 ns, every ngspice run on one thread. signoff
runs the benches side by side, and the lane bench's limit is 40 minutes.
The decks run on KLU with the trapezoidal rule at default tolerances, a
10 ps maximum step and no device bypass, with every latch started on one
side by a nodeset.

The table below gives the lane bench's cost in the `.ci/run` named under
Results. The whole `.ci/run` took 36.9 minutes of wall time (13:42:32 to
14:19:26), of which the sign-off's spec check took 1677 s and its three
faults 442 s.

| Corner | Step runs, CPU s | Two-end lane, CPU s | Lane CPU s a UI | Newton iterations a point | Bench CPU s | Model bench CPU s |
|---|---|---|---|---|---|---|
| typical | 387 | 803 | 4.99 | 3.46 | 1,202 | 478 |
| slow | 377 | 756 | 4.69 | 3.39 | 1,140 | 472 |
| slow_cold | 401 | 774 | 4.81 | 3.52 | 1,188 | 484 |
| fast | 470 | 803 | 4.99 | 3.58 | 1,286 | 543 |

The two-end lane stays within the aim of 5 CPU seconds a UI at every corner
(4.69 to 4.99). The whole lane bench takes 19.0 to 21.4 CPU minutes a
corner, step runs and model loading included, so it misses the 20-minute
aim at fast by 7%. The slicer bench takes about a CPU minute a
mismatch sample, 124 runs in all. `make
lane-accuracy` compares the bench's options with reltol 1e-4 over 10 ns of
the both-way window; its run at typical before this landing's circuit
changes (standalone, schematic) put them 0.91 mV apart at the sampling
instants, within the 2 mV bar. `make lane-op` compares the lane deck's
operating point at the bench's options with a plain op; at fast before this
landing's circuit changes (standalone, schematic) each end drew 5.21 mA in
both, 0.0% apart.
