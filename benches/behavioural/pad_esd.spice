* ==============================================================================
* pad_esd.spice            behavioural stand-in: pad capacitance only
* ==============================================================================

.subckt pad_esd pad vdd vss
cpad pad vss 200f
.ends pad_esd
