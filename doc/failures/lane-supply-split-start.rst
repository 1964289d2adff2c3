Supply-split lane started with end B's enable chain high
========================================================

The first run of ``make lane-supply-split`` (benches/lane.py --corner
typical --supply-split, standalone at commit aa5f422, schematic) trained
both ends on the typical model, ran the two-end deck with end A at 1.71 V
and end B at 1.89 V, and then stopped before its figures with "end a: no
idle samples ahead of the first enable edge".

The operating point, reached through dynamic gmin stepping as in every lane
run, left end B's enable chain on the wrong side of its nodeset. Nodes x of
xlnx, xlmn, xll1 and xll2 sat at 1.88 V against a nodeset of 0 V, and those
of xll3 and xll4 at 0.92 V, at their metastable points. en_main of end B was
therefore high from the start and fell at 1.0 ns, when the first clock edge
shifted in the low en. The bench takes the first enable edge of either end
as the end of the idle window, which then held no sampling instant. In the
lane runs at one supply the same latches start at 0 V.

Operating points of the same deck at commit f7eb444 showed the cause.
ngspice applies a nodeset only in the first iterations of the operating
point, and the gmin steps that follow can settle a latch on either side.
On the trained codes end B's chain came out as in the first run, and end
B's data latches xle to xlo2 also sat at 1.88 V. On the nominal codes and
delays that make lane-op uses, both chains came out at 0 V.

In a deck whose ends have different supplies, the bench now adds an
initial condition of 0 V on node x of every enable latch (xlcap, xlnx,
xlmn and xll1 to xll4) of both ends. An initial condition holds the node
through every iteration of the transient's operating point, gmin steps
included, and is released at the first time step. Because en is low from
the start, the held state is the one the chain settles to in the
transient. Decks at one supply are unchanged, byte for byte.

Result
------

The run of ``make lane-supply-split`` (standalone at commit f7eb444 with
this change uncommitted, schematic, log build/supply_split.log) started
both chains at 0 V. The first en_main edge came at 4.16 ns, at end A.
The run gave these figures.

============================================ ========== ==========
Figure                                       End A      End B
============================================ ========== ==========
Bit errors, received at this end             0          0
Bits compared, received at this end          133        133
Eye height at the slicer input               157.8 mV   170.4 mV
Residual echo, share of received swing       18.0 %     18.6 %
sum - ref while transmitting, against idle   -8.8 mV    +13.3 mV
============================================ ========== ==========

The lane's transient took 635 CPU seconds, and the whole bench took 1219
CPU seconds, the model bench's step runs included.

Only the enable chains are held. End B's data latches and the odd slicers
of both ends still leave the operating point on the wrong side or at their
metastable points, as the odd slicers do in the decks at one supply. The
transient resolves them ahead of the first enable edge, while every output
bank is off.

Run on the quiet front end
--------------------------

``make lane-supply-split`` was run again on the working tree with the quiet
rails, the DC-offset loop and the slicer attempt of the failure note
"Slicer with regular-threshold pairs erred in the lane at slow" (standalone,
schematic; that slicer was not kept). It compared 133 bits each way with no
error. End A (1.71 V) read an eye height of 152.6 mV, a residual echo of
12.7% and a shift of sum - ref of -2.9 mV between idle and transmitting; end
B (1.89 V) read 154.8 mV, 22.6% and +28.7 mV. The logic found DC-offset code
-2 at both ends. The lane took 961 CPU seconds (4.6 a UI) and the whole
bench 2,333.
