.. ==============================================================================
.. channel-batch-measure.rst  dB measures in a batch deck
.. ==============================================================================

dB measures in a batch deck
===========================

With the .ac line and the .meas lines (find vdb(...), find vm(...)) in the
netlist, a plain ngspice batch run of benches/channel.sp at typical warned
"can't parse 'vd'" and "can't parse 'vm'", and the analysis aborted with no
data saved.

In batch mode ngspice saves the vectors that the measures name, and it can't
take vdb() or vm() as a vector to save.

The analysis and the measures moved into the .control section (ac, meas, and
echo for the loss), where the measures read the analysis's own vectors.
