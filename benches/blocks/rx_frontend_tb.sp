rx_frontend block testbench
* ==============================================================================
* rx_frontend_tb.sp        receiver input match, gain, levels and delay
* ==============================================================================

.include build/corners/typical.spice
.include spice/pad_esd.spice
.include spice/rx_frontend.spice

* supply and bias
vdd    vdd  0    dc {vdd}
ibias  0    ib   dc 50u

* device under test, DC-offset code 0
xesd   pad  vdd  0    pad_esd
xdut   vdd  0    ib   pad  sum  ref  0 0 0 0 0 0 0 0 rx_frontend

* slicer inputs and wire
csum   sum  0    30f
cref   ref  0    30f

* pad current, 40 ps edges
iin    0    pad  dc 0 ac 1 pwl(0 -0.375m 2n -0.375m 2.04n 0.375m)

.control
set num_threads=1

* levels and supply current
op
let pad_dc   = v(pad)
let sum_dc   = v(sum)
let ref_dc   = v(ref)
let idd_ma   = -i(vdd)*1e3
let g2_dc = v(xdut.g2)
print pad_dc sum_dc ref_dc idd_ma g2_dc

* pad level against vdd
dc vdd 1.75 1.85 0.05
let pad_vdd  = (v(pad)[2]-v(pad)[0])/0.1
let sum_vdd  = (v(sum)[2]-v(sum)[0])/0.1
print pad_vdd sum_vdd

* input range
dc iin -0.9m 0.9m 0.05m
let rin_lo   = (v(pad)[1]-v(pad)[0])/0.05m
let rin_hi   = (v(pad)[36]-v(pad)[35])/0.05m
let zt_lo    = (v(sum)[1]-v(sum)[0])/0.05m
let zt_hi    = (v(sum)[36]-v(sum)[35])/0.05m
print rin_lo rin_hi zt_lo zt_hi

* match and transimpedance
ac dec 40 1e6 20e9
meas ac rin_lf  find vr(pad) at=1e6
meas ac zt_lf   find vm(sum) at=1e6
let s11 = db((v(pad)-50)/(v(pad)+50))
meas ac s11_worst max s11 from=1e6 to=1.6e9
let ztn = vm(sum)/zt_lf
meas ac zt_peak max ztn from=1e6 to=20e9
meas ac bw3db when ztn=0.7071 fall=1
let omega = 2*pi*frequency
let yre   = real(1/v(pad))
let yim   = imag(1/v(pad))
let lser  = sqrt(rin_lf/yre - rin_lf*rin_lf)/omega
let cpad  = yim/omega + lser/(rin_lf*rin_lf + omega*omega*lser*lser)
meas ac l_in_nh find lser at=1e9
meas ac c_pad   find cpad at=1e9
let c_pad_ff = c_pad*1e15
let l_in     = l_in_nh*1e9
print c_pad_ff l_in

* pad to sum delay
tran 2p 4n
meas tran sum0 avg v(sum) from=1.5n to=1.95n
meas tran sum1 avg v(sum) from=3.5n to=3.95n
let sum_mid = (sum0+sum1)/2
meas tran t_sum when v(sum)=sum_mid rise=1
let delay_ps = (t_sum-2.02n)*1e12
print delay_ps
.endc

.end
