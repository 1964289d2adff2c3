Slicer inputs moved with bits whose edges had not arrived
==========================================================

The model's superposition took the level of the newest bit in its window,
one bit beyond the newest whose transition had begun, and took away what each
transition still had to travel. A bit whose edge had not yet reached the
summing node then changed sum - ref by the difference of the rising and the
falling step's settled levels. In the typical parameters of the corners
landing (schematic) that difference is 5.4 mV for the far data (+388.9 and
-383.5 mV) and 3.9 mV for the echo, and flipping the bits after instant k
moved the value at instant k by up to 6.1 mV (far data) and 6.5 mV (echo at
gain 12 and post 7). The lane bench's comparison and the logic bench read
these values.

The value is now the level of the oldest bit in reach plus what each later
transition has reached on its own step. A fall also takes away the difference
of the two settled levels once its edge has arrived (where the rising step
first reaches half its settled value, and for the echo at the echo's
crossing time), so unequal levels do not pile up over the bits either. On the
six-tap development parameters synthesised from the same file, later bits
move the value by at most 0.63 mV for the far data, which is the steps' own
residue before their edges, and not at all for the echo.
