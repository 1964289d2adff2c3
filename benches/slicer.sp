slicer sign-off bench: trim search, offset, trim reach and threshold scan
* ==============================================================================
* slicer.sp                slicer offset, trim reach and threshold DAC
* ==============================================================================

.include ../spice/slicer.spice
.include ../tests/cases/slicer_tail_sample.spice

* ------------------------------------------------------------------------------
* Supply, bias and clock
* ------------------------------------------------------------------------------

vdd      vdd    0      {vdd}

* ib_slc as the bias block gives it, a cascoded mirror with 50 uA per slicer
iib      vdd    ib     50u
rib      vdd    ib     10meg
cw_ib    ib     0      24f

vclk     clks   0      dc 0 pulse(0 {vdd} 0.1n 50p 50p 575p 1250p)
rclk     clks   clk    50
cw_clk   clk    0      10f

* ------------------------------------------------------------------------------
* Front end output
* ------------------------------------------------------------------------------

* sum is the RGC's load resistor (xr2) with the capacitance of the front end
* and the idle replica at sum, 290 fF from an ac run at typical. ref is the
* front end's dummy branch, eight of those resistors and its MIM capacitor to
* vdd. The slicer's offset moves by tens of mV with the capacitance on sum,
* because the kickback on each input settles with its own RC.
vinp     inps   0      dc 1.25
xrsum    inps   inp    0      sky130_fd_pr__res_high_po w=5.73 l=6.9
csum     inp    0      290f
cw_sum   inp    0      16f

vref     refs   0      dc 1.25
xrref    refs   ref    0      sky130_fd_pr__res_high_po w=5.73 l=55.2
xcref    ref    vdd    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_ref   ref    0      12f

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

* register levels through 1 kohm, as in the lane
vtrim0   trims0 0      0
vtrim1   trims1 0      0
vtrim2   trims2 0      0
vtrim3   trims3 0      0
vtrim4   trims4 0      0
rtrim0   trims0 trim0  1k
rtrim1   trims1 trim1  1k
rtrim2   trims2 trim2  1k
rtrim3   trims3 trim3  1k
rtrim4   trims4 trim4  1k
vthr0    thrs0  0      0
vthr1    thrs1  0      0
vthr2    thrs2  0      0
vthr3    thrs3  0      0
vthr4    thrs4  0      0
vthr5    thrs5  0      0
rthr0    thrs0  thr0   1k
rthr1    thrs1  thr1   1k
rthr2    thrs2  thr2   1k
rthr3    thrs3  thr3   1k
rthr4    thrs4  thr4   1k
rthr5    thrs5  thr5   1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut     vdd 0 ib clk inp ref trim0 trim1 trim2 trim3 trim4 thr0 thr1 thr2 thr3 thr4 thr5 q slicer
cq       q      0      5f

* The operating point has clk low, where the SR latch holds either state.
.nodeset v(q)=0 v(xdut.qb)=1.8

* the kit's mismatch switch, 1 in a mismatch sample
vsample  sample 0      {MC_MM_SWITCH}
rsample  sample 0      1k

.control
set num_threads=1
option noinit

* ------------------------------------------------------------------------------
* Supply and idle level
* ------------------------------------------------------------------------------

op
let supply = v(vdd)
set vs = "$&supply"
let half = supply / 2
set vh = "$&half"
let mismatch = v(sample)
set sample = "$&mismatch"
destroy all

* Idle level of sum at each corner, from the frontend bench on the extracted
* front end. The untrimmed offset moves by about -65 mV per volt of this
* level at slow_cold, so any other supply or temperature stops the bench.
let vsupply = $vs
let temperature = $temp
let idle = 0
if (abs(vsupply - 1.8) < 1e-3) & (temperature = 27)
  let idle = 1.235
end
if (abs(vsupply - 1.71) < 1e-3) & (temperature = 105)
  let idle = 1.015
end
if (abs(vsupply - 1.71) < 1e-3) & (temperature = -40)
  let idle = 1.307
end
if (abs(vsupply - 1.89) < 1e-3) & (temperature = -40)
  let idle = 1.442
end
if idle = 0
  echo Error: no idle level of sum for $vs V at $temp C
  quit 1
end
set vcm = "$&idle"
alter vref dc = $vcm
alter vinp dc = $vcm

* ------------------------------------------------------------------------------
* Searches
* ------------------------------------------------------------------------------

* Every search is a count of decisions. Decisions fall on rising edges of clk
* at 0.1 ns + k x 1.25 ns, and q is read 0.9 ns after each edge.
*
* Clocked decisions (trim search and residual offset) come after 8 cycles
* from the operating point, because the kickback charge on ref and inp settles
* through their source impedance over about 3 cycles. The first decision
* after the operating point reads about 6 mV below the settled one at typical.
* Each code is applied at an operating point, which stands for a fully settled
* DAC.
*
* Single decisions (trim reach and threshold scan) start from the operating
* point at every bisection step. Their shift against clocked decisions is
* common to all codes and cancels in the differences that they give.
*
* Jobs 0 to 4 are the trim search (MSB first, majority of 3), job 5 the
* residual offset at the trim found, job 6 its single-decision zero, jobs 7 to
* 9 trim 16, 0 and 31, and jobs 10 to 73 threshold codes 0 to 63.
*
* Jobs 74 to 80 replay the tail sample of tests/cases/slicer_tail_sample.spice
* on the nominal devices: the trim search again, its residual offset, and the
* clocked offset at trim 16 over +/-154 mV.
*
* A mismatch sample stops after job 5. Its only row is the trimmed offset, and
* the trim reach and threshold scan, judged at the nominal point alone, took
* three quarters of each sample's CPU time.
let jobs = 81 - 75 * $sample
let search = -1
let index = 0
let shift = 0
let trimfound = 0
let trimcode = 0
let thrcode = 32
let low = 0
let high = 0
let lowstart = 0
let highstart = 0
let count = 0
let middle = 0
let level = 0
let pass = 0
let bit = 0
let weight = 0
let votes = 0
let read = 0
let late = 0
let misreads = 0
let decision = 0
let found = 0
let report = 0
let step = 0
let clocked = 0
let zerofirst = 0
let trim16 = 0
let trim0 = 0
let previous = 0
let stepmax = -1
let stepmin = 1
let steptype = 0
let rest = 0
let window = 0
let stepof = vector(6) * 0
let seen = vector(6) * 0
let retry = 0
let edges = 0
let job = 0
while job < jobs

  * tail sample on every device
  if job = 74
    let trimfound = 0
    let index = 0
    foreach device $tail_devices
      let shift = $device + tail_shift[index]
      alter $device = $&shift
      let index = index + 1
    end
  end

  * job setup
  let thrcode = 32
  let clocked = 0
  let count = 9
  let search = -1
  if job < 5
    let search = job
  end
  if (job > 73) & (job < 79)
    let search = job - 74
  end
  if search > -1
    let trimcode = trimfound + 2^(4 - search)
  end
  if (job = 5) | (job = 79)
    let trimcode = trimfound
    let clocked = 1
    let low = -0.0512
    let high = 0.0512
  end
  if job = 80
    let trimcode = 16
    let clocked = 1
    let low = -0.1536
    let high = 0.1536
  end
  if job = 6
    let low = -0.0512
    let high = 0.0512
  end
  if job = 7
    let trimcode = 16
    let low = -0.0512
    let high = 0.0512
  end
  if job = 8
    let trimcode = 0
    let low = trim16 - 0.080
    let high = trim16 - 0.016
  end
  if job = 9
    let trimcode = 31
    let low = trim16 + 0.016
    let high = trim16 + 0.080
  end
  if job = 10
    let trimcode = trimfound
    let thrcode = 0
    let low = zerofirst - 0.144
    let high = zerofirst - 0.080
  end

  * The step from code k - 1 to k depends mainly on how many low bits carry,
  * so it is looked for within 0.8 mV of the last step of the same kind, then
  * in a 6.4 mV window, then in a 51.2 mV one.
  if (job > 10) & (job < 74)
    let thrcode = job - 10
    if retry = 0
      let rest = thrcode - 1
      let steptype = 0
      while rest - 2 * floor(rest / 2) = 1
        let rest = floor(rest / 2)
        let steptype = steptype + 1
      end
      let window = 1 - seen[steptype]
    end
    if window = 0
      let low = previous + stepof[steptype] - 0.0008
      let high = previous + stepof[steptype] + 0.0008
      let count = 3
    end
    if window = 1
      let low = previous - 0.0008
      let high = previous + 0.0056
      let count = 5
    end
    if window = 2
      let low = previous - 0.0256
      let high = previous + 0.0256
    end
  end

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

  * A stop earlier than the end of the last run is ignored, so an operating
  * point resets the time before each one.

  * trim search step, both inputs idle
  if search > -1
    alter vinp dc = $vcm
    let votes = 0
    let read = 8
    op
    let level = (0.1 + 1.25 * read + 0.9) * 1e-9
    stop when time > $&level
    tran 20p 13.5n
    while read < 11
      let late = time[length(time) - 1] - (0.1 + 1.25 * read + 0.9) * 1e-9
      if (late lt 0) | (late gt 25e-12)
        let misreads = misreads + 1
      end
      let decision = v(q)[length(v(q)) - 1]
      if decision gt $vh
        let votes = votes + 1
      end
      let read = read + 1
      delete all
      if read < 10
        let level = (0.1 + 1.25 * read + 0.9) * 1e-9
        stop when time > $&level
      end
      if read < 11
        resume
      end
    end
    destroy all
    if votes gt 1
      let trimfound = trimcode
    end
    echo trim search step $&job code $&trimcode votes $&votes
  end

  * bisection on the input, high end moved down when q is 1
  if search < 0
    let lowstart = low
    let highstart = high
    let pass = 0
    if clocked
      let middle = (low + high) / 2
      let level = $vcm + middle
      alter vinp dc = $&level
      let read = 8
      op
      let level = (0.1 + 1.25 * read + 0.9) * 1e-9
      stop when time > $&level
      tran 20p 31.0n
      while pass < count
        let late = time[length(time) - 1] - (0.1 + 1.25 * read + 0.9) * 1e-9
        if (late lt 0) | (late gt 25e-12)
          let misreads = misreads + 1
        end
        let decision = v(q)[length(v(q)) - 1]
        if decision gt $vh
          let high = middle
        else
          let low = middle
        end
        let pass = pass + 1
        delete all
        if pass < count
          let middle = (low + high) / 2
          let level = $vcm + middle
          alter vinp dc = $&level
          let read = read + 2
          if pass < count - 1
            let level = (0.1 + 1.25 * read + 0.9) * 1e-9
            stop when time > $&level
          end
          resume
        end
      end
      destroy all
    else
      while pass < count
        let middle = (low + high) / 2
        let level = $vcm + middle
        alter vinp dc = $&level
        tran 20p 1.0n
        let decision = v(q)[length(v(q)) - 1]
        if decision gt $vh
          let high = middle
        else
          let low = middle
        end
        destroy all
        let pass = pass + 1
      end
    end
    let found = (low + high) / 2
    let retry = 0
    if (low = lowstart) | (high = highstart)
      if (job > 10) & (job < 74) & (window < 2)
        let retry = 1
        let window = window + 1
        echo threshold code $&thrcode searched again in window $&window
      else
        let edges = edges + 1
        echo search window edge at job $&job
      end
    end
  end

  * results
  if retry = 0
    if job = 5
      let report = abs(found) * 1000
      echo offset_trimmed_mv = $&report
      let report = found * 1000
      echo offset_trimmed_signed_mv = $&report
      echo trim_code = $&trimfound
    end
    if job = 6
      let zerofirst = found
      let report = found * 1000
      echo offset_first_decision_mv = $&report
    end
    if job = 7
      let trim16 = found
      let report = found * 1000
      echo offset_untrimmed_first_decision_mv = $&report
    end
    if job = 8
      let trim0 = found
    end
    if job = 9
      let report = min(trim16 - trim0, found - trim16) * 1000
      echo trim_range_mv = $&report
      let report = (trim16 - trim0) * 1000
      echo trim_reach_low_mv = $&report
      let report = (found - trim16) * 1000
      echo trim_reach_high_mv = $&report
    end
    if job = 10
      let report = (zerofirst - found) * 1000
      echo threshold_low_mv = $&report
    end
    if (job > 10) & (job < 74)
      let step = found - previous
      let stepof[steptype] = step
      let seen[steptype] = 1
      if step gt stepmax
        let stepmax = step
      end
      if step lt stepmin
        let stepmin = step
      end
    end
    if job = 73
      let report = (found - zerofirst) * 1000
      echo threshold_high_mv = $&report
    end
    if (job > 9) & (job < 74)
      let previous = found
    end
    if job = 79
      let report = abs(found) * 1000
      echo offset_tail_trimmed_mv = $&report
      let report = found * 1000
      echo offset_tail_trimmed_signed_mv = $&report
      echo trim_code_tail = $&trimfound
    end
    if job = 80
      let report = found * 1000
      echo offset_tail_untrimmed_mv = $&report
    end
    let job = job + 1
  end
end

if $sample < 0.5
  let report = stepmax * 1000
  echo threshold_step_max_mv = $&report
  let report = stepmin * 1000
  echo threshold_step_min_mv = $&report
end
echo search_window_edges = $&edges

* a decision read at the wrong time voids the run
if misreads > 0
  echo Error: $&misreads decisions were read away from their instant
end
.endc

.end
