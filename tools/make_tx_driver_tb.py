#!/usr/bin/env python3
# ==============================================================================
# make_tx_driver_tb.py     writes the tx_driver block testbench
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from winbidi import prbs  # noqa: E402

UI = 625.0          # ps
PERIOD = 2 * UI
EDGE = 50.0
CLOCK_RISE = 525.0  # first 50% rising crossing of clk
LAUNCH = CLOCK_RISE + 2 * PERIOD
FIRST = -4          # first source bit index
COUNT = 66          # bits from FIRST
EN_ON = 3           # en rises at the falling clk edge launch + EN_ON UI
EN_OFF = 43         # and falls at launch + EN_OFF UI
STOP_UI = 60
SEED = 0x6A

bits = [int(b) for b in prbs.prbs7(COUNT, SEED)]


def bit(k):
    return bits[k - FIRST]


def t(ui):
    return LAUNCH + ui * UI


def stream(values, first, spacing, before_high=False):
    """PWL text of bits each starting at first + n*spacing."""
    level = values[0]
    pts = [(0.0, level)]
    for n, value in enumerate(values):
        if value != level:
            start = first + n * spacing - EDGE / 2
            pts += [(start, level), (start + EDGE, value)]
            level = value
    return pts


def pwl_text(pts, indent="+ "):
    words = [f"{p:.1f}p {('{vdd}' if v else '0')}" for p, v in pts]
    lines, line = [], []
    for w in words:
        line.append(w)
        if len(line) == 8:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "pwl(" + ("\n" + indent).join(lines) + ")"


even = [bit(k) for k in range(FIRST, FIRST + COUNT, 2)]
odd = [bit(k) for k in range(FIRST + 1, FIRST + COUNT, 2)]
even_pts = stream(even, LAUNCH - UI / 2 + FIRST * UI, PERIOD)
odd_pts = stream(odd, LAUNCH + UI / 2 + FIRST * UI, PERIOD)
en_pts = [(0.0, 0), (t(EN_ON) - EDGE / 2, 0), (t(EN_ON) + EDGE / 2, 1),
          (t(EN_OFF) - EDGE / 2, 1), (t(EN_OFF) + EDGE / 2, 0)]

# pad carries bit k-1 in UI k while en_main is high
pad_first, pad_last = EN_ON + 2, EN_OFF + 1


def pad_bit(k):
    return bit(k - 1)


def steady(value, lo, hi):
    """First UI k in [lo, hi) whose pad bits k-1..k+1 all equal value."""
    for k in range(lo, hi):
        if all(pad_bit(j) == value for j in (k - 1, k, k + 1)):
            return k
    raise SystemExit(f"no steady {value} in UIs {lo} to {hi}")


def edge(value, lo, hi):
    """First UI k in [lo, hi) where the pad goes to value after two UIs of the other."""
    for k in range(lo, hi):
        if pad_bit(k - 2) != value and pad_bit(k - 1) != value and pad_bit(k) == value and pad_bit(k + 1) == value:
            return k
    raise SystemExit(f"no clean edge to {value} in UIs {lo} to {hi}")


def edges(lag, lo, hi):
    """Rising and falling edges of a line carrying bit k-lag in UI k, UIs lo to hi-1."""
    rise = sum(1 for k in range(lo, hi) if bit(k - lag) == 1 and bit(k - lag - 1) == 0)
    fall = sum(1 for k in range(lo, hi) if bit(k - lag) == 0 and bit(k - lag - 1) == 1)
    return rise, fall


one_ui, zero_ui = steady(1, 12, 42), steady(0, 12, 42)
rise_ui, fall_ui = edge(1, 12, 42), edge(0, 12, 42)
one_short, zero_short = steady(1, 5, 19), steady(0, 5, 19)
EDGE_FROM, PAD_TO, EDGE_TO = 8, 43, 56
pad_rise, pad_fall = edges(1, EDGE_FROM, PAD_TO)
line_counts = [edges(lag, EDGE_FROM, EDGE_TO) for lag in (1, 0, 2, 3, 4, 5)]
SAMPLE_FROM, SAMPLE_TO = 8, 42



# ==============================================================================
# Deck
# ==============================================================================

def ps(x):
    return f"{x:.1f}p"


static_steps = [0.5 + 0.1 * i for i in range(7)]
STEP = 500.0
PHASE_ONE, PHASE_ZERO, PHASE_LEAK = 4000.0, 9500.0, 19000.0
STATIC_STOP = PHASE_LEAK + 7 * STEP
vt_pts = [(0.0, 0.5)]
for start in (PHASE_ONE, PHASE_ZERO, PHASE_LEAK):
    for i, level in enumerate(static_steps):
        at = start + i * STEP
        if i == 0:
            vt_pts += [(at - 20, vt_pts[-1][1]), (at, level)]
        else:
            vt_pts += [(at - 20, static_steps[i - 1]), (at, level)]
vt_alter = " ".join(f"{p:.0f}p {v:.1f}" for p, v in vt_pts)

loads = ["txd_next", "txd", "txdb", "txd_late1", "txd_late2", "txd_late3", "txd_late4",
         "en_next", "en_main", "en_late1", "en_late2", "en_late3", "en_late4"]
load_text = "\n".join(f"xl_{n:<9} {n:<9} vdd 0 replica_load" for n in loads)

data_latches = ["xle", "xlo"] + [f"x{s}{j}" for j in range(2, 6) for s in ("le", "lo")]
enable_low = {"xlcap": 0, "xlnx": 0, "xlmn": 0, "xll1": 0, "xll2": 0, "xll3": 0, "xll4": 0}
nodes = []
for name in data_latches:
    nodes += [f"v(x1.{name}.x)=0", f"v(x1.{name}.xb)=1.8"]
for name, high in enable_low.items():
    nodes += [f"v(x1.{name}.x)={'1.8' if high else 0}", f"v(x1.{name}.xb)={0 if high else '1.8'}"]
nodeset_lines = []
for i in range(0, len(nodes), 4):
    nodeset_lines.append((".nodeset " if i == 0 else "+ ") + " ".join(nodes[i:i + 4]))
nodeset_text = "\n".join(nodeset_lines)

stop = t(STOP_UI)
short_stop = t(20)


# ==============================================================================
# Isolated steps
# ==============================================================================

# Source bits STEP_ON to STEP_OFF - 1 are ones, so the pad rises in UI
# STEP_ON + 1 and falls in UI STEP_OFF + 1, both opened by clk.
STEP_ON, STEP_OFF = 11, 19
STEP_STOP_UI = 25
STEP_LEVEL = 0.55   # pad DC level in the lane
WINDOW_UI = 4
step_rise_ui, step_fall_ui = STEP_ON + 1, STEP_OFF + 1
step_shift = round((step_fall_ui - step_rise_ui) * UI)   # grid points of 1 ps


def step_bit(k):
    return 1 if STEP_ON <= k < STEP_OFF else 0


def alter_text(pts):
    return " ".join(f"{p:.1f}p {'$supply' if v else 0}" for p, v in pts)


step_even = stream([step_bit(k) for k in range(FIRST, FIRST + COUNT, 2)], LAUNCH - UI / 2 + FIRST * UI, PERIOD)
step_odd = stream([step_bit(k) for k in range(FIRST + 1, FIRST + COUNT, 2)], LAUNCH + UI / 2 + FIRST * UI, PERIOD)


def step_run(suffix, esd_ohms, title):
    return f"""
* {title}
alter resd = {esd_ohms}
tran 1p {ps(t(STEP_STOP_UI))} 0 2p
let ipad = i(vmeas)
let rise_edge = {ps(t(step_rise_ui))}
let fall_edge = {ps(t(step_fall_ui))}
* A measure that fails leaves its 9e99, so its figures print as failed.
let low = 9e99
let high = 9e99
let rise_half = 9e99
let fall_half = 9e99
meas tran low  avg ipad from={ps(t(step_rise_ui - 1))} to=$&rise_edge
meas tran high avg ipad from={ps(t(step_fall_ui - 1))} to=$&fall_edge
let mid = 0.5*(low + high)
meas tran rise_half when ipad=$&mid rise=1 td=$&rise_edge
meas tran fall_half when ipad=$&mid fall=1 td=$&fall_edge
let valid = (abs(low) lt 1) and (abs(high) lt 1) and (rise_half lt 1) and (fall_half lt 1)
let rise_delay = (rise_half - rise_edge)*1e12
let fall_delay = (fall_half - fall_edge)*1e12
let skew = fall_delay - rise_delay
let first = floor(min(rise_delay, fall_delay) + 0.5)
let rise_from = floor(rise_edge*1e12 + 0.5) + first
set low_{suffix} = "$&low"
set high_{suffix} = "$&high"
set first_{suffix} = "$&first"
set rise_from_{suffix} = "$&rise_from"
set valid_{suffix} = "$&valid"
if valid
  echo "step_{suffix}: low $&low A, high $&high A, half way $&rise_delay ps after the rising and $&fall_delay ps after the falling step's clock edge"
  echo "tx_pad_halfway_skew_ps_{suffix} = $&skew"
else
  echo "tx_pad_halfway_skew_ps_{suffix} = failed"
end

* rising step less its low level plus falling step less its high level
linearize vmeas#branch
let rise_part = vmeas#branch[$rise_from_{suffix}, $rise_from_{suffix} + {WINDOW_UI * round(UI)}] - ($low_{suffix})
let fall_part = vmeas#branch[$rise_from_{suffix} + {step_shift}, $rise_from_{suffix} + {step_shift + WINDOW_UI * round(UI)}] - ($high_{suffix})
let step_sum = abs(rise_part + fall_part)
let worst = vecmax(step_sum)
let at = vecmax((step_sum ge worst)*(vector(length(step_sum)) + $first_{suffix}))
let worst_ua = worst*1e6
let overshoot_rise = (vecmax(rise_part) - (($high_{suffix}) - ($low_{suffix})))*1e6
let overshoot_fall = (vecmax(-fall_part) - (($high_{suffix}) - ($low_{suffix})))*1e6
if $valid_{suffix} and (length(step_sum) eq {WINDOW_UI * round(UI) + 1})
  echo "step_{suffix}: worst at $&at ps after the clock edge, overshoot $&overshoot_rise uA rising and $&overshoot_fall uA falling"
  echo "tx_step_asymmetry_ua_{suffix} = $&worst_ua"
else
  echo "tx_step_asymmetry_ua_{suffix} = failed"
end
"""


# ==============================================================================
# Levels over the pad's swing
# ==============================================================================

# Each swing code sends steady ones, then steady zeros, with the pad held at
# each end of its swing through a stiff termination.
LEVEL_PADS = (0.45, 0.65)
LEVEL_CODES = ((0, (0, 0, 0)), (5, (1, 0, 1)), (7, (1, 1, 1)))
LEVEL_LIMIT = 3.0   # percent of the low level
LEVEL_SPAN = 6000.0
LEVEL_SETTLE = 2500.0
level_ones_end = 2 * LEVEL_SPAN


def level_window(state, pad):
    start = (0 if state == "high" else level_ones_end) + LEVEL_PADS.index(pad) * LEVEL_SPAN
    return start + LEVEL_SETTLE, start + LEVEL_SPAN - 200


level_vt = [(0.0, LEVEL_PADS[0])]
for n in range(1, 4):
    at = n * LEVEL_SPAN
    level_vt += [(at - 20, LEVEL_PADS[(n - 1) % 2]), (at, LEVEL_PADS[n % 2])]
level_vt_text = " ".join(f"{p:.0f}p {v:.2f}" for p, v in level_vt)
level_data = f"0 $supply {level_ones_end:.0f}p $supply {level_ones_end + 50:.0f}p 0"

level_runs = []
for code, switches in LEVEL_CODES:
    alters = "\n".join(f"alter vs{n} dc={'$supply' if on else 0}" for n, on in enumerate(switches))
    meas = []
    for pad in LEVEL_PADS:
        tag = f"{code}_{round(pad * 100)}"
        (h0, h1), (l0, l1) = level_window("high", pad), level_window("low", pad)
        meas.append(f"""let high_{tag} = 9e99
let low_{tag} = 9e99
meas tran high_{tag} avg i(vmeas) from={h0:.0f}p to={h1:.0f}p
meas tran low_{tag}  avg i(vmeas) from={l0:.0f}p to={l1:.0f}p
if (abs(high_{tag}) lt 1) and (abs(low_{tag}) lt 1) and (low_{tag} lt 0)
  let mismatch = 100*(high_{tag} + low_{tag})/abs(low_{tag})
  echo "level: code {code}, pad {pad:.2f} V, high $&high_{tag} A, low $&low_{tag} A, high less low $&mismatch %"
  if abs(mismatch) gt $level_worst
    let mismatch_abs = abs(mismatch)
    set level_worst = "$&mismatch_abs"
  end
else
  set level_failed = 1
  echo "level: code {code}, pad {pad:.2f} V, failed"
end""")
    level_runs.append(f"""{alters}
tran 4p {4 * LEVEL_SPAN:.0f}p
""" + "\n".join(meas))

level_text = f"""
* ------------------------------------------------------------------------------
* levels at codes 0, 5 and 7 with the pad held at {LEVEL_PADS[0]} and {LEVEL_PADS[1]} V
* ------------------------------------------------------------------------------
* ones to {level_ones_end:.0f} ps, then zeros, the pad moving every {LEVEL_SPAN:.0f} ps. Each
* level is the average from {LEVEL_SETTLE:.0f} ps into its span, and must match the
* other to {LEVEL_LIMIT:.0f}% of the low level.
alter ven pwl = [ 0 $supply 1n $supply ]
alter vde pwl = [ {level_data} ]
alter vdo pwl = [ {level_data} ]
alter vt pwl = [ {level_vt_text} ]
alter rterm = 10m
set level_worst = 0
set level_failed = 0
""" + "\n".join(level_runs) + f"""
if $level_failed
  echo "tx_level_mismatch_pct = failed"
else
  echo "tx_level_mismatch_pct = $level_worst"
end
if $level_failed or ($level_worst gt {LEVEL_LIMIT})
  echo "level: check failed, limit {LEVEL_LIMIT:.0f}%"
end
alter rterm = 25
"""


step_text = f"""
* ------------------------------------------------------------------------------
* isolated steps at swing code 5, pad at {STEP_LEVEL} V
* ------------------------------------------------------------------------------
* zeros, ones from UI {step_rise_ui} to UI {step_fall_ui - 1}, zeros. The asymmetry is read on a
* 1 ps grid from the earlier half-way point to {WINDOW_UI} UI after it, both steps
* against their own clock edge.
alter vs0 dc=$supply
alter vs1 dc=0
alter vs2 dc=$supply
alter ven pwl = [ 0 $supply 1n $supply ]
alter vde pwl = [ {alter_text(step_even)} ]
alter vdo pwl = [ {alter_text(step_odd)} ]
alter vt pwl = [ 0 {STEP_LEVEL} 1n {STEP_LEVEL} ]
{step_run("ideal", "1e12", "25 ohm alone, pad diodes cut off")}
{step_run("pad", "1m", "pad diodes and 25 ohm")}"""

deck = f"""tx_driver block testbench
* ==============================================================================
* tx_driver_tb.sp          tx_driver block testbench
* ==============================================================================

* Generated by tools/make_tx_driver_tb.py (PRBS7 sources); edit that script.

.include build/corners/typical.spice
.include spice/tx_driver.spice
.include spice/pad_esd.spice

* ==============================================================================
* Sources
* ==============================================================================

vdd    vdd    0  {{vdd}}
vddesd vdde   0  {{vdd}}
iib    0      ib 50u

* swing code 5 through the register pins' 1k
vs0    s0src  0  {{vdd}}
vs1    s1src  0  0
vs2    s2src  0  {{vdd}}
rs0    s0src  seg0 1k
rs1    s1src  seg1 1k
rs2    s2src  seg2 1k

* 800 MHz clocks through 50 ohm, rising edges of clk at {CLOCK_RISE:.0f} ps + n x {PERIOD:.0f} ps
vclk   clks   0  pulse(0 {{vdd}} {CLOCK_RISE - EDGE / 2:.0f}p {EDGE:.0f}p {EDGE:.0f}p {UI - EDGE:.0f}p {PERIOD:.0f}p)
vclkb  clkbs  0  pulse({{vdd}} 0 {CLOCK_RISE - EDGE / 2:.0f}p {EDGE:.0f}p {EDGE:.0f}p {UI - EDGE:.0f}p {PERIOD:.0f}p)
rclk   clks   clk  50
rclkb  clkbs  clkb 50

* PRBS7 (seed 0x{SEED:02X}) through 100 ohm, timed as the lane gives it
* UI k starts at the clock edge {LAUNCH:.0f} ps + k x {UI:.0f} ps. Bit k, on d_even
* for even k and on d_odd for odd k, is held for one period from the middle
* of UI k-1. The stream starts at k = {FIRST}.
vde    desrc  0  {pwl_text(even_pts)}
vdo    dosrc  0  {pwl_text(odd_pts)}
rde    desrc  d_even 100
rdo    dosrc  d_odd  100

* en high from the falling edge at UI {EN_ON} to the falling edge at UI {EN_OFF}
ven    ensrc  0  {pwl_text(en_pts)}
ren    ensrc  en 1k

* ==============================================================================
* Driver and loads
* ==============================================================================

* replica input, a buffer inverter and 8 fF of wire on every output
.subckt replica_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw a vss 8f
.ends replica_load

x1 vdd 0 ib en clk clkb d_even d_odd seg0 seg1 seg2 pdrv txd_next txd txdb txd_late1 txd_late2
+ txd_late3 txd_late4 en_next en_main en_late1 en_late2 en_late3 en_late4 tx_driver
vmeas  pdrv   pad 0
* resd is opened for the ideal load of the step runs, since alter can't
* remove an instance.
resd   pad    pesd 1m
xesd   pesd   vdde 0 pad_esd
rterm  pad    vt 25
vt     vt     0  pwl(0 0.8)
{load_text}

* every latch on one side, with the enable chain idle
{nodeset_text}

* ==============================================================================
* Measurements
* ==============================================================================

* UI k starts at the clock edge launch + k UI. txd_next carries bit k in UI k,
* txd bit k-1 and txd_late_j bit k-1-j. en is taken at the rising edge of
* UI {EN_ON + 1}, so en_main is high from UI {pad_first} to UI {pad_last} and the pad sends
* bits {pad_first - 1} to {pad_last - 1}. Edges are read from UI {EDGE_FROM} to {EDGE_TO}, where every line
* and enable is steady.
.control
set num_threads=1
* ------------------------------------------------------------------------------
* PRBS, swing code 5
* ------------------------------------------------------------------------------
tran 2p {ps(stop)}
let launch = {LAUNCH:.0f}p
let ui = {UI:.0f}p
let vsup = v(vdd)[0]
set supply = "$&vsup"
let vh = vsup/2
let ipad = i(vmeas)
let t0 = launch + {EDGE_FROM}*ui
let t1 = launch + {PAD_TO}*ui
let t2 = launch + {EDGE_TO}*ui

* levels and edge rates
meas tran ione  avg ipad from={ps(t(one_ui))} to={ps(t(one_ui + 1))}
meas tran izero avg ipad from={ps(t(zero_ui))} to={ps(t(zero_ui + 1))}
let imid = 0.5*(ione + izero)
let i10 = izero + 0.1*(ione - izero)
let i90 = izero + 0.9*(ione - izero)
meas tran trise trig ipad val=$&i10 td={ps(t(rise_ui))} rise=1 targ ipad val=$&i90 td={ps(t(rise_ui))} rise=1
meas tran tfall trig ipad val=$&i90 td={ps(t(fall_ui))} fall=1 targ ipad val=$&i10 td={ps(t(fall_ui))} fall=1
meas tran ipeak max ipad from=$&t0 to=$&t1
meas tran imin  min ipad from=$&t0 to=$&t1
echo "ione = $&ione"
echo "izero = $&izero"
echo "trise = $&trise"
echo "tfall = $&tfall"
echo "ipeak = $&ipeak"
echo "imin = $&imin"

* lead of txd and txdb on the pad current, edge by edge
* A positive lead means the line crosses its mid level before the pad
* current.
compose pair_counts values {pad_rise} {pad_fall} {pad_fall} {pad_rise}
let pairing = 0
foreach pairing_name txd_rise txd_fall txdb_rise txdb_fall
  let count = pair_counts[pairing]
  let k = 1
  let n = 0
  let total = 0
  let low = 1
  let high = -1
  while k le count
    if pairing eq 0
      meas tran tline when v(txd)=$&vh rise=$&k td=$&t0
      meas tran tpad when ipad=$&imid rise=$&k td=$&t0
    end
    if pairing eq 1
      meas tran tline when v(txd)=$&vh fall=$&k td=$&t0
      meas tran tpad when ipad=$&imid fall=$&k td=$&t0
    end
    if pairing eq 2
      meas tran tline when v(txdb)=$&vh rise=$&k td=$&t0
      meas tran tpad when ipad=$&imid fall=$&k td=$&t0
    end
    if pairing eq 3
      meas tran tline when v(txdb)=$&vh fall=$&k td=$&t0
      meas tran tpad when ipad=$&imid rise=$&k td=$&t0
    end
    let lead = tpad - tline
    let n = n + 1
    let total = total + lead
    if lead lt low
      let low = lead
    end
    if lead gt high
      let high = lead
    end
    let k = k + 1
  end
  let mean = total/n
  let low_ps = low*1e12
  let high_ps = high*1e12
  let mean_ps = mean*1e12
  if pairing eq 0
    let leadr = mean
  end
  if pairing eq 1
    let leadf = mean
  end
  if pairing eq 2
    let leadbr = mean
  end
  if pairing eq 3
    let leadbf = mean
  end
  echo "lead: $pairing_name, $&n edges, mean $&mean_ps ps, $&low_ps to $&high_ps ps"
  let pairing = pairing + 1
end
echo "leadr = $&leadr"
echo "leadf = $&leadf"
echo "leadbr = $&leadbr"
echo "leadbf = $&leadbf"

* edge position of every line in its UI, at even (clk rising) and odd UIs
* Skews are against txd's edge of the same direction and UI parity.
compose rise_counts values {" ".join(str(r) for r, f in line_counts)}
compose fall_counts values {" ".join(str(f) for r, f in line_counts)}
let line = 0
let worst = 0
foreach name txd txd_next txd_late1 txd_late2 txd_late3 txd_late4
  let direction = 0
  foreach sense rise fall
    if direction eq 0
      let count = rise_counts[line]
    else
      let count = fall_counts[line]
    end
    let k = 1
    let count_even = 0
    let count_odd = 0
    let sum_even = 0
    let sum_odd = 0
    let low = 1
    let high = -1
    while k le count
      meas tran tline when v($name)=$&vh $sense=$&k td=$&t0
      let index = floor((tline - launch)/ui)
      let phase = tline - launch - index*ui
      if index - 2*floor(index/2) eq 0
        let count_even = count_even + 1
        let sum_even = sum_even + phase
      else
        let count_odd = count_odd + 1
        let sum_odd = sum_odd + phase
      end
      if phase lt low
        let low = phase
      end
      if phase gt high
        let high = phase
      end
      let k = k + 1
    end
    let mean_even = sum_even/count_even
    let mean_odd = sum_odd/count_odd
    if line eq 0 and direction eq 0
      let rise_even = mean_even
      let rise_odd = mean_odd
    end
    if line eq 0 and direction eq 1
      let fall_even = mean_even
      let fall_odd = mean_odd
    end
    if direction eq 0
      let skew_even = (mean_even - rise_even)*1e12
      let skew_odd = (mean_odd - rise_odd)*1e12
    else
      let skew_even = (mean_even - fall_even)*1e12
      let skew_odd = (mean_odd - fall_odd)*1e12
    end
    if abs(skew_even) gt worst
      let worst = abs(skew_even)
    end
    if abs(skew_odd) gt worst
      let worst = abs(skew_odd)
    end
    let phase_even = mean_even*1e12
    let phase_odd = mean_odd*1e12
    let spread = (high - low)*1e12
    echo "line_edge: $name $sense, $&count_even + $&count_odd edges, at $&phase_even / $&phase_odd ps in even / odd UIs, skew $&skew_even / $&skew_odd ps, spread $&spread ps"
    let delay = 0.5*(phase_even + phase_odd)
    echo "clock_to_line: $name $sense $&delay ps"
    let direction = direction + 1
  end
  let line = line + 1
end
echo "line_skew = $&worst ps, worst line against txd"
"""
SAMPLE_FROM, SAMPLE_TO = 2, STOP_UI - 2
lines_data = ["txd_next", "txd", "txd_late1", "txd_late2", "txd_late3", "txd_late4"]
lines_enable = ["en_next", "en_main", "en_late1", "en_late2", "en_late3", "en_late4"]
sample_meas = "\n".join(f"  meas tran s{m} find v({n}) at=$&ts" for m, n in enumerate(lines_data))
sample_meas += "\n" + "\n".join(f"  meas tran e{m} find v({n}) at=$&ts" for m, n in enumerate(lines_enable))
chain_checks = "\n".join(
    f"    if (s{m} gt vh) ne (p{m - 1} gt vh)\n      let errors_data = errors_data + 1\n    end\n"
    f"    if (e{m} gt vh) ne (f{m - 1} gt vh)\n      let errors_enable = errors_enable + 1\n    end"
    for m in range(1, 6))
keep = "\n".join(f"  let p{m} = s{m}\n  let f{m} = e{m}" for m in range(6))
static_meas = []
for label, start in (("one", PHASE_ONE), ("zero", PHASE_ZERO), ("leak", PHASE_LEAK)):
    for i in range(7):
        at = start + i * STEP
        static_meas.append(f"meas tran {label}_{i} avg i(vmeas) from={at + 150:.0f}p to={at + 450:.0f}p")
    values = " ".join(f'"($&{label}_{i})"' for i in range(7))
    static_meas.append(f"set {label}_list = ( {values} )")
static_text = "\n".join(static_meas)

deck += f"""
* bits, half a UI after txd's mean edge
* txd_next is checked against the source and every later line against the
* line before it one UI earlier, the enables likewise, with en_next against
* its window. txdb must be the complement of txd, and the pad current follows
* txd while en_main is high and stays within a tenth of a segment's current
* otherwise.
let offset = 0.25*(rise_even + rise_odd + fall_even + fall_odd) + 0.5*ui
let padlag = 0.5*(leadr + leadf)
let errors_next = 0
let errors_data = 0
let errors_enable = 0
let errors_txdb = 0
let errors_pad = 0
let samples = 0
let k = {SAMPLE_FROM}
while k lt {SAMPLE_TO}
  let ts = launch + k*ui + offset
  let tsource = launch + k*ui + 0.5*ui
  let tp = ts + padlag
{sample_meas}
  meas tran sb find v(txdb) at=$&ts
  meas tran ik find ipad at=$&tp
  if k - 2*floor(k/2) eq 0
    meas tran source find v(d_even) at=$&tsource
  else
    meas tran source find v(d_odd) at=$&tsource
  end
  if (s0 gt vh) ne (source gt vh)
    let errors_next = errors_next + 1
  end
  if (e0 gt vh) ne ((k ge {EN_ON + 1}) and (k le {EN_OFF}))
    let errors_enable = errors_enable + 1
  end
  if k gt {SAMPLE_FROM}
{chain_checks}
  end
  if (sb gt vh) eq (s1 gt vh)
    let errors_txdb = errors_txdb + 1
  end
  if e1 gt vh
    if (ik gt imid) ne (s1 gt vh)
      let errors_pad = errors_pad + 1
    end
  else
    if abs(ik) gt 0.1*ione/6
      let errors_pad = errors_pad + 1
    end
  end
{keep}
  let samples = samples + 1
  let k = k + 1
end
echo "bits: UIs {SAMPLE_FROM} to {SAMPLE_TO - 1}, errors: txd_next against the source $&errors_next, later lines $&errors_data, txdb $&errors_txdb, enables $&errors_enable, pad current $&errors_pad"

* enable edges, in UI after en_main's
meas tran main_rise when v(en_main)=$&vh rise=1
meas tran main_fall when v(en_main)=$&vh fall=1
foreach name en_next en_main en_late1 en_late2 en_late3 en_late4
  meas tran edge_rise when v($name)=$&vh rise=1
  meas tran edge_fall when v($name)=$&vh fall=1
  let rise_ui = (edge_rise - main_rise)/ui
  let fall_ui = (edge_fall - main_fall)/ui
  echo "enable: $name rises $&rise_ui UI, falls $&fall_ui UI after en_main"
end
meas tran next_rise when v(en_next)=$&vh rise=1
meas tran next_fall when v(en_next)=$&vh fall=1
let capture_on = launch + {EN_ON + 1}*ui
let capture_off = launch + {EN_OFF + 1}*ui
let next_on = (next_rise - capture_on)*1e12
let next_off = (next_fall - capture_off)*1e12
let main_on = (main_rise - capture_on - ui)*1e12
let main_off = (main_fall - capture_off - ui)*1e12
echo "enable: taken at the rising clk edge of UI {EN_ON + 1} and UI {EN_OFF + 1}; en_next moves $&next_on / $&next_off ps after it, en_main $&main_on / $&main_off ps after the next falling edge"

* first and last bit at the pad
let ipad_abs = abs(ipad)
let half = 0.25*(ione - izero)
meas tran first_bit when ipad_abs=$&half rise=1
meas tran last_bit when ipad_abs=$&half fall=last
let first_ui = (first_bit - launch)/ui
let last_ui = (last_bit - launch)/ui
echo "pad: current first crosses half a bit at UI $&first_ui, last at UI $&last_ui"
meas tran tail max ipad_abs from={ps(t(pad_last + 1) + 300)} to={ps(t(pad_last + 3))}
meas tran idle max ipad_abs from={ps(t(STOP_UI - 8))} to={ps(stop)}

* supply
meas tran isupply avg i(vdd) from=$&t0 to=$&t1
meas tran isupply_idle avg i(vdd) from={ps(t(STOP_UI - 8))} to={ps(stop)}
let pclock = -(v(clks)*i(vclk) + v(clkbs)*i(vclkb))
meas tran clock_power avg pclock from=$&t0 to=$&t1
echo "tail = $&tail"
echo "idle = $&idle"
echo "isupply = $&isupply"
echo "isupply_idle = $&isupply_idle"
echo "clock_power = $&clock_power"

* ------------------------------------------------------------------------------
* swing codes 0 and 7, en held high
* ------------------------------------------------------------------------------
alter ven pwl = [ 0 $supply 1n $supply ]
alter vs0 dc=0
alter vs2 dc=0
tran 4p {ps(short_stop)}
meas tran ione0  avg i(vmeas) from={ps(t(one_short))} to={ps(t(one_short + 1))}
meas tran izero0 avg i(vmeas) from={ps(t(zero_short))} to={ps(t(zero_short + 1))}
echo "ione0 = $&ione0"
echo "izero0 = $&izero0"
alter vs0 dc=$supply
alter vs1 dc=$supply
alter vs2 dc=$supply
tran 4p {ps(short_stop)}
meas tran ione7  avg i(vmeas) from={ps(t(one_short))} to={ps(t(one_short + 1))}
meas tran izero7 avg i(vmeas) from={ps(t(zero_short))} to={ps(t(zero_short + 1))}
echo "ione7 = $&ione7"
echo "izero7 = $&izero7"

* ------------------------------------------------------------------------------
* static one, zero and en low at seg 7, pad stepped from 0.5 to 1.1 V
* ------------------------------------------------------------------------------
alter vde pwl = [ 0 $supply 8n $supply 8.05n 0 ]
alter vdo pwl = [ 0 $supply 8n $supply 8.05n 0 ]
alter ven pwl = [ 0 $supply 13.5n $supply 13.55n 0 ]
alter vt pwl = [ {vt_alter} ]
tran 4p {ps(STATIC_STOP)}
{static_text}
{level_text}
{step_text}

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
setplot new
compose pad_v values 0.5 0.6 0.7 0.8 0.9 1.0 1.1
compose ionepad values $one_list
compose izeropad values $zero_list
compose ileak values $leak_list
print pad_v ionepad
print pad_v izeropad
print pad_v ileak
.endc
.end
"""

(ROOT / "benches/blocks/tx_driver_tb.sp").write_text(deck)
