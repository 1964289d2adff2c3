Code net shared with the dummy's gate
=====================================

After the enable was moved into the code gating, an operating point at the
typical corner with en low showed sum moving by 22 mV and the supply current
by 51 uA when txd changed, although every tap switch was open.

The gated bit of gain code 2 was named g2, which is also the dummy common
gate's bias node, so the code inverter fought the auxiliary amplifier and its
output followed the code.

The gated code nets are now named cg0 to cg4 and cp0 to cp3.
