Front end can't take 1 mA into the pad at slow_cold
===================================================

The DC-offset DAC balances sum against ref over at least 1.4 mA referred
to the input at every corner (benches/blocks/rx_dc_offset_tb.sp, schematic).
The same bench's balance section looks for the code that balances 1 mA
into the pad and 1 mA out of it, and reports how far the pad moved from its
idle level there.

At slow_cold the balance for 1 mA into the pad came at code -7.9 with the
pad 1.89 V above its idle level. The input stage's sink (xmsk, 24 units of
ib) carries 0.77 mA at slow_cold, where the constant-gm core gives 31.9 uA,
so a larger current into the pad cuts the common-gate device off and the
front end no longer terminates the wire. The DAC then balances sum against
ref on its own current alone. At slow the balance for 1 mA out of the pad
moved the pad by 156 mV, where the input stage compresses, against 41 to
58 mV at the other corners.

The limit is the input stage's, not the DAC's, and it stays open: a DC
input beyond 24 units of ib into the pad can't be corrected at any code.
The lane's ends rest at the same pad level, so the lane runs do not reach
it.
