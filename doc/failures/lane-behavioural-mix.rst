Behavioural stand-ins stalled beside transistor blocks
======================================================

The lane bench at the typical corner ran on the behavioural stand-ins alone
(benches/behavioural) in about one minute with no bit errors. With the
transistor bias and pad_esd swapped in, the operating point failed gmin and
source stepping. A stand-in slicer whose sampling switch was made smooth
stalled the transient at 86 ns.

The stand-ins switch on hard thresholds (B sources with conditional
expressions and an ideal switch), which give Newton no usable slope once
real devices share the nets.

The stand-ins were kept only for closing the bench itself. The lane was
then run with every block on transistors, and single blocks were swapped
back for their stand-ins in short copies of the one-end run to find what set
the pace (see the note on the lane transient).
