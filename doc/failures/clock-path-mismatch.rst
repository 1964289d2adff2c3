Complement output led the true output
=====================================

The first clock_buffer_tb run at typical gave 165 ps from clkin to clk and
90 ps from clkin to clkb, so the two outputs crossed 75 ps apart.

The true path's first stage was starved to 8 units (200 uA), which made it
far slower than the always-on pass gate that stands in for it on the
complement path.

The first stage was raised to 32 units with 8/4 um devices and the output
stages to 96 units. The crossing is now within 1.5 ps at typical and within
10 ps at every corner and supply.
