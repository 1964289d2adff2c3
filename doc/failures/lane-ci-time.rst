Lane bench past the time of one CI run
======================================

A clean-clone run of .ci/run (commit 6763b18) ran the lane bench at the four
corners side by side. The one-end runs took about 25 minutes and found their
codes at typical, slow and slow_cold. The two-end lanes of those corners
were still running when the bench's 110-minute limit stopped them, and the
fast corner had stopped earlier on a false operating point.

The lane holds about 1,300 transistors, and with both ends switching it
advanced about 1.3 to 1.9 ns of simulated time a minute on one thread, so a
109 ns lane needs more than 60 minutes.

The lane and one-end runs were shortened (101 ns and 27 ns), but not enough
to fit. The bench's limit is now 40 minutes, so that one CI run ends in time,
and every lane row is listed in signoff/pending as not finishing. The lane
needs a faster deck before its rows can be met in CI: fewer devices in the
driver's and the replica's logic, and a look at why those two together need
about 13 Newton iterations a time point.
