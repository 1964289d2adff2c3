Front end's own step asymmetry is small
=======================================

The frontend bench's step figure of this note was added with the input-node
front end and is in commit ddc90cb, which was not kept (failure note
"Input-node cancellation failed in the lane").

The input-node cancellation asks the front end to answer equal current steps
into and out of the pad alike. The frontend bench now drives the pad with an
ideal current that steps from -0.3 to +0.3 mA and back (40 ps edges, each
level held 3.2 ns) and prints rx_step_asymmetry_mv. That figure is the
largest |r(t) + f(t)| of sum - ref from the rising response's half-way
crossing to 4 UI after it, where r and f are the rising and falling
responses, each less its level at its own source edge and timed from that
edge.

The table gives the figures of the front end as it stood, with only the
ports changed (ib_sink and echo added, the sink on iref), from standalone
runs of the frontend bench on the schematic at 2824ab3 with uncommitted
changes.

.. table:: Step asymmetry before the redesign, schematic

   ===========  ==============  ====================
   Corner       Step (mV)       Asymmetry (mV)
   ===========  ==============  ====================
   typical      266             3.1
   slow         314             3.1
   slow_cold    298             3.4
   fast         221             3.6
   ===========  ==============  ====================

The front end alone stays within the 10 mV target at every corner, about 1%
of its step. The 80 to 108 mV that the design review found between the
residual's rising and falling steps (finding Q1) therefore does not come
from the front end's response to the pad current. It comes from the paths
that the echo and the replica took before the cancellation moved to the
input node, that is the driver's pad current and the replica's dummy stage
at sum, which the new input node removes.
