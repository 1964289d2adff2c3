# winbidi

winbidi is a die-to-die lane for chiplets on an organic package, built on
SKY130 at 1.8 V. One single-ended wire carries 1.6 Gb/s NRZ in each direction
at once. Each end drives the wire with a segmented current-mode driver and
terminates it with a regulated-cascode (RGC) receiver of 50 ohm input
resistance. A replica driver subtracts the local transmit current at the
receiver's summing node, and two half-rate StrongARM slicers sample the far
end's data on a forwarded 800 MHz clock. Every block is a hand-written SPICE
subcircuit on the kit's devices, and the lane bench runs both ends as
transistors through the project's own coupled channel model in ngspice.

```
                     clk_tx, clk_txb (local half-rate clock)
                          |
 d_even, d_odd --> [ tx_driver ] ---------------+-- [ pad_esd ] == 25 mm trace == far end
 en_tx, seg[2:0]        | txd, txdb, txd_late   |                 (two driven neighbours)
                        v                       v
 en_rep, gain[4:0] -> [ replica_driver ] -> [ rx_frontend ]  RGC, dual shunt feedback,
 post[3:0], seg[2:0]   (dummy input stage)      |   ref       inverter auxiliary amplifier
                                      sum ------+
 trim_e[4:0], thr_e[5:0] --> [ slicer (even) ] <-- clk  --> q_even
 trim_o[4:0], thr_o[5:0] --> [ slicer (odd)  ] <-- clkb --> q_odd
 clk_fwd (from far end) ---> [ clock_buffer ] --> clk, clkb
 iref ---------------------> [ bias ] --> constant-gm and mirrored currents
```

The block interfaces and conventions are in doc/architecture.rst, the
channel in doc/channel.rst, and the faults found in the plan, with the runs
that cover them, in doc/design_review.rst. Design failures met on the way
are kept in doc/failures/.

## Results

The table below gives every locked row of signoff/winbidi.limits.toml with
its limit and its figure from the sign-off run named here. A figure marked
schematic comes from a transistor-level simulation of the hand-written
netlists with estimated wire loads; no block is drawn yet, so no figure
comes from an extracted layout, and the statistical model is not built yet.
Rows not met or not built are listed in signoff/pending with their reasons.

Every figure comes from one `.ci/run` on a clean clone at commit 372c95e,
beside a copy of the shared lock, on this machine (8 cores); later commits
change only docs and the reasons in signoff/pending. The channel and lane
rows ran at all four corners. The typical eye is doc/plots/eye_typical.png,
made by tools/plot_eye.py from that run's eye.npz.

| Row | What | Limit | Figure | Source |
|---|---|---|---|---|
| prbs_errors_typical | PRBS7 bit errors both ways, typical | = 0 | 0 (met) | schematic |
| prbs_bits_typical | PRBS7 bits compared each way, typical | >= 127 | 134 (met) | schematic |
| prbs_errors | PRBS7 bit errors both ways, every corner | = 0 | typical 0, fast 0, slow 2, slow_cold 33 (not met at the slow corners) | schematic |
| prbs_bits | PRBS7 bits compared each way, every corner | >= 127 | 134 at every corner (met) | schematic |
| lane_rate | line rate each way | >= 1.6 Gb/s | 1.6 at every corner (met) | schematic |
| lane_aggressors | neighbour traces driven | >= 2 | 2 at every corner (met) | schematic |
| lane_supply_lanes | lanes on the shared package supply | >= 16 | 16 at every corner (met) | schematic |
| eye_height | eye height at the slicer input, slow corners | >= 50 mV | slow 31.1 mV, slow_cold -46.5 mV (not met); typical 105.2 and fast 76.1 mV, where the row does not apply | schematic |
| residual_echo | residual echo, share of received swing | <= 10 % | slow 24.7, typical 28.0, fast 37.5, slow_cold 41.4 % (not met) | schematic |
| model_agreement | model against transistors on eye height | <= 20 % | not built (model) | model |
| energy_per_bit | energy per bit, stretch | <= 3 pJ/b | 5.98 to 8.47 pJ/b over the corners (not met, stretch) | schematic |
| rx_input_resistance | receiver input resistance | 38 to 62 ohm | not built (frontend bench) | schematic |
| pad_return_loss | pad return loss to 1.6 GHz | <= -12 dB | not built (frontend bench) | schematic |
| pad_capacitance | pad and ESD capacitance | >= 200 fF | not built (frontend bench) | schematic |
| slicer_offset_trimmed | slicer offset after trim, 30 samples | <= 10 mV | not built (slicer bench) | schematic |
| slicer_trim_range | trim reach, smaller side | >= 35 mV | not built (slicer bench) | schematic |
| slicer_threshold_high | highest threshold | >= 90 mV | not built (slicer bench) | schematic |
| slicer_threshold_low | lowest threshold, magnitude | >= 90 mV | not built (slicer bench) | schematic |
| slicer_threshold_step | largest threshold step | <= 5 mV | not built (slicer bench) | schematic |
| slicer_threshold_monotonic | smallest threshold step | >= 0 mV | not built (slicer bench) | schematic |
| channel_loss | channel loss at 800 MHz | >= 4 dB | 4.20 to 4.25 dB over the four corners (met) | schematic (pad_esd) and ideal ladder |
| channel_next | NEXT from one neighbour at 800 MHz | >= -28 dB | -27.43 to -27.30 dB over the four corners (met) | schematic (pad_esd) and ideal ladder |
| model_eye_width | model eye width at 1e-12, 16 lanes | >= 0.45 UI | not built (model) | model |
| model_eye_width_2g | model eye width at 2 Gb/s, stretch | >= 0.3 UI | not built (model) | model |
| model_rate | model line rate | >= 1.6 Gb/s | not built (model) | model |
| model_lanes | lanes in the model | >= 16 | not built (model) | model |
| model_ber | model BER, log10 | <= -12 | not built (model) | model |
| model_supply_noise | assumed supply noise | >= 60 mV pp | not built (model) | model |
| model_random_jitter | assumed random jitter | >= 4 ps rms | not built (model) | model |
| model_slicer_noise | assumed slicer noise | >= 2 mV rms | not built (model) | model |
| logic_failures | logic bench failures | = 0 | not built (logic) | RTL |
| logic_checks | logic bench checks | >= 50 | not built (logic) | RTL |
| logic_unknown_outputs | unknown outputs after reset | = 0 | not built (logic) | RTL |
| flow_route_violations | route violations | = 0 | not built (flow) | layout of the logic |
| flow_antenna_violations | antenna violations | = 0 | not built (flow) | layout of the logic |
| flow_setup_slack | setup slack, slow and fast | >= 0 ns | not built (flow) | layout of the logic |
| flow_hold_slack | hold slack, slow and fast | >= 0 ns | not built (flow) | layout of the logic |

## Set-up

The main job runs the lane at the typical corner from a clean clone, prints
the bits compared and the errors in each direction, and writes the eye plot
doc/plots/eye_typical.png. It takes about 18 CPU minutes, 6 of them in three
step runs side by side and 12 in the two-end lane on one core:

    make lane

The tests (pytest, then `signoff run` on every configuration in signoff/,
then the pending list) are run by:

    make test

`.ci/run` installs the Python packages (pinned in requirements.txt) into
build/venv and calls `make test`.

## Tools

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT and the
sign-off command `signoff`, which judges every locked row of
signoff/winbidi.limits.toml. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is listed in signoff/pending. Python
3.11 with NumPy, SciPy, scikit-rf, Matplotlib and pytest serves the
measurement code, the channel model and the plots.

## Run time

The lane bench is the longest job. Each corner runs three one-end step runs
(15.75 ns each, side by side) that set the clock timing and the replica
codes, and then the two-end lane of 121 ns, every ngspice run on one thread.
signoff runs the four corners side by side, and the bench's limit is 40
minutes. The decks run on KLU with the trapezoidal rule at default
tolerances, a 10 ps maximum step and no device bypass, with every latch
started on one side by a nodeset (failure notes "Latches started at their
metastable points" and "Device bypass found a false operating point at the
fast corner"). The pad diodes are the kit's ESD diode cells: the plain
p+/n-well cell's rounding noise made the Newton failures that kept earlier
lane runs at 10 to 25 iterations a point (failure note "Rounding noise of
the p+/n-well diode stalled every lane run").

The table below gives the lane bench's cost in the `.ci/run` named under
Results (commit 372c95e). The whole `.ci/run` took 16.5 minutes of wall time
(09:21:27 to 09:37:58), of which the sign-off's spec check took 937 s.

| Corner | Step runs, CPU s | Two-end lane, CPU s | Lane CPU s a UI | Newton iterations a point | Breakpoints a UI | Bench CPU s |
|---|---|---|---|---|---|---|
| typical | 327 | 737 | 4.58 | 3.49 | 11.8 | 1,063 |
| slow | 334 | 724 | 4.50 | 3.36 | 11.8 | 1,058 |
| slow_cold | 332 | 740 | 4.60 | 3.42 | 11.8 | 1,072 |
| fast | 364 | 752 | 4.67 | 3.62 | 11.8 | 1,116 |

The aim of 5 CPU seconds a UI and 20 CPU minutes for the bench at one corner
is met at every corner. `make lane-accuracy` compares the bench's options
with reltol 1e-4 over 10 ns of the both-way window; its run at typical
(standalone, schematic) put them 0.91 mV apart at the sampling instants,
within the 2 mV bar (failure note "Lane options 4.4 mV from the reltol 1e-4
reference", second attempt). `make lane-op` compares
the lane deck's operating point at the bench's options with a plain op; at
fast (standalone, schematic) each end drew 5.21 mA in both, 0.0% apart. The
behavioural lane (`make behavioural`) takes about two minutes.
