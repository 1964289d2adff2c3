.. ==============================================================================
.. crossed_corners.rst      block results at crossed corners
.. ==============================================================================

===============
Crossed corners
===============

1. Corners
==========

The locked corners pair ss transistors with 1.71 V and high resistor and
capacitor values, and ff transistors with 1.89 V, -40 °C and low ones. The
specification's supply and temperature ranges also allow the four crossings
below, which no locked corner holds. Their model headers are built from
process, res and cap in the same way as the locked corners' headers.

=====================  ===========  ===========  ======  ======
Crossing               Transistors  Res and cap  vdd     Temp
=====================  ===========  ===========  ======  ======
ss_high_supply_cold    ss           high         1.89 V  -40 °C
ff_low_supply_hot      ff           low          1.71 V  105 °C
ff_rescap_high         ff           high         1.89 V  -40 °C
ss_rescap_low          ss           low          1.71 V  105 °C
=====================  ===========  ===========  ======  ======

tools/crossed_corners.py runs each block's shortest testbench under
benches/blocks once at each crossing, two ngspice processes at a time, and
adds benches/frontend.sp, the front end's sign-off bench, with the header
placed under its title line. loops_tb is not run, because rx_frontend_tb and
replica_tb are the shorter benches of its two blocks. Every figure in this
document is schematic.

2. Results
==========

The figures below missed their design target at a crossing in the run of
tools/crossed_corners.py on the netlists of 221a960 (schematic). Every other
figure that the runner reads was met at every crossing, and the runner
writes the whole list to build/crossed/results.csv. The last column gives the
same figure at the four locked corners, from make blocks and signoff sim on
the same netlists (schematic). The replica's tap cells, the clock buffer and
the slicer's mismatch parameters changed after that run, and the crossed
corners have not been run again on them.

============  ===================  =====================================  ==============  ===============  ==========  ======================
Block         Crossing             Figure                                 Value           Design target    Met         Locked corners
============  ===================  =====================================  ==============  ===============  ==========  ======================
rx_frontend   ss_rescap_low        Input resistance, frontend.sp          84.8 ohm        44 to 56 ohm     no          40.9 to 57.9 ohm
rx_frontend   ss_rescap_low        Worst S11 to 1.6 GHz, frontend.sp      -11.3 dB        at most -12 dB   no          -25.8 to -16.5 dB
rx_frontend   ss_rescap_low        Pad level against vdd, frontend.sp     0.268 V/V       at most 0.04     no          0.023 to 0.061 V/V
rx_frontend   ff_low_supply_hot    Pad level against vdd, frontend.sp     0.047 V/V       at most 0.04     no          0.023 to 0.061 V/V
rx_frontend   ss_high_supply_cold  Pad level against vdd, rx_frontend_tb  0.048 V/V       at most 0.04     no          0.021 to 0.048 V/V
slicer        ss_rescap_low        Decisions at 1 mV overdrive            3 of 4 right    4 of 4           no          4 of 4
replica       ff_low_supply_hot    Replica-to-echo skew                   -17.2 ps        within +/-8 ps   no          6.7 to 29.9 ps
replica       ff_rescap_high       Replica-to-echo skew                   16.9 ps         within +/-8 ps   no          6.7 to 29.9 ps
replica       ss_rescap_low        Replica-to-echo skew                   31.0 ps         within +/-8 ps   no          6.7 to 29.9 ps
tx_driver     ss_high_supply_cold  txd to pad current skew, worst edge    35.9 ps         at most 8 ps     no          23.9 to 45.4 ps
tx_driver     ff_low_supply_hot    txd to pad current skew, worst edge    31.3 ps         at most 8 ps     no          23.9 to 45.4 ps
tx_driver     ff_rescap_high       txd to pad current skew, worst edge    23.8 ps         at most 8 ps     no          23.9 to 45.4 ps
tx_driver     ss_rescap_low        txd to pad current skew, worst edge    45.8 ps         at most 8 ps     no          23.9 to 45.4 ps
============  ===================  =====================================  ==============  ===============  ==========  ======================

3. Front end at ss_rescap_low
=============================

rx_frontend stops working at ss_rescap_low when it is biased from the bias
block. The constant-gm core sets gm from a res_high_po resistor, so with low
resistors and slow, hot transistors it raises its output current to 1.8
times that of the slow corner. The currents of ib_rx in bias_tb are listed
below.

=====================  ===========
Corner                 ib_rx
=====================  ===========
typical                49.9 uA
slow                   52.0 uA
slow_cold              31.9 uA
fast                   47.8 uA
ss_high_supply_cold    32.7 uA
ff_low_supply_hot      80.1 uA
ff_rescap_high         29.4 uA
ss_rescap_low          92.6 uA
=====================  ===========

At 92.6 uA the input sink carries 2.16 mA and the supply current of the
bench is 4.0 mA. sum falls to 0.84 V, and both the common-gate device (xm2,
VDS 0.14 V against a VDSAT of 0.20 V) and the auxiliary amplifier's load
(xm5, VDS 0.17 V against 0.30 V) leave saturation. The regulation loop then
has no gain, so the input resistance, the match and the pad level all fail.
The locked rows rx_input_resistance and pad_return_loss would both fail at
this crossing. rx_frontend_tb does not show it, because it feeds the front
end an ideal 50 uA.

4. Other misses
===============

At ss_rescap_low the slicer got the third of four decisions wrong at 1 mV
overdrive about the offset that its own search had found, and q stayed at
1.71 V from the second decision to the end. The 5 mV decisions were right,
and the trim and threshold figures were met. The clock-to-q measure of the
1 mV case then failed, so ngspice reported an error and the run counts as
failed.

The replica-to-echo skew changes sign at ff_low_supply_hot (-17.2 ps), while
every locked corner and the other crossings give a positive skew. A timing
knob for the echo canceller must therefore reach both signs, from about
-17 ps to +31 ps.

The txd skew of tx_driver misses at every crossing, as it does at every
locked corner. These tx_driver and replica_driver rows were run before the
driver's lines were moved ahead of the pad current (failure note "Replica
taps lagged the echo by their own delay"). The tool now checks the worst line
against txd in place of the txd-to-pad skew, and it has not been run again
on the changed driver.

5. Limits of this run
=====================

The block testbenches other than bias_tb and frontend.sp feed their blocks
ideal 50 uA bias currents, so a crossing moves the block's devices but not
its bias. replica_driver's dummy input stage runs on ib_gm, which follows
ib_rx, and it was not run with the bias block at ss_rescap_low.
rx_frontend_tb sweeps vdd from 1.75 to 1.85 V at every corner, so its pad
level slope at ss_high_supply_cold equals the slow_cold figure. frontend.sp
reads the slope over +/-25 mV about the corner's own vdd and gives 0.026 V/V
there. clock_buffer_tb steps its own supply through 1.71, 1.80 and 1.89 V,
and the runner reads the step at the crossing's vdd. replica_tb drives its
enable and codes at 1.8 V at every corner.

6. Run on the quiet front end
=============================

tools/crossed_corners.py was run again on the front end with its quiet
rails and DC-offset DAC, on the replica with its quiet dummy stage and on
the driver whose lines lead the pad current, with the frontend, rx_frontend_tb,
replica_tb and tx_driver_tb benches (schematic, standalone, on the netlists
of the commit that lands the quiet rails). The figures are listed below.

==============  ===================  =========================================  ==================  ==============  ===
Block           Crossing             Figure                                     Value               Design target   Met
==============  ===================  =========================================  ==================  ==============  ===
rx_frontend     ss_rescap_low        input resistance, frontend.sp              55.7 ohm            44 to 56 ohm    yes
rx_frontend     ss_rescap_low        worst S11 to 1.6 GHz, frontend.sp          -17.2 dB            at most -12 dB  yes
rx_frontend     ss_rescap_low        pad level against vdd, frontend.sp         0.134 V/V           at most 0.04    no
rx_frontend     ss_high_supply_cold  input resistance, frontend.sp              54.5 ohm            44 to 56 ohm    yes
rx_frontend     ss_high_supply_cold  pad level against vdd, frontend.sp         0.020 V/V           at most 0.04    yes
rx_frontend     ff_low_supply_hot    input resistance, frontend.sp              49.0 ohm            44 to 56 ohm    yes
rx_frontend     ff_low_supply_hot    pad level against vdd, frontend.sp         0.039 V/V           at most 0.04    yes
rx_frontend     ff_rescap_high       input resistance, frontend.sp              60.9 ohm            44 to 56 ohm    no
rx_frontend     ff_rescap_high       input resistance at 1 MHz, rx_frontend_tb  59.3 ohm            44 to 56 ohm    no
replica_driver  ss_high_supply_cold  main tap to echo skew, falling             -31.7 ps            within +/-8 ps  no
replica_driver  ff_rescap_high       main tap to echo skew, rising and falling  -14.0 and -55.2 ps  within +/-8 ps  no
replica_driver  ss_rescap_low        main tap to echo skew, falling             29.7 ps             within +/-8 ps  no
replica_driver  ff_low_supply_hot    main tap to echo skew, rising and falling  1.8 and -4.4 ps     within +/-8 ps  yes
tx_driver       ff_low_supply_hot    worst line against txd                     12.7 ps             at most 8 ps    no
tx_driver       the other three      worst line against txd                     2.1 to 5.6 ps       at most 8 ps    yes
==============  ===================  =========================================  ==================  ==============  ===

At ss_rescap_low the front end now keeps both locked rows (rx_input_resistance
and pad_return_loss, 38 to 62 ohm and -12 dB) with the bias block's 92.6 uA,
where it left saturation before. Its pad level there (0.134 V/V over
+/-25 mV about 1.71 V) still misses the design target: the larger current
takes more drop across vqa's resistor and leaves the amplifier's pmos at the
edge of saturation at 1.685 V. At ff_rescap_high the input resistance rises
to 60.9 ohm, inside the row and above the +/-6 ohm design target.

replica_tb stopped at every crossing, and at typical, on the falling step of
the post3 tap at code -8 (the measure's crossing was never found). The same
stop occurs on the netlists of the commit before this change, so it is not
the quiet rails'; the replica rows above were read before the stop.
