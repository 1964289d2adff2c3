# ==============================================================================
# bench.py                 deck writing shared by the lane and model benches
# ==============================================================================

import hashlib
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from winbidi import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ==============================================================================
# Timing and codes
# ==============================================================================

UNIT_INTERVAL = 625e-12
PERIOD        = 2 * UNIT_INTERVAL
EDGE          = 50e-12
START         = 2e-9

# Bit k is launched when the driver's mux takes it into txd_next, and its
# shift chain puts it on the pad this many UI later. Every measured delay and
# step counts from the launch, so that the pre-cursor tap's step starts after
# its time zero.
DRIVER_LATENCY_UI = 1

SWING_CODE     = 5
TRIM_CODE      = 16
THRESHOLD_CODE = 32

# front end's DC-offset code, two's complement
DC_PINS = [f"dc{bit}" for bit in range(8)]
DC_CODE = 0

BLOCKS = ("pad_esd", "bias", "tx_driver", "replica_driver", "rx_frontend", "slicer",
          "clock_buffer")

# replica taps: lag in UI, code range and SPICE bits (least significant first)
TAPS = {
    "pre":   dict(lag=-1, low=-16, high=15, pins=[f"pre{bit}" for bit in range(5)]),
    "main":  dict(lag=0,  low=0,   high=63, pins=[f"gain{bit}" for bit in range(5)] + ["coarse"]),
    "post1": dict(lag=1,  low=-32, high=31, pins=[f"post1_{bit}" for bit in range(6)]),
    "post2": dict(lag=2,  low=-16, high=15, pins=[f"post2_{bit}" for bit in range(5)]),
    "post3": dict(lag=3,  low=-16, high=15, pins=[f"post3_{bit}" for bit in range(5)]),
    "post4": dict(lag=4,  low=-16, high=15, pins=[f"post4_{bit}" for bit in range(5)]),
}
TAP_NAMES = tuple(TAPS)

# transmit shift chain inside lane_end, lag of each enable against en_main
ENABLES = {"en_next": -1, "en_main": 0, "en_late1": 1, "en_late2": 2, "en_late3": 3,
           "en_late4": 4}

# solver
# KLU is not on by default, and device bypass converges falsely at the fast
# corner. The trapezoidal rule runs at default tolerances. The 10 ps maximum
# step is part of the accuracy: without it the same window came out 4.1 mV
# from the reltol 1e-4 run at the sampling instants, with it 0.9 mV.
OPTIONS  = "option klu method=trap bypass=0"
MAX_STEP = 10e-12
ACCURATE = "option klu method=trap bypass=0 reltol=1e-4"
ACCURATE_MAX_STEP = 10e-12


class BenchError(RuntimeError):
    pass


def progress(bench, message):
    """One short line on stderr, which make follows while the bench runs."""
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


# ==============================================================================
# Set-up
# ==============================================================================

def setup(corner=None, behavioural=False, transistors="", folder=None, kind="lane"):
    """Header, cells, run folder and supply of a run under signoff or standalone."""
    if corner is None:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff and no --corner given ({', '.join(missing)} "
                             "unset)")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return dict(source="transistor-level", transistors=set(BLOCKS), standalone=False,
                    netlist="signoff netlist", supplies={"a": vdd, "b": vdd},
                    header=pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                    cells=[pathlib.Path(os.environ["SIGNOFF_NETLIST"])],
                    folder=pathlib.Path(os.environ["SIGNOFF_DIR"]), vdd=vdd,
                    corner=os.environ.get("SIGNOFF_CORNER", "unknown"))

    sys.path.insert(0, str(ROOT / "tools"))
    import corners
    table = corners.corners(ROOT / corners.LIMITS)
    if corner not in table:
        raise BenchError(f"unknown corner {corner!r} (there are {', '.join(table)})")
    header = ROOT / "build/corners" / f"{corner}.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(corners.header(table[corner]))
    real = set(filter(None, transistors.split(",")))
    if real - set(BLOCKS):
        raise BenchError(f"unknown blocks {sorted(real - set(BLOCKS))}")
    cells = [ROOT / ("spice" if block in real or not behavioural else "benches/behavioural")
             / f"{block}.spice" for block in BLOCKS]
    kind = "behavioural" if behavioural else kind
    vdd = float(table[corner]["vdd"])
    return dict(source="behavioural stand-in" if behavioural else "transistor-level",
                transistors=real if behavioural else set(BLOCKS), standalone=True,
                netlist="schematic", supplies={"a": vdd, "b": vdd}, header=header, cells=cells,
                folder=pathlib.Path(folder or ROOT / "build" / kind / corner), vdd=vdd,
                corner=corner)


def netlist_sources(cells):
    """How each block's subcircuit in the cell files was made: "extracted"
    where its signoff banner says so, else "schematic", with its count of
    device instances."""
    sources = {}
    for path in cells:
        banner = None
        block = None
        for line in pathlib.Path(path).read_text().splitlines():
            lowered = line.lower()
            if lowered.startswith("* ") and ", extracted by" in lowered:
                banner = lowered[2:].split(",")[0].strip()
            elif lowered.startswith(".subckt"):
                block = lowered.split()[1]
                kind = "extracted" if banner == block else "schematic"
                sources[block] = [kind, 0]
            elif lowered.startswith(".ends"):
                block = None
                banner = None
            elif block and lowered[:1] in ("x", "m", "r", "c") and not lowered.startswith("cw"):
                sources[block][1] += 1
    return {block: (kind, count) for block, (kind, count) in sources.items() if block in BLOCKS}


def describe_sources(cells):
    """One line naming the netlist each block was simulated from."""
    sources = netlist_sources(cells)
    return ", ".join(f"{block} {kind} ({count} instances)"
                     for block, (kind, count) in sources.items())


def cells_digest(cells):
    """First 16 hex digits of the SHA-256 of the block netlists, in order."""
    digest = hashlib.sha256()
    for path in [*cells, ROOT / "spice/lane_end.spice"]:
        digest.update(pathlib.Path(path).read_bytes())
    return digest.hexdigest()[:16]


# ==============================================================================
# Sources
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


def clock_source(name, node, vdd, rise_at, invert=False, dc=None):
    """Half-rate clock whose 50% rising crossings fall at rise_at + n*PERIOD.

    dc, where given, is the level that an operating point or ac sweep sees;
    a transient starts from the pulse's own first level.
    """
    delay = (rise_at - EDGE / 2) % PERIOD
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    level = "" if dc is None else f"dc {dc:g} "
    return (f"v{name} {name}_src 0 {level}pulse({low} {high} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{UNIT_INTERVAL - EDGE:.6e} {PERIOD:.6e})\n"
            f"r{name} {name}_src {node} 50\n")


def clock_burst(name, node, vdd, rise_at, cycles):
    """A few clock cycles whose 50% rising crossings fall at rise_at + n*PERIOD, then low."""
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        rise = rise_at + cycle * PERIOD - EDGE / 2
        times += [rise, rise + EDGE, rise + UNIT_INTERVAL, rise + UNIT_INTERVAL + EDGE]
        values += [0.0, vdd, vdd, 0.0]
    return f"v{name} {name}_src 0 {pwl(times, values)}\nr{name} {name}_src {node} 50\n"


def data_sources(end, bits, launch, vdd):
    """d_even and d_odd of one end, each stable while its half is launched (bit k at launch + k UI)."""
    even_wave = bit_wave(bits[0::2], launch - UNIT_INTERVAL / 2, PERIOD, vdd)
    odd_wave = bit_wave(bits[1::2], launch + UNIT_INTERVAL / 2, PERIOD, vdd)
    return (f"vd_even_{end} d_even_{end}_src 0 {even_wave}\n"
            f"rd_even_{end} d_even_{end}_src d_even_{end} 100\n"
            f"vd_odd_{end} d_odd_{end}_src 0 {odd_wave}\n"
            f"rd_odd_{end} d_odd_{end}_src d_odd_{end} 100\n")


def idle_pins(end):
    return "".join(f"r{name}_{end} {name}_{end} 0 1k\n"
                   for name in ("clk_tx", "clk_txb", "clk_fwd", "d_even", "d_odd"))


# ==============================================================================
# Codes
# ==============================================================================

def code_bits(code, width, signed=False):
    """Bits of a code, least significant first, two's complement where signed."""
    low, high = (-(1 << width - 1), (1 << width - 1) - 1) if signed else (0, (1 << width) - 1)
    if isinstance(code, bool) or int(code) != code or not low <= code <= high:
        raise BenchError(f"code {code!r} does not fit {width} {'signed ' if signed else ''}bits")
    word = int(code) & ((1 << width) - 1)
    return [word >> bit & 1 for bit in range(width)]


def tap_bits(tap, code):
    """SPICE bits of one replica tap's code, in the order of TAPS[tap]['pins']."""
    spec = TAPS[tap]
    if isinstance(code, bool) or int(code) != code or not spec["low"] <= code <= spec["high"]:
        raise BenchError(f"tap {tap} code {code!r} is outside {spec['low']}..{spec['high']}")
    if tap == "main":
        return code_bits(int(code) % 32, 5) + [int(code) // 32]
    return code_bits(code, len(spec["pins"]), signed=True)


def check_codes(codes):
    missing = [tap for tap in TAP_NAMES if tap not in codes]
    if missing:
        raise BenchError(f"codes lack the taps {missing}")
    return {tap: int(codes[tap]) for tap in TAP_NAMES}


def pin_resistors(end, names, bits, rail_high, rail_low):
    return "".join(f"r{name}_{end} {name}_{end} {rail_high if bit else rail_low} 1k\n"
                   for name, bit in zip(names, bits))


def end_pins(end):
    """Nodes of one lane_end instance, in its port order."""
    names = ["iref", "pad", "clk_tx", "clk_txb", "d_even", "d_odd", "clk_fwd", "en"]
    names += [f"seg{bit}" for bit in range(3)]
    for tap in ("main", "pre", "post1", "post2", "post3", "post4"):
        names += TAPS[tap]["pins"]
    for half in ("e", "o"):
        names += [f"trim_{half}{bit}" for bit in range(5)] + [f"thr_{half}{bit}" for bit in range(6)]
    names += DC_PINS + ["q_even", "q_odd"]
    return [f"{name}_{end}" for name in names]


# A code pin in a session hangs on two resistors, one to the end's supply and
# one to ground, and alter opens one of them. A pin then follows its supply
# as a register output does, which a source to ground would not.
PIN_OPEN = 1e12


def code_pins(end, supply, codes):
    """Replica code pins of one end, each through 1k to its supply or to ground."""
    text = ""
    for tap in TAP_NAMES:
        for name, bit in zip(TAPS[tap]["pins"], tap_bits(tap, codes[tap])):
            text += (f"r{name}_{end}_high {name}_{end} {supply} {1e3 if bit else PIN_OPEN:g}\n"
                     f"r{name}_{end}_low {name}_{end} 0 {PIN_OPEN if bit else 1e3:g}\n")
    return text


def code_alters(end, codes):
    """alter commands that move the pins of code_pins to other codes."""
    codes = check_codes(codes)
    commands = []
    for tap in TAP_NAMES:
        for name, bit in zip(TAPS[tap]["pins"], tap_bits(tap, codes[tap])):
            commands += [f"alter r{name}_{end}_high = {1e3 if bit else PIN_OPEN:g}",
                         f"alter r{name}_{end}_low = {PIN_OPEN if bit else 1e3:g}"]
    return commands


def end_instance(end, supply, enable, codes, trims=(TRIM_CODE, TRIM_CODE), dc=DC_CODE,
                 alterable=False):
    """One lane_end with its replica codes, trims (even, odd), DC-offset code, enable and iref.

    With alterable, the replica's code pins are those of code_pins, which a
    session can move between runs.
    """
    codes = check_codes(codes)
    text = f"x{end} {supply} 0 {' '.join(end_pins(end))} lane_end\n"
    text += f"iiref_{end} 0 iref_{end} 50u\nrrref_{end} iref_{end} 0 1meg\n"
    text += f"ven_{end} en_{end}_src 0 {enable}\nren_{end} en_{end}_src en_{end} 1k\n"
    text += pin_resistors(end, [f"seg{bit}" for bit in range(3)], code_bits(SWING_CODE, 3),
                          supply, 0)
    if alterable:
        text += code_pins(end, supply, codes)
    for tap in TAP_NAMES if not alterable else ():
        text += pin_resistors(end, TAPS[tap]["pins"], tap_bits(tap, codes[tap]), supply, 0)
    for half, trim in zip(("e", "o"), trims):
        text += pin_resistors(end, [f"trim_{half}{bit}" for bit in range(5)],
                              code_bits(trim, 5), supply, 0)
        text += pin_resistors(end, [f"thr_{half}{bit}" for bit in range(6)],
                              code_bits(THRESHOLD_CODE, 6), supply, 0)
    text += pin_resistors(end, DC_PINS, code_bits(dc, len(DC_PINS), signed=True), supply, 0)
    text += f"cq_even_{end} q_even_{end} 0 5f\ncq_odd_{end} q_odd_{end} 0 5f\n"
    return text


def nominal_codes(main=32):
    return dict({tap: 0 for tap in TAP_NAMES}, main=main)


# ==============================================================================
# Channel between two ends
# ==============================================================================

def channel_probed(near, far):
    """Ladder between two ends, each pad reached through a current probe, neighbours terminated."""
    text = (f"xchannel_{near}{far} wire_{near} nb1_{near} nb2_{near} wire_{far} nb1_{far} "
            f"nb2_{far} channel_25mm\n")
    for end in (near, far):
        text += f"vprobe_{end} wire_{end} pad_{end} 0\n"
        for node in (f"nb1_{end}", f"nb2_{end}"):
            text += f"r{node} {node} 0 50\nc{node} {node} 0 200f\n"
    return text


# ==============================================================================
# Start state
# ==============================================================================

ENABLE_LATCHES = ("xlcap", "xlnx", "xlmn", "xll1", "xll2", "xll3", "xll4")

# Latch nodes inside one lane_end and the level each starts at, as a share of
# vdd. Without them the operating point leaves the driver's holding latches
# and the slicers at their metastable points, and the first nanosecond of
# every run is spent resolving them.
LATCHES = {
    "tx_driver": {f"xtx.{latch}.{node}": share
                  for latch in ("xle", "xle2", "xle3", "xle4", "xle5", "xlo", "xlo2", "xlo3",
                                "xlo4", "xlo5") + ENABLE_LATCHES
                  for node, share in (("x", 0.0), ("xb", 1.0))},
    "slicer":    {"xslc_e.outp": 1.0, "xslc_e.outn": 0.0, "xslc_e.qb": 1.0,
                  "xslc_o.outp": 1.0, "xslc_o.outn": 0.0, "xslc_o.qb": 1.0},
}
OUTPUTS = {"slicer": {"q_even": 0.0, "q_odd": 0.0}}


def start_state(ends, transistors, supplies, extra=None):
    """.nodeset line for the latches of every end whose blocks are transistors."""
    nodes = {}
    for end in ends:
        vdd = supplies[end]
        for block, latches in LATCHES.items():
            if block in transistors:
                nodes.update({f"x{end}.{node}": share * vdd for node, share in latches.items()})
                nodes.update({f"{node}_{end}": share * vdd
                              for node, share in OUTPUTS.get(block, {}).items()})
    nodes.update(extra or {})
    if not nodes:
        return ""
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in nodes.items()) + "\n"


def enable_start(ends, transistors):
    """.ic line that starts the enable chain of every end idle.

    A nodeset steers only the first iterations of the operating point, and
    the dynamic gmin stepping that follows can still leave a latch on either
    side or at its trip point. An .ic holds the node through the whole
    operating point and is released at the first time step.
    """
    if "tx_driver" not in transistors:
        return ""
    nodes = [f"x{end}.xtx.{latch}.x" for end in ends for latch in ENABLE_LATCHES]
    return ".ic " + " ".join(f"v({node})=0" for node in nodes) + "\n"


# ==============================================================================
# Deck and run
# ==============================================================================

def vector(name):
    return f"v({name})"


def circuit(title, setup_, body):
    """Title, the corner's header, the cells and body, with no control block."""
    includes = "".join(f".include {path}\n" for path in [setup_["header"], *setup_["cells"],
                                                           ROOT / "spice/lane_end.spice",
                                                           ROOT / "benches/channel_25mm.spice"])
    return f"* {title}\n{includes}\n{body}\n"


def deck(title, setup_, body, stop, vectors, data, options=OPTIONS, max_step=None):
    saves = " ".join(vectors)
    return (circuit(title, setup_, body) +
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "set numdgt=15\n"
            f"{options}\n"
            f"save {saves}\n"
            f"tran 20p {stop:.6e} 0 {max_step or MAX_STEP:.3e}\n"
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
    fatal = [line for line in fatal_lines(output) if "non-existent node" not in line]
    if process.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {path} (exit {process.returncode}): "
                         f"{fatal[:3] or output.splitlines()[-3:]}")
    ignored = [line for line in output.splitlines() if "non-existent node" in line]
    if ignored:
        raise BenchError(f"{path}: {ignored[0].strip()}")
    if "klu" in text.split(".control", 1)[1].lower() and "Using KLU" not in output:
        raise BenchError(f"{path}: KLU was asked for but the log does not say 'Using KLU'")
    return folder / "wave.dat"


def fatal_lines(output):
    return [line for line in output.splitlines()
            if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
            or "timestep too small" in line.lower() or "non-existent node" in line]


STATISTICS = (("iterations", "Transient iterations"), ("points", "Transient timepoints"),
              ("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
              ("seconds", "Transient analysis time"))
RUSAGE = "rusage traniter tranpoints accept rejected trantime"


class Session:
    """One ngspice process that keeps its circuit from one analysis to the next.

    The kit's subcircuit and parameter expansion, which costs a two-end
    circuit about two CPU minutes, is then paid once for all of a circuit's
    runs. Commands go to the process's standard input in order: send()
    returns at once, and wait() blocks until a batch has been carried out.
    ngspice counts its transient statistics over the whole process, so each
    run's counts are the difference of two readings.
    """

    POLL = 0.2

    def __init__(self, folder, name, circuit, options=OPTIONS):
        folder.mkdir(parents=True, exist_ok=True)
        self.folder, self.name = folder, name
        path = folder / f"{name}.sp"
        path.write_text(circuit)
        self.log_path = folder / f"{name}.log"
        self.log = self.log_path.open("w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", path.name],
                                        cwd=folder, stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, text=True)
        self.marks = 0
        self.transients = 0
        self.checked = 0
        self.counted = {key: 0.0 for key, _ in STATISTICS}
        self.runs = {}
        self.cpu = None
        self.klu = "klu" in options.lower()
        self.send(["set noaskquit", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "set numdgt=15", options])

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
        return False

    def send(self, commands):
        """Queue commands and a mark that wait() looks for; returns the mark."""
        self.marks += 1
        mark = f"winbidi-{self.name}-done-{self.marks}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.log_path}: ngspice ended early") from None
        return mark

    def wait(self, mark):
        """Block until the batch ending in mark is done; the log text that it wrote."""
        # the prompt repeats each command, so only a line of the mark alone counts
        line = re.compile(rf"^{re.escape(mark)}\s*$", re.M)
        with self.log_path.open("rb") as handle:
            while True:
                handle.seek(self.checked)
                text = handle.read().decode(errors="replace")
                found = line.search(text)
                if found:
                    break
                if self.process.poll() is not None:
                    raise BenchError(f"{self.log_path}: ngspice exited "
                                     f"({self.process.returncode}) before '{mark}'")
                time.sleep(self.POLL)
        done = text[:found.end()]
        self.checked += len(done.encode())
        fatal = fatal_lines("\n".join(re.sub(r"^ngspice \d+ -> ", "", line)
                                      for line in done.splitlines()))
        if fatal:
            raise BenchError(f"ngspice failed in {self.log_path}: {fatal[:3]}")
        if self.klu and "Using SPARSE" in done:
            raise BenchError(f"{self.log_path}: KLU was asked for but the log says 'Using SPARSE'")
        return done

    def sweep(self, commands):
        """Queue commands that hold an operating point of their own (ac, op); the mark."""
        if self.transients:
            raise BenchError(f"{self.log_path}: an ac or op run must come before the "
                             "session's first transient")
        return self.send(commands)

    def transient(self, run, stop, vectors, commands=()):
        """Queue commands (alters), a transient to stop and its waves in run.dat; the mark.

        ngspice 45 stamps the coupled inductors' mutual term with the last
        transient step's integration coefficient even in an operating point,
        so any operating point after a transient comes out wrong (sum 650 mV
        off in the step circuits). A transient sets that coefficient to zero
        once its own operating point is done, so a throw-away transient
        stopped at its first point clears it before each later run.
        """
        tran = f"tran 20p {stop:.6e} 0 {MAX_STEP:.3e}"
        clear = ["stop after 1", tran, "delete all"] if self.transients else []
        self.transients += 1
        return self.send([*commands, *clear, tran, RUSAGE,
                          f"wrdata {run}.dat {' '.join(vectors)}"])

    def result(self, run, mark):
        """Wait for a transient queued by transient(); its waves' path and its counts."""
        done = self.wait(mark)
        counts = {}
        for key, label in STATISTICS:
            found = [line for line in done.splitlines() if line.strip().startswith(label + " =")]
            if len(found) != 1:
                raise BenchError(f"{self.log_path}: {len(found)} lines of '{label}' for {run}")
            total = float(found[0].split("=")[1])
            counts[key] = total - self.counted[key]
            self.counted[key] = total
        if counts["accepted"] <= 0:
            raise BenchError(f"{self.log_path}: no accepted time points in {run}")
        if self.klu and "Using KLU" not in done:
            raise BenchError(f"{self.log_path}: KLU was asked for but {run} does not say "
                             "'Using KLU'")
        self.runs[run] = counts
        return self.folder / f"{run}.dat", counts

    def close(self):
        """End the process; its CPU seconds."""
        if self.cpu is None:
            self.wait(self.send([]))
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.log.close()
            self.cpu = usage.ru_utime + usage.ru_stime
            (self.folder / "cpu_seconds").write_text(f"{self.cpu:.3f}\n")
            if self.process.returncode != 0:
                raise BenchError(f"{self.log_path}: ngspice exited {self.process.returncode}")
        return self.cpu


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


# ==============================================================================
# Edges and delays
# ==============================================================================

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
