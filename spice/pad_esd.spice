* ==============================================================================
* pad_esd.spice            bump pad with its ESD diode pair
* ==============================================================================

.subckt pad_esd pad vdd vss

* esd diodes
* Sized for 200 fF at the fast corner with the pad at 1.0 V, the lowest case.
* The kit's capacitance corners then give about 290 fF at slow.
* The kit's ESD diode cells scale the drawn area by 1.54 inside and carry a
* 1.1 ohm contact resistance. The plain p+/n-well diode cell puts a series
* resistance of a few picoohm on an internal node at the pad's potential,
* whose rounding noise in ngspice is tens of microamperes.
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=105.2 perim=63.4 $ 162 um2 of junction, 6.4 x 25.3 um, n+ to p-well
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=105.2 perim=63.4 $ 162 um2 of junction, 6.4 x 25.3 um, p+ to n-well

.ends pad_esd
