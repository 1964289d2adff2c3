slicer block testbench
* ==============================================================================
* slicer_tb.sp             slicer offset, DAC, delay and load bench
* ==============================================================================

.include build/corners/typical.spice
.include spice/slicer.spice

.param vcm = 1.2

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd      vdd    0      {vdd}
iib      0      ib     50u

vclk     clks   0      dc 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1250p) ac 0
rclk     clks   clk    50

* inp is vcm plus a searched offset plus an alternating overdrive
vinp     inpdc  0      dc {vcm} ac 0
vdel     inps   inpdc  pulse(0 0 1.2n 50p 50p 1.2n 2.5n)
rinp     inps   inp    200
vref     refs   0      dc {vcm} ac 0
rref     refs   ref    200

vtrim0   trim0  0      0
vtrim1   trim1  0      0
vtrim2   trim2  0      0
vtrim3   trim3  0      0
vtrim4   trim4  0      {vdd}
vthr0    thr0   0      0
vthr1    thr1   0      0
vthr2    thr2   0      0
vthr3    thr3   0      0
vthr4    thr4   0      0
vthr5    thr5   0      {vdd}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut     vdd 0 ib clk inp ref trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4 thr5 q slicer
cload    q      0      10f

* resolved start for the operating point with clk held high
.nodeset v(xdut.outp)=0 v(xdut.outn)={vdd}

.control
set num_threads=1
option noinit

* supply and common mode
op
let supply = v(vdd)
set vs = "$&supply"
let half = supply / 2
set vh = "$&half"
let cm = v(refs)
set vcm = "$&cm"
destroy all

* ------------------------------------------------------------------------------
* Threshold searches
* ------------------------------------------------------------------------------

* Each search is a bisection on inp - ref over a fixed number of single
* decisions. Every decision starts from the precharged operating point, and
* q is read 0.7 ns after the rising edge of clk. Job 0 is the offset at trim
* 16 and threshold 32, jobs 1 and 2 are trim 0 and 31, and jobs 3 to 66 are
* threshold codes 0 to 63 at trim 16.
set offset = 0
set previous = 0
set stepmax = 0
set stepmin = 1
set edges = 0
let job = 0
while job < 67
  let trimcode = 16
  let thrcode = 32
  let center = 0
  let low = -0.06
  let high = 0.06
  let count = 13
  if job = 1
    let trimcode = 0
    let center = $offset - 16 * 0.003
    let low = center - 0.03
    let high = center + 0.03
    let count = 12
  end
  if job = 2
    let trimcode = 31
    let center = $offset + 15 * 0.003
    let low = center - 0.03
    let high = center + 0.03
    let count = 12
  end
  if job = 3
    let thrcode = 0
    let center = $offset - 32 * 0.0036
    let low = center - 0.04
    let high = center + 0.04
    let count = 12
  end
  if job > 3
    let thrcode = job - 3
    let low = $previous - 0.002
    let high = $previous + 0.008
    let count = 10
  end
  set lowstart = "$&low"
  set highstart = "$&high"

  * code bits
  let bit = 0
  while bit < 5
    let weight = 2^bit
    let level = $vs * (floor(trimcode / weight) - 2 * floor(trimcode / (2 * weight)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 6
    let weight = 2^bit
    let level = $vs * (floor(thrcode / weight) - 2 * floor(thrcode / (2 * weight)))
    alter vthr$&bit dc = $&level
    let bit = bit + 1
  end

  * bisection
  set low = "$&low"
  set high = "$&high"
  let pass = 0
  while pass < count
    let middle = ($low + $high) / 2
    let level = $vcm + middle
    alter vinp dc = $&level
    tran 5p 1.0n
    let decision = v(q)[length(v(q)) - 1]
    if decision gt $vh
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let pass = pass + 1
  end
  let found = ($low + $high) / 2
  if ($low = $lowstart) | ($high = $highstart)
    set edges = "1"
    echo window edge at job $&job
  end

  * results in mV
  if job = 0
    set offset = "$&found"
    let report = found * 1000
    echo offset_mv $&report
  end
  if job = 1
    let report = (found - $offset) * 1000
    echo trim0_mv $&report
    set trimlow = "$&found"
  end
  if job = 2
    let report = (found - $offset) * 1000
    echo trim31_mv $&report
    let report = (found - $trimlow) * 1000 / 31
    echo trim_step_mv $&report
  end
  if job > 3
    let step = found - $previous
    if step gt $stepmax
      set stepmax = "$&step"
    end
    if step lt $stepmin
      set stepmin = "$&step"
    end
  end
  if job > 2
    set previous = "$&found"
    let report = (found - $offset) * 1000
    echo thr_code $&thrcode mv $&report
  end
  let job = job + 1
end
let report = $stepmax * 1000
echo thr_step_max_mv $&report
let report = $stepmin * 1000
echo thr_step_min_mv $&report
echo search_window_edge $edges

* ------------------------------------------------------------------------------
* Delay, resolution, current and kickback
* ------------------------------------------------------------------------------

* Trim 16 and threshold 32. The overdrive about the offset alternates sign
* every cycle, so q toggles on each of the decisions at 1.55, 2.8, 4.05 and
* 5.3 ns.
alter vtrim4 dc = $vs
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vthr5 dc = $vs
alter vthr4 dc = 0
alter vthr3 dc = 0
alter vthr2 dc = 0
alter vthr1 dc = 0
alter vthr0 dc = 0
let level = $vcm + $offset
alter vinp dc = $&level

foreach overdrive 0.005 0.001
  let negative = -$overdrive
  alter @vdel[pulse] = [ $overdrive $&negative 1.2n 50p 50p 1.2n 2.5n ]
  tran 2p 6.6n
  meas tran delay1 trig v(clk) val=$vh rise=2 targ v(q) val=$vh cross=1 td=1.5n
  meas tran delay2 trig v(clk) val=$vh rise=3 targ v(q) val=$vh cross=1 td=2.75n
  meas tran delay3 trig v(clk) val=$vh rise=4 targ v(q) val=$vh cross=1 td=4.0n
  meas tran delay4 trig v(clk) val=$vh rise=5 targ v(q) val=$vh cross=1 td=5.25n
  meas tran q1 find v(q) at=2.45n
  meas tran q2 find v(q) at=3.7n
  meas tran q3 find v(q) at=4.95n
  meas tran q4 find v(q) at=6.2n
  let worst = max(max(delay1, delay2), max(delay3, delay4)) * 1e12
  let right = (q1 lt $vh) & (q2 gt $vh) & (q3 lt $vh) & (q4 gt $vh)
  let report = $overdrive * 1000
  echo overdrive_mv $&report clk_to_q_ps $&worst resolved $&right
  if $overdrive gt 0.002
    meas tran supply avg i(vdd) from=1.55n to=6.55n
    let report = -supply * 1e6
    echo supply_current_ua $&report
    let kickinp = v(inp) - v(inps)
    let kickref = v(ref) - v(refs)
    let kickdiff = kickinp - kickref
    meas tran kinpmax max kickinp from=1.5n to=6.5n
    meas tran kinpmin min kickinp from=1.5n to=6.5n
    meas tran krefmax max kickref from=1.5n to=6.5n
    meas tran krefmin min kickref from=1.5n to=6.5n
    meas tran kdifmax max kickdiff from=1.5n to=6.5n
    meas tran kdifmin min kickdiff from=1.5n to=6.5n
    let report = (kinpmax - kinpmin) * 1000
    echo kickback_inp_pp_mv $&report
    let report = (krefmax - krefmin) * 1000
    echo kickback_ref_pp_mv $&report
    let report = (kdifmax - kdifmin) * 1000
    echo kickback_diff_pp_mv $&report
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Input capacitance
* ------------------------------------------------------------------------------

* Small-signal capacitance at 100 MHz with clk held low (precharge) and high
* (after a decision), from the current in each 200 ohm or 50 ohm resistor.
alter @vdel[pulse] = [ 0 0 1.2n 50p 50p 1.2n 2.5n ]
let level = $vcm + 0.02
alter vinp dc = $&level
foreach clocklevel 0 $vs
  alter vclk dc = $clocklevel
  alter @vinp[acmag] = 1
  alter @vref[acmag] = 0
  alter @vclk[acmag] = 0
  ac lin 1 1e8 1e8
  let cinp = imag((v(inps) - v(inp)) / 200 / v(inp)) / (2 * pi * 1e8) * 1e15
  set cinpstr = "$&cinp"
  destroy all
  alter @vinp[acmag] = 0
  alter @vref[acmag] = 1
  ac lin 1 1e8 1e8
  let cref = imag((v(refs) - v(ref)) / 200 / v(ref)) / (2 * pi * 1e8) * 1e15
  set crefstr = "$&cref"
  destroy all
  alter @vref[acmag] = 0
  alter @vclk[acmag] = 1
  ac lin 1 1e8 1e8
  let cclk = imag((v(clks) - v(clk)) / 50 / v(clk)) / (2 * pi * 1e8) * 1e15
  echo clk_level $clocklevel cin_inp_ff $cinpstr cin_ref_ff $crefstr cin_clk_ff $&cclk
  destroy all
end
.endc

.end
