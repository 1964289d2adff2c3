DC return source loading sum
============================

In the typical-corner operating point, the PMOS that returns the dummy's DC
current into sum changed its current by 110 uA while sum swung by 330 mV, which
took about 13 % off the receiver's transimpedance for echo and far signal
alike.

The return source was a pfet_01v8_lvt of L = 0.5 um mirrored from the tap
reference, and at 1 mA its output resistance was only about 3 kohm in parallel
with the 440 ohm load.

The return source is now L = 1 um with its own diode fed by a copy of the tap
reference, which gives about 6.7 kohm, and its size nulls the net DC into sum
with the feedback resistor's share counted.
