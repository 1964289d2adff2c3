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
 DC-offset search, echo calibration of six taps and both trims, offset
 calibration, margin scan
```

The block interfaces and conventions are in doc/architecture.rst, the
channel in doc/channel.rst, the crossed corners in doc/crossed_corners.rst,
the swing-code and temperature cases of the replica in doc/model_cases.rst,
and the faults found in the plan, with the runs that cover them, in
doc/design_review.rst. Design failures met on the way are kept in
doc/failures/.

## Results

The table below gives every locked row of signoff/winbidi.limits.toml with
its limit and its figure at each corner it is locked for, from one `.ci/run`
on a clean clone at commit c8235d4 with an empty HOME, on this machine (8
cores), which ended in SIGNOFF OPEN (41.6 minutes of wall time). No copy of
the shared lock stood beside that clone, so its lock check was not
applicable; `signoff lock` passed in the working checkout. The run before it,
at def721b, gave the same figures and ended in SIGNOFF FAIL only because
eye_height was met at slow_cold (50.5 mV) while signoff/pending still listed
it. A figure marked schematic comes from a
transistor-level simulation of the hand-written netlists with estimated
wire loads. No block is drawn yet, so no figure comes from an extracted
layout. A figure marked model comes from the statistical model, whose
parameters that same run measured on the schematic at the corner, and a
figure marked RTL from the logic bench in Icarus. Rows not met or not built
are listed in signoff/pending with their reasons. Corners are given in the
order typical, slow, slow_cold, fast.

| Row | What | Limit | Figure | Source |
|---|---|---|---|---|
| prbs_errors_typical | PRBS7 bit errors both ways, typical | = 0 | 0 (met) | schematic |
| prbs_bits_typical | PRBS7 bits compared each way, typical | >= 127 | 133 (met) | schematic |
| prbs_errors | PRBS7 bit errors both ways | = 0 | 0 at every corner (met) | schematic |
| prbs_bits | PRBS7 bits compared each way | >= 127 | 133 at every corner (met) | schematic |
| lane_rate | line rate each way | >= 1.6 Gb/s | 1.6 at every corner (met) | schematic |
| lane_aggressors | neighbour traces driven | >= 2 | 2 at every corner (met) | schematic |
| lane_supply_lanes | lanes on the shared package supply | >= 16 | 16 at every corner (met) | schematic |
| eye_height | eye height at the slicer input, slow corners | >= 50 mV | slow 152.9, slow_cold 50.5 mV (met); typical 145.6 and fast 126.2 mV, where the row does not apply | schematic |
| residual_echo | residual echo, share of received swing | <= 10 % | 17.5, 27.1, 19.1, 17.0 % (not met) | schematic |
| model_agreement | model against transistors on eye height | <= 20 % | 25.6, 49.1, 280.2, 24.5 % (not met) | model against schematic |
| energy_per_bit | energy per bit, stretch | <= 3 pJ/b | 9.50, 8.95, 7.38, 10.18 pJ/b (not met, stretch) | schematic |
| rx_input_resistance | receiver input resistance | 38 to 62 ohm | 50.6, 58.4, 55.0, 45.8 ohm (met) | schematic |
| pad_return_loss | pad return loss to 1.6 GHz | <= -12 dB | -25.0, -17.1, -17.7, -24.8 dB (met) | schematic |
| pad_capacitance | pad and ESD capacitance | >= 200 fF | 272.1, 312.7, 291.0, 229.8 fF (met) | schematic |
| slicer_offset_trimmed | slicer offset after trim, worst of 30 samples | <= 10 mV | 11.3, 3.9, 6.3, 18.5 mV (not met in 3 of 120 samples) | schematic |
| slicer_trim_range | trim reach, smaller side | >= 35 mV | 45.2, 51.9, 45.7, 39.4 mV (met) | schematic |
| slicer_threshold_high | highest threshold | >= 90 mV | 108.4, 123.5, 110.5, 94.0 mV (met) | schematic |
| slicer_threshold_low | lowest threshold, magnitude | >= 90 mV | 111.4, 126.1, 113.1, 97.2 mV (met) | schematic |
| slicer_threshold_step | largest threshold step | <= 5 mV | 3.6, 4.1, 3.7, 3.2 mV (met) | schematic |
| slicer_threshold_monotonic | smallest threshold step | >= 0 mV | 3.3, 3.7, 3.4, 2.9 mV (met) | schematic |
| channel_loss | channel loss at 800 MHz | >= 4 dB | 4.22, 4.25, 4.24, 4.20 dB (met) | schematic (pad_esd) and ideal ladder |
| channel_next | NEXT from one neighbour at 800 MHz | >= -28 dB | -27.36, -27.43, -27.40, -27.30 dB (met) | schematic (pad_esd) and ideal ladder |
| model_eye_width | model eye width at 1e-12, 16 lanes | >= 0.45 UI | 0.100, 0.077, 0.117, 0 UI (not met) | model |
| model_eye_width_2g | model eye width at 2 Gb/s, stretch | >= 0.3 UI | 0 at every corner (not met, stretch) | model |
| model_rate | model line rate | >= 1.6 Gb/s | 1.6 at every corner (met) | model |
| model_lanes | lanes in the model | >= 16 | 16 at every corner (met) | model |
| model_ber | BER at which the model eye is read, log10 | <= -12 | -12 at every corner (met, an estimate) | model |
| model_supply_noise | supply noise that the model assumes | >= 60 mV pp | 60 at every corner (met) | model |
| model_random_jitter | random jitter that the model assumes | >= 4 ps rms | 4 at every corner (met) | model |
| model_slicer_noise | slicer noise that the model assumes | >= 2 mV rms | 2 at every corner (met) | model |
| logic_failures | logic bench failures | = 0 | 56 of 1252 checks (not met) | RTL on the typical model |
| logic_checks | logic bench checks | >= 50 | 1252 (met) | RTL on the typical model |
| logic_unknown_outputs | unknown outputs after reset | = 0 | 0 (met) | RTL |
| flow_route_violations | route violations | = 0 | not built (flow) | layout of the logic |
| flow_antenna_violations | antenna violations | = 0 | not built (flow) | layout of the logic |
| flow_setup_slack | setup slack, slow and fast | >= 0 ns | not built (flow) | layout of the logic |
| flow_hold_slack | hold slack, slow and fast | >= 0 ns | not built (flow) | layout of the logic |

A short lane run proves no low error rate: each direction compares 133 bits
at each corner. The model's BER is an estimate at 60 mV pp of supply noise on
each die, 4 ps rms of random jitter and 2 mV rms of slicer noise.

The replica is a six-tap FIR trained by the logic on the model, each end at
its own lane phase: end A at 0 (its own transitions on its sampling
instants) and end B at the phase that the forwarded clocks then give it
(-0.111, -0.246, -0.013 and -0.075 UI). In that run both ends reached the
run state at every corner, slow_cold included (typical, end A: pre 6, main
33, post1 3, post2 4, post3 1, post4 2, DC-offset code -2). The residual is
set by the end's own transitions on its sampling instants, where the echo's
rising and falling edges at sum differ in shape and the replica's do not
(failure note lane-six-tap-residual). With both ends on, sum - ref moved by
1.2 and 24.7 mV (typical), 11.2 and 34.5 (slow), -15.1 and -24.0
(slow_cold) and -5.1 and 12.4 mV (fast) at ends A and B against its idle
level.

The front end and the replica's dummy stage run from quiet RC rails
(doc/architecture.rst section 7), and the model takes the peak of an ac
sweep of both ends against either die's supply: 0.26, 0.33, 0.32 and 0.30
V/V against the end's own supply and 0.13, 0.17, 0.16 and 0.11 V/V against
the far die's (model bench, same run), against 0.95 and 0.99 V/V at typical
in the same sweep before the rails (standalone, schematic). The supply term of the model's eye fell to 23 to 30 mV.
The eye at its worst lane phase is now held by the intersymbol interference
(68 to 125 mV), the echo residual (44 to 87 mV) and the crosstalk against a
received swing of 225 to 352 mV (failure note model-eye-width). The DC-offset
loop found codes of -2 to 0 at both ends.

The typical eye is doc/plots/eye_typical.png, drawn by tools/plot_eye.py
from the eye.npz of the CI run at c17df1b, before the quiet rails, and not
redrawn since, with the transistors' and the model's values at the
sampling instants side by side. Only `make eye-plot EYE=... RUN=...`
redraws it, from the eye.npz of the run that RUN names, which the plot's
title then carries. The model's bathtub at typical
(doc/plots/bathtub_typical.png, tools/plot_bathtub.py) comes from the
committed parameters in tests/cases/model_typical.json, which a standalone
model bench run wrote on the netlists of aa5f422, before the quiet rails,
and the logic's training trace (doc/plots/training_trace.png,
tools/plot_training.py) from case geometry_00 of the logic bench in the CI
run at c17df1b, on those same committed parameters,
which trains each end at its own phase as the lane does.

## Set-up

The main job runs the lane at the typical corner from a clean clone. It
measures the blocks in the model bench's step runs (the slicer ramps, a
two-end session with the supply sweep and the nominal steps, and a one-end
session with each tap moved and one to three runs at the fitted codes),
builds the model, runs both ends' logic on it in Icarus, runs the two-end
lane on the codes found, and writes the eye plot build/eye_typical.png,
leaving the committed files as they were. It prints each stage on the
terminal as it starts and ends with the rows met and missed. It takes about
25 CPU minutes and about 25 minutes of wall time on an idle machine:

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
check that the logic synthesises without latches (7,917 cells for one end).

## Run time

The lane bench is the longest job. At each corner it runs the model bench
(a nominal step run with the supply step and slicer ramps, an ac sweep of
both ends against each supply, seven one-end step runs with the far receiver as its Thevenin equivalent, and one to three
step runs at the fitted codes, two ngspice runs at a time), the logic's
bring-up in Icarus, and then the two-end lane of 209 UI after 2 ns of
start-up, every ngspice run on one thread. signoff runs the benches side by
side, and the lane bench's limit is 100 minutes. The decks run on KLU with
the trapezoidal rule at default tolerances, a 10 ps maximum step and no
device bypass, with every latch started on one side by a nodeset. Each
ngspice run of a two-end circuit holds about 2 GB.

The table below gives the lane bench's cost in the `.ci/run` at def721b
named under Results. That run took 54.0 minutes of wall time, of which the
sign-off's spec check took 2646 s and its three faults 534 s, while two other
ngspice runs of a slicer study shared the machine. The run at c8235d4 took
41.6 minutes (spec 1968 s, faults 480 s) against an aim of 30 minutes. The lane of 209 UI stays at 4.8 to 5.1 CPU seconds a UI
with the quiet rails' capacitors, against 4.0 to 4.3 before.

| Corner | Step runs, CPU s | Two-end lane, CPU s | Lane CPU s a UI | Newton iterations a point | Bench CPU s | Model bench CPU s |
|---|---|---|---|---|---|---|
| typical | 824 | 1,053 | 5.04 | 3.55 | 1,896 | 1,020 |
| slow | 968 | 997 | 4.77 | 3.46 | 1,989 | 1,110 |
| slow_cold | 815 | 1,068 | 5.11 | 3.40 | 1,905 | 982 |
| fast | 914 | 1,020 | 4.88 | 3.56 | 1,957 | 1,080 |

The two-end lane stays within the aim of 6 CPU seconds a UI at every corner
(4.03 to 4.29). The whole lane bench takes 25.0 to 27.5 CPU minutes a
corner, model loading included, against an aim of 20. The same benches run
by `signoff sim` at each corner on a less loaded machine (commit aa5f422,
the same netlists) took 3.43 to 3.80 CPU seconds a UI and 22.4 to 25.2 CPU
minutes a corner, so part of the cost in CI is the load of the benches run
side by side. The kit's subcircuit and parameter expansion, which grows
with the device count, costs about 110 CPU seconds for each step circuit of
two ends before its first time point (failure note
model-bench-packed-runs). The slicer bench takes about a CPU minute a
mismatch sample, 124 runs in all.

`make lane-accuracy` compares the bench's options with reltol 1e-4 from the
lane's start to 10 ns into the both-way window. Its run at typical on these
circuits (standalone at commit aa5f422, schematic, on the codes that the
logic found) put them 1.40 mV apart at end A's sampling instants and 0.84 mV
at end B's, within the 2 mV bar, at 343 CPU seconds for the bench's options
and 477 for reltol 1e-4. `make lane-op` compares the lane deck's operating
point at the bench's options with a plain op. Its run at fast on these
circuits (standalone at commit aa5f422, schematic) gave 5.975 mA for each
end in both, 0.0% apart.
