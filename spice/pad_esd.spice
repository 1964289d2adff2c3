* ==============================================================================
* pad_esd.spice            bump pad with its ESD diode pair
* ==============================================================================

.subckt pad_esd pad vdd vss

* esd diodes
* Sized for 200 fF at the fast corner with the pad at 1.0 V, the lowest case.
* The kit's capacitance corners then give about 290 fF at slow.
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=162 perim=63.4 $ 6.4 x 25.3 um, n+ to p-well
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=162 perim=63.4 $ 6.4 x 25.3 um, p+ to n-well

.ends pad_esd
