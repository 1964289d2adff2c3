#!/usr/bin/env python3
# ==============================================================================
# lane.py                  both-way PRBS7 lane run on transistors
# ==============================================================================
"""Lane bench: build the model at the corner, train the codes on it, run the lane.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD. Standalone, --corner takes the header from build/corners and the
blocks from spice/ (or from benches/behavioural with --behavioural).

The model bench's step runs give the corner's model parameters, both ends'
logic runs its bring-up on that model in Icarus (benches/logic/run.py), and
the transistor lane runs on exactly the codes it left: the six replica taps,
both slicers' trims and the front end's DC-offset code. Thresholds sit at
mid scale (32) and the swing code at its nominal 5. With --main-job it runs
itself under `signoff sim`, as make lane does, and with --rows it only lists
the rows met and missed in the output of such a run.
"""

import argparse
import concurrent.futures
import json
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winbidi import bench, measure, prbs  # noqa: E402
from winbidi import channel as channel_model  # noqa: E402
from winbidi.bench import (BenchError, EDGE, OPTIONS, PERIOD, START, TAP_NAMES,  # noqa: E402
                           TRIM_CODE, UNIT_INTERVAL)

# ==============================================================================
# Lane timing
# ==============================================================================

ECHO_BITS = 30
PRBS_BITS = 144
TAIL_BITS = 2
LAG_SPAN = 2

# readings clear of the enable edges
SETTLE_UI = 6
CHAIN_SETTLE_UI = 6
RESIDUAL_SAMPLES = 16
COMPARED_BITS = 127

SEED = {"a": 0x7F, "b": 0x2B}
NEIGHBOUR_SEEDS = (0x11, 0x3C, 0x55, 0x6A)
NEIGHBOUR_LEVEL = 0.8
NEIGHBOUR_SWING = 0.1
OTHER_LANES = 15
LANE_CURRENT = 7.1e-3

# the two dies at opposite ends of the supply range (make lane-supply-split)
SPLIT_SUPPLIES = {"a": 1.71, "b": 1.89}

# package and die supply of each end
PACKAGE_R = 0.05
PACKAGE_L = 0.5e-9
DIE_C = 500e-12
DIE_ESR = 0.5

# model history ahead of the compared bits
MODEL_LEAD_BITS = 24

# largest time step of the two-end deck
LANE_MAX_STEP = bench.MAX_STEP

# exit codes of --rows
MET, MISSED, FAILED = 0, 1, 2


# ==============================================================================
# Set-up
# ==============================================================================

def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="standalone run at this corner")
    parser.add_argument("--behavioural", action="store_true",
                        help="standalone run on the behavioural stand-ins")
    parser.add_argument("--transistors", default="",
                        help="with --behavioural, blocks taken from spice/ (comma list)")
    parser.add_argument("--dir", help="run folder of a standalone run")
    parser.add_argument("--accuracy", action="store_true",
                        help="compare a window of the lane at the bench's options with reltol 1e-4")
    parser.add_argument("--supply-split", action="store_true",
                        help="standalone run with end A at 1.71 V and end B at 1.89 V")
    parser.add_argument("--operating-point", action="store_true",
                        help="compare the lane deck's operating point at the bench's options "
                             "with a plain op")
    parser.add_argument("--rows", type=pathlib.Path, metavar="LOG",
                        help="list the rows met and missed in the output of signoff sim, and "
                             "exit 0 (all met), 1 (a row missed) or 2 (the run failed)")
    parser.add_argument("--main-job", metavar="CORNER",
                        help="run the lane bench under signoff sim at this corner, follow its "
                             "stages, draw the eye and list the rows (exit as --rows)")
    parser.add_argument("--signoff", default="signoff", help="signoff command of --main-job")
    return parser.parse_args(argv)


def setup(argv=None):
    args = arguments(argv)
    if args.corner is None and args.supply_split:
        raise BenchError("--supply-split is a standalone run and needs --corner")
    setup_ = bench.setup(args.corner, args.behavioural, args.transistors, args.dir)
    if args.supply_split:
        setup_["supplies"] = dict(SPLIT_SUPPLIES)
    setup_.update(accuracy=args.accuracy, operating_point=args.operating_point,
                  arguments=args)
    return setup_


def progress(message):
    bench.progress("lane", message)


# ==============================================================================
# Sources
# ==============================================================================

def neighbour_bits(side, index, length):
    return prbs.prbs7(length, NEIGHBOUR_SEEDS[2 * index + (side == "b")])


def neighbour_sources(side, launch, length):
    """Both neighbour traces at one side, each a 50 ohm driver of its own."""
    text = ""
    for index, node in enumerate((f"nb1_{side}", f"nb2_{side}")):
        wave = bench.bit_wave(neighbour_bits(side, index, length), launch, UNIT_INTERVAL,
                              NEIGHBOUR_LEVEL + NEIGHBOUR_SWING / 2,
                              NEIGHBOUR_LEVEL - NEIGHBOUR_SWING / 2, before=EDGE / 2)
        text += (f"v{node} {node}_src 0 {wave}\n"
                 f"r{node} {node}_src {node} 50\n"
                 f"c{node} {node} 0 200f\n")
    return text


def enable_wave(spans, vdd):
    """Enable high over each span, both edges on the falling clock edge one UI before.

    tx_driver captures en on the rising edge of clk_tx, so an edge placed on
    a rising edge would leave the capture to chance.
    """
    merged = []
    for start, stop in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    times, values = [0.0], [0.0]
    for start, stop in merged:
        times += [start - UNIT_INTERVAL - EDGE / 2, start - UNIT_INTERVAL + EDGE / 2,
                  stop - UNIT_INTERVAL - EDGE / 2, stop - UNIT_INTERVAL + EDGE / 2]
        values += [0.0, vdd, vdd, 0.0]
    return bench.pwl(times, values)


def supply_network(end, vdd, launch, length):
    """Package supply of one end, shared with the other lanes' currents.

    The other lanes switch on the end's own clock edges, as lanes on one
    clock would, so their steps add no breakpoints of their own.
    """
    text = (f"vsupply_{end} supply_{end} 0 {vdd}\n"
            f"rpkg_{end} supply_{end} pkg_{end} {PACKAGE_R}\n"
            f"lpkg_{end} pkg_{end} vdd_{end} {PACKAGE_L:.3e}\n"
            f"rdie_{end} vdd_{end} die_{end} {DIE_ESR}\n"
            f"cdie_{end} die_{end} 0 {DIE_C:.3e}\n"
            f"vmeas_{end} vdd_{end} vdd_lane_{end} 0\n")
    rng = np.random.default_rng(2024 + (end == "b"))
    for lane in range(1, OTHER_LANES + 1):
        # each other lane draws its mean current with a data-dependent step
        steps = rng.integers(0, 2, size=length)
        wave = bench.bit_wave(steps, launch, UNIT_INTERVAL, LANE_CURRENT + 0.5e-3,
                              LANE_CURRENT - 0.5e-3, before=EDGE / 2)
        text += f"ilane{lane}_{end} vdd_{end} 0 {wave}\n"
    return text


# ==============================================================================
# Model and training
# ==============================================================================

def build_model(setup_):
    """The model bench's step runs at the corner: (parameter file, figures it printed)."""
    from winbidi import model

    folder = setup_["folder"] / "model"
    path = folder / "parameters.json"
    args = setup_["arguments"]
    command = [sys.executable, str(ROOT / "benches/model.py"), "--parameters-only",
               "--dir", str(folder), "--write-parameters", str(path)]
    if setup_["standalone"]:
        command += ["--corner", setup_["corner"]]
        command += ["--behavioural"] * args.behavioural
        command += ["--transistors", args.transistors] if args.transistors else []
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    (folder / "figures.txt").parent.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text(result.stdout)
    if result.returncode != 0 or not path.exists():
        raise BenchError(f"the model bench failed (exit {result.returncode}), see its lines above")
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found[1]] = float(found[2])
    return model.load_parameters(path), path, figures


def train(setup_, parameters):
    """Both ends' codes from their logic's bring-up on the model, in Icarus."""
    folder = setup_["folder"] / "logic"
    codes_file = folder / "codes.json"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches/logic/run.py"), "--parameters",
               str(parameters), "--codes-out", str(codes_file), "--dir", str(folder)]
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not codes_file.exists():
        raise BenchError(f"the logic's bring-up failed (exit {result.returncode}), "
                         f"see {folder / 'run.log'}")
    try:
        found = json.loads(codes_file.read_text())
        codes = {}
        for end in ("a", "b"):
            codes[end] = {tap: int(found[end][tap]) for tap in TAP_NAMES}
            codes[end]["trims"] = (int(found[end]["trim_even"]), int(found[end]["trim_odd"]))
            codes[end]["dc"] = int(found[end]["dc"])
            bench.code_bits(codes[end]["dc"], len(bench.DC_PINS), signed=True)
            codes[end]["state"] = str(found[end]["state"])
            codes[end]["phase_ui"] = float(found[end]["phase_ui"])
            bench.check_codes(codes[end])
            for tap in TAP_NAMES:
                bench.tap_bits(tap, codes[end][tap])
        return codes
    except (KeyError, TypeError, ValueError, BenchError) as error:
        raise BenchError(f"{codes_file}: unreadable codes ({error})") from None


def tap_codes(codes):
    return {tap: codes[tap] for tap in TAP_NAMES}


def model_values(params, codes, own_bits, far_bits, own_index, far_index, phase_ui):
    """sum - ref that the model predicts at the compared instants, noise terms off.

    own_index and far_index give, for each compared instant, the own bit whose
    transition sits on it and the far bit whose main cursor does. The model
    sees the same bits from MODEL_LEAD_BITS earlier, so its history is the
    lane's own. Values come back in the order of the instants given.
    """
    from winbidi import model

    order = np.argsort(far_index)
    own_sorted, far_sorted = own_index[order], far_index[order]
    if np.any(np.diff(far_sorted) != 1) or np.any(np.diff(own_sorted) != 1):
        raise BenchError("the compared instants are not one per bit")
    lead = min(MODEL_LEAD_BITS, int(own_sorted[0]), int(far_sorted[0]))
    count = far_sorted.size + lead
    own = own_bits[own_sorted[0] - lead:own_sorted[0] - lead + count]
    far = far_bits[far_sorted[0] - lead:far_sorted[0] - lead + count]
    values = model.slicer_inputs(params, tap_codes(codes), own, far, phase_ui)[lead:]
    result = np.empty_like(values)
    result[order] = values
    return result


# ==============================================================================
# Neighbours in the model
# ==============================================================================

PULSE_STEP = 1e-12
PULSE_SPAN = 12e-9
PULSE_TOP = 20e9


def neighbour_pulses(params, end, ladder=None):
    """sum - ref of end for one bit of each bench neighbour source: {(side, index): (time, volts)}.

    The ladder's S-parameters take the incident wave of the 50 ohm source
    (half its swing) to the victim's port, and the front end's measured
    transfer (pad gain, single pole, delay) takes the port to sum - ref.
    Time runs from the middle of the bit's first edge.
    """
    ladder = ladder or channel_model.load()
    frontend = params["frontend"]
    count = 2 * round(PULSE_SPAN / PULSE_STEP / 2)
    frequency = np.fft.rfftfreq(count, PULSE_STEP)
    spectrum = UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.sinc(frequency * EDGE) \
        * np.exp(-2j * np.pi * frequency * (UNIT_INTERVAL + EDGE) / 2)
    inside = frequency <= PULSE_TOP
    victim = channel_model.PORTS.index(f"{end}_vic")
    pulses = {}
    for side in ("a", "b"):
        for index in range(2):
            source = channel_model.PORTS.index(f"{side}_nb{index + 1}")
            transfer = np.zeros(frequency.size, dtype=complex)
            # DC is taken at 1 kHz, where the ladder's B matrix is still invertible
            transfer[inside] = channel_model.network(
                ladder, np.maximum(frequency[inside], 1e3)).s[:, victim, source]
            port = np.fft.irfft(transfer * spectrum, n=count) / PULSE_STEP * NEIGHBOUR_SWING / 2
            slicer = frontend["pad_gain"] * measure.single_pole(port, PULSE_STEP,
                                                                frontend["time_constant_s"])
            time = np.arange(count) * PULSE_STEP + frontend["delay_s"] - EDGE / 2
            pulses[side, index] = (time, slicer)
    return pulses


def neighbour_crosstalk(pulses, launch, length, instants):
    """Crosstalk of every neighbour bit at the given instants, less its mean."""
    total = np.zeros(len(instants))
    for (side, index), (time, pulse) in pulses.items():
        bits = neighbour_bits(side, index, length).astype(float) - 0.5
        starts = launch[side] + np.arange(length) * UNIT_INTERVAL
        after = np.asarray(instants)[:, None] - starts[None, :]
        total += (np.interp(after, time, pulse, left=0.0, right=0.0) * bits[None, :]).sum(axis=1)
    return total


# ==============================================================================
# Whole lane
# ==============================================================================

def lane_plan(character):
    """Launch instants of both ends and the forwarded-clock phases.

    End B is placed so that A's own echo crosses half-way at sum exactly on
    A's sampling instants, the forwarded clock's pad edge plus the buffer.
    """
    echo, wire, buffer = (character[name] for name in ("echo_delay", "wire_delay",
                                                        "buffer_delay"))
    launch_a = START + PERIOD
    offset = (echo - buffer - wire - UNIT_INTERVAL / 2) % PERIOD
    launch_b = launch_a + offset
    return dict(launch={"a": launch_a, "b": launch_b},
                forward={"a": launch_b + wire + UNIT_INTERVAL / 2,
                         "b": launch_a + wire + UNIT_INTERVAL / 2},
                buffer_delay=buffer)


def windows(launch):
    """Planned enable windows: A alone, B alone, then both ways."""
    echo_a = (launch["a"], launch["a"] + ECHO_BITS * UNIT_INTERVAL)
    echo_b = (echo_a[1], echo_a[1] + ECHO_BITS * UNIT_INTERVAL)
    both = (echo_b[1], echo_b[1] + PRBS_BITS * UNIT_INTERVAL)
    return dict(echo_a=echo_a, echo_b=echo_b, both=both,
                stop=both[1] + (TAIL_BITS + bench.DRIVER_LATENCY_UI) * UNIT_INTERVAL)


def lane_deck(setup_, plan, codes, stop=None, options=OPTIONS, max_step=LANE_MAX_STEP):
    launch, forward = plan["launch"], plan["forward"]
    window = windows(launch)
    length = int(round(window["stop"] / UNIT_INTERVAL)) + 8
    bits = {end: prbs.prbs7(length, SEED[end]) for end in ("a", "b")}

    body = ""
    for end in ("a", "b"):
        vdd = setup_["supplies"][end]
        # the both-way enable outlasts the run, so no edge cuts the PRBS window short
        enable = enable_wave([window[f"echo_{end}"], (window["both"][0], window["stop"] + PERIOD)],
                             vdd)
        body += supply_network(end, vdd, launch[end], length)
        body += bench.end_instance(end, f"vdd_lane_{end}", enable, tap_codes(codes[end]),
                                   codes[end]["trims"], codes[end].get("dc", bench.DC_CODE))
        body += bench.clock_source(f"clk_tx_{end}", f"clk_tx_{end}", vdd, launch[end])
        body += bench.clock_source(f"clk_txb_{end}", f"clk_txb_{end}", vdd, launch[end],
                                   invert=True)
        body += bench.clock_source(f"clk_fwd_{end}", f"clk_fwd_{end}", vdd, forward[end])
        body += bench.data_sources(end, bits[end], launch[end], vdd)
        body += neighbour_sources(end, launch[end], length)
    body += "xchannel pad_a nb1_a nb2_a pad_b nb1_b nb2_b channel_25mm\n"
    body += bench.start_state(("a", "b"), setup_["transistors"], setup_["supplies"])
    if setup_["supplies"]["a"] != setup_["supplies"]["b"]:
        # with the ends on different supplies the nodeset alone left end B's
        # enable chain high, and its first en_main edge cut the idle window short
        body += bench.enable_start(("a", "b"), setup_["transistors"])

    names = ["pad_a", "pad_b", "nb1_a", "nb2_a", "nb1_b", "nb2_b"]
    for end in ("a", "b"):
        names += [f"x{end}.sum", f"x{end}.ref", f"x{end}.clk", f"x{end}.clkb",
                  f"x{end}.en_main", f"x{end}.en_late4", f"q_even_{end}", f"q_odd_{end}",
                  f"vdd_lane_{end}"]
    vectors = [bench.vector(name) for name in names] + ["i(vmeas_a)", "i(vmeas_b)"]
    vectors += [f"@ilane{lane}_{end}[current]" for end in ("a", "b")
                for lane in range(1, OTHER_LANES + 1)]
    window["breakpoints_per_ui"] = bench.breakpoints_per_ui(body, START, window["stop"])
    window["length"] = length
    text = bench.deck("winbidi lane, both ends on transistors", setup_, body,
                      stop or window["stop"], vectors, "wave.dat", options, max_step)
    return text, vectors, bits, window


# ==============================================================================
# Lane figures
# ==============================================================================

def sampling_instants(wave, end, vdd):
    even = measure.crossings(wave["time"], wave[f"v(x{end}.clk)"], vdd / 2, "rise")
    odd = measure.crossings(wave["time"], wave[f"v(x{end}.clkb)"], vdd / 2, "rise")
    return even, odd


def received(wave, end, vdd, instants):
    """Decisions of both slicers, each read one UI after its clock edge."""
    time = wave["time"]
    when, decisions = [], []
    for edges, slicer in zip(instants, ("q_even", "q_odd")):
        edges = edges[edges + UNIT_INTERVAL < time[-1]]
        when.append(edges)
        decisions.append(measure.decide(
            measure.sample(time, wave[f"v({slicer}_{end})"], edges + UNIT_INTERVAL), vdd / 2))
    when = np.concatenate(when)
    order = np.argsort(when)
    return when[order], np.concatenate(decisions)[order]


def line_rate(time, clock, vdd):
    """Line rate in Gb/s carried by a half-rate clock waveform.

    The period is the slope of a straight line through all rising
    crossings. In the lane the crossings scatter by 80 to 130 fs rms (supply
    noise and interpolation), which leaves the slope about 1e-6 uncertain, so
    the rate is given to 0.1 Mb/s.
    """
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    if rises.size < 20:
        raise BenchError(f"only {rises.size} rising crossings of the forwarded clock")
    period = np.polyfit(np.arange(rises.size), rises, 1)[0]
    return round(2 / period / 1e9, 4)


def enables(wave, setup_):
    """Enable edges of both ends from their saved en_main and en_late4."""
    found = {}
    for end in ("a", "b"):
        vdd = setup_["supplies"][end]
        found[end] = {line: measure.enable_edges(wave["time"], wave[f"v(x{end}.{line})"], vdd)
                      for line in ("en_main", "en_late4")}
    return found


def reading_rules(edges):
    """Clear-of-edges arguments for measure.clear_of over both ends' enable changes."""
    main = np.sort(np.concatenate([edges[end]["en_main"]["all"] for end in edges]))
    late = np.sort(np.concatenate([edges[end]["en_late4"]["all"] for end in edges]))
    return dict(main=main, late=late, unit_interval=UNIT_INTERVAL, settle_ui=SETTLE_UI,
                chain_settle_ui=CHAIN_SETTLE_UI)


def lane_figures(wave, setup_, plan, bits, window):
    time = wave["time"]
    figures = {}
    eyes, residuals, compared, errors = {}, {}, {}, {}
    samples = {}
    edges = enables(wave, setup_)
    rules = reading_rules(edges)

    for end in ("a", "b"):
        far = "b" if end == "a" else "a"
        vdd = setup_["supplies"][end]
        when, decisions = received(wave, end, vdd, sampling_instants(wave, end, vdd))
        difference = wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"]
        clear = measure.clear_of(when, **rules)
        own_on = measure.level_at(edges[end]["en_main"], when)
        far_on = measure.level_at(edges[far]["en_main"], when)

        # far bit index of each sampling instant
        index = np.round((when - plan["forward"][end] - plan["buffer_delay"])
                         / UNIT_INTERVAL).astype(int)

        # PRBS window, both ends on
        chosen = clear & own_on & far_on
        if np.count_nonzero(chosen) < COMPARED_BITS + 2 * LAG_SPAN:
            raise BenchError(f"end {end}: only {np.count_nonzero(chosen)} decisions with both "
                             "ends on and clear of the enable edges")
        first_bit = int(index[chosen].min()) + LAG_SPAN
        last_bit = int(index[chosen].max())
        sent = bits[far][first_bit:last_bit + 1]
        count, wrong, lag = measure.compare(sent, decisions[chosen], 2 * LAG_SPAN)
        compared[end], errors[end] = count, wrong
        figures[f"lag_{end}"] = lag - LAG_SPAN

        # eye and swing at the slicer input
        in_window = chosen & (index >= first_bit)
        values = measure.sample(time, difference, when[in_window])
        truth = bits[far][index[in_window]]
        eyes[end] = measure.eye_height(values, truth)
        swing = measure.received_swing(values, truth)
        samples[end] = dict(values=values, bits=truth, instants=when[in_window],
                            far_index=index[in_window])

        # residual echo in the end's own window, far end idle
        own = clear & own_on & ~far_on
        idle = clear & ~own_on & ~far_on & (when > START - 1.5e-9) \
            & (when < rules["main"][0] - UNIT_INTERVAL)
        if not idle.any():
            raise BenchError(f"end {end}: no idle samples ahead of the first enable edge")
        baseline = float(np.mean(measure.sample(time, difference, when[idle])))
        echo = measure.sample(time, difference, when[own])
        residuals[end] = measure.residual_echo_pct(echo, baseline, swing,
                                                   min_samples=RESIDUAL_SAMPLES)
        figures[f"residual_samples_{end}"] = echo.size
        figures[f"residual_echo_{end}_pct"] = residuals[end]
        figures[f"sum_shift_{end}_mv"] = 1e3 * measure.level_shift(echo, baseline)
        figures[f"swing_{end}_mv"] = 1e3 * swing
        figures[f"enable_chain_{end}_ui"] = measure.chain_delay(
            edges[end]["en_main"]["all"], edges[end]["en_late4"]["all"]) / UNIT_INTERVAL

    figures["bit_errors"] = errors["a"] + errors["b"]
    figures["bits_each_way"] = min(compared.values())
    figures["bits_a_to_b"] = compared["b"]
    figures["bits_b_to_a"] = compared["a"]
    figures["errors_a_to_b"] = errors["b"]
    figures["errors_b_to_a"] = errors["a"]
    figures["eye_height_mv"] = 1e3 * measure.worst(eyes, "min")[1]
    figures["residual_echo_pct"] = measure.worst(residuals, "max")[1]

    figures["rate_gbps"] = line_rate(time, wave["v(xa.clk)"], setup_["supplies"]["a"])

    # neighbours and other lanes that were active
    figures["aggressors"] = sum(
        1 for trace in ("nb1", "nb2")
        if all(np.ptp(wave[f"v({trace}_{end})"][time > START]) > 0.02 for end in ("a", "b")))
    active = {end: sum(1 for lane in range(1, OTHER_LANES + 1)
                       if np.mean(wave[f"@ilane{lane}_{end}[current]"][time > START]) > 1e-3)
              for end in ("a", "b")}
    figures["supply_lanes"] = 1 + min(active.values())

    both = (rules["main"][-1], time[-1])
    currents = [wave["i(vmeas_a)"], wave["i(vmeas_b)"]]
    voltages = [wave["v(vdd_lane_a)"], wave["v(vdd_lane_b)"]]
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(
        time, currents, voltages, both[0], both[1], 2 / UNIT_INTERVAL)
    return figures, samples, edges


def compare_model(params, setup_, plan, codes, bits, window, samples):
    """Model against transistors on the lane's own bits, neighbours' bits included."""
    pulses = {end: neighbour_pulses(params, end) for end in ("a", "b")}
    echo_delay = params["timing"]["echo_delay_s"]
    figures, errors, predicted = {}, {}, {}
    for end, sample in samples.items():
        far = "b" if end == "a" else "a"
        own = (sample["instants"] - plan["launch"][end] - echo_delay) / UNIT_INTERVAL
        own_index = np.round(own).astype(int)
        phase = float(np.clip(np.mean(own - own_index), -0.5, 0.5))
        values = model_values(params, codes[end], bits[end], bits[far], own_index,
                              sample["far_index"], phase)
        crosstalk = neighbour_crosstalk(pulses[end], plan["launch"], window["length"],
                                        sample["instants"])
        values = values + crosstalk
        model_eye = measure.eye_height(values, sample["bits"])
        lane_eye = measure.eye_height(sample["values"], sample["bits"])
        figures[f"model_eye_height_{end}_mv"] = 1e3 * model_eye
        figures[f"eye_height_{end}_mv"] = 1e3 * lane_eye
        figures[f"model_crosstalk_{end}_mvpp"] = 1e3 * float(np.ptp(crosstalk))
        figures[f"model_phase_{end}_ui"] = phase
        errors[end] = 100 * abs(model_eye - lane_eye) / abs(lane_eye)
        predicted[end] = dict(model_values=values, model_crosstalk=crosstalk)
    figures["model_error_pct"] = measure.worst(errors, "max")[1]
    return figures, predicted


# ==============================================================================
# Accuracy of the solver options
# ==============================================================================

ACCURACY_WINDOW = 10e-9
ACCURACY_LIMIT = 2e-3


def accuracy(setup_, plan, codes):
    """Largest difference of sum - ref at the sampling instants, bench options against reltol 1e-4.

    Both runs cover the lane from its start to 10 ns into the both-way window.
    """
    _, _, _, window = lane_deck(setup_, plan, codes)
    start = window["both"][0]
    stop = start + ACCURACY_WINDOW
    runs = {"bench": (OPTIONS, LANE_MAX_STEP), "accurate": (bench.ACCURATE, bench.ACCURATE_MAX_STEP)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for name, (options, max_step) in runs.items():
            text, vectors, _, _ = lane_deck(setup_, plan, codes, stop=stop, options=options,
                                            max_step=max_step)
            jobs[name] = (pool.submit(bench.run, setup_["folder"] / "accuracy" / name, name,
                                      text), vectors)
        waves = {name: measure.read_waveforms(job.result(), vectors, min_rows=1000)
                 for name, (job, vectors) in jobs.items()}

    figures = {}
    worst = 0.0
    for end in ("a", "b"):
        reference = waves["accurate"]
        instants = np.concatenate(sampling_instants(reference, end, setup_["supplies"][end]))
        instants = np.sort(instants[(instants > start) & (instants < stop)])
        if instants.size < 10:
            raise BenchError(f"end {end}: only {instants.size} sampling instants in the window")
        values = {name: measure.sample(wave["time"], wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"],
                                       instants) for name, wave in waves.items()}
        difference = np.abs(values["bench"] - values["accurate"])
        figures[f"difference_{end}_mv"] = 1e3 * float(np.max(difference))
        worst = max(worst, float(np.max(difference)))
    figures["max_difference_mv"] = 1e3 * worst
    for name in runs:
        counts = bench.statistics(setup_["folder"] / "accuracy" / name, name)
        figures[f"{name}_cpu_seconds"] = counts["cpu"]
        figures[f"{name}_iterations_per_point"] = counts["iterations"] / counts["accepted"]
    return figures, worst <= ACCURACY_LIMIT


OPERATING_POINT_LIMIT = 0.05
NOMINAL_CHARACTER = dict(driver_delay=275e-12, echo_delay=400e-12, wire_delay=500e-12,
                         buffer_delay=170e-12)


def operating_point(setup_):
    """Supply current of each end at the lane deck's operating point, bench options against a plain op.

    The operating point does not depend on the clock timing or the codes'
    fit, so the deck uses nominal delays and the nominal codes.
    """
    plan = lane_plan(NOMINAL_CHARACTER)
    codes = {end: dict(bench.nominal_codes(), trims=(TRIM_CODE, TRIM_CODE))
             for end in ("a", "b")}
    text, _, _, _ = lane_deck(setup_, plan, codes)
    head, _ = text.split(".control\n", 1)
    runs = {"bench": OPTIONS, "plain": ""}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(bench.run, setup_["folder"] / "operating_point" / name, name,
                                  head + ".control\nset num_threads=1\n" + options + "\nop\n"
                                  "print i(vmeas_a) i(vmeas_b)\n.endc\n.end\n")
                for name, options in runs.items()}
        for job in jobs.values():
            job.result()
    figures, worst = {}, 0.0
    currents = {}
    for name in runs:
        output = (setup_["folder"] / "operating_point" / name / f"{name}.log").read_text()
        for end in ("a", "b"):
            found = re.findall(rf"^i\(vmeas_{end}\) = (\S+)", output, re.M)
            if len(found) != 1:
                raise BenchError(f"{name} operating point: {len(found)} lines of i(vmeas_{end})")
            currents[name, end] = float(found[0])
    for end in ("a", "b"):
        for name in runs:
            figures[f"{name}_supply_{end}_ma"] = 1e3 * currents[name, end]
        share = abs(currents["bench", end] / currents["plain", end] - 1)
        figures[f"difference_{end}_pct"] = 100 * share
        worst = max(worst, share)
    return figures, worst <= OPERATING_POINT_LIMIT


# ==============================================================================
# Rows of a signoff sim run
# ==============================================================================

ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")


def rows(text):
    """(rows met, rows missed, rows not measured, runs that failed) from signoff sim's output."""
    met, missed, unmeasured = [], [], []
    for line in text.splitlines():
        found = ROW.match(line.strip())
        if not found:
            continue
        name, status, detail = found.groups()
        if status in ("met", "measured"):
            met.append((name, detail))
        elif status == "missed":
            missed.append((name, detail))
        else:
            unmeasured.append((name, detail))
    failed = [line.strip() for line in text.splitlines()
              if re.match(r"^\S+ \S+: .*(\bruns? failed\b|exited with|printed:|had not finished"
                          r"|never read)", line.strip())]
    return met, missed, unmeasured, failed


def report_rows(path):
    """Print the rows met and missed, and give the exit status of the main job."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        print(f"lane: no signoff output at {path} ({error.strerror})", file=sys.stderr)
        return FAILED
    met, missed, unmeasured, failed = rows(text)
    for title, group in (("met", met), ("missed", missed), ("not measured", unmeasured)):
        print(f"rows {title}: {len(group)}")
        for name, detail in group:
            print(f"  {name}: {detail}")
    for line in failed:
        print(f"run failed: {line}")
    if failed or unmeasured or not (met or missed):
        return FAILED
    return MISSED if missed else MET


MEANING = {MET: "every row met", MISSED: "a row missed", FAILED: "the run failed"}
FOLLOWED = re.compile(r"^(lane|model): ")


def follow(path, offset, since):
    """Stage lines added to the bench's log since offset; (lines, new offset)."""
    try:
        if path.stat().st_mtime < since:
            return [], 0
        with path.open("rb") as handle:
            handle.seek(0, 2)
            if handle.tell() < offset:
                offset = 0
            handle.seek(offset)
            text = handle.read()
    except FileNotFoundError:
        return [], 0
    complete = text.rfind(b"\n") + 1
    lines = text[:complete].decode(errors="replace").splitlines()
    return [line for line in lines if FOLLOWED.match(line)], offset + complete


def main_job(corner, signoff, root=ROOT):
    """The lane at one corner under signoff sim, as make lane runs it."""
    folder = root / "build/signoff/winbidi.sim.lane/spec/lane" / corner
    output = root / "build" / f"lane-{corner}.log"
    output.parent.mkdir(parents=True, exist_ok=True)
    stages = folder / "command.log"
    stages.unlink(missing_ok=True)
    since = time.time() - 1.0
    progress(f"signoff sim of the lane bench at {corner}, output in {output.relative_to(root)}")
    with output.open("w") as log:
        process = subprocess.Popen([*signoff.split(), "sim", "signoff/winbidi.toml", "lane",
                                    "--corner", corner], cwd=root, stdout=log,
                                   stderr=subprocess.STDOUT)
        offset = 0
        while True:
            finished = process.poll() is not None
            lines, offset = follow(stages, offset, since)
            for line in lines:
                print(line, file=sys.stderr, flush=True)
            if finished:
                break
            try:
                process.wait(timeout=2)
            except subprocess.TimeoutExpired:
                pass

    # the committed plot is redrawn only by make eye-plot, which names its run
    eye = folder / "eye.npz"
    plot = root / "build" / f"eye_{corner}.png"
    if eye.exists():
        drawn = subprocess.run([sys.executable, str(ROOT / "tools/plot_eye.py"), str(eye),
                                str(plot)], cwd=root)
        progress(f"eye plot {plot.relative_to(root)}" if drawn.returncode == 0
                 else "the eye plot failed")
    else:
        progress("no eye.npz, so no eye plot")
    status = report_rows(output)
    print(f"lane: exit {status}, {MEANING[status]} (signoff sim exited {process.returncode})")
    return status


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    args = arguments(argv)
    if args.rows:
        return report_rows(args.rows)
    if args.main_job:
        return main_job(args.main_job, args.signoff)

    setup_ = setup(argv)
    setup_["folder"].mkdir(parents=True, exist_ok=True)
    progress(f"corner {setup_['corner']}, {setup_['source']}")
    progress("netlists: " + bench.describe_sources(setup_["cells"]))

    if setup_["operating_point"]:
        progress("operating point, bench options against a plain op (2 ngspice runs)")
        figures, within = operating_point(setup_)
        for name, value in figures.items():
            print(f"operating_point.{name} = {value:.6g}")
        print(f"operating point: {'within' if within else 'outside'} "
              f"{100 * OPERATING_POINT_LIMIT:g}% of a plain op")
        return 0 if within else 1

    progress("model bench step runs")
    params, parameters, model_figures = build_model(setup_)
    timing = params["timing"]
    character = dict(driver_delay=timing["driver_delay_s"], echo_delay=timing["echo_delay_s"],
                     wire_delay=timing["wire_delay_s"],
                     buffer_delay=timing["clock_buffer_delay_s"])
    plan = lane_plan(character)
    progress("logic bring-up on the model (Icarus)")
    codes = train(setup_, parameters)
    for end in ("a", "b"):
        progress(f"codes of end {end}: " + " ".join(f"{tap} {codes[end][tap]}" for tap in TAP_NAMES)
                 + f" trims {codes[end]['trims'][0]} {codes[end]['trims'][1]} dc {codes[end]['dc']}, "
                 f"state {codes[end]['state']}, trained at {codes[end]['phase_ui']:+.3f} UI")

    if setup_["accuracy"]:
        progress("accuracy, bench options against reltol 1e-4 (2 ngspice runs)")
        figures, within = accuracy(setup_, plan, codes)
        for name, value in figures.items():
            print(f"accuracy.{name} = {value:.6g}")
        print(f"accuracy: {'within' if within else 'outside'} the {1e3 * ACCURACY_LIMIT:g} mV limit")
        return 0 if within else 1

    text, vectors, bits, window = lane_deck(setup_, plan, codes)
    simulated_ui = (window["stop"] - START) / UNIT_INTERVAL
    progress(f"two-end deck, {simulated_ui:.0f} UI after {1e9 * START:g} ns of start-up "
             "(one ngspice run)")
    data = bench.run(setup_["folder"] / "lane", "lane", text)
    counts = bench.statistics(setup_["folder"] / "lane", "lane")
    progress("figures and the model comparison")
    wave = measure.read_waveforms(data, vectors, min_rows=10000)
    figures, samples, edges = lane_figures(wave, setup_, plan, bits, window)

    figures["driver_delay_ps"] = 1e12 * character["driver_delay"]
    figures["echo_delay_ps"] = 1e12 * character["echo_delay"]
    figures["wire_delay_ps"] = 1e12 * character["wire_delay"]
    figures["clock_buffer_delay_ps"] = 1e12 * character["buffer_delay"]
    figures["logic_error_ends"] = sum(codes[end]["state"] != "run" for end in ("a", "b"))
    for end in ("a", "b"):
        for tap in TAP_NAMES:
            figures[f"{tap}_code_{end}"] = codes[end][tap]
        figures[f"trim_even_{end}"], figures[f"trim_odd_{end}"] = codes[end]["trims"]
        figures[f"dc_code_{end}"] = codes[end]["dc"]
        figures[f"trained_phase_{end}_ui"] = codes[end]["phase_ui"]

    comparison, predicted = compare_model(params, setup_, plan, codes, bits, window, samples)
    figures.update(comparison)

    # run cost, a benchmark and never a limit
    figures["step_cpu_seconds"] = model_figures.get("step_cpu_seconds", float("nan"))
    figures["lane_cpu_seconds"] = counts["cpu"]
    figures["lane_cpu_seconds_per_ui"] = counts["cpu"] / simulated_ui
    figures["lane_iterations_per_point"] = counts["iterations"] / counts["accepted"]
    figures["lane_rejected_share"] = counts["rejected"] / counts["points"]
    figures["lane_breakpoints_per_ui"] = window["breakpoints_per_ui"]
    figures["lane_simulated_ui"] = simulated_ui
    np.savez(setup_["folder"] / "eye.npz", time=wave["time"],
             **{f"difference_{end}": wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"]
                for end in ("a", "b")},
             **{f"{key}_{end}": value for end, sample in samples.items()
                for key, value in sample.items()},
             **{f"{key}_{end}": value for end, found in predicted.items()
                for key, value in found.items()},
             **{f"{line}_{end}": edges[end][line]["all"] for end in edges
                for line in ("en_main", "en_late4")},
             corner=setup_["corner"], unit_interval=UNIT_INTERVAL, source=setup_["source"],
             eye_height_mv=figures["eye_height_mv"], model_error_pct=figures["model_error_pct"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    from winbidi import model
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, channel_model.LadderError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
