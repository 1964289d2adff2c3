#!/usr/bin/env python3
# ==============================================================================
# model.py                 block parameters and statistical eye of one corner
# ==============================================================================
"""Model bench: measure the blocks at the corner, then run the statistical eye.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD. Standalone, --corner takes the header from build/corners and the
blocks from spice/ (or from benches/behavioural with --behavioural).
"""

import argparse
import json
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winbidi import bench, measure, model  # noqa: E402
from winbidi import channel as channel_model  # noqa: E402
from winbidi.bench import BenchError, PERIOD, START, TAPS, TAP_NAMES, UNIT_INTERVAL  # noqa: E402

# ==============================================================================
# Step pattern
# ==============================================================================

STEP_LEAD = 5
STEP_BITS = 10
STEP_TAIL = 10
BURST_CYCLES = 3

LAUNCH = START + PERIOD
FORWARD = START + 0.3 * UNIT_INTERVAL
RISE = LAUNCH + STEP_LEAD * UNIT_INTERVAL
FALL = RISE + STEP_BITS * UNIT_INTERVAL
STOP = LAUNCH + (STEP_LEAD + STEP_BITS + STEP_TAIL) * UNIT_INTERVAL
GRID_STEP = 5e-12

# The span holds the post4 tap, which moves five UI after the launch, and
# three UI of its settling. The high run is one UI longer, so that the
# pre-cursor tap's answer to the falling edge stays out of the rising step.
SPAN = (bench.DRIVER_LATENCY_UI + 8) * UNIT_INTERVAL
LEVEL_WINDOW = (-0.3e-9, -0.05e-9)

# ==============================================================================
# Codes of the passes
# ==============================================================================

NOMINAL = bench.nominal_codes(32)
FAR_CODES = bench.nominal_codes(0)
TAP_MOVE = 4
PASS_B_RUNS = 3
ACCEPTED_MOVE = 1
LANE_PHASE = 0.0

# far end's supply step, after the step pattern
SUPPLY_STEP = 0.03
SUPPLY_EDGE = 100e-12
SUPPLY_SOURCE_R = 0.1
SUPPLY_CLOCK_AT = STOP + 0.3 * UNIT_INTERVAL
SUPPLY_AT = STOP + 4 * PERIOD
SUPPLY_STOP = SUPPLY_AT + 3 * PERIOD + 0.6e-9

# slicer ramps, each about its expected threshold
# The expected steps are 15% above the nominal 3.5 and 3.8 mV, as at typical,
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
EXPECTED_TRIM_STEP = 4.35e-3

# The moved-tap runs, each with one tap off the nominal codes; nominal first
MOVED = ("nominal", *TAP_NAMES)

def step_bits():
    return np.array([0] * STEP_LEAD + [1] * STEP_BITS + [0] * STEP_TAIL, dtype=np.uint8)


def moved_codes(tap):
    """Nominal codes with one tap moved by TAP_MOVE codes, inside its range."""
    spec = TAPS[tap]
    value = NOMINAL[tap] + TAP_MOVE
    if value > spec["high"]:
        value = NOMINAL[tap] - TAP_MOVE
    return dict(NOMINAL, **{tap: value})


# ==============================================================================
# Circuits
# ==============================================================================

def step_circuit(codes, vdd, termination=None):
    """End a driving a rising and a falling step into the idle end b.

    The wire's current is read at both pads and each end has a supply of its
    own behind 0.1 ohm. With both ends on transistors, b's clock starts once
    the pattern has settled and its supply then steps by 30 mV, and each
    supply carries an ac source for the supply sweep. With termination
    (resistance, level), b is its pad cell and that Thevenin equivalent of
    its idle receiver, and a sits on the ideal supply vdd. The replica codes
    hang on sources that a session moves between runs.
    """
    near, far = "a", "b"
    bits = step_bits()
    on = bench.pwl([0, START - 0.2e-9, START], [0, 0, vdd])
    if termination is None:
        step = bench.pwl([0, SUPPLY_AT, SUPPLY_AT + SUPPLY_EDGE], [vdd, vdd, vdd + SUPPLY_STEP])
        text = (f"vsupply_{near} supply_{near} 0 dc {vdd:g} ac 0\n"
                f"rsupply_{near} supply_{near} vdd_{near} {SUPPLY_SOURCE_R}\n"
                f"vsupply_{far} supply_{far} 0 dc {vdd:g} {step} ac 0\n"
                f"rsupply_{far} supply_{far} vdd_{far} {SUPPLY_SOURCE_R}\n")
        text += bench.end_instance(near, f"vdd_{near}", on, codes, alterable=True)
        text += bench.end_instance(far, f"vdd_{far}", bench.pwl([0], [0]), FAR_CODES,
                                   alterable=True)
    else:
        resistance, pad_level = termination
        text = (f"vsupply vdd 0 {vdd:g}\n"
                f"vsupply_{far} supply_{far} 0 {vdd:g}\n"
                f"rsupply_{far} supply_{far} vdd_{far} {SUPPLY_SOURCE_R}\n")
        text += bench.end_instance(near, "vdd", on, codes, alterable=True)
        text += (f"xpad_{far} pad_{far} vdd_{far} 0 pad_esd\n"
                 f"rterm_{far} pad_{far} term_{far} {resistance:.4g}\n"
                 f"vterm_{far} term_{far} 0 {pad_level:.6g}\n")

    # clk_txb's dc level is its first level, and the supply sweep moves it low
    text += bench.clock_source(f"clk_tx_{near}", f"clk_tx_{near}", vdd, LAUNCH)
    text += bench.clock_source(f"clk_txb_{near}", f"clk_txb_{near}", vdd, LAUNCH, invert=True,
                               dc=vdd)
    text += bench.clock_burst(f"clk_fwd_{near}", f"clk_fwd_{near}", vdd, FORWARD, BURST_CYCLES)
    text += bench.data_sources(near, bits, LAUNCH, vdd)
    if termination is None:
        cycles = int((SUPPLY_STOP - SUPPLY_CLOCK_AT) / PERIOD)
        text += bench.clock_burst(f"clk_fwd_{far}", f"clk_fwd_{far}", vdd, SUPPLY_CLOCK_AT,
                                  cycles)
        text += "".join(f"r{name}_{far} {name}_{far} 0 1k\n"
                        for name in ("clk_tx", "clk_txb", "d_even", "d_odd"))
    text += bench.channel_probed(near, far)
    return text


def slicer_circuit(vdd):
    """Slicers in pairs on bias blocks, each deciding once a cycle on a slow input ramp."""
    common = vdd - SLICER_COMMON_BELOW_VDD
    text = bench.clock_source("clk_slc", "clk_slc", vdd, START)
    first, last = 0.8e-9, SUPPLY_STOP - 0.2e-9
    for index, (name, threshold, trim, span) in enumerate(SLICERS):
        if index % 2 == 0:
            pair = index // 2
            text += (f"xbias_slc{pair} vdd 0 iref_slc{pair} tx_slc{pair} rep_slc{pair} "
                     f"gm_slc{pair} rx_slc{pair} ib_slc{pair} clkb_slc{pair} bias\n"
                     f"iiref_slc{pair} 0 iref_slc{pair} 50u\nrrref_slc{pair} iref_slc{pair} 0 1meg\n")
            # The unused outputs get a load, since an ideal current source into an
            # open node has no operating point.
            text += "".join(f"r{output}_slc{pair} {output}_slc{pair} 0 10k\n"
                            for output in ("tx", "rep", "gm", "rx", "clkb"))
        expected = expected_threshold(threshold, trim)
        ramp = bench.pwl([0, first, last], [common + expected - span, common + expected - span,
                                            common + expected + span])
        text += (f"vinp_{name} inp_{name}_src 0 {ramp}\n"
                 f"rinp_{name} inp_{name}_src inp_{name} {SLICER_SOURCE_R}\n"
                 f"vref_{name} ref_{name}_src 0 {common}\n"
                 f"rref_{name} ref_{name}_src ref_{name} {SLICER_SOURCE_R}\n"
                 f"cw_inp_{name} inp_{name} 0 16f\ncw_ref_{name} ref_{name} 0 12f\n")
        text += bench.pin_resistors(name, [f"trim{bit}" for bit in range(5)],
                                    bench.code_bits(trim, 5), "vdd", 0)
        text += bench.pin_resistors(name, [f"thr{bit}" for bit in range(6)],
                                    bench.code_bits(threshold, 6), "vdd", 0)
        pins = " ".join([f"vdd 0 ib_slc{index // 2} clk_slc inp_{name} ref_{name}"]
                        + [f"trim{bit}_{name}" for bit in range(5)]
                        + [f"thr{bit}_{name}" for bit in range(6)] + [f"q_{name}"])
        text += f"xslc_{name} {pins} slicer\ncq_{name} q_{name} 0 5f\n"
    return text


def expected_threshold(threshold, trim):
    return (threshold - 32) * EXPECTED_THRESHOLD_STEP + (trim - 16) * EXPECTED_TRIM_STEP


def slicer_nodes(setup_, vdd):
    if "slicer" not in setup_["transistors"]:
        return {}
    nodes = {}
    for name, *_ in SLICERS:
        nodes.update({f"xslc_{name}.outp": vdd, f"xslc_{name}.outn": 0.0, f"q_{name}": 0.0,
                      f"xslc_{name}.qb": vdd})
    return nodes


def near_vectors():
    return [bench.vector(name) for name in ("pad_a", "pad_b", "xa.sum", "xa.ref")]


def step_vectors():
    names = ["pad_a", "pad_b", "xa.sum", "xa.ref", "xb.sum", "xb.ref", "clk_fwd_a", "xa.clk",
             "xa.clkb", "xb.clk", "clk_fwd_b", "vdd_b"]
    return [bench.vector(name) for name in names] + ["i(vprobe_a)", "i(vprobe_b)"]


def slicer_vectors():
    vectors = [bench.vector("clk_slc")]
    for name, *_ in SLICERS:
        vectors += [bench.vector(f"inp_{name}"), bench.vector(f"ref_{name}"),
                    bench.vector(f"q_{name}")]
    return vectors


def slicer_deck(setup_):
    """Slicer ramps, a circuit of their own that shares only the ideal supply."""
    vdd = setup_["vdd"]
    body = f"vsupply vdd 0 {vdd}\n" + slicer_circuit(vdd)
    body += bench.start_state((), setup_["transistors"], {}, slicer_nodes(setup_, vdd))
    vectors = slicer_vectors()
    return bench.deck("winbidi model bench, slicer ramps", setup_, body, SUPPLY_STOP, vectors,
                      "wave.dat"), vectors


def two_end_session(setup_):
    """Both ends at nominal codes: the supply sweep, then the nominal steps."""
    vdd = setup_["vdd"]
    body = step_circuit(NOMINAL, vdd) + bench.start_state(("a", "b"), setup_["transistors"],
                                                          {"a": vdd, "b": vdd})
    return bench.Session(setup_["folder"] / "two_end", "two_end",
                         bench.circuit("winbidi model bench, both ends, steps and supply sweep",
                                       setup_, body) + ".end\n")


def one_end_session(setup_, termination):
    """End a against b's Thevenin equivalent, for the moved taps and the fitted codes.

    A tap's change reaches sum through the replica's own dummy stage, never
    the wire, so these runs end the wire in the far receiver's Thevenin
    equivalent, which halves their devices.
    """
    vdd = setup_["vdd"]
    body = step_circuit(NOMINAL, vdd, termination=termination)
    body += bench.start_state(("a",), setup_["transistors"], {"a": vdd})
    return bench.Session(setup_["folder"] / "one_end", "one_end",
                         bench.circuit("winbidi model bench, end a against b's equivalent",
                                       setup_, body) + ".end\n")


SUPPLY_START_HZ = 100.0
SUPPLY_STOP_HZ = 1.6e9
SUPPLY_POINTS_PER_DECADE = 20


def supply_commands(vdd):
    """Both ends idle at nominal codes, an ac source on each die's supply in turn.

    The other lanes and the package are left out, so the gains are the ends'
    own. Every clock and data pin rests low, as an idle end's pins do, and b
    and clk_txb go back to their step-run levels at the end.
    """
    sweep = [f"ac dec {SUPPLY_POINTS_PER_DECADE} {SUPPLY_START_HZ:g} {SUPPLY_STOP_HZ:g}",
             "let sum_a = mag(v(xa.sum) - v(xa.ref))",
             "let sum_b = mag(v(xb.sum) - v(xb.ref))",
             "let pad_a = mag(v(pad_a))",
             "let pad_b = mag(v(pad_b))"]
    columns = "sum_a sum_b pad_a pad_b"
    return [*bench.code_alters("b", NOMINAL), "alter vclk_txb_a dc = 0",
            "alter vsupply_a acmag = 1", *sweep, f"wrdata supply_a.dat {columns}",
            "alter vsupply_a acmag = 0", "alter vsupply_b acmag = 1", *sweep,
            f"wrdata supply_b.dat {columns}", "alter vsupply_b acmag = 0",
            *bench.code_alters("b", FAR_CODES), f"alter vclk_txb_a dc = {vdd:g}"]


def supply_rejection(folder):
    """Peak gains of sum - ref against the end's own and the far die's supply.

    a's supply moves first, then b's; each end's own gain comes from its own
    supply's sweep and its far gain from the other's. Both ends are alike, so
    the worse of the two is kept.
    """
    sweeps = {}
    for end in ("a", "b"):
        path = folder / f"supply_{end}.dat"
        if not path.exists():
            raise BenchError(f"{path} is missing")
        sweeps[end] = measure.read_waveforms(path, ("sum_a", "sum_b", "pad_a", "pad_b"),
                                             min_rows=20, scale="frequency")
    frequency = sweeps["a"]["frequency"]
    if frequency[0] > 2 * SUPPLY_START_HZ or frequency[-1] < 0.99 * SUPPLY_STOP_HZ:
        raise BenchError(f"supply sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz")
    own = np.maximum(sweeps["a"]["sum_a"], sweeps["b"]["sum_b"])
    far = np.maximum(sweeps["a"]["sum_b"], sweeps["b"]["sum_a"])
    pad = np.maximum(sweeps["a"]["pad_a"], sweeps["b"]["pad_b"])
    return dict(local_peak=float(np.max(own)), far_peak=float(np.max(far)),
                local_low=float(own[0]), far_low=float(far[0]),
                local_peak_hz=float(frequency[np.argmax(own)]),
                far_peak_hz=float(frequency[np.argmax(far)]),
                pad_peak=float(np.max(pad)), frequency=frequency, own=own, far=far, pad=pad)


def simulate(setup_, name, deck):
    """One batch run of a deck; its waves and ngspice counts."""
    text, vectors = deck
    data = bench.run(setup_["folder"] / name, name, text)
    return (measure.read_waveforms(data, vectors, min_rows=500),
            bench.statistics(setup_["folder"] / name, name))


def session_run(session, run, mark, vectors):
    """Waves of a transient queued in a session."""
    data, _ = session.result(run, mark)
    return measure.read_waveforms(data, vectors, min_rows=500)


# ==============================================================================
# Step responses
# ==============================================================================

def mean_between(time, value, start, stop):
    inside = (time > start) & (time < stop)
    if not inside.any():
        raise BenchError(f"no samples between {start:.4e} and {stop:.4e} s")
    return float(np.mean(value[inside]))


def grid():
    return np.arange(0.0, SPAN + GRID_STEP / 2, GRID_STEP)


def step_pair(time, value):
    """Rising and falling steps on the model's grid, each less its own start level."""
    steps = []
    for start in (RISE, FALL):
        level = mean_between(time, value, start + LEVEL_WINDOW[0], start + LEVEL_WINDOW[1])
        steps.append(measure.sample(time, value, start + grid()) - level)
    return steps


def end_levels(time, value):
    """Idle level and the shift of the level once the near end transmits zeros."""
    idle = mean_between(time, value, 1.0e-9, START - 0.3e-9)
    zero = mean_between(time, value, RISE + LEVEL_WINDOW[0], RISE + LEVEL_WINDOW[1])
    return idle, zero - idle


def near_end(wave, near):
    time = wave["time"]
    difference = wave[f"v(x{near}.sum)"] - wave[f"v(x{near}.ref)"]
    idle, shift = end_levels(time, difference)
    return dict(echo=step_pair(time, difference), idle=idle, shift=shift)


def one_end(wave, near, far):
    time = wave["time"]
    difference = {end: wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"] for end in (near, far)}
    idle, shift = end_levels(time, difference[near])
    far_idle, far_shift = end_levels(time, difference[far])
    return dict(echo=step_pair(time, difference[near]), far=step_pair(time, difference[far]),
                idle=idle, shift=shift, far_idle=far_idle, far_shift=far_shift)


def far_end_correction(both, one):
    """What the far receiver adds to end a's steps against its Thevenin equivalent.

    both and one are the nominal runs of the two-end and the one-end circuit.
    The replica's codes reach sum through its own dummy stage and never the
    wire, so the difference holds at any codes, and a one-end run at fitted
    codes plus it stands for the two-end run (0.16 mV apart at typical).
    """
    return dict(echo=[two - single for two, single in zip(both["echo"], one["echo"])],
                idle=both["idle"] - one["idle"], shift=both["shift"] - one["shift"])


def corrected(run, correction):
    """A one-end run of end a with the far receiver's difference put back."""
    return dict(echo=[step + extra for step, extra in zip(run["echo"], correction["echo"])],
                idle=run["idle"] + correction["idle"], shift=run["shift"] + correction["shift"])


def tap_responses(nominal, moved):
    """Each tap's change of sum - ref per code, steps and zero level, about the nominal codes."""
    taps = {}
    for tap, run in moved.items():
        delta = moved_codes(tap)[tap] - NOMINAL[tap]
        taps[tap] = dict(
            steps=[(high - low) / delta for high, low in zip(run["echo"], nominal["echo"])],
            zero=(run["shift"] - nominal["shift"]) / delta)
    return taps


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
    normalised = step / final
    index = np.flatnonzero(normalised >= fraction)
    if index.size == 0 or index[0] == 0:
        raise BenchError("step never crosses its half level on the grid")
    times = grid()
    k = index[0]
    level = fraction * final
    return float(times[k - 1] + (level - step[k - 1]) / (step[k] - step[k - 1]) * GRID_STEP)


# ==============================================================================
# Front end
# ==============================================================================

def frontend_fit(time, pad, difference):
    """Gain, delay and single-pole time constant from the pad to sum - ref.

    Fitted on the far end's rising step by least squares over a grid of
    delays and time constants.
    """
    span = np.arange(-1e-9, SPAN, 1e-12)
    pad_step = measure.sample(time, pad, RISE + span) - mean_between(time, pad, RISE - 0.3e-9,
                                                                     RISE - 0.05e-9)
    target = measure.sample(time, difference, RISE + span) - mean_between(
        time, difference, RISE - 0.3e-9, RISE - 0.05e-9)
    best = None
    for constant in np.arange(2e-12, 200e-12, 2e-12):
        filtered = measure.single_pole(pad_step, 1e-12, constant)
        for delay in np.arange(0, 200e-12, 2e-12):
            shifted = np.interp(span - delay, span, filtered, left=0.0)
            gain = float(np.dot(shifted, target) / np.dot(shifted, shifted))
            error = float(np.sum((target - gain * shifted) ** 2))
            if best is None or error < best[0]:
                best = (error, gain, delay, constant)
    error, gain, delay, constant = best
    return dict(gain=gain, delay=delay, constant=constant, fit_rms=np.sqrt(error / span.size))


def echo_time(time, pad, frontend):
    """Half-way crossing at sum of the echo alone, the near pad's step through the front end.

    The replica's cells may not reach zero current at code 0, so the echo
    alone is taken through the front end's fit rather than from a code.
    """
    span = grid()
    fine = np.arange(span[0] - 1e-9, span[-1] + 1e-12, 1e-12)
    pad_step = measure.sample(time, pad, RISE + fine) - mean_between(
        time, pad, RISE + LEVEL_WINDOW[0], RISE + LEVEL_WINDOW[1])
    filtered = measure.single_pole(pad_step, 1e-12, frontend["constant"])
    response = frontend["gain"] * np.interp(span - frontend["delay"], fine, filtered)
    return crossing_time(response)


# ==============================================================================
# Supply and clock
# ==============================================================================

def clock_supply(wave, vdd):
    """Clock buffer delay per volt of a supply step on its own end (b)."""
    time = wave["time"]
    inputs = measure.crossings(time, wave["v(clk_fwd_b)"], vdd / 2, "rise")
    outputs = measure.crossings(time, wave["v(xb.clk)"], vdd / 2, "rise")
    before = inputs[(inputs > SUPPLY_AT - 2 * PERIOD) & (inputs < SUPPLY_AT - 0.3e-9)]
    after = inputs[(inputs > SUPPLY_AT + PERIOD) & (inputs < SUPPLY_STOP - 0.5e-9)]
    if before.size < 1 or after.size < 1:
        raise BenchError("no clock edges on one side of the supply step")
    return {"clock_s_per_v": (bench.pair_delay(after, outputs)
                              - bench.pair_delay(before, outputs)) / SUPPLY_STEP}


# ==============================================================================
# Slicers
# ==============================================================================

def slicer_thresholds(wave, vdd):
    """Decision threshold of each ramp slicer, half-way between its last 0 and first 1."""
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk_slc)"], vdd / 2, "rise")
    edges = edges[(edges > 0.9e-9) & (edges + PERIOD < time[-1])]
    thresholds = {}
    for name, *_ in SLICERS:
        inputs = measure.sample(time, wave[f"v(inp_{name})"] - wave[f"v(ref_{name})"],
                                edges - 0.1e-9)
        decisions = measure.decide(
            measure.sample(time, wave[f"v(q_{name})"], edges + PERIOD - 60e-12), vdd / 2)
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

def blocks(setup_, wave):
    """Everything that does not depend on the replica's codes, from pass A's nominal run."""
    vdd = setup_["vdd"]
    time = wave["time"]
    nominal = one_end(wave, "a", "b")
    pad_a, pad_b = wave["v(pad_a)"], wave["v(pad_b)"]

    # delays of the end
    transitions = np.array([RISE, FALL])
    window = (time > RISE - UNIT_INTERVAL) & (time < FALL + STEP_TAIL * UNIT_INTERVAL)
    driver_delay = bench.edge_delay(time, pad_a, transitions, bench.mid_level(pad_a[window]))
    wire_delay = bench.edge_delay(time, pad_b, transitions, bench.mid_level(pad_b[window]))
    clock_in = measure.crossings(time, wave["v(clk_fwd_a)"], vdd / 2, "rise")
    clock_in_fall = measure.crossings(time, wave["v(clk_fwd_a)"], vdd / 2, "fall")
    buffer_delay = bench.pair_delay(clock_in, measure.crossings(time, wave["v(xa.clk)"],
                                                                vdd / 2, "rise"))
    buffer_delay_b = bench.pair_delay(clock_in_fall, measure.crossings(time, wave["v(xa.clkb)"],
                                                                       vdd / 2, "rise"))

    # driver current, input resistance and transimpedance from the settled steps
    far_difference = wave["v(xb.sum)"] - wave["v(xb.ref)"]
    into_far = settled_change(time, wave["i(vprobe_b)"])
    launched = -settled_change(time, wave["i(vprobe_a)"])
    input_resistance = settled_change(time, pad_b) / into_far
    frontend = frontend_fit(time, pad_b, far_difference)
    return dict(
        nominal=nominal, driver_delay=driver_delay, wire_delay=wire_delay,
        far_pad_idle=mean_between(time, pad_b, 1.0e-9, START - 0.3e-9),
        buffer_delay=buffer_delay, duty_cycle_error=buffer_delay_b - buffer_delay,
        input_resistance=input_resistance,
        transimpedance=settled_change(time, far_difference) / into_far,
        driver_current=(launched + settled_change(time, pad_a) / input_resistance) / 2,
        rise_time=edge_time(time, pad_a, driver_delay), frontend=frontend,
        echo_time=echo_time(time, pad_a, frontend), clock=clock_supply(wave, vdd))


def parameters(setup_, measured, taps, echo, base):
    """Parameter table with the echo measured at the codes base and the taps about nominal."""
    nominal, frontend = measured["nominal"], measured["frontend"]
    supply, slicer = measured["supply"], measured["slicer"]
    clock = measured["clock"]
    echo_delay = measured["echo_time"]
    skews = {}
    for tap, response in taps.items():
        skews[f"{tap}_skew_s"] = (crossing_time(response["steps"][0])
                                  - TAPS[tap]["lag"] * UNIT_INTERVAL - echo_delay)
    steps = {"echo_rise": rounded(echo["echo"][0]), "echo_fall": rounded(echo["echo"][1])}
    levels = {"idle_v": nominal["idle"], "echo_zero_v": echo["shift"]}
    for tap in TAP_NAMES:
        steps[f"{tap}_rise"] = rounded(taps[tap]["steps"][0])
        steps[f"{tap}_fall"] = rounded(taps[tap]["steps"][1])
        levels[f"{tap}_zero_v"] = taps[tap]["zero"]
    steps["far_rise"], steps["far_fall"] = (rounded(step) for step in nominal["far"])
    levels["far_zero_v"] = nominal["far_shift"]

    return {
        "header": {
            "generated_by": setup_["command"],
            "corner": setup_["corner"],
            "cells_sha256": setup_["digest"],
            "source": f"{setup_['source']} ({setup_['netlist']})",
            "note": "Generated file. Steps are sum - ref in volts against the time since the "
                    "launch of a transition (its bit entering txd_next, one UI ahead of the pad), "
                    "on a grid of grid_step_s, each less its own start level and held at its last "
                    "value beyond the grid. Tap steps are per code, measured about the nominal "
                    f"codes with each tap moved by {TAP_MOVE}.",
        },
        "unit_interval_s": UNIT_INTERVAL,
        "grid_step_s": GRID_STEP,
        "codes": {"base": {tap: int(base[tap]) for tap in TAP_NAMES}},
        "taps": {tap: {"lag_ui": TAPS[tap]["lag"], "range": [TAPS[tap]["low"], TAPS[tap]["high"]]}
                 for tap in TAP_NAMES},
        "steps": steps,
        "levels": levels,
        "timing": {
            "driver_delay_s": measured["driver_delay"],
            "echo_delay_s": echo_delay,
            "wire_delay_s": measured["wire_delay"],
            "clock_buffer_delay_s": measured["buffer_delay"],
            "duty_cycle_error_s": measured["duty_cycle_error"],
            "clock_supply_s_per_v": clock["clock_s_per_v"],
        },
        "replica": {"measured_unit_interval_s": UNIT_INTERVAL, **skews},
        "frontend": {
            "input_resistance_ohm": measured["input_resistance"],
            "transimpedance_ohm": measured["transimpedance"],
            "pad_gain": frontend["gain"],
            "delay_s": frontend["delay"],
            "time_constant_s": frontend["constant"],
            "fit_rms_v": frontend["fit_rms"],
            "supply_gain_local": supply["local_peak"],
            "supply_gain_far": supply["far_peak"],
            "supply_gain_local_dc": supply["local_low"],
            "supply_gain_far_dc": supply["far_low"],
            "supply_gain_local_peak_hz": supply["local_peak_hz"],
            "supply_gain_far_peak_hz": supply["far_peak_hz"],
        },
        "driver": {
            "current_a": measured["driver_current"],
            "rise_time_s": measured["rise_time"],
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
# Passes
# ==============================================================================

def fitted(values):
    codes = model.fit_codes(model.load_parameters(values), LANE_PHASE, UNIT_INTERVAL)
    return {tap: int(codes[tap]) for tap in TAP_NAMES}


def code_moves(before, after):
    return max(abs(after[tap] - before[tap]) for tap in TAP_NAMES)


def measure_corner(setup_):
    """Both passes: (parameter table, ngspice counts by process and run, figures of the passes)."""
    vdd = setup_["vdd"]

    # The slicer ramps go first and alone: they are cheap, and a slicer that
    # can't be read stops the bench before the costly runs.
    bench.progress("model", "slicer ramps (one ngspice run)")
    wave, counts = simulate(setup_, "slicers", slicer_deck(setup_))
    slicer = slicer_parameters(slicer_thresholds(wave, vdd))
    counts = {"slicers": counts}

    # Each circuit is expanded once, in a session of its own: both ends for the
    # supply sweep and the nominal steps, then end a alone, against the far
    # receiver's Thevenin equivalent from the nominal run, for the moved taps
    # and the fitted codes. The two never run at once, which keeps a bench's
    # memory at one two-end circuit.
    with two_end_session(setup_) as both:
        bench.progress("model", "pass A: supply sweep and nominal step run of both ends with "
                       "the far supply step (two-end session)")
        both.wait(both.sweep(supply_commands(vdd)))
        measured = dict(supply=supply_rejection(setup_["folder"] / "two_end"))
        wave = session_run(both, "blocks", both.transient("blocks", SUPPLY_STOP, step_vectors()),
                           step_vectors())
    measured.update(blocks(setup_, wave), slicer=slicer)
    nominal = measured["nominal"]
    termination = (measured["input_resistance"], measured["far_pad_idle"])

    with one_end_session(setup_, termination) as one:
        bench.progress("model", f"pass A: {len(MOVED)} step runs of end a, nominal and with "
                       "each tap moved (one-end session)")
        queued = {tap: one.transient(f"tap_{tap}", STOP, near_vectors(), bench.code_alters(
            "a", NOMINAL if tap == "nominal" else moved_codes(tap))) for tap in MOVED}
        moved = {tap: near_end(session_run(one, f"tap_{tap}", queued[tap], near_vectors()), "a")
                 for tap in MOVED}
        correction = far_end_correction(nominal, moved["nominal"])
        taps = tap_responses(moved.pop("nominal"), moved)

        bench.progress("model", "fit at the lane's phase on pass A")
        codes = fitted(parameters(setup_, measured, taps, nominal, NOMINAL))
        passes = dict(first_fit=dict(codes))
        for attempt in range(1, PASS_B_RUNS + 1):
            if codes == NOMINAL:
                echo = nominal
            else:
                run = f"echo{attempt}"
                bench.progress("model", f"pass B{attempt}: step run at "
                               + " ".join(f"{tap} {codes[tap]}" for tap in TAP_NAMES)
                               + " (one-end session)")
                mark = one.transient(run, STOP, near_vectors(), bench.code_alters("a", codes))
                echo = corrected(near_end(session_run(one, run, mark, near_vectors()), "a"),
                                 correction)
            values = parameters(setup_, measured, taps, echo, codes)
            refit = fitted(values)
            moves = code_moves(codes, refit)
            bench.progress("model", f"refit after pass B{attempt}: largest code move {moves}")
            if moves <= ACCEPTED_MOVE:
                break
            if attempt < PASS_B_RUNS:
                codes = refit
    for session in (both, one):
        counts[session.name] = dict(cpu=session.cpu)
        counts.update(session.runs)
    passes.update(base=codes, refit=refit, moves=moves, pass_b_runs=attempt)
    return values, counts, passes


# ==============================================================================
# Set-up and main
# ==============================================================================

def setup(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="standalone run at this corner")
    parser.add_argument("--behavioural", action="store_true",
                        help="standalone run on the behavioural stand-ins")
    parser.add_argument("--transistors", default="",
                        help="with --behavioural, blocks taken from spice/ (comma list)")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--write-parameters", type=pathlib.Path,
                        help="write the corner's model parameters to this JSON file")
    parser.add_argument("--parameters-only", action="store_true",
                        help="measure and write the parameters, without the statistical eye")
    parser.add_argument("--swing-code", type=int,
                        help=f"standalone: swing code of the ends (default {bench.SWING_CODE})")
    parser.add_argument("--temperature", type=float,
                        help="standalone: the corner's process and supply at this temperature (C)")
    args = parser.parse_args(argv)
    if (args.swing_code is not None or args.temperature is not None) and args.corner is None:
        raise BenchError("--swing-code and --temperature are standalone options and need --corner")
    if args.swing_code is not None:
        if not 0 <= args.swing_code <= 7:
            raise BenchError(f"--swing-code takes 0 to 7, not {args.swing_code}")
        bench.SWING_CODE = args.swing_code
    setup_ = bench.setup(args.corner, args.behavioural, args.transistors, args.dir, kind="model")
    if args.dir:
        setup_["folder"] = pathlib.Path(args.dir)
    if args.temperature is not None:
        # a header of its own, so that runs on the corner's shared header are left alone
        text = setup_["header"].read_text()
        if len(re.findall(r"^\.temp\s", text, re.M)) != 1:
            raise BenchError(f"{setup_['header']}: no single .temp line to move")
        setup_["folder"].mkdir(parents=True, exist_ok=True)
        header = (setup_["folder"] / "header.spice").resolve()
        header.write_text(re.sub(r"^\.temp\s.*$", f".temp {args.temperature:g}", text, flags=re.M))
        setup_["header"] = header
    setup_["parameters"] = args.write_parameters
    setup_["parameters_only"] = args.parameters_only
    setup_["command"] = " ".join(["build/venv/bin/python benches/model.py", *(argv or sys.argv[1:])]) \
        if args.corner is not None else "benches/model.py under signoff"
    return setup_


def main(argv=None):
    setup_ = setup(argv)
    setup_["folder"].mkdir(parents=True, exist_ok=True)
    bench.progress("model", f"corner {setup_['corner']}, {setup_['source']}")
    bench.progress("model", "netlists: " + bench.describe_sources(setup_["cells"]))

    # the netlists are read once, as ngspice starts
    setup_["digest"] = bench.cells_digest(setup_["cells"])
    values, counts, passes = measure_corner(setup_)
    params = model.load_parameters(values)
    path = setup_["parameters"] or setup_["folder"] / "parameters.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(values, indent=1) + "\n")

    figures = {}
    if not setup_["parameters_only"]:
        bench.progress("model", "statistical eye")
        figures.update(model.report(params))
    figures["refit_code_moves"] = passes["moves"]
    figures["pass_b_runs"] = passes["pass_b_runs"]
    for tap in TAP_NAMES:
        figures[f"base_{tap}_code"] = passes["base"][tap]
        figures[f"first_fit_{tap}_code"] = passes["first_fit"][tap]
        figures[f"refit_{tap}_code"] = passes["refit"][tap]
    processes = {name: run_ for name, run_ in counts.items() if "cpu" in run_}
    runs = {name: run_ for name, run_ in counts.items() if "accepted" in run_}
    figures["ngspice_processes"] = len(processes)
    figures["transient_runs"] = len(runs)
    for name, run_ in processes.items():
        figures[f"{name}_cpu_seconds"] = run_["cpu"]
    for name, run_ in runs.items():
        figures[f"{name}_iterations_per_point"] = run_["iterations"] / run_["accepted"]
        figures[f"{name}_transient_seconds"] = run_["seconds"]
    figures["step_cpu_seconds"] = sum(run_["cpu"] for run_ in processes.values())
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["model_cpu_seconds"] = own.ru_utime + own.ru_stime
    figures["cpu_seconds"] = figures["step_cpu_seconds"] + figures["model_cpu_seconds"]
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WaveformError, model.ModelError, channel_model.LadderError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
