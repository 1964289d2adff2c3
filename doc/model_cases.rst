.. ==============================================================================
.. model_cases.rst          swing-code and temperature cases on the model
.. ==============================================================================

========================================
winbidi swing-code and temperature cases
========================================

1. Cases
========

The replica's taps scale with the swing code and follow the driver's bias,
so codes trained at one swing code or temperature should serve at another.
Each case below measures the model's parameters at the typical corner with
one setting changed, by a standalone model bench run (schematic):

- swing_0 and swing_7: ``benches/model.py --corner typical --swing-code 0``
  (and 7) against the nominal code 5.
- temp_105: ``benches/model.py --corner typical --temperature 105`` against
  27 °C.

The reference is tests/cases/model_typical.json (swing code 5, 27 °C). The
table was printed by ``tools/model_cases.py`` and gives, at four lane phases,
the peak residual echo that the reference's best codes leave on the case's
parameters ("held") and the peak that a refit leaves, with the refit's
codes. The far step is the settled change of the slicer input from all
zeros to all ones.

2. Results
==========

The results are listed below. Every figure comes from the model on
schematic parameters.

.. list-table::
   :header-rows: 1

   * - Case
     - Phase (UI)
     - Far step (mV)
     - Held codes (mV)
     - Refit (mV)
     - Refit codes
   * - swing_0
     - -0.50
     - 72
     - 167.2
     - 62.9
     - pre 2 main 31 post1 21 post2 -16 post3 -3 post4 -3
   * - swing_0
     - -0.25
     - 72
     - 117.7
     - 68.5
     - pre 0 main 14 post1 31 post2 -12 post3 -6 post4 -2
   * - swing_0
     - +0.00
     - 72
     - 139.9
     - 107.4
     - pre 14 main 14 post1 -5 post2 -5 post3 9 post4 4
   * - swing_0
     - +0.25
     - 72
     - 367.0
     - 95.3
     - pre -3 main 28 post1 -23 post2 15 post3 -4 post4 7
   * - swing_7
     - -0.50
     - 433
     - 64.1
     - 34.4
     - pre 1 main 32 post1 8 post2 2 post3 2 post4 1
   * - swing_7
     - -0.25
     - 433
     - 60.8
     - 29.1
     - pre 0 main 38 post1 5 post2 2 post3 2 post4 1
   * - swing_7
     - +0.00
     - 433
     - 40.6
     - 23.0
     - pre 14 main 23 post1 2 post2 1 post3 2 post4 0
   * - swing_7
     - +0.25
     - 433
     - 42.1
     - 17.4
     - pre 1 main 35 post1 6 post2 2 post3 2 post4 1
   * - temp_105
     - -0.50
     - 399
     - 61.5
     - 52.0
     - pre 0 main 28 post1 7 post2 4 post3 2 post4 1
   * - temp_105
     - -0.25
     - 399
     - 44.6
     - 39.1
     - pre 0 main 34 post1 6 post2 3 post3 2 post4 1
   * - temp_105
     - +0.00
     - 399
     - 64.1
     - 39.6
     - pre 15 main 19 post1 3 post2 2 post3 1 post4 0
   * - temp_105
     - +0.25
     - 399
     - 49.4
     - 27.9
     - pre 1 main 33 post1 6 post2 3 post3 2 post4 2

At swing code 7 the held codes leave 40.6 to 64.1 mV against 17.4 to 34.4 mV
for a refit, and at 105 °C 44.6 to 64.1 mV against 27.9 to 52.0 mV, so the
codes must be trained again after a change of swing code or temperature. At
swing code 0 the far step is 72 mV and no code set brings the residual
below 62.9 mV: the taps' seg+1 scaling does not follow the echo at one
segment, and the pass B runs ended with a code still moving by two after
three runs (refit_code_moves 2). Swing code 0 is therefore outside the
replica's working range. These cases are listed in signoff/pending.
