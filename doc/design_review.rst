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
R2     The replica skips the pre-driver, pad and  serious   replica current reaches sum through a dummy of  model bench at every corner: replica_main_skew_ps,
       input stage, so 20 ps of skew leaves 9 to            the pad load and input stage                    the main tap's half-way crossing against the
       21% of the swing at the transition phase                                                             echo's alone, from its step runs (schematic).
                                                                                                            benches/blocks/replica_tb.sp compares the main tap
                                                                                                            with the echo plus the fixed tap. Listed in
                                                                                                            signoff/pending
R3     At the lane's phase the sign-sign search   serious   update only on samples whose neighbouring       logic bench on the typical model (signoff sim
       follows the edge skew and walks to a rail            local bits are equal                            logic, this landing): the lane's phase and half a
                                                                                                            UI either side, both ends from opposite corners of
                                                                                                            the tap range. Every case reaches PRBS7; 12 of 408
                                                                                                            checks missed, the post tap settling 1 to 3 codes
                                                                                                            above the best fit. Listed in signoff/pending
R4     The echo share moves from 0.52 to 0.69 of  serious   post tap on the previous local bit and a main   lane: residual_echo at every corner with the codes
       I_tx with frequency on this lossy wire               tap of 0.40 to 0.85 of I_tx                     that the logic found on the model; the model bench
                                                                                                            fits the taps at 32 lane phases and prints the
                                                                                                            echo residual
R5     The pad level follows vdd at 0.5 V/V, so   serious   input level held by a replica-bias loop (at     frontend bench at every corner: pad level against
       supply noise drives current into the                 most 0.04 V/V), a DC-offset loop, each end on   vdd 0.023 to 0.061 V/V (0.061 at slow, 0.053 at
       other die                                            its own supply                                  slow_cold, schematic), listed in signoff/pending.
                                                                                                            make lane-supply-split: no error in 133 bits each
                                                                                                            way (failure note lane-supply-split-start)
R6     Rin of a high-gain RGC spreads from 32 to  serious   constant-gm bias from a kit poly resistor, Rin  frontend bench, rx_input_resistance at every
       76 ohm with temperature                              resting on a kit resistor                       corner: 40.9 to 57.9 ohm (schematic), inside the
                                                                                                            row and outside the +/-6 ohm design target at slow
                                                                                                            and fast, listed in signoff/pending
R7     The eye-width budget left out slicer and   serious   both terms counted, slope of 0.4 mV/ps          model bench at every corner (schematic parameters)
       supply noise                                                                                         prints each term of the eye (swing, ISI, echo
                                                                                                            residual, NEXT, FEXT, supply). Eye width 0 to 0.14
                                                                                                            UI against 0.45, listed in signoff/pending
R8     The two dies' sequencers can't line up     serious   follower starts on the leader's forwarded       logic bench: reset skew of 32 words in both
       after a late reset                                   clock, guards longer than the reset skew        orders; no calibration window overlaps the far
                                                                                                            end's transmitting (met on the typical model)
R9     The far-end reflection returns 8.6% of     moderate  counted in the echo budget, Rin target +/-6     lane: residual_echo row at every corner
       the swing on earlier local bits                      ohm, post tap
R10    A fixed CMOS clock buffer samples 120 ps   moderate  current-starved stages from ib_clk, aimed at    benches/blocks/clock_buffer_tb.sp at every corner
       late at slow_cold                                    the centre of the far pulse at sum              prints the delay against that target: -10.2 to
                                                                                                            +20.1 ps (schematic)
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
S1     Replica taps on the constant-gm current    serious   replica_driver has two bias pins: ib (an iref   doc/model_cases.rst (model, schematic): codes held
       drift 17% of I_tx between 27 and 60 °C               mirror, for the taps) and ib_gm (for the dummy  from 27 to 105 °C leave 44.6 to 64.1 mV against 27.9
                                                                                                            to 52.0 mV for a refit. Listed in signoff/pending
       while the driver follows iref                        input stage)
S2     A DC-offset loop with a 1 MHz corner       serious   a DAC in rx_frontend and a binary search in     benches/blocks/rx_dc_offset_tb.sp (schematic):
       removes the data in a long run of equal              the logic, each end in its own window while     320 equal bits on a held code move sum - ref
       bits                                                 both ends idle, then held as a stored code      by at most 1.92 mV (slow); logic bench: code
                                                                                                            within one step at every case, held after it
S3     Equal-bit updates fix only the sum of the  serious   the echo calibration searches the taps' sum on  logic bench from opposite corners of the tap range
       main and post taps                                   samples with four equal local bits, then both   (gain 0 and post -8, gain 31 and post +7): both
                                                            taps with transition samples                    converge to the same codes within two codes on the
                                                                                                            typical model
S4     Echo correlation can't tell which local    serious   the echo calibration searches the bit lag       logic bench over all 16 word alignments: the lag
       bit each decision belongs to                         before it adapts the taps                       is found in every case (typical model)
S5     The replica ignored the swing code         serious   replica_driver takes seg0 to seg2 and builds    doc/model_cases.rst (model, schematic): swing code 7
                                                            every tap from seg+1 unit cells                 leaves 17.4 to 34.4 mV after a refit; at code 0 no
                                                                                                            code set leaves less than 62.9 mV. Listed in
                                                                                                            signoff/pending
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
C5     At the lane's phase txd_late switches at   moderate  the first pass updates only where four local    logic bench on the typical model; the second pass,
       the sampling instant, so the post tap's              bits are equal                                  which needs transition samples to tell the taps
       update follows the skew                                                                              apart, leaves the post tap 1 to 3 codes high
                                                                                                            (listed in signoff/pending under logic_failures)
C6     The lane run's CPU time is about twice     moderate  tap DACs scale their reference once by seg+1;   CI run time recorded in the README
       the plan's 330 s                                     the lane run uses a 5 ps maximum step
C7     A 2.9 mV trim step reaches only +43.5 mV   minor     the slicer's trim step is 3.1 mV at typical     benches/blocks/slicer_tb.sp: -50.0/+47.1 mV at
                                                            (2.8 to 3.6 mV over the corners)                typical, +41.7 mV at fast
C8     The post tap reaches only +0.131 of I_tx   minor     the post tap's cells were scaled by 1.5, to     lane: the post codes that the logic finds at every
                                                            +/-0.225 of I_tx over the same code             corner; logic bench on the typical model. Listed
                                                                                                            in signoff/pending while the logic rests on the
                                                                                                            top code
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
L1     The lane can't finish in CI: 12 to 24 CPU  serious   KLU, the model bench's two short step runs in   The lane bench prints lane.lane_cpu_seconds,
       seconds a simulated ns, Sparse 1.3, and              place of the 27 ns one-end PRBS runs, and the   lane.lane_cpu_seconds_per_ui and
       four decks a corner                                  pad diodes moved to the kit's ESD diode cells:  lane.step_cpu_seconds; the README records them per
                                                            the rounding noise of the former p+/n-well      corner. CI run at 372c95e (schematic): 4.50 to
                                                            cell caused the Newton failures behind L2 to    4.67 CPU seconds a UI and 17.6 to 18.6 CPU minutes
                                                            L4 (failure note "Rounding noise of the         for the bench at each corner
                                                            p+/n-well diode stalled every lane run")
L2     Gear chatters, and no local loop is        serious   plain trapezoidal rule; gear is not used in     lane.lane_iterations_per_point (3.36 to 3.62 in
       checked                                              the lane decks                                  the CI run at 372c95e, schematic).
                                                                                                             benches/blocks/loops_tb.sp at all four corners
                                                                                                             (make blocks, schematic): worst phase margin over
                                                                                                             the pad-current sweep 72.6 to 80.5 degrees
                                                                                                             (receiver) and 52.2 to 57.7 (replica); the
                                                                                                             ring-down settles with no ringing at every
                                                                                                             corner
L3     Solver options decide the figures          serious   no bypass; trapezoidal rule at default          make lane-accuracy at typical: 1.56 mV from
                                                            tolerances with a 10 ps maximum step, checked   reltol 1e-4 at the sampling instants, within the
                                                            against reltol 1e-4; the operating point        2 mV bar (failure note lane-accuracy, second
                                                            checked against a plain op                      attempt). make lane-op at fast (standalone,
                                                                                                             schematic): 5.975 mA per end at the bench's
                                                                                                             options and in a plain op, 0.0% apart
L4     Latches start at their metastable points,  moderate  a nodeset starts every driver latch and slicer  The static two-end deck settles at 3.7 iterations
       and stack nodes float                                on one side. The floating stack nodes no        a point from its start (failure note
                                                            longer slow the lane, but are not held in the   lane-latch-start). Holding the stack nodes in
                                                            circuits                                        the circuits is listed in signoff/pending
L5     Source breakpoints at 12.8 a UI            moderate  the other lanes' currents, the neighbours and   lane.lane_breakpoints_per_ui at every corner
                                                            the enables step on the clock edges of their
                                                            own end
L6     Residual echo at the lane's phase is 13    serious   not fixed. The model bench measures the echo    lane: residual_echo at every corner; model bench:
       to 21% of the received swing                         and the taps at every corner and the logic      echo residual at the worst of 32 lane phases.
                                                            sets the codes on it. A replica delay trim was  Listed in signoff/pending
                                                            reviewed and not built (section 5)
=====  =========================================  ========  ==============================================  ==================================================

5. Review of the echo-canceller change
======================================

A timing knob for the echo canceller (finding L6) was proposed as a change to
the plan: a 3-bit replica delay trim of about 6 ps a step on the main tap's
data, a fixed mid-code delay on the post tap's data, a sign-sign search of
the trim on the samples at local transitions, and the replica's DC offset
with en high removed in the circuit. One reviewer who had no part in it read
only the specification and the changed plan, and worked the cases below by
hand from the plan's figures. The figures the plan gave were the step runs
of the clean-clone CI run at 372c95e (schematic), superposed over one PRBS7
period with the gain and post codes fitted for the smallest peak residual at
each added replica delay.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
D1     At the best delay the fit still leaves     serious   the trim is not built. The residual that stays  lane: residual_echo at every corner. Listed in
       12.4 to 21.7% of the swing (typical 34.5             at the best delay is shape, not timing: the     signoff/pending
       mV of 264, slow 62.8 of 289), so the                 replica's step overshoots and droops while the
       trim can't hold residual_echo                        echo rises over two UI, and the fit's peak
                                                            falls on samples away from transitions as
                                                            often as on them
D2     The trim only adds delay, while the block  serious   not built (see D1). A trim would need the       benches/blocks/replica_tb.sp skew at every corner;
       bench shows the replica lagging the echo             replica's data taken one stage earlier          the crossed corners give -17.2 to 31.0 ps
       by 6.7 to 29.9 ps
D3     Sign-sign on transition samples aligns     serious   not built (see D1)                              Not run
       the crossings, which is not the fit's
       best delay, and rests at code 0 unseen
D4     The codes span +10 to +74 ps, slow wants   serious   not built (see D1)                              Not run
       -10 ps and fast more than +34 ps
D5     A fixed mid-code post delay leaves 10 to   moderate  not built (see D1)                              Not run
       28 ps of post-tap skew
D6     The sign cells as drawn in the change      minor     not built. The replica's sign cell still takes  Not run
       get the positive cells' polarity                     txd_late through one inverter
D7     A DC offset freezes a sign-sign timing     moderate  not built (see D1). The DC offset is reduced    Operating points of one end (failure note
       search                                               in the circuit (D9)                             "Replica taps sourced less than they sank")
D8     A wrong bit lag or a phase of +/-0.5 UI    moderate  not built (see D1)                              Not run
       flips the search's sense
D9     The offset is nearly code-independent, so  moderate  found to be the tap cells' source ratio: pmos   Operating points at gain 0, 16 and 31 at every
       a balance that scales with the taps can't            sources 8 to 25% weak, nmos 9% strong. Sources  corner (schematic, build/x, not committed): within
       hold 5 mV                                            now of the diodes' finger width, the nmos       4.5 mV of idle at typical, slow and fast; 19 to
                                                            reference 7/8, wider pmos switches             21 mV at slow_cold, from the front end's
                                                                                                            compression of the echo. Listed in signoff/pending
D10    A cold calibration run hot moves the best  moderate  not built (see D1). On transistors the lane     Listed in signoff/pending (case_replica_temperature)
       delay by about 5 codes                               made bit errors in one direction with the
                                                            codes found at the fast corner (-40 C) held at
                                                            105 C
D11    MOS capacitors switched on a live node     moderate  not built (see D1)                              Not run
       give unequal rise and fall steps
D12    Supply noise moves a long delay path by    minor     not built (see D1)                              Not run
       about 8 ps
D13    Moving the main tap from txdb to txd       minor     not built (see D1). The main tap's inverter     benches/blocks/tx_driver_tb.sp at every corner
       changes the driver's loads                           grew from 10/5 to 14/7 um on txdb
D14    A one-code dither can exceed the 8 ps      minor     not built (see D1)                              Not run
       skew bar at slow_cold
=====  =========================================  ========  ==============================================  ==================================================

On these findings the delay trim was not built, and the replica's DC balance
(part of the same change) was. The reviewer also worked the change's power,
its run time, its interaction with the equal-bit rule of R3, the bias from a
post-tap error and the idle leakage, and found no fault there.

6. Review of the corners landing
================================

The corners landing was reviewed on a clean-clone CI run at 52faa8c with an
empty HOME (37 minutes, SIGNOFF OPEN, 24 of 35 rows met, schematic). The
reviewers read the netlists of the replica, front end and slicer, the lane's
eyes at every corner, the training trace and the model's terms, and fitted
replica taps to the model's step responses at every corner and lane phase.
The table below holds the findings that the six-tap echo canceller answers.
K2 (supply), K5 (slicer offset) and K6 (front end at a crossed corner) are
answered by the quiet front end and stay in signoff/pending until then.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
K1     A main and one post tap leave 62 to 105    serious   six-tap FIR: a pre-cursor tap on txd_next, the  benches/blocks/replica_tb.sp at every corner
       mV at the worst lane phase even with                 main tap on txd, four post taps on              (make blocks): each tap's step per code and the
       continuous codes; residual_echo 18 to 48%            txd_late1 to txd_late4, each tap switched by    pre and main skews against the echo; model bench:
       on transistors                                       its own enable line                             echo residual at the worst of 32 phases; lane:
                                                                                                            residual_echo at every corner (CI run at 829c0c6)
K3     The model overstates the eye (81 to 528%)  serious   rising and falling steps kept apart in the      tests/test_model.py: statistical eye against a
       by taking each pulse as the mean of its              eye (a forward recursion over the previous      brute-force superposition of the same steps over
       rising and falling steps, with taps                  bit), taps measured about the fitted codes,     20,000 random bits at phase 0 and 0.5 UI; lane:
       measured at the ends of their range                  DC levels carried, neighbours' crosstalk in     model_agreement at every corner (CI run at 829c0c6)
                                                            the lane comparison
K4     The eye's centre sits about 60 mV below    serious   each slicer's trim adapted as a DC term         logic bench: two cases with a DC error larger than
       the trimmed zero at slow_cold                        inside the echo calibration, with the local     the best fit's residual, and one beyond the trim's
                                                            end transmitting                                reach; lane: lane.sum_shift_a_mv and
                                                                                                            lane.sum_shift_b_mv, and prbs_errors and
                                                                                                            eye_height at slow_cold (CI run at 829c0c6)
K7     The residual was read on six samples an    moderate  30 UI windows with each end alone; readings     tests/test_lane.py (windows, 16 samples clear of
       end                                                  at least six UI after any enable change (en_    every enable edge); lane: lane.residual_samples_a
                                                            main and en_late4 read from the waveforms)      and _b (CI run at 829c0c6)
K8     The lane and model benches imported each   minor     deck writing and bench sources in               tests/test_lane.py checks that neither bench
       other                                                winbidi/bench.py, which both import             imports the other
=====  =========================================  ========  ==============================================  ==================================================

7. Review of the changed plan
=============================

The changes that answer section 6 (the FIR, the DC trim in the echo loop,
the model's steps, the enable chain) were reviewed by one reviewer who had
no part in them and read only the specification and the changed plan. The
rows below are those that the echo canceller answers. P2 and P6 (the quiet
rail) come with the quiet front end.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
P1     A FIR switched in one step cancels bits    serious   the enable travels down the driver's shift      benches/blocks/tx_driver_tb.sp at every corner:
       never sent (post1 alone up to 330 mV at              chain, retimed to clk_tx, as six lines          en_next 1 UI before en_main, en_late_j j UI after
       slow_cold) and leaves the echo's tail                (en_next, en_main, en_late1 to en_late4)        (make blocks); lane: readings six UI clear of
       uncancelled for four UI                                                                              every enable edge (CI run at 829c0c6)
P3     The main tap's top code was the fit's      serious   main code 0 to 63 (gain and a coarse bit),      model bench: the fitted codes at every corner;
       need                                                 0.233 to 0.758 of I_tx, centred on the 0.45     logic bench from both ends of every range; lane:
                                                            to 0.55 that the measured steps ask             the logic's codes at every corner (CI run at 829c0c6)
P4     The width budget kept its first 160 ps     serious   width judged per corner from the model's        model bench prints every term at the worst phase
                                                            printed terms                                   (CI run at 829c0c6)
P5     A DC error larger than the residual's      serious   DC trim inside the echo calibration; the        logic bench: dc_error cases at the lane's phase;
       peak stalls the sign-sign search                     model carries the DC levels idle and            tests/test_model.py: DC moves the eye's centre
                                                            transmitting
P7     The equal-bit rule can't train the pre     moderate  the pre-cursor and main taps are told apart on  logic bench: lane phases of -0.5 to +0.5 UI, every
       and main taps apart                                  samples at local transitions                    tap from opposite ends of its range
P8     Taps measured at the logic's codes need    moderate  pass A at nominal codes with each tap moved,    model bench prints model.refit_code_moves and
       the model first                                      fit, pass B at the fitted codes, accepted       model.pass_b_runs (CI run at 829c0c6)
                                                            when no code moves by more than one, at most
                                                            three pass B runs
=====  =========================================  ========  ==============================================  ==================================================

8. Review of the six-tap implementation
=======================================

The implementation plan of the six-tap canceller (its codes, tap timing,
enable lines, block ports and the model's parameter file) was reviewed by
one reviewer who had no part in it and read only the specification, the
plan and that implementation plan. The reviewer worked the cases by hand
and with short NumPy sums on synthetic steps. The ports were fixed before
the review ended, so several fixes stand as recorded rather than built.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
F1     Rounding all six codes leaves up to 10.9   serious   not built: one more bit on every signed tap     logic bench: residual at the logic's codes against
       mV at typical and 13 mV at slow, and a               and codes frozen at the mean of their dither.   the model's best fit; lane: residual_echo (CI run at 829c0c6)
       one-code dither about 26 mV at slow                  The logic freezes each code at the rounded
                                                            mean of its last 32 codes
F2     The 5-bit taps reach +0.125 of I_tx and    moderate  not built (see F1); post1 reaches -0.400 to     model bench: fitted codes at every corner, none on
       post1 +0.3875, against +0.13 and +0.40               +0.3875 of I_tx                                 a rail (CI run at 829c0c6)
F3     Two's complement switches every cell at    moderate  not built: the sign cell on the inverted bit    benches/blocks/replica_tb.sp: per-code steps at +8
       code -1, so a tap's DC jumps at the 0/-1             stays; each tap's DC per code is in the         and -8; model bench: DC level per code of each tap
       boundary                                             model's levels
F4     The pre and post lines are single-ended    moderate  each signed tap makes its complement in one     benches/blocks/replica_tb.sp: pre and main rise
                                                            inverter and a pass gate of matched delay       and fall skews at every corner
F5     The slicer trim must hold the slicer       moderate  the plan's DC trim stays on the slicer's trim;  logic bench: DC error beyond the trim's reach ends
       offset and the echo's mean together                  a DC beyond its reach ends in the error state   in the error state with echo_trim
F6     At the lane's phase the taps trade         moderate  pass B's acceptance stays on code moves, and    model bench: model.refit_code_moves (CI run at 829c0c6)
       against each other, so codes move while              the refit's residual is printed beside it
       the residual does not
F7     The passes are costly and unbounded        moderate  at most three pass B runs; tap runs end the     model bench prints its CPU seconds per run
                                                            wire in the far receiver's Thevenin             (CI run at 829c0c6)
                                                            equivalent, one circuit a process
F8     24 UI windows leave 13 samples clear of    moderate  windows of 30 UI, 19 samples an end             tests/test_lane.py; lane.residual_samples_a and
       the enable edges                                                                                     _b (CI run at 829c0c6)
F9     Rail-code starts would clip on             moderate  not built: the logic bench starts from the      Not run on transistors
       transistors                                          rails on the model only; the lane uses the
                                                            logic's codes
F10    The plan's port table shows one en into    minor     doc/architecture.rst gives the six-tap ports    tests/test_lane.py: end_instance against the
       the replica                                                                                          lane_end ports
=====  =========================================  ========  ==============================================  ==================================================

9. Findings answered by the quiet front end
===========================================

The findings below, from sections 6 and 7, are answered by the quiet rails
and the DC-offset loop, or stay open. The figures are schematic and
name their run; those still short of their target stay in signoff/pending.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
K2     sum - ref moved -0.70 to -0.93 V/V with    serious   quiet rails of kit poly and nfet gate           model bench: ac sweep of both ends through the
       its own supply and +1.0 to +1.34 V/V                 capacitance for the auxiliary amplifier, the    channel, peak gains supply_gain_local and
       with the far die's                                   loads and the replica's dummy stage; the        supply_gain_far at every corner (CI run named in
                                                            amplifier's coupling corner moved to about      the README). Standalone runs gave 0.26 to 0.30
                                                            100 MHz. Still above 0.15 V/V: own 0.26 to      and 0.11 to 0.17 V/V (failure note "Receiver
                                                            0.30, far 0.11 to 0.17 V/V                      input level followed the supply")
K5     The slicer's untrimmed offset spreads 18   serious   a trim unit of 1.08 threshold units and a       slicer bench: slicer_offset_trimmed over the 30
       to 19 mV rms against a trim reach of 40              half-scale reference (failure note              samples and slicer_offset_tail at every corner;
       to 56 mV                                             slicer-offset-attempts), then the sizes of W1   lane: prbs_errors at every corner (figures in the
                                                                                                            README's results table)
K6     At ss with low resistors and capacitors,   serious   the lower input level and the rails' headroom   make crossed (tools/crossed_corners.py, schematic):
       1.71 V and 105 C the RGC left                        keep the RGC in saturation there                Rin 55.7 ohm and S11 -17.2 dB at that crossing
       saturation: Rin 84.8 ohm, S11 -11.3 dB                                                               (doc/crossed_corners.rst)
P2     A three-cycle supply step can't judge a    serious   the model takes the peak of an ac sweep from    model bench: the supply sweep's deck and
       filtered rail                                        100 Hz to 1.6 GHz, not a step                   tests/test_lane.py (peaks, worse end in both
                                                                                                            orders, missing and garbled sweeps)
P6     A pad-level limit of 0.04 V/V is looser    moderate  open-circuit pad level held to 0.03 V/V as a    frontend bench: pad_level_per_vdd (DC) and
       than the far gain allows                             design target, the far gain governing; DC       pad_level_peak_per_vdd (ac, to 1.6 GHz) at every
                                                            0.023 to 0.038 V/V, ac peak 0.038 to 0.066      corner; the peak sits at 1.6 GHz, where the pad's
                                                            V/V, both listed in signoff/pending             ESD diode couples vdd to the open pad
=====  =========================================  ========  ==============================================  ==================================================

10. Findings answered by the run-time work
==========================================

The findings below, from sections 6 and 7 of the design review of the plan,
are answered by how the benches run, with every row, corner and mismatch
sample kept. doc/run_time.rst gives each change and what it gave.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
Q6     A whole CI run took 222 to 257 CPU         moderate  step circuits in one ngspice session each,      .ci/run prints the CPU table of tools/run_cost.py
       minutes, past a two-core machine's 120               slicer samples stop after their one row,        at its end, 149.7 CPU minutes in the clean-clone
       minutes                                              short front-end sweeps, the slicer fault        CI run at 0279c8b (README's run-time table);
                                                            stopped by the slicer ramps alone               tests/test_run_cost.py
T5     The lane and model benches each ran 10     serious   two sessions a corner and bench (both ends,     tests/test_session.py (runs after a transient
       to 12 ngspice processes a corner, each               then end a alone), runs moved by alter; echo    start from the true operating point);
       paying the kit's expansion                           runs on end a alone with the far end's          tests/test_lane.py (far-end correction, pass
                                                            difference put back (0.16 mV at typical)        order); model bench prints each process's CPU,
                                                                                                            lane 93.7 and model 37.0 CPU minutes in the
                                                                                                            clean-clone CI run at 0279c8b (README's run-time
                                                                                                            table)
=====  =========================================  ========  ==============================================  ==================================================

11. Review of the input-node cancellation
=========================================

The plan's change that moves the echo cancellation to the front end's input
node (the replica's current into the RGC's input node, the input node at
8 ohm with the termination carrying the rest of the 50 ohm, the input sink
from iref, the DC-offset correction as a current at the input node, the
driver's and replica's edges alike at every instant) was reviewed before
design work by one reviewer who read only the specification and the changed
plan. It worked its cases by hand, with a few operating-point, ac and step
runs of single kit devices in an RGC input cell of its own sizing, and ran
no project bench. The change was then built and run in the lane (commit
ddc90cb), where it made bit errors, and was not kept (failure note
"Input-node cancellation failed in the lane"). The table gives each fault
and what the attempt showed. Figures are standalone runs on the schematic
of that commit, named in the failure notes rx-input-node, replica-input-node
and tx-edge-asymmetry.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
U1     At slow_cold a standard-threshold          serious   lvt common-gate and amplifier devices, as the   frontend bench of ddc90cb: rx_echo_impedance_ohm
       common-gate device leaves the amplifier's            design already has, and a shorter, wider        13.7 ohm at slow_cold
       pmos 68 mV of headroom                               amplifier load
U2     8 ohm up to 800 MHz needs an auxiliary     serious   confirmed: 8.9 to 15.6 ohm after three          failure note rx-input-node
       gain-bandwidth of 9 to 12 GHz at slow                recorded attempts
U3     The swing code can restore the launched    moderate  not built                                       the one-end run with the replica off of ddc90cb
       current only for a node up to 20 ohm                                                                 (not kept, failure note
                                                                                                            lane-input-node-cancellation)
U4     Rounding and a one-code end error of the   serious   not built: the code widths are unchanged; the   replica_tb: replica_rounding_mv (10.5 to 12.9 mV
       5-bit taps leave 32 mV at the worst                  logic's search is now checked against one code  in ddc90cb); logic bench: end_error_<tap>_codes,
       pattern against the 10 mV for codes                  of the best fit                                 code_residual_mv, residual_at_logic_codes_mv
U5     The tap ranges omit the share lost         moderate  in ddc90cb the lane needed main codes 6 to 18   model bench: base_<tap>_code at every corner
       through the pad and a low input                      of 0 to 63, and the pre-cursor rested on its
       resistance                                           top code at typical
U6     A sink-only DC correction can't take       moderate  a sink and source pair at the input node held   frontend bench of ddc90cb at -1, 0 and +1 mA
       -1 mA                                                the common-gate current at 1.21 to 1.25 mA
                                                            over +/-1 mA; not kept with the attempt
U7     3% linearity with the replica off needs    moderate  confirmed: 16.0 and 10.5% at 0.9 mA at slow     pending row rx_echo_compression
       a common-gate current that sum's                     and slow_cold in ddc90cb
       headroom can't carry
U8     Edge limits in time and in current         moderate  both kept as the plan gives them; the lane      tx_driver_tb: tx_pad_halfway_skew_ps_ideal,
       disagree with the 15 mV shape term                   showed that the replica's rise and fall split   tx_step_asymmetry_ua_ideal; lane: residual_echo
                                                            (30 to 75 ps) decides the residual
U9     The DC step and the trims can exceed the   moderate  the logic runs its DC search on both slicers'   logic bench: dc_range and dc_error cases
       trim's reach with large slicer offsets               decisions with both ends idle, before the
                                                            trims; the review's case is not run
U10    The CPU budget sits below the measured     moderate  answered by the run-time work (section 10);     .ci/run's CPU table; pending row ci_cpu_budget
       rates                                                still near 150 CPU minutes
U11    24 UI windows sample at most 18 of the     minor     not built                                       lane: residual_samples_a and residual_samples_b
       64 six-bit patterns
=====  =========================================  ========  ==============================================  ==================================================

12. Findings of the plan's review of the quiet front end
========================================================

The plan's own review of the echo-canceller and quiet-front-end landings and
of the input-node cancellation (findings Q1 to Q7 and T1 to T5) stands as
below. Q6 and T5 are answered in section 10.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
Q1     The residual is an edge asymmetry that     serious   located: the driver's pull-up dumps about       tx_driver_tb: tx_pad_halfway_skew_ps and
       no linear FIR cancels                                100 fC into the pad (1.1 to 1.6 mA of           tx_step_asymmetry_ua, ideal and pad load, at every
                                                            overshoot) and the old replica's cells about    corner, standalone at 2824ab3 (failure note
                                                            180 fC; the front end's own steps agree within  tx-edge-asymmetry). Model bench and lane in the
                                                            3.6 mV. The steering fix of ddc90cb was not     clean-clone CI run at 0279c8b:
                                                            kept (section 11)                               eye_width_no_echo_ui 0.441 to 0.555 UI beside
                                                                                                            eye_width_ui 0 to 0.117 UI, residual_echo 17.8 to
                                                                                                            26.5%, not met
Q2     The input sink follows the constant-gm     serious   not built in the kept design; ddc90cb's sink    Stays open, because a sink mirrored from iref
       current                                              from ib_sink met +/-1 mA at every corner        changes the bias block's ports, which takes a
                                                                                                            review (pending rows rx_dc_input_range and
                                                                                                            rx_echo_compression)
Q3     The block to be drawn has changed          serious   rx_frontend is drawn on the summing-node        signoff/rx_frontend.toml and the lane bench on the
                                                            design, which the blocks keep                   extracted front end (clean-clone CI run at
                                                                                                            d556a0d); figures in the README's results table
Q4     No margin for the extraction at            serious   the row is judged on the extracted front end,   signoff/rx_frontend.toml and the lane bench on the
       slow_cold                                            and a miss is repaired in the circuit (V4)      extracted front end (clean-clone CI run at
                                                                                                            d556a0d); figures in the README's results table
                                                                                                            (slow_cold eye 104.6 mV after the input-sink
                                                                                                            repair, failure note lane-extracted-slow-cold)
Q5     The logic is judged on a model of an old   moderate  tests/cases/model_typical.json regenerated by   logic bench in the clean-clone CI run at 0279c8b,
       circuit                                              the model bench from the design as it stands    on tests/cases/model_typical.json from the
                                                                                                            netlists of 0bd3e51 (README's results table)
Q6     CI is too costly for a small machine       moderate  section 10                                      .ci/run's CPU table, 149.7 CPU minutes in the
                                                                                                            clean-clone CI run at 0279c8b (README's run-time
                                                                                                            table); the spread between runs is V2
Q7     A trained launch phase is not the fix      minor     not built                                       None. It stays open for a later mode, because the
                                                                                                            best launch delay gives the worse end only 0.297
                                                                                                            UI (V3)
T1     Edge symmetry judged at one instant        serious   the block benches now print the largest         Stays open on the kept design: tx_driver_tb and
                                                            rise-and-fall difference from the crossing to   replica_tb at every corner, standalone at 2824ab3
                                                            4 UI after; not met. A replica mirroring the    (pending rows tx_edge_symmetry and
                                                            driver's gate path cut its rise-and-fall split  replica_edge_symmetry); residual_echo in the
                                                            to 10 ps in the input-node attempt, not kept    clean-clone CI run at 0279c8b
T2     Cancelling at the input node cuts the      serious   confirmed in ddc90cb: far swing 0.88 to 0.93    signoff sim of the lane at each corner on ddc90cb
       launched swing                                       of its value with the replica off               (failure note lane-input-node-cancellation); the
                                                                                                            summing-node design that the blocks keep does not
                                                                                                            cancel at the input node
T3     Code error left out of the residual        serious   the logic bench holds the search to one code    logic bench in the clean-clone CI run at 0279c8b,
       budget                                               of the best fit and prints the worst-pattern    134 of 1252 checks missed (README's results
                                                            residual at its codes                           table). Stays open, since the search ended up to 5
                                                                                                            main codes from the best fit at 09e956f (pending
                                                                                                            row logic_failures)
T4     The DC correction moves the common-gate    serious   not built in the kept design; ddc90cb's DAC at  frontend bench of ddc90cb at +/-1 mA (failure note
       current                                              the input node held it over +/-1 mA             rx-input-node). Stays open on the kept design,
                                                                                                            whose DAC acts at sum, so 1 mA of DC into the pad
                                                                                                            cuts the common-gate device off at slow_cold
                                                                                                            (pending row rx_dc_input_range)
T5     150 CPU minutes not reachable as the       serious   section 10                                      .ci/run's CPU table, lane 93.7 and model 37.0 of
       benches run                                                                                          149.7 CPU minutes in the clean-clone CI run at
                                                                                                            0279c8b (README's run-time table)
=====  =========================================  ========  ==============================================  ==================================================

13. Review of the CI-cost and input-node landings
=================================================

The landings that brought CI under its CPU budget and recorded the three
input-node attempts were reviewed on a clean-clone `.ci/run` of 546ccf8 with
an empty HOME beside a copy of the lock. The run exited 0 after 29.2 minutes
of wall time and 172.8 CPU minutes by its own table, and ended in SIGNOFF
OPEN with 26 of 35 rows met and two of three faults caught. Every figure of
the README's results table came back value for value. The review also read
the failure notes of the three attempts and the pending list against that
run, ran the model's width at each of 32 lane phases on the run's typical
parameters and the brute-force check of the statistical eye (about 19 mV
conservative at every phase, as before), and ran what-if cases on the model
at every corner (symmetric edges, a moved main tap, a replica that copies the
echo's own steps). The table gives each finding and the run that covers it.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
V1     The input-node cancellation made 1 to 117  serious   the plan builds the summing-node design, which  the lane at four corners on the summing-node
       bit errors over the four corners in three            the blocks keep and which makes no error. The   design in the clean-clone CI run at 0279c8b, 0
       attempts, with the echo search on the                echo rows stay pending with their attempts      errors at every corner; the recorded attempts in
       trims' rails and sum moving by -160 to               until the rest of the specification is built,   the pending rows residual_echo, model_agreement
       +184 mV once an end transmits                        and the echo work then starts from edges        and model_eye_width
                                                            matched by construction (V6)
V2     The same benches took 148.5, 160.7, 149.7  serious   a budget of 180 CPU minutes with a line for     .ci/run's CPU table in the README's run-time table
       and 172.8 CPU minutes in four clean-clone            every bench, about 90 minutes on two cores and  (clean-clone CI run at d556a0d)
       runs, a spread larger than the margin                inside CI's 120
       under the 150-minute budget before the
       extraction and the flow
V3     A launch phase does not rescue the width.  moderate  Q7 stands. The residual grows fast away from    model bench in the clean-clone CI run at 0279c8b:
       On the typical parameters of 546ccf8 the             the fitted instant at every phase, so the       eye_width_ui 0 to 0.117 UI and
       width runs from 0.100 to 0.354 UI over               edges' timing and shape are the lever           eye_width_no_echo_ui 0.441 to 0.555 UI
       the lane phases, and the best launch
       delay for this wire gives the worse end
       0.297 UI
V4     No margin for the extraction at            serious   the extraction decides the row, and a miss is   signoff/rx_frontend.toml and the lane bench on the
       slow_cold, where eye_height is 50.34 mV              repaired in the circuit, never eased            extracted front end (clean-clone CI run at
       at end B against 50 on the schematic                                                                 d556a0d); figures in the README's results table
                                                                                                            (slow_cold eye 104.6 mV after the input-sink
                                                                                                            repair, failure note lane-extracted-slow-cold)
V5     Five failure notes ran 182 to 547 lines,   moderate  the notes over 120 lines are cut to what was    Stays open until the next review reads them. The
       and residual_echo and model_agreement                tried, its figure, the cause and the fix, with  seven notes over 120 lines now run 63 to 77
       cited the run at def721b while the README            every figure that other documents cite; every   lines, and the pending rows residual_echo,
       and the review's run gave other figures              pending row cites the run that made its figure  model_agreement, model_eye_width,
                                                                                                            model_eye_width_2g_stretch and
                                                                                                            slicer_offset_trimmed name the clean-clone CI run
                                                                                                            at 0279c8b
V6     The replica's edges are about twice as     serious   the later echo work builds the replica by       Stays open until that replica is built, with the
       fast as the echo's. On the CI parameters             construction, as scaled copies of the driver's  model bench printing each edge's skew and
       of 546ccf8 the echo at sum rises from 10             output segments on the driver's own predriver   rise-time ratio against the echo at every corner;
       to 50% in 110 to 135 ps and the main tap             nets into a scaled copy of the pad,             the width is 0 to 0.117 UI in the clean-clone CI
       in 50 to 90 ps at every corner (10 to                termination and input stage, with the six taps  run at 0279c8b
       90%, 335 to 445 ps against 175 to 320                trimming the channel's tail. Each edge lies
       ps). On the model, symmetric edges alone             within 5 ps of the echo's, and its 10 to 50%
       give 0.194 UI at typical and a main tap              rise time within 10%
       moved by 10 ps changes nothing, while a
       replica that copies the echo's own rising
       and falling steps gives 0.565, 0.550,
       0.456 and 0.547 UI at 0 ps of skew and
       0.459, 0.498, 0.393 and 0.437 UI at 8 ps
=====  =========================================  ========  ==============================================  ==================================================

14. Slicer offset past the trim's reach
=======================================

The finding below came from a mismatch run of the slicers as the lane places
them.

=====  =========================================  ========  ==============================================  ==================================================
Case   Failing case                               Severity  Fix or state                                    Test or run that covers it
=====  =========================================  ========  ==============================================  ==================================================
W1     One slicer in 60 kept 20.5 mV after trim   serious   long DAC sources, wider pairs and latch,        slicer_offset_tail at every corner
       at slow_cold, from short DAC sources and             narrow tail, bench at the idle level
       a 21 mV rms spread
=====  =========================================  ========  ==============================================  ==================================================
