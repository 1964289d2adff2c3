channel bench: 25 mm coupled trace between pad_esd pads
* ==============================================================================
* channel.sp               channel loss, crosstalk and input impedance
* ==============================================================================

* signoff supplies the models and the corner's temperature. A corner file
* included here would bring its own .temp, which overrides the corner's.
.include ../spice/pad_esd.spice
.include channel_25mm.spice

* Pads rest at mid-supply. From 0.5 to 1.3 V the loss moves by 0.01 dB.
.param vdd=1.8
.param vpad={vdd/2}

vdd    vdd    0  {vdd}
vbias  bias   0  {vpad}

* ------------------------------------------------------------------------------
* Through: victim driven at end A
* ------------------------------------------------------------------------------

* 2 V behind 50 ohm is a unit incident wave, so a port's voltage reads as S
vthru   thru_src  bias  dc 0 ac 2
rthru   thru_src  t_a_vic  50
rt2     t_a_nb1   bias  50
rt3     t_a_nb2   bias  50
rt4     t_b_vic   bias  50
rt5     t_b_nb1   bias  50
rt6     t_b_nb2   bias  50
xpadt1  t_a_vic   vdd 0  pad_esd
xpadt2  t_a_nb1   vdd 0  pad_esd
xpadt3  t_a_nb2   vdd 0  pad_esd
xpadt4  t_b_vic   vdd 0  pad_esd
xpadt5  t_b_nb1   vdd 0  pad_esd
xpadt6  t_b_nb2   vdd 0  pad_esd
xthru   t_a_vic t_a_nb1 t_a_nb2 t_b_vic t_b_nb1 t_b_nb2  channel_25mm

* ------------------------------------------------------------------------------
* Crosstalk: neighbour nb1 driven at end A
* ------------------------------------------------------------------------------

vxtalk  xt_src    bias  dc 0 ac 2
rxtalk  xt_src    x_a_nb1  50
rx1     x_a_vic   bias  50
rx3     x_a_nb2   bias  50
rx4     x_b_vic   bias  50
rx5     x_b_nb1   bias  50
rx6     x_b_nb2   bias  50
xpadx1  x_a_vic   vdd 0  pad_esd
xpadx2  x_a_nb1   vdd 0  pad_esd
xpadx3  x_a_nb2   vdd 0  pad_esd
xpadx4  x_b_vic   vdd 0  pad_esd
xpadx5  x_b_nb1   vdd 0  pad_esd
xpadx6  x_b_nb2   vdd 0  pad_esd
xxtalk  x_a_vic x_a_nb1 x_a_nb2 x_b_vic x_b_nb1 x_b_nb2  channel_25mm

* ------------------------------------------------------------------------------
* Input impedance: 1 A into the victim at end A, which has no port resistor
* ------------------------------------------------------------------------------

izin    0         z_a_vic  dc 0 ac 1
rz2     z_a_nb1   bias  50
rz3     z_a_nb2   bias  50
rz4     z_b_vic   bias  50
rz5     z_b_nb1   bias  50
rz6     z_b_nb2   bias  50
xpadz1  z_a_vic   vdd 0  pad_esd
xpadz2  z_a_nb1   vdd 0  pad_esd
xpadz3  z_a_nb2   vdd 0  pad_esd
xpadz4  z_b_vic   vdd 0  pad_esd
xpadz5  z_b_nb1   vdd 0  pad_esd
xpadz6  z_b_nb2   vdd 0  pad_esd
xzin    z_a_vic z_a_nb1 z_a_nb2 z_b_vic z_b_nb1 z_b_nb2  channel_25mm

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------

* The sweep runs past 1.6 GHz so that the impedance window ends on the grid
.control
set num_threads=1
ac dec 100 1k 3.2g
meas ac s21_800mhz_db    find vdb(t_b_vic) at=800e6
meas ac next_800mhz_db   find vdb(x_a_vic) at=800e6
meas ac fext_800mhz_db   find vdb(x_b_vic) at=800e6
meas ac zin_dc_ohm       find vm(z_a_vic)  at=1e3
meas ac zin_min_ohm      min  vm(z_a_vic)  from=1e3 to=1.6e9
meas ac zin_max_ohm      max  vm(z_a_vic)  from=1e3 to=1.6e9
let loss = -s21_800mhz_db
echo loss_800mhz_db = $&loss
.endc

.end
