.. ==============================================================================
.. slicer-tail-offset.rst   slicer offset past the trim's reach at slow_cold
.. ==============================================================================

Slicer offset past the trim's reach at slow_cold
================================================

A fixed-seed mismatch run of 60 slicers placed as in spice/lane_end.spice
at slow_cold left one slicer at 20.5 mV after the trim search, against the
10 mV row. Its untrimmed offset was -84.6 mV, the search ended on trim code
31, and the nominal slicer there tripped at -17 mV. The slicer bench's 30
samples a corner had held no such slicer.

Cause
-----

Two faults added up.

- The slicer bench set inp and ref to 1.25 + 2 x (vdd - 1.8) V, 1.07 V at
  slow_cold, while the front end's idle level there is 1.307 V. Each pmos
  source of the DACs (xsrcb, xsrcd, L = 1 um) then had its drain 0.35 V
  above that of its diode xpdiode, and lost enough current that nb sat
  15.3 mV below na. The clocked offset at trim 16 was -3.9 mV at 1.07 V and
  -18.9 mV at 1.31 V, and -15.9 mV with ideal sources on inp and ref, so the
  source impedances play no part.
- The untrimmed offset spread 21.4 mV rms at slow_cold and 23.8 mV rms at
  fast (400 fixed-seed samples of the bench's circuit at the front end's
  level, clocked offset at trim 16, schematic, run by a script kept outside
  the repository), against a trim reach of 49
  to 61 mV. Of 400 slicers, 7 at slow_cold and 7 at fast lay more than
  10 mV beyond the reach. Runs with the mismatch of all but one group of
  devices held off (mult = 1e8 on the others, 40 samples each) split the
  spread at slow_cold as below.

==========================================  ========  ==========
Devices                                     Before    After
                                            (mV rms)  (mV rms)
==========================================  ========  ==========
Latch nfets (xlnp, xlnn)                    13.2      4.4
Input pair (xin, xrf)                       10.4      7.4
pmos DAC sources and diode                  8.8       2.2
Aux pair (xauxa, xauxb)                     7.8       5.7
nmos reference units and ib diode           4.2       4.7
Steered sinks, switches and code inverters  2.9       3.1
==========================================  ========  ==========

Each latch nfet carries the currents of its input device and its aux
device, so its threshold reaches the input at about twice its own size.

Attempts
--------

1. The pmos sources and their diode were made 8 by 4 um, 16 devices
   each. The nominal offset at slow_cold moved from -18.9 to -3.9 mV, but
   the spread stayed at 20.7 mV rms (60 samples), and one sample at fast
   still lay at +80 mV.
2. The latch nfets were widened to 6 um on the 1 um precharge devices. At
   slow_cold the slicer then decided one on every cycle of a +/-10 mV
   alternating input, since the precharge no longer reset dip and din in
   half a cycle.
3. The input pair was widened to 8 um with the aux pair at 4 um and the
   aux gate resistors doubled, for half the aux pair's share of the latch
   current. The spread fell to 10 to 11 mV rms, but the aux pair then took
   twice the gate swing: threshold steps of up to 25 mV and a lowest
   threshold above -90 mV.
4. Kept: the first attempt, both pairs at 8 um, the latch nfets at 6 um
   on 2 um precharge devices, and a 3 um tail, which holds the pairs at a
   higher gm/ID at fast. Over 400 samples the spread is 12.6 mV rms at
   slow_cold and 12.4 mV rms at fast, no slicer lies past the reach, and
   the nominal clocked offset is -0.9 mV at slow_cold.

Fix
---

spice/slicer.spice carries the sizes of the fourth attempt. The slicer
bench sets inp and ref to the front end's idle level at each corner and
replays one tail sample of the kit's mismatch model on the nominal devices
(tests/cases/slicer_tail_sample.spice, seed 237 at slow_cold, written by
tools/slicer_tail_sample.py). The row slicer_offset_tail holds that
sample's offset after the trim search to 10 mV at every corner. On the
slicer before the change the sample's untrimmed offset was -56.1, -47.1,
-84.3 and -69.9 mV at typical, slow, slow_cold and fast, and 1.9, 1.3, 23.9
and 12.1 mV were left after trim, the last two at code 31 (signoff sim of
the slicer bench on a copy of 88aa78e with the bench change alone,
schematic). On the kept slicer it is -40.5, -38.7, -51.3 and -42.3 mV
untrimmed and 3.5, 2.1, 0.1 and 0.1 mV after trim.

The wider devices cost the slicer 199 uA against 160 uA at typical
(benches/blocks/slicer_tb.sp at the front end's level, schematic), and
5.4 and 11.8 fF at inp with clk low and high against 2.8 and 5.9 fF. A
5 mV overdrive resolves in 265, 379, 334 and 205 ps at typical, slow,
slow_cold and fast against 235, 306, 378 and 180 ps.

The wider aux pair draws more charge from na and nb at each decision, and
that charge returns to ref through xresa and xresb. From an operating point
ref settles about 12 mV higher (7 mV before) over about eight cycles, so
slicer_tb's four alternating 1 mV decisions no longer resolve at typical
and slow_cold. Over 30 cycles at the front end's level the slicer resolves
+/-2 mV at typical, slow_cold and fast and +/-3 mV at slow, as before.

The model bench centred its trim ramps on 3.45 mV a step, 15% above the
3.0 mV of the trim unit before it became 1.08 threshold units. At slow the
code 28 ramp of the wider slicer then never reached its threshold and the
model bench stopped. The ramps are now centred on 4.35 mV, 15% above the
3.8 mV step.

In the lane (signoff sim of the lane bench at each corner on the working
tree, schematic with the extracted front end) PRBS7 ran without error in
133 bits each way at every corner. The eye height was 126.7, 119.0, 111.4
and 103.3 mV at typical, slow, slow_cold and fast, against 128.0, 122.3,
109.6 and 103.6 mV in the clean-clone CI run at 6465296.
