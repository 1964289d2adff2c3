.. ==============================================================================
.. design_review.rst        faults found in the lane plan and their cover
.. ==============================================================================

=========================
winbidi design review
=========================

1. First review of the plan
===========================

The lane plan was reviewed before design work by reviewers who had no part
in it. They worked cases by hand and simulated nothing. The table below gives
each fault they showed, the fix taken into the plan and the test or run that
covers it. A run named "lane" is the sign-off bench of that name, a
transistor-level run of the whole lane. In the clean-clone CI run at commit
c095b42 that bench finished at the typical corner only, and reached its
95-minute limit at slow, slow_cold and fast, so a case marked "lane" has been
shown at typical alone. "Not yet run" names the part that will run it.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix                                             Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
R1     An idle end held by constant data sinks    serious   en on tx_driver and replica_driver opens both   lane: each end's residual is read in the other
       1 mA, 95 mV at the far slicer, and the               switches of every segment                        end's idle window at every corner.
       DC loop can't follow the idle windows                                                                 benches/blocks/tx_driver_tb.sp: pad leakage with
                                                                                                             en low at every corner (0.9 nA at most)
R2     The replica skips the pre-driver, pad and  serious   replica current reaches sum through a           benches/blocks/replica_tb.sp measures the main
       input stage, so 20 ps of skew leaves 9 to            dummy of the pad load and input stage           tap's skew: 25.4 ps at typical, 29.9 at slow,
       21% of the swing at the transition phase                                                             6.7 at slow_cold and 23.1 at fast (schematic,
                                                                                                            make blocks at each corner), against 8 ps. Listed
                                                                                                            in signoff/pending
R3     At the lane's phase the sign-sign search   serious   update only on samples whose neighbouring       Not yet run: the logic bench
       follows the edge skew and walks to a rail            local bits are equal
R4     The echo share moves from 0.52 to 0.69 of  serious   post tap on the previous local bit and a main   lane: residual_echo with the main and post taps on
       I_tx with frequency on this lossy wire               tap of 0.40 to 0.85 of I_tx                     the channel at every corner; the code fit prints
                                                                                                             the predicted residual
R5     The pad level follows vdd at 0.5 V/V, so   serious   input level held by a replica-bias loop         benches/blocks/rx_frontend_tb.sp: pad level against
       supply noise drives current into the                 (at most 0.04 V/V), a DC-offset loop, each end  vdd at typical. The lane run at 1.71 V and 1.89 V
       other die                                            on its own supply                               is not yet run
R6     Rin of a high-gain RGC spreads from 32 to  serious   constant-gm bias from a kit poly resistor, Rin  benches/blocks/rx_frontend_tb.sp at every corner.
       76 ohm with temperature                              resting on a kit resistor                       The frontend sign-off bench is not yet built
R7     The eye-width budget left out slicer and   serious   both terms counted, slope of 0.4 mV/ps          Not yet run: the model bench
       supply noise
R8     The two dies' sequencers can't line up     serious   follower starts on the leader's forwarded       Not yet run: the logic bench
       after a late reset                                   clock, guards longer than the reset skew
R9     The far-end reflection returns 8.6% of     moderate  counted in the echo budget, Rin target +/-6     lane: residual_echo row at every corner
       the swing on earlier local bits                      ohm, post tap
R10    A fixed CMOS clock buffer samples 120 ps   moderate  current-starved stages from ib_clk              benches/blocks/clock_buffer_tb.sp at every corner
       late at slow_cold
R11    NEXT alone filled the crosstalk line       moderate  NEXT and FEXT budgeted apart                    channel bench prints FEXT at every corner
R12    DAC reach shrinks with gm in the cold      moderate  trim of +/-45 mV, threshold step from a ratio   benches/blocks/slicer_tb.sp at every corner. The
                                                            of kit resistors                                slicer sign-off bench is not yet built
R13    The nominal swing was the top code         minor     8 segments, nominal 6                           benches/blocks/tx_driver_tb.sp: I_tx at codes 0, 5, 7
R14    The lane run's CPU time was undercounted   minor     lane budget of 330 s a corner                   CI run time recorded in the README
=====  =========================================  ========  ==============================================  ==================================================

2. Second reading of the plan
=============================

A second reading of the plan found the five cases below. Each was checked
against the design as it stands.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
S1     Replica taps on the constant-gm current    serious   replica_driver has two bias pins: ib (an iref   Not yet run: a lane run that holds the codes while
       drift 17% of I_tx between 27 and 60 °C               mirror, for the taps) and ib_gm (for the dummy  the temperature changes. Listed in signoff/pending
       while the driver follows iref                        input stage)
S2     A DC-offset loop with a 1 MHz corner       serious   not built: the receiver has no DC-offset loop   Listed in signoff/pending. The loop, when built,
       removes the data in a long run of equal              yet. When built, it settles while both ends     gets a front-end run with a long constant input
       bits                                                 idle and then holds its code
S3     Equal-bit updates fix only the sum of the  serious   not built: the logic does not exist yet. Its    Listed in signoff/pending for the logic bench,
       main and post taps                                   echo calibration must search the taps' sum on   which must start from opposite corners of the tap
                                                            equal bits and their difference after a         range
                                                            transition
S4     Echo correlation can't tell which local    serious   not built: the logic does not exist yet. It     Listed in signoff/pending for the logic bench,
       bit each decision belongs to                         must search the bit lag before it adapts        which must sweep all 16 word alignments
S5     The replica ignored the swing code         serious   replica_driver takes seg0 to seg2 and builds    Not yet run at the lowest and highest swing codes.
                                                            both taps from seg+1 unit cells                 Listed in signoff/pending
=====  =========================================  ========  ==============================================  ==================================================

3. Review of the changed plan
=============================

The changes of S1 and S5 were reviewed before design work by one reviewer
who had no part in them and read only the specification and the changed
plan.

The reviewer showed the nine faults below. Each was checked against the
design as it stands.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
C1     The replica's dummy common-gate branch     serious   the dummy's DC sink is 1.0 of I_tx from the     Operating points of replica_driver at every corner
       on ib_gm carries 0.55 mA at -40 °C while             tap reference, so it scales with seg and        during design (seg 5, gain 31, post -8): the dummy
       the iref-mirror taps push 0.70 mA, so it             tracks the taps; only its auxiliary amplifier   keeps 40 to 48% of its idle current. No committed
       cuts off on half the bits                            stays on ib_gm                                  bench repeats it yet; listed in signoff/pending
C2     The dummy's DC current flows into sum but  moderate  a matched PMOS source returns the dummy's DC    Operating points at every corner during design: 1
       not into ref, 117 mV of offset, beyond               current into sum                                to 6 mV with en low, but 13 to 42 mV with en high.
       the trim reach                                                                                       Not met with en high; listed in signoff/pending.
                                                                                                             The lane's eye and residual figures are offset-free
C3     One ib_slc output fed two slicer diodes,   moderate  ib_slc carries 100 uA, 50 uA for each slicer    benches/blocks/bias_tb.sp loads ib_slc with two
       each getting 25 uA, which halves the                                                                 diodes (typical)
       trim step
C4     iref loses 7 to 9 uA in a 100 kohm         moderate  the bench's source impedance is 1 Mohm, which   benches/blocks/bias_tb.sp (at 100 kohm the block
       source impedance                                     takes under 1 uA; the bias block's sink ratio   still gives 50 uA at typical). The lane bench uses
                                                            also makes up the loss                          1 Mohm
C5     At the lane's phase txd_late switches at   moderate  not built: the logic does not exist yet. The    Listed in signoff/pending for the logic bench
       the sampling instant, so the post tap's              main tap must update only where three local
       update follows the skew                              bits are equal
C6     The lane run's CPU time is about twice     moderate  tap DACs scale their reference once by seg+1;   CI run time recorded in the README
       the plan's 330 s                                     the lane run uses a 5 ps maximum step
C7     A 2.9 mV trim step reaches only +43.5 mV   minor     the slicer's trim step is 3.1 mV at typical     benches/blocks/slicer_tb.sp: -50.0/+47.1 mV at
                                                            (2.8 to 3.6 mV over the corners)                typical, +41.7 mV at fast
C8     The post tap reaches only +0.131 of I_tx   minor     not fixed: the code fit of the lane bench       lane: the code fit prints the codes at every
                                                            puts the post code on its top code (7) at       corner. Listed in signoff/pending
                                                            slow_cold, so the range is short there
C9     The bias block's current is over its 0.3   minor     budget raised to 0.4 mA; the block draws 0.39   benches/blocks/bias_tb.sp (typical)
       mA budget                                            mA at typical with ib_slc at 100 uA
=====  =========================================  ========  ==============================================  ==================================================

4. Review of the first landing
==============================

The first landing was reviewed by running its one-end and two-end lane decks
at the typical corner for 5 to 10 ns each and reading ngspice's statistics
and waveforms. The six findings below are fixed or stand as described.
Figures marked "lane" come from the lane bench at the typical corner on the
schematic (`benches/lane.py --corner typical`), unless a run is named.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
L1     The lane can't finish in CI: 12 to 24 CPU  serious   KLU, three short step runs in place of the 27   The lane bench prints lane.lane_cpu_seconds,
       seconds a simulated ns, Sparse 1.3, and              ns one-end PRBS runs, and the pad diodes moved  lane.lane_cpu_seconds_per_ui and
       four decks a corner                                  to the kit's ESD diode cells: the rounding      lane.step_cpu_seconds; the README records them
                                                            noise of the former p+/n-well cell caused the   per corner. CI run at 372c95e (schematic): 4.50
                                                            Newton failures behind L2 to L4 (failure note   to 4.67 CPU seconds a UI and 17.6 to 18.6 CPU
                                                            "Rounding noise of the p+/n-well diode stalled  minutes for the bench at each corner
                                                            every lane run")
L2     Gear chatters, and no local loop is        serious   plain trapezoidal rule; gear is not used in     lane.lane_iterations_per_point (3.36 to 3.62 in
       checked                                              the lane decks                                  the CI run at 372c95e, schematic).
                                                                                                             benches/blocks/loops_tb.sp at all four corners
                                                                                                             (make blocks, schematic): worst phase margin over
                                                                                                             the pad-current sweep 72.6 to 80.5 degrees
                                                                                                             (receiver) and 52.2 to 57.7 (replica); the
                                                                                                             ring-down settles with no ringing at every
                                                                                                             corner
L3     Solver options decide the figures          serious   no bypass; trapezoidal rule at default          make lane-accuracy at typical: 0.91 mV from
                                                            tolerances with a 10 ps maximum step, checked   reltol 1e-4 at the sampling instants, within the
                                                            against reltol 1e-4; the operating point        2 mV bar (failure note lane-accuracy, second
                                                            checked against a plain op                      attempt). make lane-op at fast (standalone,
                                                                                                             schematic): 5.21 mA per end at the bench's
                                                                                                             options and in a plain op, 0.0% apart
L4     Latches start at their metastable points,  moderate  a nodeset starts every driver latch and slicer  The static two-end deck settles at 3.7 iterations
       and stack nodes float                                on one side. The floating stack nodes no        a point from its start (failure note
                                                            longer slow the lane, but are not held in the   lane-latch-start). Holding the stack nodes in
                                                            circuits                                        the circuits is listed in signoff/pending
L5     Source breakpoints at 12.8 a UI            moderate  the other lanes' currents, the neighbours and   lane.lane_breakpoints_per_ui at every corner
                                                            the enables step on the clock edges of their
                                                            own end
L6     Residual echo at the lane's phase is 13    serious   not fixed. Step runs measure the echo and the   lane: lane.predicted_residual_a_mv and _b_mv and
       to 21% of the received swing                         taps at every corner, and the code fit prints   residual_echo at every corner. The replica delay
                                                            its predicted peak residual. A timing knob for  trim is listed in signoff/pending
                                                            the canceller is not yet designed
=====  =========================================  ========  ==============================================  ==================================================
