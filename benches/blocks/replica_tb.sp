replica_driver block testbench
* ==============================================================================
* replica_tb.sp            echo cancellation at sum against a bench echo
* ==============================================================================

.include build/corners/typical.spice
.include spice/pad_esd.spice
.include spice/rx_frontend.spice
.include spice/replica_driver.spice

* ==============================================================================
* Sources
* ==============================================================================

vdd    vdd  0    dc {vdd}
vddr   vddr 0    dc {vdd}
vhi    hi   0    dc {vdd}
vlo    lo   0    dc 0

* swing code 5, gain and post codes set by the search below
vseg0  seg0 0    dc {vdd}
vseg1  seg1 0    dc 0
vseg2  seg2 0    dc {vdd}
vg0    g0   0    dc 0
vg1    g1   0    dc 0
vg2    g2   0    dc 0
vg3    g3   0    dc 0
vg4    g4   0    dc 0
vp0    p0   0    dc 0
vp1    p1   0    dc 0
vp2    p2   0    dc 0
vp3    p3   0    dc 0

* PRBS7 at 1.6 Gb/s, 50 ps edges
* The local driver's current into its pad leads txd by 28 ps, as tx_driver's own
* testbench gives at the typical corner.
vtxd   txd  0    pwl(0.0p 0 1850.0p 0 1900.0p {vdd} 4350.0p {vdd} 4400.0p 0 5600.0p 0 5650.0p {vdd} 6225.0p {vdd} 
+ 6275.0p 0 8100.0p 0 8150.0p {vdd} 8725.0p {vdd} 8775.0p 0 9350.0p 0 9400.0p {vdd} 10600.0p {vdd} 
+ 10650.0p 0)
vtxdb  txdb 0    pwl(0.0p {vdd} 1850.0p {vdd} 1900.0p 0 4350.0p 0 4400.0p {vdd} 5600.0p {vdd} 5650.0p 0 6225.0p 0 
+ 6275.0p {vdd} 8100.0p {vdd} 8150.0p 0 8725.0p 0 8775.0p {vdd} 9350.0p {vdd} 9400.0p 0 10600.0p 0 
+ 10650.0p {vdd})
vlate  late 0    pwl(0.0p 0 2475.0p 0 2525.0p {vdd} 4975.0p {vdd} 5025.0p 0 6225.0p 0 6275.0p {vdd} 6850.0p {vdd} 
+ 6900.0p 0 8725.0p 0 8775.0p {vdd} 9350.0p {vdd} 9400.0p 0 9975.0p 0 10025.0p {vdd})

* ==============================================================================
* Ends under test
* ==============================================================================

* one end, its own bias and a 50 ohm wire to the pad level
.subckt replica_tb_end pad sum ref vdd
ibr    0    ibr  dc 50u
xesd   pad  vdd  0    pad_esd
xfe    vdd  0    ibr  pad  sum  ref  rx_frontend
rw     pad  wire 50
vw     wire 0    dc 0.675
csum   sum  0    30f
cref   ref  0    30f
.ends replica_tb_end

.subckt replica_tb_rep en sum seg0 seg1 seg2 txd txdb late g0 g1 g2 g3 g4 p0 p1 p2 p3 vdd
ibt    0    ibt  dc 50u
ibg    0    ibg  dc 50u
xrep   vdd  0    ibt  ibg  en   seg0 seg1 seg2 txd txdb late g0 g1 g2 g3 g4 p0 p1 p2 p3 sum replica_driver
.ends replica_tb_rep

* The replica's own response is the end's response with en high less that
* with en low. One end per deck, because decks holding two ends stalled in
* the transient.
ven    en   0    dc 0
xenda  pada suma refa vdd replica_tb_end
xrepa  en   suma seg0 seg1 seg2 txd txdb late g0 g1 g2 g3 g4 p0 p1 p2 p3 vddr replica_tb_rep
iechoa 0    pada pwl(0.0p -1m 1822.0p -1m 1872.0p 1m 4322.0p 1m 4372.0p -1m 5572.0p -1m 5622.0p 1m 6197.0p 1m 
+ 6247.0p -1m 8072.0p -1m 8122.0p 1m 8697.0p 1m 8747.0p -1m 9322.0p -1m 9372.0p 1m 10572.0p 1m 
+ 10622.0p -1m)
itest  0    pada dc 0


* The tap sources' drains rest at 0 V while their data switch is open, and
* at the default 1 pA current tolerance the transient stalled there. 100 pA
* is far below every current of interest.
.options abstol=1e-10

.control
set num_threads=1
let ns   = 14
let t0   = 2877.5p
compose bitv values 1 1 1 0 0 1 0 0 0 1 0 1 1 0
let n_one = mean(bitv)*ns

* run 1, replica disabled (plots tran1, tran2)
tran 2p 11250p
linearize v(suma) v(refa)
let a_s = vector(ns)
let k = 0
while k < ns
  let idx = floor((t0 + k*625.0p)/1p + 0.5)
  let a_s[k] = v(suma)[idx] - v(refa)[idx]
  let k = k + 1
end
let dc_en_lo_mv = (mean(a_s*bitv)*ns/n_one + mean(a_s*(1-bitv))*ns/(ns-n_one))/2*1e3
print dc_en_lo_mv

* run 2, gain 0 and post 0 (tran3, tran4)
alter ven dc=1.8
tran 2p 11250p
linearize v(suma) v(refa)
let rep = vector(ns)
let k = 0
while k < ns
  let idx = floor((t0 + k*625.0p)/1p + 0.5)
  let rep[k] = v(suma)[idx] - v(refa)[idx] - tran2.a_s[k]
  let k = k + 1
end
let dc_en_hi_mv = tran2.dc_en_lo_mv + (mean(rep*bitv)*ns/n_one + mean(rep*(1-bitv))*ns/(ns-n_one))/2*1e3
print dc_en_hi_mv

* skew of the main tap against the echo, over four edges
let echo_w = tran2.v(suma)
let rep_w  = v(suma) - tran2.v(suma)
meas tran e_hi max echo_w from=2500p to=11250p
meas tran e_lo min echo_w from=2500p to=11250p
meas tran r_hi max rep_w from=2500p to=11250p
meas tran r_lo min rep_w from=2500p to=11250p
let e_mid = (e_hi+e_lo)/2
let r_mid = (r_hi+r_lo)/2
meas tran te1 when echo_w=e_mid rise=1 from=2500p
meas tran tr1 when rep_w=r_mid fall=1 from=2500p
meas tran te2 when echo_w=e_mid fall=1 from=2500p
meas tran tr2 when rep_w=r_mid rise=1 from=2500p
meas tran te3 when echo_w=e_mid rise=2 from=2500p
meas tran tr3 when rep_w=r_mid fall=2 from=2500p
meas tran te4 when echo_w=e_mid fall=2 from=2500p
meas tran tr4 when rep_w=r_mid rise=2 from=2500p
let skew_ps = ((tr1-te1)+(tr2-te2)+(tr3-te3)+(tr4-te4))/4*1e12
print skew_ps

* run 3, gain 31 (tran5, tran6)
alter vg0 dc=1.8
alter vg1 dc=1.8
alter vg2 dc=1.8
alter vg3 dc=1.8
alter vg4 dc=1.8
tran 2p 11250p
linearize v(suma) v(refa)
let rep = vector(ns)
let k = 0
while k < ns
  let idx = floor((t0 + k*625.0p)/1p + 0.5)
  let rep[k] = v(suma)[idx] - v(refa)[idx] - tran2.a_s[k]
  let k = k + 1
end

* run 4, post +7 (tran7, tran8)
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vg4 dc=0
alter vp0 dc=1.8
alter vp1 dc=1.8
alter vp2 dc=1.8
tran 2p 11250p
linearize v(suma) v(refa)
let rep = vector(ns)
let k = 0
while k < ns
  let idx = floor((t0 + k*625.0p)/1p + 0.5)
  let rep[k] = v(suma)[idx] - v(refa)[idx] - tran2.a_s[k]
  let k = k + 1
end

* best codes on the linear model
let echo_s  = tran2.a_s
let rep00   = tran4.rep
let rep_g31 = tran6.rep
let rep_p7  = tran8.rep
let best  = 1e9
let gbest = 0
let pbest = 0
let g = 0
repeat 32
  let p = -8
  repeat 16
    let res = echo_s + rep00 + (g/31)*(rep_g31-rep00) + (p/7)*(rep_p7-rep00)
    let m = vecmax(res) - vecmin(res)
    if m < best
      let best  = m
      let gbest = g
      let pbest = p
    end
    let p = p + 1
  end
  let g = g + 1
end
let model_pp_mv = best*1e3
print gbest pbest model_pp_mv
* check run at the best codes (tran9, tran10)
let code = gbest
let bit = 1.8*(code - 2*floor(code/2))
alter vg0 dc = $&bit
let code = floor(code/2)
let bit = 1.8*(code - 2*floor(code/2))
alter vg1 dc = $&bit
let code = floor(code/2)
let bit = 1.8*(code - 2*floor(code/2))
alter vg2 dc = $&bit
let code = floor(code/2)
let bit = 1.8*(code - 2*floor(code/2))
alter vg3 dc = $&bit
let code = floor(code/2)
let bit = 1.8*(code - 2*floor(code/2))
alter vg4 dc = $&bit
let code = pbest + 16*(pbest < 0)
let bit = 1.8*(code - 2*floor(code/2))
alter vp0 dc = $&bit
let code = floor(code/2)
let bit = 1.8*(code - 2*floor(code/2))
alter vp1 dc = $&bit
let code = floor(code/2)
let bit = 1.8*(code - 2*floor(code/2))
alter vp2 dc = $&bit
let code = floor(code/2)
let bit = 1.8*(code - 2*floor(code/2))
alter vp3 dc = $&bit
tran 2p 11250p
linearize v(suma) v(refa) i(vddr)
let on_s  = vector(ns)
let k = 0
while k < ns
  let idx = floor((t0 + k*625.0p)/1p + 0.5)
  let on_s[k]  = v(suma)[idx] - v(refa)[idx]
  let k = k + 1
end
let off_s = tran2.a_s
print off_s on_s
let res_pp_mv  = (vecmax(on_s) - vecmin(on_s))*1e3
let echo_pp_mv = (vecmax(off_s) - vecmin(off_s))*1e3
let idd_rep_ma = -mean(i(vddr))*1e3
print res_pp_mv echo_pp_mv idd_rep_ma

* transimpedance with a disabled replica attached
alter ven dc=0
dc itest -0.375m 0.375m 0.75m
let irx       = 0.75m - (v(pada)[1]-v(pada)[0])/50
let zt_ohm    = (v(suma)[1]-v(suma)[0])/irx
let far_pp_mv = 0.75*zt_ohm
let res_share = tran10.res_pp_mv/far_pp_mv
print zt_ohm far_pp_mv res_share
.endc

.end
