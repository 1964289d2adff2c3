#!/usr/bin/env python3
# ==============================================================================
# model.py                 block parameters and statistical eye of one corner
# ==============================================================================
"""Model bench: measure the blocks at the corner, then run the statistical eye.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD. Standalone, --corner takes the header from build/corners and the
blocks from spice/.

Two ngspice runs, side by side, hold every measurement. The first holds two
one-end step circuits at replica codes (0, 0) and (31, 0). The second holds
the step circuit at (0, 7), whose idle far end then gets a 30 mV step on its
own supply, and six slicers on input ramps. The circuits of one run share no
node.
"""

import argparse
import concurrent.futures
import hashlib
import json
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from winbidi import measure, model  # noqa: E402
from winbidi import channel as channel_model  # noqa: E402

UNIT_INTERVAL = lane.UNIT_INTERVAL
START = lane.START
LAUNCH = START + lane.PERIOD
FORWARD = START + 0.3 * UNIT_INTERVAL
RISE = LAUNCH + lane.STEP_LEAD * UNIT_INTERVAL
FALL = RISE + lane.STEP_BITS * UNIT_INTERVAL
STOP = LAUNCH + len(lane.step_bits()) * UNIT_INTERVAL
SPAN = lane.STEP_BITS * UNIT_INTERVAL
GRID_STEP = 5e-12

GAIN_CODE = 31
POST_CODE = 7

# supply step of the far end, after the step pattern
SUPPLY_STEP = 0.03
SUPPLY_EDGE = 100e-12
SUPPLY_SOURCE_R = 0.1
SUPPLY_CLOCK_AT = STOP + 0.3 * UNIT_INTERVAL
SUPPLY_AT = STOP + 4 * lane.PERIOD
SUPPLY_STOP = SUPPLY_AT + 3 * lane.PERIOD + 0.6e-9

# slicer ramps, each about its expected threshold
# The expected steps are 15% above the nominal 3.5 and 3.0 mV, as at typical,
# and the far codes get wide ramps because the steps spread with the corner.
SLICER_SOURCE_R = 250
SLICER_COMMON_BELOW_VDD = 0.55
SLICERS = (
    # name         threshold  trim   ramp (+/- V)
    ("offset",     32,        16,    0.015),
    ("offset2",    32,        16,    0.015),
    ("thr_high",   48,        16,    0.032),
    ("thr_low",    16,        16,    0.032),
    ("trim_high",  32,        28,    0.025),
    ("trim_low",   32,        4,     0.025),
)
EXPECTED_THRESHOLD_STEP = 4.0e-3
EXPECTED_TRIM_STEP = 3.45e-3


class BenchError(RuntimeError):
    pass


def fixed_main_codes(cells):
    """Replica's fixed main cell in gain steps, from the k of xcfix and xcg0 in the netlist.

    The echo alone is the step at gain 0 less this many gain steps, since
    the enable holds the fixed cell on whenever the driver runs.
    """
    sizes = {}
    for path in cells:
        for line in pathlib.Path(path).read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() in ("xcfix", "xcg0"):
                found = [field for field in fields if field.lower().startswith("k=")]
                if len(found) == 1:
                    sizes[fields[0].lower()] = float(found[0].split("=", 1)[1])
    if set(sizes) != {"xcfix", "xcg0"}:
        raise BenchError(f"replica cells xcfix and xcg0 with a k= not both found in {cells}")
    return sizes["xcfix"] / sizes["xcg0"]


# ==============================================================================
# Circuits
# ==============================================================================

def step_circuit(near, far, gain, post, vdd, supply_step=False):
    """One end driving a rising and a falling step into the idle far end.

    The same sources as the lane bench's step runs, with the wire's current
    read at both pads and the far end on a supply of its own. With
    supply_step, the far end's clock starts once the pattern has settled
    and its supply then steps by 30 mV.
    """
    bits = lane.step_bits()
    on = lane.pwl([0, START - 0.2e-9, START], [0, 0, vdd])
    level = [vdd, vdd, vdd + SUPPLY_STEP] if supply_step else [vdd] * 3
    supply = lane.pwl([0, SUPPLY_AT, SUPPLY_AT + SUPPLY_EDGE], level)
    text = lane.end_instance(near, "vdd", on, gain, post, vdd)
    text += lane.end_instance(far, f"vdd_{far}", lane.pwl([0], [0]), 0, 0, vdd)
    text += (f"vsupply_{far} supply_{far} 0 {supply}\n"
             f"rsupply_{far} supply_{far} vdd_{far} {SUPPLY_SOURCE_R}\n")
    text += lane.clock_source(f"clk_tx_{near}", f"clk_tx_{near}", vdd, LAUNCH)
    text += lane.clock_source(f"clk_txb_{near}", f"clk_txb_{near}", vdd, LAUNCH, invert=True)
    text += lane.clock_burst(f"clk_fwd_{near}", f"clk_fwd_{near}", vdd, FORWARD,
                             lane.BURST_CYCLES)
    text += lane.data_sources(near, bits, LAUNCH, vdd)
    if supply_step:
        cycles = int((SUPPLY_STOP - SUPPLY_CLOCK_AT) / lane.PERIOD)
        text += lane.clock_burst(f"clk_fwd_{far}", f"clk_fwd_{far}", vdd, SUPPLY_CLOCK_AT, cycles)
        text += "".join(f"r{name}_{far} {name}_{far} 0 1k\n"
                        for name in ("clk_tx", "clk_txb", "d_even", "d_odd"))
    else:
        text += idle_pins(far)
    text += channel(near, far)
    return text


def idle_pins(end):
    return "".join(f"r{name}_{end} {name}_{end} 0 1k\n"
                   for name in ("clk_tx", "clk_txb", "clk_fwd", "d_even", "d_odd"))


def channel(near, far):
    """Ladder between two ends, each pad reached through a current probe."""
    text = (f"xchannel_{near}{far} wire_{near} nb1_{near} nb2_{near} wire_{far} nb1_{far} "
            f"nb2_{far} channel_25mm\n")
    for end in (near, far):
        text += f"vprobe_{end} wire_{end} pad_{end} 0\n"
        for node in (f"nb1_{end}", f"nb2_{end}"):
            text += f"r{node} {node} 0 50\nc{node} {node} 0 200f\n"
    return text


def slicer_circuit(vdd):
    """Slicers in pairs on bias blocks, each deciding once a cycle on a slow input ramp."""
    common = vdd - SLICER_COMMON_BELOW_VDD
    text = lane.clock_source("clk_slc", "clk_slc", vdd, START)
    first, last = 0.8e-9, SUPPLY_STOP - 0.2e-9
    for index, (name, threshold, trim, span) in enumerate(SLICERS):
        if index % 2 == 0:
            pair = index // 2
            text += (f"xbias_slc{pair} vdd 0 iref_slc{pair} tx_slc{pair} rep_slc{pair} "
                     f"gm_slc{pair} rx_slc{pair} ib_slc{pair} clkb_slc{pair} bias\n"
                     f"iiref_slc{pair} 0 iref_slc{pair} 50u\nrrref_slc{pair} iref_slc{pair} 0 1meg\n")
        expected = expected_threshold(threshold, trim)
        ramp = lane.pwl([0, first, last], [common + expected - span, common + expected - span,
                                           common + expected + span])
        text += (f"vinp_{name} inp_{name}_src 0 {ramp}\n"
                 f"rinp_{name} inp_{name}_src inp_{name} {SLICER_SOURCE_R}\n"
                 f"vref_{name} ref_{name}_src 0 {common}\n"
                 f"rref_{name} ref_{name}_src ref_{name} {SLICER_SOURCE_R}\n"
                 f"cw_inp_{name} inp_{name} 0 16f\ncw_ref_{name} ref_{name} 0 12f\n")
        text += lane.code_pins(name, "trim", trim, 5, "vdd", 0)
        text += lane.code_pins(name, "thr", threshold, 6, "vdd", 0)
        pins = " ".join([f"vdd 0 ib_slc{index // 2} clk_slc inp_{name} ref_{name}"]
                        + [f"trim{bit}_{name}" for bit in range(5)]
                        + [f"thr{bit}_{name}" for bit in range(6)] + [f"q_{name}"])
        text += f"xslc_{name} {pins} slicer\ncq_{name} q_{name} 0 5f\n"
    return text


def expected_threshold(threshold, trim):
    return (threshold - 32) * EXPECTED_THRESHOLD_STEP + (trim - 16) * EXPECTED_TRIM_STEP


def nodesets(ends, vdd, slicers=False):
    """Latches of the extra ends and the ramp slicers started on one side."""
    nodes = {}
    for end in ends:
        for latch in ("xle", "xlo"):
            nodes[f"x{end}.xtx.{latch}.x"] = 0.0
            nodes[f"x{end}.xtx.{latch}.xb"] = vdd
        for slicer, output in (("xslc_e", "q_even"), ("xslc_o", "q_odd")):
            nodes.update({f"x{end}.{slicer}.outp": vdd, f"x{end}.{slicer}.outn": 0.0,
                          f"{output}_{end}": 0.0, f"x{end}.{slicer}.qb": vdd})
    if slicers:
        for name, *_ in SLICERS:
            nodes.update({f"xslc_{name}.outp": vdd, f"xslc_{name}.outn": 0.0,
                          f"q_{name}": 0.0, f"xslc_{name}.qb": vdd})
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in nodes.items()) + "\n"


def step_vectors(near, far):
    names = [f"pad_{near}", f"pad_{far}", f"x{near}.sum", f"x{near}.ref", f"x{far}.sum",
             f"x{far}.ref", f"clk_fwd_{near}", f"x{near}.clk", f"x{near}.clkb"]
    return [lane.vector(name) for name in names] + [f"i(vprobe_{near})", f"i(vprobe_{far})"]


def decks(setup_):
    """Text and vectors of the two runs."""
    vdd = setup_["vdd"]
    first = f"vsupply vdd 0 {vdd}\n"
    first += step_circuit("a", "b", 0, 0, vdd) + step_circuit("c", "d", GAIN_CODE, 0, vdd)
    first += nodesets(("c", "d"), vdd)
    first_vectors = step_vectors("a", "b") + step_vectors("c", "d")

    second = f"vsupply vdd 0 {vdd}\n"
    second += step_circuit("a", "b", 0, POST_CODE, vdd, supply_step=True)
    second += slicer_circuit(vdd)
    second += nodesets((), vdd, slicers=True)
    second_vectors = step_vectors("a", "b")
    second_vectors += [lane.vector(name) for name in ("xb.clk", "clk_fwd_b", "vdd_b", "clk_slc")]
    for name, *_ in SLICERS:
        second_vectors += [lane.vector(f"inp_{name}"), lane.vector(f"ref_{name}"),
                           lane.vector(f"q_{name}")]
    return {
        "taps": (lane.deck("winbidi model bench, step runs at gain 0 and 31", setup_, first,
                           STOP, first_vectors, "wave.dat"), first_vectors),
        "blocks": (lane.deck("winbidi model bench, post step, supply step and slicer ramps",
                             setup_, second, SUPPLY_STOP, second_vectors, "wave.dat"),
                   second_vectors),
    }


def simulate(setup_):
    folder = setup_["folder"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: (pool.submit(lane.run, folder / name, name, text), vectors)
                for name, (text, vectors) in decks(setup_).items()}
        waves = {name: measure.read_waveforms(job.result(), vectors, min_rows=500)
                 for name, (job, vectors) in jobs.items()}
    counts = {name: lane.statistics(folder / name, name) for name in jobs}
    return waves, counts


# ==============================================================================
# Step responses
# ==============================================================================

def mean_between(time, value, start, stop):
    inside = (time > start) & (time < stop)
    if not inside.any():
        raise BenchError(f"no samples between {start:.4e} and {stop:.4e} s")
    return float(np.mean(value[inside]))


def step_pair(time, value):
    """Rising and falling steps on the model's grid, each less its own start level."""
    grid = np.arange(0.0, SPAN + GRID_STEP / 2, GRID_STEP)
    steps = []
    for start in (RISE, FALL):
        level = mean_between(time, value, start - 0.3e-9, start - 0.05e-9)
        steps.append(measure.sample(time, value, start + grid) - level)
    return steps


def end_levels(time, value):
    """Idle level and the shift of the level once the near end is enabled."""
    idle = mean_between(time, value, 1.0e-9, START - 0.3e-9)
    zero = mean_between(time, value, RISE - 0.3e-9, RISE - 0.05e-9)
    return idle, zero - idle


def one_end(wave, near, far):
    time = wave["time"]
    difference = {end: wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"] for end in (near, far)}
    echo_rise, echo_fall = step_pair(time, difference[near])
    far_rise, far_fall = step_pair(time, difference[far])
    idle, shift = end_levels(time, difference[near])
    far_idle, far_shift = end_levels(time, difference[far])
    return dict(echo=(echo_rise, echo_fall), far=(far_rise, far_fall), idle=idle, shift=shift,
                far_idle=far_idle, far_shift=far_shift)


def settled_change(time, value):
    """Level at the end of the high bits less the level before the rise."""
    before = mean_between(time, value, RISE - 0.3e-9, RISE - 0.05e-9)
    after = mean_between(time, value, FALL - 0.5e-9, FALL - 0.05e-9)
    return after - before


def crossing_time(step, fraction=0.5):
    """First time on the grid at which a step reaches fraction of its settled value."""
    final = float(np.mean(step[-20:]))
    if abs(final) < 1e-5:
        raise BenchError(f"step settles at {1e3 * final:.3g} mV, too small to time")
    level = fraction * final
    normalised = step / final
    index = np.flatnonzero(normalised >= fraction)
    if index.size == 0 or index[0] == 0:
        raise BenchError("step never crosses its half level")
    grid = np.arange(step.size) * GRID_STEP
    k = index[0]
    return float(grid[k - 1] + (level - step[k - 1]) / (step[k] - step[k - 1]) * GRID_STEP)


# ==============================================================================
# Front end
# ==============================================================================

def frontend_fit(time, pad, difference):
    """Gain, delay and single-pole time constant from the pad to sum - ref.

    Fitted on the far end's rising step by least squares over a grid of
    delays and time constants.
    """
    grid = np.arange(-1e-9, SPAN, 1e-12)
    pad_step = measure.sample(time, pad, RISE + grid) - mean_between(time, pad, RISE - 0.3e-9,
                                                                     RISE - 0.05e-9)
    target = measure.sample(time, difference, RISE + grid) - mean_between(
        time, difference, RISE - 0.3e-9, RISE - 0.05e-9)
    best = None
    for constant in np.arange(2e-12, 200e-12, 2e-12):
        filtered = model.single_pole(pad_step, 1e-12, constant)
        for delay in np.arange(0, 200e-12, 2e-12):
            shifted = np.interp(grid - delay, grid, filtered, left=0.0)
            gain = float(np.dot(shifted, target) / np.dot(shifted, shifted))
            error = float(np.sum((target - gain * shifted) ** 2))
            if best is None or error < best[0]:
                best = (error, gain, delay, constant)
    error, gain, delay, constant = best
    rms = np.sqrt(error / grid.size)
    return dict(gain=gain, delay=delay, constant=constant, fit_rms=rms)


# ==============================================================================
# Supply and clock
# ==============================================================================

def supply_gains(wave, vdd):
    """Change of sum - ref at the sampling instants per volt of a supply step on one end.

    The far end (b) is idle and sees its own supply, the near end (a)
    transmits zeros and sees the other die's supply through the wire. Both
    are read at b's sampling instants, each against its mean over the three
    cycles before the step. The peak over the three cycles after is the gain.
    """
    time = wave["time"]
    figures = {}
    # the odd slicer's clock rises where the even one's falls
    instants = {edge: measure.crossings(time, wave["v(xb.clk)"], vdd / 2, edge)
                for edge in ("rise", "fall")}
    for name, end in (("local", "b"), ("far", "a")):
        difference = wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"]
        peaks, settled = [], []
        for found in instants.values():
            before = found[(found > SUPPLY_AT - 3 * lane.PERIOD) & (found < SUPPLY_AT)]
            after = found[(found > SUPPLY_AT) & (found < SUPPLY_STOP - 0.05e-9)]
            if before.size < 2 or after.size < 2:
                raise BenchError(f"{before.size} sampling instants before and {after.size} "
                                 "after the supply step")
            base = float(np.mean(measure.sample(time, difference, before)))
            change = measure.sample(time, difference, after) - base
            peaks.append(float(np.max(np.abs(change))))
            settled.append(float(change[-1]))
        figures[f"{name}_peak"] = max(peaks) / SUPPLY_STEP
        figures[f"{name}_settled"] = float(np.mean(settled)) / SUPPLY_STEP

    # clock buffer delay against its own supply
    inputs = measure.crossings(time, wave["v(clk_fwd_b)"], vdd / 2, "rise")
    outputs = measure.crossings(time, wave["v(xb.clk)"], vdd / 2, "rise")
    before = inputs[(inputs > SUPPLY_AT - 2 * lane.PERIOD) & (inputs < SUPPLY_AT - 0.3e-9)]
    after = inputs[(inputs > SUPPLY_AT + lane.PERIOD) & (inputs < SUPPLY_STOP - 0.5e-9)]
    if before.size < 1 or after.size < 1:
        raise BenchError("no clock edges on one side of the supply step")
    figures["clock_s_per_v"] = (lane.pair_delay(after, outputs)
                                - lane.pair_delay(before, outputs)) / SUPPLY_STEP
    return figures


# ==============================================================================
# Slicers
# ==============================================================================

def slicer_thresholds(wave, vdd):
    """Decision threshold of each ramp slicer, half-way between its last 0 and first 1."""
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk_slc)"], vdd / 2, "rise")
    edges = edges[(edges > 0.9e-9) & (edges + lane.PERIOD < time[-1])]
    thresholds = {}
    for name, *_ in SLICERS:
        inputs = measure.sample(time, wave[f"v(inp_{name})"] - wave[f"v(ref_{name})"],
                                edges - 0.1e-9)
        decisions = measure.decide(
            measure.sample(time, wave[f"v(q_{name})"], edges + lane.PERIOD - 60e-12), vdd / 2)
        changes = np.flatnonzero(np.diff(decisions.astype(int)) != 0)
        if changes.size != 1 or decisions[0] != 0 or decisions[-1] != 1:
            raise BenchError(f"slicer {name}: decisions {''.join(map(str, decisions))} on its "
                             "ramp are not one run of 0 then one run of 1")
        k = changes[0]
        thresholds[name] = float((inputs[k] + inputs[k + 1]) / 2)
        thresholds[f"{name}_resolution"] = float(inputs[k + 1] - inputs[k])
    return thresholds


def slicer_parameters(thresholds):
    offset = (thresholds["offset"] + thresholds["offset2"]) / 2
    threshold_step = (thresholds["thr_high"] - thresholds["thr_low"]) / (48 - 16)
    trim_step = (thresholds["trim_high"] - thresholds["trim_low"]) / (28 - 4)
    resolution = max(value for key, value in thresholds.items() if key.endswith("_resolution"))
    return dict(offset=offset, threshold_step=threshold_step, trim_step=trim_step,
                resolution=resolution)


# ==============================================================================
# Parameters of the corner
# ==============================================================================

def parameters(setup_, waves):
    vdd = setup_["vdd"]
    taps, blocks = waves["taps"], waves["blocks"]
    runs = {
        "gain0": one_end(taps, "a", "b"),
        "gain31": one_end(taps, "c", "d"),
        "post7": one_end(blocks, "a", "b"),
    }
    time = taps["time"]

    # replica taps per code and the echo alone
    gain0, gain31, post7 = (runs[name] for name in ("gain0", "gain31", "post7"))
    main = [(high - low) / GAIN_CODE for high, low in zip(gain31["echo"], gain0["echo"])]
    post = [(high - low) / POST_CODE for high, low in zip(post7["echo"], gain0["echo"])]
    fixed = fixed_main_codes(setup_["cells"])
    echo = [low - fixed * tap for low, tap in zip(gain0["echo"], main)]
    main_shift = (gain31["shift"] - gain0["shift"]) / GAIN_CODE
    post_shift = (post7["shift"] - gain0["shift"]) / POST_CODE
    echo_shift = gain0["shift"] - fixed * main_shift

    # skew of the replica's taps against the echo, on rising steps
    echo_time = crossing_time(echo[0])
    main_skew = crossing_time(-main[0]) - echo_time
    post_skew = crossing_time(post[0]) - UNIT_INTERVAL - echo_time

    # delays of the end
    pad_a = taps["v(pad_a)"]
    pad_b = taps["v(pad_b)"]
    transitions = np.array([RISE, FALL])
    window = (time > RISE - UNIT_INTERVAL) & (time < FALL + lane.STEP_TAIL * UNIT_INTERVAL)
    driver_delay = lane.edge_delay(time, pad_a, transitions, lane.mid_level(pad_a[window]))
    wire_delay = lane.edge_delay(time, pad_b, transitions, lane.mid_level(pad_b[window]))
    clock_in = measure.crossings(time, taps["v(clk_fwd_a)"], vdd / 2, "rise")
    clock_in_fall = measure.crossings(time, taps["v(clk_fwd_a)"], vdd / 2, "fall")
    buffer_delay = lane.pair_delay(clock_in, measure.crossings(time, taps["v(xa.clk)"], vdd / 2,
                                                              "rise"))
    buffer_delay_b = lane.pair_delay(clock_in_fall, measure.crossings(time, taps["v(xa.clkb)"],
                                                                     vdd / 2, "rise"))
    duty_cycle_error = buffer_delay_b - buffer_delay

    # driver current, input resistance and transimpedance from the settled steps
    far_difference = taps["v(xb.sum)"] - taps["v(xb.ref)"]
    into_far = settled_change(time, taps["i(vprobe_b)"])
    launched = -settled_change(time, taps["i(vprobe_a)"])
    input_resistance = settled_change(time, pad_b) / into_far
    transimpedance = settled_change(time, far_difference) / into_far
    driver_current = (launched + settled_change(time, pad_a) / input_resistance) / 2
    rise_time = edge_time(time, pad_a, driver_delay)
    frontend = frontend_fit(time, pad_b, far_difference)

    supply = supply_gains(blocks, vdd)
    thresholds = slicer_thresholds(blocks, vdd)
    slicer = slicer_parameters(thresholds)

    return {
        "header": {
            "generated_by": setup_["command"],
            "corner": setup_["corner"],
            "cells_sha256": setup_["digest"],
            "source": f"{setup_['source']} ({setup_['netlist']})",
            "note": "Generated file. Steps are sum - ref in volts against the time since the "
                    "launch of a transition, on a grid of grid_step_s, each less its own start "
                    "level and held at its last value beyond the grid.",
        },
        "unit_interval_s": UNIT_INTERVAL,
        "grid_step_s": GRID_STEP,
        "steps": {
            "echo_rise": rounded(echo[0]), "echo_fall": rounded(echo[1]),
            "main_rise": rounded(main[0]), "main_fall": rounded(main[1]),
            "post_rise": rounded(post[0]), "post_fall": rounded(post[1]),
            "far_rise": rounded(gain0["far"][0]), "far_fall": rounded(gain0["far"][1]),
        },
        "levels": {
            "idle_v": gain0["idle"],
            "echo_zero_v": echo_shift,
            "main_zero_v": main_shift,
            "post_zero_v": post_shift,
            "far_zero_v": gain0["far_shift"],
        },
        "timing": {
            "driver_delay_s": driver_delay,
            "echo_delay_s": echo_time,
            "wire_delay_s": wire_delay,
            "clock_buffer_delay_s": buffer_delay,
            "duty_cycle_error_s": duty_cycle_error,
            "clock_supply_s_per_v": supply["clock_s_per_v"],
        },
        "replica": {
            "fixed_main_codes": fixed,
            "measured_unit_interval_s": UNIT_INTERVAL,
            "main_skew_s": main_skew,
            "post_skew_s": post_skew,
        },
        "frontend": {
            "input_resistance_ohm": input_resistance,
            "transimpedance_ohm": transimpedance,
            "pad_gain": frontend["gain"],
            "delay_s": frontend["delay"],
            "time_constant_s": frontend["constant"],
            "fit_rms_v": frontend["fit_rms"],
            "supply_gain_local": supply["local_peak"],
            "supply_gain_far": supply["far_peak"],
            "supply_gain_local_settled": supply["local_settled"],
            "supply_gain_far_settled": supply["far_settled"],
        },
        "driver": {
            "current_a": driver_current,
            "rise_time_s": rise_time,
        },
        "slicer": {
            "threshold_step_v": slicer["threshold_step"],
            "trim_step_v": slicer["trim_step"],
            "offset_v": {"even": slicer["offset"], "odd": slicer["offset"]},
            "ramp_resolution_v": slicer["resolution"],
        },
        "assumptions": dict(model.ASSUMPTIONS),
    }


def rounded(values):
    """Volts to 0.1 uV, which keeps the parameter file small."""
    return [round(float(value), 7) for value in values]


def cells_digest(cells):
    """First 16 hex digits of the SHA-256 of the block netlists, in order."""
    digest = hashlib.sha256()
    for path in [*cells, ROOT / "spice/lane_end.spice"]:
        digest.update(pathlib.Path(path).read_bytes())
    return digest.hexdigest()[:16]


def edge_time(time, pad, driver_delay):
    """Linear-edge length of the pad's rising step, from its 20 and 80% crossings."""
    low = mean_between(time, pad, RISE - 0.3e-9, RISE - 0.05e-9)
    high = float(measure.sample(time, pad, [RISE + driver_delay + UNIT_INTERVAL / 2])[0])
    found = {}
    for fraction in (0.2, 0.8):
        crossings = measure.crossings(time, pad, low + fraction * (high - low), "rise")
        crossings = crossings[(crossings > RISE) & (crossings < RISE + driver_delay + UNIT_INTERVAL)]
        if crossings.size == 0:
            raise BenchError(f"pad never crosses {100 * fraction:.0f}% of its rising step")
        found[fraction] = crossings[0]
    return float((found[0.8] - found[0.2]) / 0.6)


# ==============================================================================
# Set-up and main
# ==============================================================================

def setup(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="standalone run at this corner")
    parser.add_argument("--dir", help="run folder of a standalone run")
    parser.add_argument("--write-parameters", type=pathlib.Path,
                        help="write the corner's model parameters to this JSON file")
    args = parser.parse_args(argv)
    lane_argv = [] if args.corner is None else ["--corner", args.corner]
    lane_argv += ["--dir", args.dir] if args.dir else []
    setup_ = lane.setup(lane_argv)
    if args.corner is not None and not args.dir:
        setup_["folder"] = ROOT / "build" / "model" / args.corner
    setup_["standalone"] = args.corner is not None
    setup_["netlist"] = "schematic" if args.corner is not None else "signoff netlist"
    setup_["parameters"] = args.write_parameters
    setup_["command"] = " ".join(["build/venv/bin/python benches/model.py", *(argv or sys.argv[1:])]) \
        if args.corner is not None else "benches/model.py under signoff"
    return setup_


def main(argv=None):
    setup_ = setup(argv)
    setup_["folder"].mkdir(parents=True, exist_ok=True)
    print(f"corner = {setup_['corner']}", file=sys.stderr)

    # the netlists are read once, as ngspice starts
    setup_["digest"] = cells_digest(setup_["cells"])
    waves, counts = simulate(setup_)
    values = parameters(setup_, waves)
    params = model.load_parameters(values)
    if setup_["parameters"]:
        setup_["parameters"].parent.mkdir(parents=True, exist_ok=True)
        setup_["parameters"].write_text(json.dumps(values, indent=1) + "\n")

    figures = model.report(params)
    figures["ngspice_runs"] = len(counts)
    for name, run_ in counts.items():
        figures[f"{name}_cpu_seconds"] = run_["cpu"]
        figures[f"{name}_iterations_per_point"] = run_["iterations"] / run_["accepted"]
    simulators = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["model_cpu_seconds"] = own.ru_utime + own.ru_stime
    figures["cpu_seconds"] = simulators.ru_utime + simulators.ru_stime + figures["model_cpu_seconds"]
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lane.BenchError, measure.WaveformError, model.ModelError,
            channel_model.LadderError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
