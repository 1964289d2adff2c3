Model eye width short of 0.45 UI
================================

The model's eye at an estimated 1e-12, with 16 lanes switching, 60 mV pp of
supply noise on both dies, 4 ps rms of random jitter and 2 mV rms of slicer
noise, must be at least 0.45 UI wide at every corner. The model reads the
eye at the worst lane phase of a sweep over the whole UI. Four versions of
the canceller and front end, each run at every corner (model on schematic
parameters), missed it. The figures are the widths at typical, slow,
slow_cold and fast.

First attempt. A main and one post tap, the front end on vdd (CI run at
b809b41): 0, 0.140, 0 and 0 UI. The supply term (102 to 146 mV) and the
echo residual at the worst phase (77 to 121 mV) closed the eye.

Second attempt. The six-tap FIR with its enable chain (CI run at 829c0c6):
0 UI at every corner, the echo residual 79 to 99 mV at -0.5 to -0.375 UI
and the supply term 91 to 140 mV.

Third attempt. The driver's lines leading the pad current, so that the
taps meet the echo's crossings on the mean (CI run at c17df1b): 0 UI at
every corner; without supply noise 0.05 to 0.15 UI.

Fourth attempt. Quiet rails for the front end and the replica's dummy stage
(architecture plan section 7), the model taking the peak of an ac supply
sweep (signoff run of the working tree, model on schematic parameters, with
the slicer attempt that was not kept): 0.091, 0.090, 0.101 and 0 UI. The
supply term fell from about 100 mV to 27 to 30 mV,
but at the worst phase the echo residual, the intersymbol interference and
the crosstalk still take most of the swing (at typical, standalone model
bench: ISI 92 mV, echo residual 34 mV, NEXT 33 mV, FEXT 17 mV and supply
21 mV against a swing of 295 mV at 0.125 UI). The quiet rails were committed
at def721b without that slicer, and the CI runs at def721b and c8235d4 gave
0.100, 0.077, 0.117 and 0 UI (model on schematic parameters).

Earlier runs of the model with the echo removed gave 0.63 to 0.69 UI at
every corner without supply noise, so the residual at the worst lane phase,
where the end samples near its own transitions and the echo's rising and
falling edges differ in shape, is what holds the width down. It is the
subject of residual_echo's own attempts (failure note "Residual echo of the
six-tap canceller at the lane's phase"). The row stays in signoff/pending
with its best figure.

Fifth attempt. The echo cancelled at the front end's input node (commit
ddc90cb, failure note "Input-node cancellation failed in the lane"): at
typical the model gave 0 UI, with 0.630 UI with the echo removed (against
0.560 UI on the design before it, same bench), because the steering driver's
symmetric edges cut the intersymbol interference from about 125 to 60 mV
while the replica's rising and falling crossings, 30 to 75 ps apart, left
113 mV of echo residual at the worst phase (standalone model bench at
typical, schematic). The design was not kept. The model bench now prints
eye_width_no_echo_ui beside the width at every corner.

Sixth attempt. The input-node blocks with the replica's edges matched to the
echo's and every tap's mean crossing within 8 ps of the echo's (failure note
"Replica's rising and falling bits crossed echo apart"): the model bench at
typical gave 0.017 UI, and 0.665 UI with the echo removed, with 91 mV of echo
residual at the worst phase (standalone, schematic). With the post taps
13 ps early it gave 0.113 UI (106 mV of residual). At slow the tap
figures came out wrong, because the replica's start-up had not settled when
the step bits began. The design was not kept.
