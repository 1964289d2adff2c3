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
its limit and its figure from the sign-off run named under the table. A
figure marked schematic comes from a transistor-level simulation of the
hand-written netlists with estimated wire loads; no block is drawn yet, so
no figure comes from an extracted layout, and the statistical model is not
built yet. Rows not met or not built are listed in signoff/pending with
their reasons.

RESULTS-TABLE

## Set-up

The main job runs the lane at the typical corner from a clean clone, prints
the bits compared and the errors in each direction, and writes the eye plot
doc/plots/eye_typical.png:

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

RUN-TIME
