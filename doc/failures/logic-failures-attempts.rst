Echo calibration missed the best fit on the typical model
=========================================================

On the measured typical parameters (tests/cases/model_typical.json) the
working tree's RTL misses 127 of the logic bench's 1,252 checks (run
build/logic_attempts/run0). At the lane's phase the main tap settles three to
five codes above the model's best fit and post2 two codes above it. At
+/-0.5 UI the main tap, post1 and both trims settle two to four codes low.
Three changes to the echo calibration were each run on the whole bench.

1. Results
----------

The table below gives each run's figures (RTL on the typical model), with
the largest end error of each tap in codes.

========  =========  ========  ====  =====  ===  ===  ===  ===  ========  ==========
Run       Change     Failures  pre   main   p1   p2   p3   p4   Residual  From codes
========  =========  ========  ====  =====  ===  ===  ===  ===  ========  ==========
run0      none       127       2     5      3    3    2    2    72.4 mV   41.1 mV
run1      section 2  136       2     6      3    4    2    2    76.7 mV   38.6 mV
run2      section 3  82        2     3      2    2    2    1    56.2 mV   28.9 mV
run3      3 and 4    50        2     3      2    2    2    1    56.2 mV   28.7 mV
========  =========  ========  ====  =====  ===  ===  ===  ===  ========  ==========

Every run folder is under build/logic_attempts. No run reports echo_timeout,
and the search of run3 still takes 3,450 words (lane_00, end a).

2. Main tap on the equal samples
--------------------------------

In the final pass the main tap counted only the samples on which its bit
equals the older one, as the post taps do. Failures rose to 136, with 40 main,
24 post2 and 32 trim misses, and the residual check failed on 7 ends against
1 before. A NumPy emulation of the search on the same parameters gave the
cause. A decision against the slicer's level changes only for samples near
that level, and around the best codes few samples lie there. At -0.5 UI the
main tap's weighted correlation stays within 0.035 of zero from code 26 to
31, so the codes drift on it whichever samples are counted.

3. Threshold dither in the final pass
-------------------------------------

In the final pass one slicer's threshold steps every word through the codes
17 to 47 (about +/-61 mV), and every tap counts only that slicer's samples,
weighted as in the first pass. Averaged over a block, a dithered decision
follows the residual itself, so the taps settle where their correlation
with the local bits is zero. The slicers take turns block by block, and
each trim moves only while its slicer stays at mid code. winbidi_logic.sv
passes the echo calibration's thresholds to the slicers while it is busy.
Bit counts and scores keep their stages, and the score subtracts a
registered sample count (8 in the final pass) instead of the constant 16.

Failures fell to 82, with 16 main and 5 post misses, but the trim misses rose
to 44. At +/-0.5 UI the median sample lies at the top of a gap of 6.4 trim
steps (23 mV) that holds no other sample, so every level in the gap leaves
the balance within one sample, and the trims wander while the taps step.

4. Trims at the final codes
---------------------------

With the dither of section 3, the final pass runs 40 updates and averages
the last 32. The trims then get 8 blocks of 16 words of their own, at the
averaged codes and without dither, which keeps the search at its former
length. Failures fell to 50, with 16 main and 13 trim misses. The main tap
ends at 31 against 29 on 12 ends at the lane's phase, where the correlation
with the local bits reaches zero at main 30.7 (NumPy solution on the same
parameters), so no correlation search with these bits reaches 29. phase_04
keeps main two to three codes low, and the DC-error cases still lack their
premise (35.5 mV against 38.5 mV). dc_error_01 ends in echo_trim as before.

The code run (run.py --codes-out) gives these codes before and after.

========  ===  ===  ====  =====  =====  =====  =====  ====  ====
Run       End  pre  main  post1  post2  post3  post4  even  odd
========  ===  ===  ====  =====  =====  =====  =====  ====  ====
codes0    a    6    33    3      4      0      2      9     9
codes0    b    4    32    4      2      1      1      18    19
codes3    a    6    31    4      3      0      1      8     9
codes3    b    4    31    4      2      2      1      18    18
========  ===  ===  ====  =====  =====  =====  =====  ====  ====

The changes of sections 3 and 4 are kept in the RTL. The whole bench on it
gives 50 of 1,252 again (standalone run /tmp/logic_adopted).
