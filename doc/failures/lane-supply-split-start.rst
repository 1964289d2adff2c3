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

The split run gives no figure yet, so the R5 case stays open. An initial
condition on the enable chain's latches, in place of the nodeset, or an
idle window per end would each let the run read its figures; neither has
been tried.
