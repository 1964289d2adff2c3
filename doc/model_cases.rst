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
one setting changed, by a standalone model bench run with
``--parameters-only`` on the netlists of commit c17df1b, whose driver lines
lead the pad current (schematic):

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
     - 155.1
     - 61.1
     - pre 1 main 36 post1 23 post2 -12 post3 -6 post4 -4
   * - swing_0
     - -0.25
     - 72
     - 108.5
     - 61.2
     - pre 0 main 26 post1 30 post2 -10 post3 -12 post4 -5
   * - swing_0
     - +0.00
     - 72
     - 162.9
     - 98.1
     - pre 15 main 14 post1 -5 post2 -8 post3 11 post4 4
   * - swing_0
     - +0.25
     - 72
     - 238.2
     - 100.1
     - pre -1 main 23 post1 -10 post2 15 post3 -3 post4 4
   * - swing_7
     - -0.50
     - 433
     - 55.9
     - 33.6
     - pre 0 main 32 post1 8 post2 2 post3 2 post4 1
   * - swing_7
     - -0.25
     - 433
     - 48.5
     - 25.9
     - pre 0 main 39 post1 6 post2 2 post3 1 post4 1
   * - swing_7
     - +0.00
     - 433
     - 67.6
     - 52.0
     - pre 7 main 32 post1 3 post2 2 post3 1 post4 0
   * - swing_7
     - +0.25
     - 433
     - 43.3
     - 25.7
     - pre 1 main 30 post1 10 post2 1 post3 2 post4 1
   * - temp_105
     - -0.50
     - 399
     - 58.3
     - 48.5
     - pre 0 main 29 post1 8 post2 4 post3 2 post4 1
   * - temp_105
     - -0.25
     - 399
     - 35.8
     - 35.3
     - pre 0 main 35 post1 6 post2 3 post3 2 post4 1
   * - temp_105
     - +0.00
     - 399
     - 68.6
     - 55.9
     - pre 10 main 26 post1 3 post2 2 post3 1 post4 1
   * - temp_105
     - +0.25
     - 399
     - 57.8
     - 39.3
     - pre 0 main 28 post1 9 post2 3 post3 2 post4 2

At swing code 7 the held codes leave 43.3 to 67.6 mV against 25.7 to 52.0 mV
for a refit, and at 105 °C 35.8 to 68.6 mV against 35.3 to 55.9 mV, so the
codes must be trained again after a change of swing code or temperature. At
swing code 0 the far step is 72 mV and no code set brings the residual
below 61.1 mV: the taps' seg+1 scaling does not follow the echo at one
segment, and the pass B runs ended with a code still moving by five after
three runs (refit_code_moves 5). Swing code 0 is therefore outside the
replica's working range. These cases are listed in signoff/pending.
