* pad_esd testbench: pad capacitance at 800 MHz
* ==============================================================================
* pad_esd_tb.sp            pad capacitance at 800 MHz
* ==============================================================================

.include build/corners/typical.spice
.include spice/pad_esd.spice

.param vpad=0.8

vdd vdd 0 {vdd}
vpad pad 0 dc {vpad} ac 1
x1 pad vdd 0 pad_esd

.control
set num_threads=1
foreach level 0.6 0.8 1.0
  alter vpad dc=$level
  ac lin 1 800meg 800meg
  let cpad = -imag(i(vpad))/(2*pi*800e6)
  echo "pad_cap_$level" $&cpad
end
.endc
.end
