Operating point after a transient wrong in a kept ngspice session
=================================================================

The model bench's one-end step circuit was run as one ngspice session with
seven transients, the replica codes moved by alter between them, so that the
kit's subcircuit expansion would be paid once. The first transient matched
the separate run of the CI run at 6b39fc3 within 1.7 mV of sum - ref. Every
later one started from a wrong operating point: sum - ref 650 mV off before
the enable, the pad at -0.83 V and the nodes along the wire's ladder
differing by volts, which no DC solution allows. An explicit op before the
transient, the sparse solver in place of KLU, and an .ic on the enable
latches gave the same wrong point.

The cause is ngspice 45's mutual inductor. Its load adds the mutual term,
the coupling times the integration coefficient of the last time step, to the
matrix in every analysis, an operating point included. A fresh process holds
a zero coefficient, and a transient sets it to zero once its own operating
point is done, but a finished transient leaves the last step's coefficient
(about 1e11 per second at 10 ps) behind. The next operating point then sees
each coupled pair of the channel ladder as a large current-controlled
voltage source. A six-element test circuit (a source, two coupled inductors
and their loads) shows the same fault: its second operating point puts
24.7 V on a node that sits at 0.83 V.

A reset re-expands the circuit and costs as much as a new process. The
session now starts each later transient with a throw-away transient stopped
at its first point: its own operating point is wrong, but it leaves the
coefficient at zero, and the transient that follows starts from the true
operating point. The ac supply sweep runs before the session's first
transient, where the coefficient is still zero. tests/test_session.py holds
the six-element circuit as a known answer, so a change that drops the
throw-away transient fails there.

With the fix, the seven moved-tap runs came within 1.7 mV of the separate
runs at every instant (0.23 mV rms), the first fit gave the same codes, and
the ac sweep in the two-end session gave the separate supply deck's peak
gains within 0.1% (standalone runs at typical on the schematic, both on the
same corner header).
