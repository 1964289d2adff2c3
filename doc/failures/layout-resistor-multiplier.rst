.. ==============================================================================
.. layout-resistor-multiplier.rst  merged poly resistors lost their m
.. ==============================================================================

Merged poly resistors lost their multiplier
===========================================

The first merged extraction of rx_frontend gave the frontend bench an input
resistance of 186.1 ohm at typical (signoff sim of rx_frontend.toml,
extracted layout), against 50.6 ohm on the schematic. sum sat at 1.036 V
against 1.242 V, and vql 0.21 V below its schematic level.

Magic extracts each termination and rail finger as the kit's fixed-width
subcircuit (sky130_fd_pr__res_high_po_5p73 with l only). Merged into one
instance with m=4 or m=10, the fingers simulated as a single finger. In a
standalone deck on the sign-off header, one such instance inside a
subcircuit gave 180.4 ohm for every m from 2 to 16, while ten separate
instances in the extracted netlist brought vql back to 1.766 V, and m on the
kit's MOS and MIM subcircuits scaled as expected. (A deck on the kit's
combined library file gave 45.1 ohm for m=4, so the behaviour depends on how
the models are loaded.)

tools/merge_parallel.py now leaves every resistor as its own instance and
merges only MOS and MIM devices. The same bench then gave 50.64 ohm,
the schematic's figure.
