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
on a clean clone at commit 0279c8b with an empty HOME and a copy of the
shared folder beside it, on this machine (8 cores), whose sign-off ended in
SIGNOFF OPEN after 25.6 minutes of wall time. Its transistor and model
figures are those of the runs at 4cb2fe5 and 7387b27, value for value, on the
same circuits; the logic bench has since held each code to one step of the
model's best fit. A figure marked schematic comes from a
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
| eye_height | eye height at the slicer input, slow corners | >= 50 mV | slow 158.4, slow_cold 50.3 mV (met); typical 154.1 and fast 122.4 mV, where the row does not apply | schematic |
| residual_echo | residual echo, share of received swing | <= 10 % | 18.6, 26.5, 20.0, 17.8 % (not met) | schematic |
| model_agreement | model against transistors on eye height | <= 20 % | 25.4, 43.3, 281.9, 20.3 % (not met) | model against schematic |
| energy_per_bit | energy per bit, stretch | <= 3 pJ/b | 9.50, 8.96, 7.38, 10.18 pJ/b (not met, stretch) | schematic |
| rx_input_resistance | receiver input resistance | 38 to 62 ohm | 50.6, 58.4, 55.0, 45.8 ohm (met) | schematic |
| pad_return_loss | pad return loss to 1.6 GHz | <= -12 dB | -25.0, -17.1, -17.7, -24.8 dB (met) | schematic |
| pad_capacitance | pad and ESD capacitance | >= 200 fF | 272.1, 312.7, 291.0, 229.8 fF (met) | schematic |
| slicer_offset_trimmed | slicer offset after trim, worst of 30 samples | <= 10 mV | 11.3, 3.9, 6.3, 18.5 mV (not met in 3 of 120 samples) | schematic |
| slicer_trim_range | trim reach, smaller side | >= 35 mV | 45.2, 51.8, 45.7, 39.4 mV (met) | schematic |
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
| logic_failures | logic bench failures | = 0 | 134 of 1252 checks (not met; each code held to one step of the best fit, parameters of 0bd3e51) | RTL on the typical model |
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
(-0.111, -0.246, -0.012 and -0.075 UI). In that run both ends reached the
run state at every corner, slow_cold included (typical, end A: pre 7, main
33, post1 3, post2 4, post3 0, post4 2, DC-offset code -2). The residual is
set by the end's own transitions on its sampling instants, where the echo's
rising and falling edges at sum differ in shape and the replica's do not
(failure note lane-six-tap-residual). With both ends on, sum - ref moved by
-0.3 and 24.4 mV (typical), 13.2 and 35.5 (slow), -14.7 and -23.3
(slow_cold) and -5.0 and 11.4 mV (fast) at ends A and B against its idle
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
from the eye.npz of `make lane` on a clean clone at 85c882e (schematic, the
same figures at typical as the CI run named above), with the transistors'
and the model's values at the sampling instants side by side. Only `make eye-plot EYE=... RUN=...`
redraws it, from the eye.npz of the run that RUN names, which the plot's
title then carries. The model's bathtub at typical
(doc/plots/bathtub_typical.png, tools/plot_bathtub.py) comes from the
committed parameters in tests/cases/model_typical.json, which a standalone
model bench run at typical wrote on the netlists as they stand (0bd3e51),
and the logic's training trace (doc/plots/training_trace.png,
tools/plot_training.py) from case geometry_00 of the logic bench in the CI
run at c17df1b, on the parameters then committed (netlists of aa5f422),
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
Verilog (iverilog and vvp), Debian's acct package (accton and dump-acct,
which .ci/run installs where they are missing) and the sign-off command `signoff`, which judges
every locked row of signoff/winbidi.limits.toml. Only a last line of SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failure is listed in
signoff/pending. Python 3.11 with NumPy, SciPy, scikit-rf, Matplotlib,
pytest and cocotb serves the measurement code, the model, the logic bench
and the plots. Yosys (with its built-in read_slang) was used by hand to
check that the logic synthesises without latches (7,917 cells for one end).

## Run time

A whole `.ci/run` must stay within 150 CPU minutes, so that it fits a
two-core machine's 120 minutes. .ci/run switches on the kernel's process
accounting (Debian's acct package) for its run and ends by printing the CPU
seconds of every bench and corner, the faults, signoff itself and the
installation, build and pytest, from tools/run_cost.py. doc/run_time.rst
gives where the CPU went before and what each change of the benches gave.

The table below comes from the clean-clone `.ci/run` at 0279c8b with an
empty HOME, on this machine (8 cores, signoff's default of one run a core),
which ended in SIGNOFF OPEN with the figures named under Results. It took
149.7 CPU minutes and 25.6 minutes of wall time, inside the 150-minute
budget by 0.3 minutes; runs of the same benches at 4cb2fe5 and 7387b27 took
148.5 and 160.7 CPU minutes (failure note ci-cpu-budget). Wall time is each
bench's span from its first start to its last end, while the benches run
side by side. The last column is the same `.ci/run` at 6b39fc3, which took
257.0 CPU minutes and 43.3 minutes.

| Bench | Corners | ngspice runs | CPU minutes | Wall minutes | CPU minutes at 4cb2fe5 | CPU minutes at 6b39fc3 |
|---|---|---|---|---|---|---|
| lane | 4 | 16 | 93.7 | 24.2 | 94.1 | 121.2 |
| model | 4 | 12 | 37.0 | 10.1 | 37.0 | 60.7 |
| slicer (31 runs a corner) | 4 | 124 | 10.8 | 2.9 | 9.3 | 46.9 |
| logic | 1 | 0 | 5.6 | 5.6 | 5.7 | 7.4 |
| faults (three) | 4 | 8 | 1.3 | 0.5 | 1.3 | 17.2 |
| frontend | 4 | 4 | 0.2 | 0.1 | 0.2 | 2.5 |
| channel | 4 | 4 | 0.0 | 0.0 | 0.0 | 0.0 |
| installation, build and pytest | | 7 | 0.8 | | 0.7 | 0.8 |
| signoff itself | | 0 | 0.3 | | 0.3 | 0.4 |
| whole run | | 175 | 149.7 | 25.6 | 148.5 | 257.0 |

The lane bench is the longest job: at each corner it runs the model
bench's step runs, the logic's bring-up in Icarus and the two-end lane of
209 UI after 2 ns of start-up, 1,378 to 1,451 CPU seconds a corner in the
run at 0279c8b. The step runs are three ngspice processes: the slicer
ramps, a two-end session (the supply sweep and the nominal steps) and a
one-end session (the nominal and six moved-tap steps and one to three runs
at the fitted codes), 432 to 494 CPU seconds in the lane bench of the run at
4cb2fe5. The two-end lane took 874 to 952 CPU seconds there, 4.18 to 4.56
CPU seconds a UI at 3.43 to 3.59 Newton iterations a point. Every ngspice run is on one thread, and the decks run on KLU with the
trapezoidal rule at default tolerances, a 10 ps maximum step and no device
bypass, with every latch started on one side by a nodeset. A two-end circuit
holds about 2 GB, and a bench holds one at a time. signoff runs its decks
and the benches' ngspice in ngspice's HSPICE compatibility mode.

`make lane-accuracy` compares the bench's options with reltol 1e-4 (10 ps
maximum step) from the lane's start to 10 ns into the both-way window. Its
run at typical on these circuits (standalone at 4cb2fe5's netlists,
schematic, on the codes that the logic found) put them 2.20 mV apart at end
A's sampling instants and 0.46 mV at end B's, past the 2 mV bar (listed in
signoff/pending as lane_accuracy), at 447 CPU seconds for the bench's options
and 647 for reltol 1e-4; a 15 and a 20 ps maximum step gave 2.39 and
2.17 mV. The run at aa5f422, before the quiet rails, had given 1.40 mV.
`make lane-op` compares the lane deck's operating point at the bench's
options with a plain op. Its run at fast (standalone at commit aa5f422,
schematic) gave 5.975 mA for each end in both, 0.0% apart.
