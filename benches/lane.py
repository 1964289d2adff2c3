#!/usr/bin/env python3
# ==============================================================================
# lane.py                  both-way PRBS7 lane run on transistors
# ==============================================================================
"""Lane bench: build the model at the corner, train the codes on it, run the lane.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD. Standalone, --corner takes the header from build/corners and the
blocks from spice/ (or from benches/behavioural with --behavioural).

Codes. The model bench's two step runs of one end give the corner's model
parameters. Both ends' logic then runs its bring-up on that model in Icarus
(benches/logic/run.py), and the transistor lane runs with exactly the codes
it left: replica gain and post, and both slicers' trims. Thresholds sit at
mid scale (32) and the swing code at its nominal 5.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winbidi import measure, prbs  # noqa: E402

# ==============================================================================
# Lane timing
# ==============================================================================

UNIT_INTERVAL = 625e-12
PERIOD = 2 * UNIT_INTERVAL
EDGE = 50e-12
START = 2e-9
IDLE_BITS = 10
PRBS_BITS = 138
TAIL_BITS = 1
GUARD_BITS = 3
LAG_SPAN = 2

SEED = {"a": 0x7F, "b": 0x2B}
NEIGHBOUR_SEEDS = (0x11, 0x3C, 0x55, 0x6A)
OTHER_LANES = 15
LANE_CURRENT = 7.1e-3
SWING_CODE = 5
TRIM_CODE = 16
THRESHOLD_CODE = 32

# the two dies at opposite ends of the supply range (make lane-supply-split)
SPLIT_SUPPLIES = {"a": 1.71, "b": 1.89}

# package and die supply of each end
PACKAGE_R = 0.05
PACKAGE_L = 0.5e-9
DIE_C = 500e-12
DIE_ESR = 0.5

BLOCKS = ("pad_esd", "bias", "tx_driver", "replica_driver", "rx_frontend", "slicer",
          "clock_buffer")

# solver
# KLU is not on by default, and device bypass converges falsely at the fast
# corner. The trapezoidal rule runs at default tolerances. The 10 ps maximum
# step is part of the accuracy: without it the same window came out 4.1 mV
# from the reltol 1e-4 run at the sampling instants, with it 0.9 mV.
# make lane-accuracy compares these options with reltol 1e-4.
OPTIONS = "option klu method=trap bypass=0"
MAX_STEP = 10e-12
ACCURATE = "option klu method=trap bypass=0 reltol=1e-4"

# one-end step runs of the model bench
STEP_LEAD = 4
STEP_BITS = 8
STEP_TAIL = 8
BURST_CYCLES = 3

# model history ahead of the compared bits
MODEL_LEAD_BITS = 24


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Set-up
# ==============================================================================

def setup(argv=None):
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
    args = parser.parse_args(argv)

    if args.corner is None:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff and no --corner given ({', '.join(missing)} "
                             "unset)")
        if args.supply_split:
            raise BenchError("--supply-split is a standalone run and needs --corner")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return dict(source="transistor-level", transistors=set(BLOCKS), accuracy=args.accuracy,
                    standalone=False, netlist="signoff netlist", supplies={"a": vdd, "b": vdd},
                    operating_point=args.operating_point,
                    header=pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                    cells=[pathlib.Path(os.environ["SIGNOFF_NETLIST"])],
                    folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                    vdd=float(os.environ["SIGNOFF_VDD"]),
                    corner=os.environ.get("SIGNOFF_CORNER", "unknown"))

    sys.path.insert(0, str(ROOT / "tools"))
    import corners
    corner = corners.corners(ROOT / corners.LIMITS)[args.corner]
    header = ROOT / "build/corners" / f"{args.corner}.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(corners.header(corner))
    real = set(filter(None, args.transistors.split(",")))
    if real - set(BLOCKS):
        raise BenchError(f"unknown blocks {sorted(real - set(BLOCKS))}")
    cells = [ROOT / ("spice" if block in real or not args.behavioural else "benches/behavioural")
             / f"{block}.spice" for block in BLOCKS]
    kind = "behavioural" if args.behavioural else "lane"
    folder = pathlib.Path(args.dir or ROOT / "build" / kind / args.corner)
    supplies = dict(SPLIT_SUPPLIES) if args.supply_split else {"a": float(corner["vdd"]),
                                                              "b": float(corner["vdd"])}
    return dict(source="behavioural stand-in" if args.behavioural else "transistor-level",
                transistors=real if args.behavioural else set(BLOCKS), accuracy=args.accuracy,
                standalone=True, netlist="schematic", supplies=supplies,
                operating_point=args.operating_point,
                header=header, cells=cells, folder=folder, vdd=float(corner["vdd"]),
                corner=args.corner)


# ==============================================================================
# Source text
# ==============================================================================

def pwl(times, values):
    points = " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))
    return f"pwl({points})"


def bit_wave(bits, first, spacing, high, low=0.0, edge=EDGE, before=0.0):
    """PWL of a bit stream whose bit k starts at first + k*spacing."""
    times, values = [0.0], [low if not bits[0] else high]
    level = values[0]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            start = first + index * spacing - before
            times += [start, start + edge]
            values += [level, target]
            level = target
    return pwl(times, values)


def clock_source(name, node, vdd, rise_at, invert=False):
    """Half-rate clock whose 50% rising crossings fall at rise_at + n*PERIOD."""
    delay = (rise_at - EDGE / 2) % PERIOD
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    return (f"v{name} {name}_src 0 pulse({low} {high} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{UNIT_INTERVAL - EDGE:.6e} {PERIOD:.6e})\n"
            f"r{name} {name}_src {node} 50\n")


def data_sources(end, bits, launch, vdd):
    """d_even and d_odd of one end, each stable while its half is launched."""
    even_wave = bit_wave(bits[0::2], launch - UNIT_INTERVAL / 2, PERIOD, vdd)
    odd_wave = bit_wave(bits[1::2], launch + UNIT_INTERVAL / 2, PERIOD, vdd)
    return (f"vd_even_{end} d_even_{end}_src 0 {even_wave}\n"
            f"rd_even_{end} d_even_{end}_src d_even_{end} 100\n"
            f"vd_odd_{end} d_odd_{end}_src 0 {odd_wave}\n"
            f"rd_odd_{end} d_odd_{end}_src d_odd_{end} 100\n")


def code_pins(end, prefix, code, width, rail_high, rail_low):
    return "".join(f"r{prefix}{bit}_{end} {prefix}{bit}_{end} "
                   f"{rail_high if code >> bit & 1 else rail_low} 1k\n" for bit in range(width))


def end_instance(end, supply, enable, gain, post, vdd, trims=(TRIM_CODE, TRIM_CODE)):
    """One lane_end with its bench codes, enables and iref; trims are (even, odd)."""
    post_code = post & 0xF
    pins = " ".join(
        [f"{supply} 0 iref_{end} pad_{end} clk_tx_{end} clk_txb_{end} d_even_{end} "
         f"d_odd_{end} clk_fwd_{end} en_{end}"]
        + [f"seg{bit}_{end}" for bit in range(3)]
        + [f"gain{bit}_{end}" for bit in range(5)]
        + [f"post{bit}_{end}" for bit in range(4)]
        + [f"trim_e{bit}_{end}" for bit in range(5)] + [f"thr_e{bit}_{end}" for bit in range(6)]
        + [f"trim_o{bit}_{end}" for bit in range(5)] + [f"thr_o{bit}_{end}" for bit in range(6)]
        + [f"q_even_{end} q_odd_{end}"])
    text = f"x{end} {pins} lane_end\n"
    text += f"iiref_{end} 0 iref_{end} 50u\nrrref_{end} iref_{end} 0 1meg\n"
    text += f"ven_{end} en_{end}_src 0 {enable}\nren_{end} en_{end}_src en_{end} 1k\n"
    text += code_pins(end, "seg", SWING_CODE, 3, supply, 0)
    text += code_pins(end, "gain", gain, 5, supply, 0)
    text += code_pins(end, "post", post_code, 4, supply, 0)
    for half, trim in zip(("e", "o"), trims):
        text += code_pins(end, f"trim_{half}", trim, 5, supply, 0)
        text += code_pins(end, f"thr_{half}", THRESHOLD_CODE, 6, supply, 0)
    text += f"cq_even_{end} q_even_{end} 0 5f\ncq_odd_{end} q_odd_{end} 0 5f\n"
    return text


def neighbour_sources(side, launch, vdd_level, length):
    """Both neighbour traces at one side, each a 50 ohm driver of its own."""
    text = ""
    for index, node in enumerate((f"nb1_{side}", f"nb2_{side}")):
        seed = NEIGHBOUR_SEEDS[2 * index + (side == "b")]
        bits = prbs.prbs7(length, seed)
        wave = bit_wave(bits, launch, UNIT_INTERVAL, vdd_level + 0.05, vdd_level - 0.05,
                        before=EDGE / 2)
        text += (f"v{node} {node}_src 0 {wave}\n"
                 f"r{node} {node}_src {node} 50\n"
                 f"c{node} {node} 0 200f\n")
    return text


def start_state(setup_):
    """Nodesets that start every latch on one side of its trip point.

    Without them the operating point leaves the driver's holding latch and
    the evaluating slicers at their metastable points, and the first
    nanosecond of every run is spent resolving them.
    """
    real = setup_["transistors"]
    nodes = {}
    for end in ("a", "b"):
        vdd = setup_["supplies"][end]
        if "tx_driver" in real:
            for latch in ("xle", "xlo"):
                nodes[f"x{end}.xtx.{latch}.x"] = 0.0
                nodes[f"x{end}.xtx.{latch}.xb"] = vdd
        if "slicer" in real:
            for slicer, output in (("xslc_e", "q_even"), ("xslc_o", "q_odd")):
                nodes.update({f"x{end}.{slicer}.outp": vdd, f"x{end}.{slicer}.outn": 0.0,
                              f"{output}_{end}": 0.0, f"x{end}.{slicer}.qb": vdd})
    if not nodes:
        return ""
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in nodes.items()) + "\n"


def deck(title, setup_, body, stop, vectors, data, options=OPTIONS):
    includes = "".join(f".include {path}\n" for path in [setup_["header"], *setup_["cells"],
                                                           ROOT / "spice/lane_end.spice",
                                                           ROOT / "benches/channel_25mm.spice"])
    saves = " ".join(vectors)
    return (f"* {title}\n{includes}\n{body}\n{start_state(setup_)}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "set numdgt=15\n"
            f"{options}\n"
            f"save {saves}\n"
            f"tran 20p {stop:.6e} 0 {MAX_STEP:.3e}\n"
            "rusage traniter tranpoints accept rejected trantime\n"
            f"wrdata {data} {saves}\n"
            ".endc\n.end\n")


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    output = log.read_text(errors="replace")
    fatal = [line for line in output.splitlines()
             if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
             or "timestep too small" in line.lower()]
    if process.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {path} (exit {process.returncode}): "
                         f"{fatal[:3] or output.splitlines()[-3:]}")
    ignored = [line for line in output.splitlines() if "non-existent node" in line]
    if ignored:
        raise BenchError(f"{path}: {ignored[0].strip()}")
    if "klu" in text.split(".control", 1)[1].lower() and "Using KLU" not in output:
        raise BenchError(f"{path}: KLU was asked for but the log does not say 'Using KLU'")
    return folder / "wave.dat"


def statistics(folder, name):
    """Transient counts that the deck's rusage line printed."""
    output = (folder / f"{name}.log").read_text(errors="replace")
    figures = {}
    for key, label in (("iterations", "Transient iterations"), ("points", "Transient timepoints"),
                       ("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                       ("seconds", "Transient analysis time")):
        found = [line for line in output.splitlines() if line.strip().startswith(label + " =")]
        if len(found) != 1:
            raise BenchError(f"{folder / name}.log: {len(found)} lines of '{label}'")
        figures[key] = float(found[0].split("=")[1])
    if figures["accepted"] <= 0:
        raise BenchError(f"{folder / name}.log: no accepted time points")
    figures["cpu"] = float((folder / "cpu_seconds").read_text())
    return figures


def breakpoints_per_ui(body, start, stop):
    """Distinct source corners per UI between start and stop."""
    corners = set()
    for points in re.findall(r"pwl\(([^)]*)\)", body):
        corners.update(float(time) for time in points.split()[0::2])
    for fields in re.findall(r"pulse\(([^)]*)\)", body):
        _, _, delay, rise, fall, width, period = (float(field) for field in fields.split())
        first = max(0, int((start - delay) // period))
        for cycle in range(first, int((stop - delay) // period) + 2):
            base = delay + cycle * period
            corners.update((base, base + rise, base + rise + width, base + rise + width + fall))
    inside = {round(time * 1e15) for time in corners if start <= time < stop}
    return len(inside) / ((stop - start) / UNIT_INTERVAL)


def vector(name):
    return f"v({name})"


# ==============================================================================
# One end: step pattern and delays
# ==============================================================================

def clock_burst(name, node, vdd, rise_at, cycles):
    """A few clock cycles whose 50% rising crossings fall at rise_at + n*PERIOD, then low."""
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        rise = rise_at + cycle * PERIOD - EDGE / 2
        times += [rise, rise + EDGE, rise + UNIT_INTERVAL, rise + UNIT_INTERVAL + EDGE]
        values += [0.0, vdd, vdd, 0.0]
    return f"v{name} {name}_src 0 {pwl(times, values)}\nr{name} {name}_src {node} 50\n"


def step_bits():
    return np.array([0] * STEP_LEAD + [1] * STEP_BITS + [0] * STEP_TAIL, dtype=np.uint8)


def mid_level(value):
    """Half-way between the settled high and low levels of a pattern.

    The pad's idle level is not used, because an enabled driver can move the
    pad's mean away from it.
    """
    if value.size < 10:
        raise BenchError("too few samples in the pattern window")
    low, high = np.percentile(value, [5, 95])
    return float((low + high) / 2)


def edge_delay(time, value, transitions, level):
    """Median delay from each launched transition to the next crossing of level."""
    found = np.sort(np.concatenate([measure.crossings(time, value, level, "rise"),
                                    measure.crossings(time, value, level, "fall")]))
    delays = []
    for launch in transitions:
        later = found[(found > launch) & (found < launch + 3 * UNIT_INTERVAL)]
        if later.size == 0:
            raise BenchError(f"no crossing within 3 UI of the transition at {launch:.4e} s")
        delays.append(later[0] - launch)
    return float(np.median(delays))


def pair_delay(inputs, outputs):
    delays = [outputs[outputs > edge][0] - edge for edge in inputs if np.any(outputs > edge)]
    if not delays:
        raise BenchError("clock buffer output never follows its input")
    return float(np.median(delays))


# ==============================================================================
# Model and training
# ==============================================================================

def build_model(setup_):
    """The model bench's step runs at the corner, as a checked parameter table."""
    import model as model_bench
    from winbidi import model

    setup_ = dict(setup_, folder=setup_["folder"] / "model", parameters=None,
                  command=f"benches/lane.py at {setup_['corner']}")
    setup_["folder"].mkdir(parents=True, exist_ok=True)
    setup_["digest"] = model_bench.cells_digest(setup_["cells"])
    waves, counts = model_bench.simulate(setup_)
    values = model_bench.parameters(setup_, waves)
    path = setup_["folder"] / "parameters.json"
    path.write_text(json.dumps(values, indent=1) + "\n")
    return model.load_parameters(values), path, counts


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
        return {end: dict(gain=int(found[end]["gain"]), post=int(found[end]["post"]),
                          trims=(int(found[end]["trim_even"]), int(found[end]["trim_odd"])),
                          state=str(found[end]["state"]))
                for end in ("a", "b")}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{codes_file}: unreadable codes ({error})") from None


def model_eye(params, codes, own_bits, far_bits, own_index, far_index, phase_ui):
    """Eye height that the model predicts at the compared instants, noise terms off.

    own_index and far_index give, for each compared instant, the own bit whose
    transition sits on it and the far bit whose main cursor does. The model
    sees the same bits from MODEL_LEAD_BITS earlier, so its history is the
    lane's own.
    """
    from winbidi import model

    order = np.argsort(far_index)
    own_index, far_index = own_index[order], far_index[order]
    if np.any(np.diff(far_index) != 1) or np.any(np.diff(own_index) != 1):
        raise BenchError("the compared instants are not one per bit")
    lead = min(MODEL_LEAD_BITS, int(own_index[0]), int(far_index[0]))
    count = far_index.size + lead
    own = own_bits[own_index[0] - lead:own_index[0] - lead + count]
    far = far_bits[far_index[0] - lead:far_index[0] - lead + count]
    values = model.slicer_inputs(params, dict(gain=codes["gain"], post=codes["post"]), own, far,
                                 phase_ui)[lead:]
    return measure.eye_height(values, far[lead:])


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
    """Enable windows of one end: idle start, own echo window, far window, PRBS."""
    echo_a = (launch["a"], launch["a"] + IDLE_BITS * UNIT_INTERVAL)
    echo_b = (echo_a[1], echo_a[1] + IDLE_BITS * UNIT_INTERVAL)
    both = (echo_b[1], echo_b[1] + PRBS_BITS * UNIT_INTERVAL)
    return dict(echo_a=echo_a, echo_b=echo_b, both=both,
                stop=both[1] + TAIL_BITS * UNIT_INTERVAL)


def enable_wave(spans, vdd):
    """Enable high over each span, its edges on the clock edge one UI before and at the end."""
    merged = []
    for start, stop in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    times, values = [0.0], [0.0]
    for start, stop in merged:
        times += [start - UNIT_INTERVAL - EDGE / 2, start - UNIT_INTERVAL + EDGE / 2,
                  stop - EDGE / 2, stop + EDGE / 2]
        values += [0.0, vdd, vdd, 0.0]
    return pwl(times, values)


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
        wave = bit_wave(steps, launch, UNIT_INTERVAL, LANE_CURRENT + 0.5e-3, LANE_CURRENT - 0.5e-3,
                        before=EDGE / 2)
        text += f"ilane{lane}_{end} vdd_{end} 0 {wave}\n"
    return text


def lane_deck(setup_, plan, codes, stop=None, options=OPTIONS):
    launch, forward = plan["launch"], plan["forward"]
    window = windows(launch)
    length = int(round(window["stop"] / UNIT_INTERVAL)) + 8
    bits = {end: prbs.prbs7(length, SEED[end]) for end in ("a", "b")}

    body = ""
    for end in ("a", "b"):
        vdd = setup_["supplies"][end]
        own_echo = window[f"echo_{end}"]
        enable = enable_wave([own_echo, window["both"]], vdd)
        body += supply_network(end, vdd, launch[end], length)
        body += end_instance(end, f"vdd_lane_{end}", enable, codes[end]["gain"],
                             codes[end]["post"], vdd, codes[end]["trims"])
        body += clock_source(f"clk_tx_{end}", f"clk_tx_{end}", vdd, launch[end])
        body += clock_source(f"clk_txb_{end}", f"clk_txb_{end}", vdd, launch[end], invert=True)
        body += clock_source(f"clk_fwd_{end}", f"clk_fwd_{end}", vdd, forward[end])
        body += data_sources(end, bits[end], launch[end], vdd)
        body += neighbour_sources(end, launch[end], 0.8, length)
    body += "xchannel pad_a nb1_a nb2_a pad_b nb1_b nb2_b channel_25mm\n"

    names = ["pad_a", "pad_b", "nb1_a", "nb2_a", "nb1_b", "nb2_b"]
    for end in ("a", "b"):
        names += [f"x{end}.sum", f"x{end}.ref", f"x{end}.clk", f"x{end}.clkb",
                  f"q_even_{end}", f"q_odd_{end}", f"vdd_lane_{end}"]
    vectors = [vector(name) for name in names] + ["i(vmeas_a)", "i(vmeas_b)"]
    vectors += [f"@ilane{lane}_{end}[current]" for end in ("a", "b")
                for lane in range(1, OTHER_LANES + 1)]
    window["breakpoints_per_ui"] = breakpoints_per_ui(body, START, window["stop"])
    return deck("winbidi lane, both ends on transistors", setup_, body, stop or window["stop"],
                vectors, "wave.dat", options), vectors, bits, window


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


def lane_figures(wave, setup_, plan, bits, window):
    time = wave["time"]
    figures = {}
    eyes, residuals, compared, errors = {}, {}, {}, {}
    samples = {}

    for end in ("a", "b"):
        far = "b" if end == "a" else "a"
        vdd = setup_["supplies"][end]
        instants = sampling_instants(wave, end, vdd)
        when, decisions = received(wave, end, vdd, instants)
        difference = wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"]

        # far bit index of each sampling instant
        index = np.round((when - plan["forward"][end] - plan["buffer_delay"])
                         / UNIT_INTERVAL).astype(int)

        # PRBS window, clear of both enable edges
        first_bit = int(np.ceil((window["both"][0] - plan["launch"][far]) / UNIT_INTERVAL)) \
            + GUARD_BITS
        last_bit = int(np.floor((window["both"][1] - plan["launch"][far]) / UNIT_INTERVAL)) - 1
        chosen = (index >= first_bit - LAG_SPAN) & (index <= last_bit)
        if np.count_nonzero(chosen) < 127 + 2 * LAG_SPAN:
            raise BenchError(f"end {end}: only {np.count_nonzero(chosen)} decisions in the "
                             "PRBS window")
        sent = bits[far][first_bit:last_bit + 1]
        count, wrong, lag = measure.compare(sent, decisions[chosen], 2 * LAG_SPAN)
        compared[end], errors[end] = count, wrong
        figures[f"lag_{end}"] = lag - LAG_SPAN

        # eye and swing at the slicer input
        in_window = (index >= first_bit) & (index <= last_bit)
        values = measure.sample(time, difference, when[in_window])
        truth = bits[far][index[in_window]]
        eyes[end] = measure.eye_height(values, truth)
        swing = measure.received_swing(values, truth)
        samples[end] = dict(values=values, bits=truth, instants=when[in_window],
                            far_index=index[in_window])

        # residual echo in the end's own window, far end idle
        echo_start, echo_stop = window[f"echo_{end}"]
        own = (when > echo_start + GUARD_BITS * UNIT_INTERVAL) & \
              (when < echo_stop - UNIT_INTERVAL)
        idle = (when > START - 1.5e-9) & (when < window["echo_a"][0] - 0.2e-9)
        if not idle.any() or not own.any():
            raise BenchError(f"end {end}: no samples in the idle or echo window")
        baseline = float(np.mean(measure.sample(time, difference, when[idle])))
        residuals[end] = measure.residual_echo_pct(
            measure.sample(time, difference, when[own]), baseline, swing)
        figures[f"swing_{end}_mv"] = 1e3 * swing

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

    currents = [wave["i(vmeas_a)"], wave["i(vmeas_b)"]]
    voltages = [wave["v(vdd_lane_a)"], wave["v(vdd_lane_b)"]]
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(
        time, currents, voltages, window["both"][0], window["both"][1], 2 / UNIT_INTERVAL)
    return figures, samples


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
    runs = {"bench": OPTIONS, "accurate": ACCURATE}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for name, options in runs.items():
            text, vectors, _, _ = lane_deck(setup_, plan, codes, stop=stop, options=options)
            jobs[name] = (pool.submit(run, setup_["folder"] / "accuracy" / name, name, text), vectors)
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
        counts = statistics(setup_["folder"] / "accuracy" / name, name)
        figures[f"{name}_cpu_seconds"] = counts["cpu"]
        figures[f"{name}_iterations_per_point"] = counts["iterations"] / counts["accepted"]
    return figures, worst <= ACCURACY_LIMIT


OPERATING_POINT_LIMIT = 0.05
NOMINAL_CHARACTER = dict(driver_delay=275e-12, echo_delay=400e-12, wire_delay=500e-12,
                         buffer_delay=170e-12)


def operating_point(setup_):
    """Supply current of each end at the lane deck's operating point, bench options against a plain op.

    The operating point does not depend on the clock timing or the codes'
    fit, so the deck uses nominal delays and the mid gain code.
    """
    plan = lane_plan(NOMINAL_CHARACTER)
    codes = {end: dict(gain=16, post=0, trims=(TRIM_CODE, TRIM_CODE)) for end in ("a", "b")}
    text, _, _, _ = lane_deck(setup_, plan, codes)
    head, _ = text.split(".control\n", 1)
    runs = {"bench": OPTIONS, "plain": ""}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run, setup_["folder"] / "operating_point" / name, name,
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
# Main
# ==============================================================================

def main(argv=None):
    setup_ = setup(argv)
    setup_["folder"].mkdir(parents=True, exist_ok=True)
    print(f"corner = {setup_['corner']}", file=sys.stderr)

    if setup_["operating_point"]:
        figures, within = operating_point(setup_)
        for name, value in figures.items():
            print(f"operating_point.{name} = {value:.6g}")
        print(f"operating point: {'within' if within else 'outside'} "
              f"{100 * OPERATING_POINT_LIMIT:g}% of a plain op")
        return 0 if within else 1

    params, parameters, model_runs = build_model(setup_)
    timing = params["timing"]
    character = dict(driver_delay=timing["driver_delay_s"], echo_delay=timing["echo_delay_s"],
                     wire_delay=timing["wire_delay_s"],
                     buffer_delay=timing["clock_buffer_delay_s"])
    plan = lane_plan(character)
    codes = train(setup_, parameters)
    for end in ("a", "b"):
        print(f"codes of end {end} from the logic: {codes[end]}", file=sys.stderr)

    if setup_["accuracy"]:
        figures, within = accuracy(setup_, plan, codes)
        for name, value in figures.items():
            print(f"accuracy.{name} = {value:.6g}")
        print(f"accuracy: {'within' if within else 'outside'} the {1e3 * ACCURACY_LIMIT:g} mV limit")
        return 0 if within else 1

    text, vectors, bits, window = lane_deck(setup_, plan, codes)
    data = run(setup_["folder"] / "lane", "lane", text)
    counts = statistics(setup_["folder"] / "lane", "lane")
    wave = measure.read_waveforms(data, vectors, min_rows=10000)
    figures, samples = lane_figures(wave, setup_, plan, bits, window)

    figures["driver_delay_ps"] = 1e12 * character["driver_delay"]
    figures["echo_delay_ps"] = 1e12 * character["echo_delay"]
    figures["wire_delay_ps"] = 1e12 * character["wire_delay"]
    figures["clock_buffer_delay_ps"] = 1e12 * character["buffer_delay"]
    figures["logic_error_ends"] = sum(codes[end]["state"] != "run" for end in ("a", "b"))
    for end in ("a", "b"):
        figures[f"gain_code_{end}"] = codes[end]["gain"]
        figures[f"post_code_{end}"] = codes[end]["post"]
        figures[f"trim_even_{end}"], figures[f"trim_odd_{end}"] = codes[end]["trims"]

    # model against transistors on the lane's own bits
    errors = {}
    for end, sample in samples.items():
        own = (sample["instants"] - plan["launch"][end] - character["echo_delay"]) \
            / UNIT_INTERVAL
        own_index = np.round(own).astype(int)
        phase = float(np.clip(np.mean(own - own_index), -0.5, 0.5))
        predicted = model_eye(params, codes[end], bits[end], bits["b" if end == "a" else "a"],
                              own_index, sample["far_index"], phase)
        measured = measure.eye_height(sample["values"], sample["bits"])
        figures[f"model_eye_height_{end}_mv"] = 1e3 * predicted
        figures[f"eye_height_{end}_mv"] = 1e3 * measured
        errors[end] = 100 * abs(predicted - measured) / abs(measured)
    figures["model_error_pct"] = measure.worst(errors, "max")[1]

    # run cost, a benchmark and never a limit
    simulated_ui = (window["stop"] - START) / UNIT_INTERVAL
    figures["step_cpu_seconds"] = sum(run_["cpu"] for run_ in model_runs.values())
    figures["lane_cpu_seconds"] = counts["cpu"]
    figures["lane_cpu_seconds_per_ui"] = counts["cpu"] / simulated_ui
    figures["lane_iterations_per_point"] = counts["iterations"] / counts["accepted"]
    figures["lane_rejected_share"] = counts["rejected"] / counts["points"]
    figures["lane_breakpoints_per_ui"] = window["breakpoints_per_ui"]
    np.savez(setup_["folder"] / "eye.npz", time=wave["time"],
             **{f"difference_{end}": wave[f"v(x{end}.sum)"] - wave[f"v(x{end}.ref)"]
                for end in ("a", "b")},
             **{f"{key}_{end}": value for end, sample in samples.items()
                for key, value in sample.items()},
             corner=setup_["corner"], unit_interval=UNIT_INTERVAL,
             source=setup_["source"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    # the model bench imports this file as lane, and must find this module
    sys.modules["lane"] = sys.modules["__main__"]
    from winbidi import model
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
