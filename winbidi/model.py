# ==============================================================================
# model.py                 statistical eye of the lane from step responses
# ==============================================================================
"""Statistical eye of one winbidi end, built from step responses on transistors.

The slicer input (sum - ref) is the idle level plus three parts that add:
the far end's data, the residual of the end's own echo after the replica,
and the crosstalk of the two neighbours, each transmitting both ways. The
far data and the echo are each a chain over their own bits, in which every
transition adds what its own rising or falling step has reached, so the two
edges keep their shapes and settled levels apart. The eye at a sampling
time is the distribution of that sum over random bits, widened by the
supply droop of both dies (bounded) and by slicer noise (Gaussian), and its
bathtub is widened in time by random jitter, the duty cycle error and the
supply's pull on the clock buffer.
"""

import copy
import itertools
import json
import math
import pathlib

import numpy as np

from winbidi import channel

# assumptions of the eye, written into every parameter file
ASSUMPTIONS = {
    "lanes":            16,
    "supply_noise_vpp": 0.060,
    "random_jitter_s":  4e-12,
    "slicer_noise_v":   2e-3,
    "ber":              1e-12,
}

TAPS        = ("pre", "main", "post1", "post2", "post3", "post4")
TAP_LAGS    = {"pre": -1, "main": 0, "post1": 1, "post2": 2, "post3": 3, "post4": 4}
CODE_RANGES = {
    "pre":   (-16, 15),
    "main":  (0, 63),
    "post1": (-32, 31),
    "post2": (-16, 15),
    "post3": (-16, 15),
    "post4": (-16, 15),
}
TRIM_RANGE      = (0, 31)
THRESHOLD_RANGE = (0, 63)
TRIM_ZERO       = 16
THRESHOLD_ZERO  = 32

# grids of the statistical eye
VOLTAGE_STEP       = 0.5e-3
FLOOR              = 1e-14
TIME_POINTS_PER_UI = 128
PHASES_PER_UI      = 32
SAMPLING_SPAN_UI   = 0.75

# integer search of the replica codes
SEARCH_ROUNDS = 100


class ModelError(Exception):
    pass


# ==============================================================================
# Parameter file
# ==============================================================================

STEP_NAMES = ("echo_rise", "echo_fall",
              *(f"{tap}_{edge}" for tap in TAPS for edge in ("rise", "fall")),
              "far_rise", "far_fall")
NUMBERS = {
    "unit_interval_s":             "positive",
    "grid_step_s":                 "positive",
    "levels.idle_v":               "any",
    "levels.echo_zero_v":          "any",
    **{f"levels.{tap}_zero_v":     "any" for tap in TAPS},
    "levels.far_zero_v":           "any",
    "timing.driver_delay_s":       "positive",
    "timing.echo_delay_s":         "positive",
    "timing.wire_delay_s":         "positive",
    "timing.clock_buffer_delay_s": "positive",
    "timing.duty_cycle_error_s":   "any",
    "timing.clock_supply_s_per_v": "any",
    "replica.measured_unit_interval_s": "positive",
    "frontend.transimpedance_ohm": "positive",
    "frontend.input_resistance_ohm": "positive",
    "frontend.delay_s":            "any",
    "frontend.time_constant_s":    "positive",
    "frontend.supply_gain_local":  "any",
    "frontend.supply_gain_far":    "any",
    "driver.current_a":            "positive",
    "driver.rise_time_s":          "positive",
    "slicer.threshold_step_v":     "positive",
    "slicer.trim_step_v":          "positive",
    "slicer.offset_v.even":        "any",
    "slicer.offset_v.odd":         "any",
    "assumptions.lanes":           "positive",
    "assumptions.supply_noise_vpp": "non-negative",
    "assumptions.random_jitter_s": "non-negative",
    "assumptions.slicer_noise_v":  "non-negative",
    "assumptions.ber":             "positive",
}


def load_parameters(path):
    """Checked parameters of one corner, from a JSON file (or a dict of the same shape)."""
    if isinstance(path, dict):
        table, where = json.loads(json.dumps(path)), "parameters"
    else:
        where = str(path)
        try:
            table = json.loads(pathlib.Path(path).read_text())
        except FileNotFoundError:
            raise ModelError(f"{where}: the parameter file is missing") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"{where}: not valid JSON ({error})") from None
    if not isinstance(table, dict):
        raise ModelError(f"{where}: the top level must be an object")
    if isinstance(table.get("steps"), dict) and "post_rise" in table["steps"] \
            and "codes" not in table:
        raise ModelError(f"{where}: a two-tap file (gain and post), while the model reads six "
                         f"taps with codes.base and taps")

    for key, kind in NUMBERS.items():
        value = lookup(table, key, where)
        if not is_number(value) or (kind == "positive" and not value > 0) \
                or (kind == "non-negative" and not value >= 0):
            raise ModelError(f"{where}: {key} must be a {'' if kind == 'any' else kind + ' '}"
                             f"finite number, not {value!r}")

    # taps and the codes of the echo steps
    for tap in TAPS:
        low, high = CODE_RANGES[tap]
        base = lookup(table, f"codes.base.{tap}", where)
        if not is_whole(base) or not low <= base <= high:
            raise ModelError(f"{where}: codes.base.{tap} must be a whole number from {low} to "
                             f"{high}, not {base!r}")
        lag = lookup(table, f"taps.{tap}.lag_ui", where)
        if not is_whole(lag) or lag != TAP_LAGS[tap]:
            raise ModelError(f"{where}: taps.{tap}.lag_ui must be {TAP_LAGS[tap]}, not {lag!r}")
        span = lookup(table, f"taps.{tap}.range", where)
        if not isinstance(span, list) or len(span) != 2 or not all(map(is_whole, span)) \
                or tuple(span) != (low, high):
            raise ModelError(f"{where}: taps.{tap}.range must be [{low}, {high}], not {span!r}")

    steps = {}
    for name in STEP_NAMES:
        values = lookup(table, f"steps.{name}", where)
        if not isinstance(values, list) or len(values) < 2 or not all(map(is_number, values)):
            raise ModelError(f"{where}: steps.{name} must be a list of at least two finite numbers")
        steps[name] = np.asarray(values, dtype=float)
    if len({values.size for values in steps.values()}) != 1:
        raise ModelError(f"{where}: the step responses differ in length")
    table["steps"] = steps
    return table


def lookup(table, key, where):
    value = table
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise ModelError(f"{where}: missing key {key}")
        value = value[part]
    return value


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_whole(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool)


# ==============================================================================
# Step responses and bit streams
# ==============================================================================

class Part:
    """One measured pair of rising and falling steps, scaled and delayed.

    Each step is 0 before its grid and held at its last value beyond it.
    edge is the time on the grid at which the edge arrives, by default where
    the rising step first reaches half its settled value.
    """

    def __init__(self, rise, fall, grid_step, delay=0.0, scale=1.0, edge=None):
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        self.grid = np.arange(self.rise.size) * grid_step
        self.delay, self.scale = delay, scale
        self.edge = half_way(self.grid, self.rise) if edge is None else edge

    def rising(self, after):
        return self.scale * np.interp(np.asarray(after, dtype=float) - self.delay, self.grid,
                                      self.rise, left=0.0, right=self.rise[-1])

    def falling(self, after):
        return self.scale * np.interp(np.asarray(after, dtype=float) - self.delay, self.grid,
                                      self.fall, left=0.0, right=self.fall[-1])

    def shifts(self, after):
        """What a rising and what a falling transition add, the given times after their launch.

        A fall also takes the difference of the two settled levels away once
        its edge has arrived. The level of a one is then the rising step's
        whatever came before, unequal settled levels don't pile up over the
        bits, and a bit whose edge is still on its way changes nothing.
        """
        after = np.asarray(after, dtype=float)
        mismatch = self.scale * (self.fall[-1] + self.rise[-1])
        return (self.rising(after),
                self.falling(after) - np.where(after >= self.delay + self.edge, mismatch, 0.0))

    @property
    def level(self):
        return self.scale * float(self.rise[-1])

    @property
    def span(self):
        return float(self.grid[-1] + self.delay)


def half_way(grid, values):
    """First time on the grid at which a step reaches half its settled value (0 for none)."""
    tail = values[-1]
    if tail == 0:
        return 0.0
    reached = np.flatnonzero(values * np.sign(tail) >= abs(tail) / 2)
    k = int(reached[0])
    if k == 0:
        return float(grid[0])
    fraction = (tail / 2 - values[k - 1]) / (values[k] - values[k - 1])
    return float(grid[k - 1] + fraction * (grid[k] - grid[k - 1]))


class Stream:
    """One bit stream at the slicer input: its parts and its level while it sends zeros."""

    def __init__(self, parts, zero):
        self.parts, self.zero = list(parts), zero

    def shifts(self, after):
        pairs = [part.shifts(after) for part in self.parts]
        return sum(pair[0] for pair in pairs), sum(pair[1] for pair in pairs)

    def rise(self, after):
        return sum(part.rising(after) for part in self.parts)

    def fall(self, after):
        return sum(part.falling(after) for part in self.parts)

    def pulse(self, after, unit_interval):
        """Pulse of one bit from the mean of the rising and the negated falling step."""
        def step(time):
            return (self.rise(time) - self.fall(time)) / 2
        return step(after) - step(np.asarray(after) - unit_interval)

    @property
    def level(self):
        return sum(part.level for part in self.parts)

    @property
    def start(self):
        return min(min(part.delay for part in self.parts), 0.0)

    @property
    def span(self):
        return max(part.span for part in self.parts)


def echo_stream(params, codes, unit_interval):
    """Echo less the replica at the given codes.

    The echo steps hold the replica at codes.base, and each tap's steps its
    change per code about them. At a rate other than the measured one every
    tap moves by its lag times the change of the unit interval, the share of
    it inside the echo steps as well.
    """
    check_codes(codes)
    steps, grid, levels = params["steps"], params["grid_step_s"], params["levels"]
    base = params["codes"]["base"]
    shift = unit_interval - params["replica"]["measured_unit_interval_s"]
    # the residual's own shape has no reliable half-way point, the echo's crossing serves
    parts = [Part(steps["echo_rise"], steps["echo_fall"], grid,
                  edge=params["timing"]["echo_delay_s"])]
    zero = levels["echo_zero_v"]
    for tap in TAPS:
        rise, fall = steps[f"{tap}_rise"], steps[f"{tap}_fall"]
        delay = params["taps"][tap]["lag_ui"] * shift
        if abs(delay) < 1e-18:
            if codes[tap] != base[tap]:
                parts.append(Part(rise, fall, grid, 0.0, codes[tap] - base[tap]))
        else:
            parts.append(Part(rise, fall, grid, delay, codes[tap]))
            parts.append(Part(rise, fall, grid, 0.0, -base[tap]))
        zero += (codes[tap] - base[tap]) * levels[f"{tap}_zero_v"]
    return Stream(parts, zero)


def without_echo(params):
    """The same parameters with the end's own echo and every replica tap at zero.

    The far data, crosstalk and supply noise stay, so the eye it gives is
    what a perfect canceller would leave.
    """
    quiet = copy.deepcopy(params)
    for name in STEP_NAMES:
        if not name.startswith("far_"):
            quiet["steps"][name] = [0.0] * len(quiet["steps"][name])
    for name in quiet["levels"]:
        if name == "echo_zero_v" or name[:-len("_zero_v")] in TAPS:
            quiet["levels"][name] = 0.0
    return quiet


def tap_stream(params, tap, unit_interval):
    """Change of the echo less the replica per code of one tap, at the given rate."""
    steps = params["steps"]
    delay = params["taps"][tap]["lag_ui"] * (unit_interval
                                             - params["replica"]["measured_unit_interval_s"])
    return Stream([Part(steps[f"{tap}_rise"], steps[f"{tap}_fall"], params["grid_step_s"],
                        delay)], params["levels"][f"{tap}_zero_v"])


def far_stream(params):
    steps = params["steps"]
    return Stream([Part(steps["far_rise"], steps["far_fall"], params["grid_step_s"])],
                  params["levels"]["far_zero_v"])


def local_offset(params):
    """Time from the launch of an own bit to the sampling instant on which its transition sits.

    That is the echo's half-way crossing at sum, so phase 0 is the hardest
    case for the echo canceller whatever the clock buffer's delay.
    """
    return params["timing"]["echo_delay_s"]


def far_offset(params, unit_interval):
    """Time from the far launch of a bit to its main cursor: mid-bit at the pad plus the buffer."""
    timing = params["timing"]
    return timing["wire_delay_s"] + unit_interval / 2 + timing["clock_buffer_delay_s"]


def far_end_phase(params, unit_interval=None):
    """Lane phase of end B when end A samples at phase 0.

    Each end samples on the other's forwarded clock, so the two phases add up
    to twice the far offset less the echo delay, whatever the launch offset.
    """
    unit_interval = unit_interval or params["unit_interval_s"]
    both = 2 * (far_offset(params, unit_interval) - local_offset(params)) / unit_interval
    return float((both + 0.5) % 1.0 - 0.5)


def window(streams, first_after, unit_interval, cursor=False):
    """Bits back from an instant's own bit that reach it, oldest first.

    The newest is the last whose transition has begun at the latest of the
    given times, the oldest one before the first whose steps have settled at
    the earliest. With cursor, the instant's own bit is always in.
    """
    first_after = np.atleast_1d(np.asarray(first_after, dtype=float))
    newest = -math.floor((first_after.max() - min(stream.start for stream in streams))
                         / unit_interval)
    oldest = math.ceil((max(stream.span for stream in streams) - first_after.min())
                       / unit_interval) + 1
    if cursor:
        newest, oldest = min(newest, 0), max(oldest, 0)
    return np.arange(max(oldest, newest), newest - 1, -1)


# ==============================================================================
# Slicer inputs in time
# ==============================================================================

class Superposition:
    """A stream's shifts at an end's instants, ready for any bits.

    The value at instant k is the level of the oldest bit in reach plus what
    each later transition adds by its own step, bit j being seen at
    first_after + (k - j) UI. Bits before the first hold the first.
    """

    def __init__(self, stream, first_after, unit_interval):
        self.backs = window([stream], first_after, unit_interval)
        self.rising, self.falling = stream.shifts(first_after + self.backs * unit_interval)
        self.zero, self.level = stream.zero, stream.level

    def values(self, bits):
        bits = np.asarray(bits, dtype=int)
        count = bits.size
        index = np.arange(count)[:, None] - self.backs[None, :]
        held = bits[np.clip(index, 0, count - 1)]
        previous = bits[np.clip(index - 1, 0, count - 1)]
        change = held - previous
        added = np.where(change > 0, self.rising, 0.0) + np.where(change < 0, self.falling, 0.0)
        return self.zero + self.level * previous[:, 0] + added.sum(axis=1)


def superpose(stream, bits, first_after, unit_interval):
    """Stream's value at instants k, with bit j seen at first_after + (k - j) UI."""
    return Superposition(stream, first_after, unit_interval).values(bits)


def check_codes(codes):
    if not isinstance(codes, dict):
        raise ModelError(f"codes must be a dict of {', '.join(TAPS)}, not {codes!r}")
    for name, (low, high) in CODE_RANGES.items():
        if name not in codes:
            raise ModelError(f"code {name} is missing (the codes are {', '.join(TAPS)})")
        value = codes[name]
        if not is_whole(value) or not low <= value <= high:
            raise ModelError(f"code {name} must be a whole number from {low} to {high}, "
                             f"not {value!r}")


def check_bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{name} must be a non-empty 1-D array of 0 and 1")
    return bits.astype(int)


class Inputs:
    """An end's slicer inputs at fixed codes and phase, for any bits.

    The streams' shifts are worked out once, so a caller that asks for many
    bit windows at the same codes (the logic bench, word by word) pays for
    them once.
    """

    def __init__(self, params, codes, phase_ui=0.0):
        check_codes(codes)
        if not -0.5 <= phase_ui <= 0.5:
            raise ModelError(f"phase_ui must lie in [-0.5, 0.5], not {phase_ui}")
        unit_interval = params["unit_interval_s"]
        self.idle = params["levels"]["idle_v"]
        self.local = Superposition(echo_stream(params, codes, unit_interval),
                                   local_offset(params) + phase_ui * unit_interval, unit_interval)
        self.far = Superposition(far_stream(params), far_offset(params, unit_interval),
                                 unit_interval)

    def values(self, local_bits, far_bits):
        given = {name: check_bits(bits, name) for name, bits in
                 (("local_bits", local_bits), ("far_bits", far_bits)) if bits is not None}
        if not given:
            raise ModelError("local_bits and far_bits are both None, so the length is unknown")
        lengths = {bits.size for bits in given.values()}
        if len(lengths) != 1:
            raise ModelError(f"local_bits and far_bits differ in length ({sorted(lengths)})")
        values = np.full(lengths.pop(), self.idle)
        if "local_bits" in given:
            values += self.local.values(given["local_bits"])
        if "far_bits" in given:
            values += self.far.values(given["far_bits"])
        return values


def slicer_inputs(params, codes, local_bits, far_bits, phase_ui=0.0):
    """sum - ref in volts at the end's sampling instants k = 0..n-1.

    At phase_ui 0 the transition into local bit k sits on instant k. A
    positive phase_ui moves the instants later against the end's own bits,
    while far_bits[k] keeps its main cursor on instant k, as the far end's
    forwarded clock places the instants. Either stream may be None for an
    idle end, and the level of an enabled end is included.
    """
    return Inputs(params, codes, phase_ui).values(local_bits, far_bits)


def decision_level(params, slicer, trim, threshold):
    if slicer not in ("even", "odd"):
        raise ModelError(f"slicer must be 'even' or 'odd', not {slicer!r}")
    for name, value, (low, high) in (("trim", trim, TRIM_RANGE),
                                     ("threshold", threshold, THRESHOLD_RANGE)):
        if not is_whole(value) or not low <= value <= high:
            raise ModelError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    slicer_params = params["slicer"]
    return ((threshold - THRESHOLD_ZERO) * slicer_params["threshold_step_v"]
            + (trim - TRIM_ZERO) * slicer_params["trim_step_v"]
            + slicer_params["offset_v"][slicer])


def decide(params, values, slicer, trim, threshold, rng=None):
    """Slicer decisions, 1 where the input (plus Gaussian noise with rng) exceeds the level."""
    level = decision_level(params, slicer, trim, threshold)
    values = np.asarray(values, dtype=float)
    if rng is not None:
        values = values + rng.normal(0.0, params["assumptions"]["slicer_noise_v"], values.shape)
    return (values > level).astype(np.uint8)


def trimmed_zero(params, target):
    """Decision level nearest target that the slicer trim reaches at the mid threshold code.

    Of the two slicers the one left further from target is taken.
    """
    slicer = params["slicer"]
    step = slicer["trim_step_v"]
    worst = None
    for offset in (slicer["offset_v"]["even"], slicer["offset_v"]["odd"]):
        trim = np.clip(np.round((np.asarray(target) - offset) / step) + TRIM_ZERO, *TRIM_RANGE)
        level = offset + (trim - TRIM_ZERO) * step
        if worst is None or np.any(np.abs(level - target) > np.abs(worst - target)):
            worst = level
    return worst


# ==============================================================================
# Chains over the bits
# ==============================================================================

class Chain:
    """A stream's value at a set of sampling times, as a chain over its bits, oldest first.

    rising and falling (times x bits) hold what each bit adds on a 0 to 1 and
    on a 1 to 0 transition, level what the oldest bit sets when it is a one.
    Every bit is a one or a zero with equal probability, and the state is
    the newest bit so far. With a cursor column the chain also splits, after
    that bit, into the case that it is a one and the case that it is a zero.
    """

    def __init__(self, rising, falling, level, zero=0.0, cursor=None):
        self.rising, self.falling = np.atleast_2d(rising), np.atleast_2d(falling)
        self.level = np.broadcast_to(np.asarray(level, dtype=float),
                                     self.rising.shape[:1]).copy()
        self.zero, self.cursor = zero, cursor

    @classmethod
    def of(cls, stream, first_after, unit_interval, cursor=False):
        """Chain of a stream at instants first_after (array) after the launch of their own bit."""
        first_after = np.atleast_1d(np.asarray(first_after, dtype=float))
        backs = window([stream], first_after, unit_interval, cursor)
        rising, falling = stream.shifts(first_after[:, None] + backs[None, :] * unit_interval)
        return cls(rising, falling, stream.level, stream.zero,
                   int(np.flatnonzero(backs == 0)[0]) if cursor else None)

    def forward(self, start, update, drop):
        states = [start]
        for column in range(self.rising.shape[1]):
            rise, fall = self.rising[:, column], self.falling[:, column]
            states = [update(zero, one, rise, fall) for zero, one in states]
            if column == self.cursor:
                (zero, one), = states
                states = [(drop(zero), one), (zero, drop(one))]
        return states

    def extremes(self):
        """Lowest and highest value at each time, for each case (the ones first)."""
        start = (np.zeros_like(self.level), self.level)
        highs = self.forward(start, lambda zero, one, rise, fall: (
            np.maximum(zero, one + fall), np.maximum(zero + rise, one)),
            lambda state: np.full_like(state, -np.inf))
        lows = self.forward(start, lambda zero, one, rise, fall: (
            np.minimum(zero, one + fall), np.minimum(zero + rise, one)),
            lambda state: np.full_like(state, np.inf))
        return [(np.minimum(*low), np.maximum(*high)) for low, high in zip(lows, highs)]

    def means(self):
        """Mean value at each time, for each case."""
        half = np.full_like(self.level, 0.5)

        def update(zero, one, rise, fall):
            (p0, m0), (p1, m1) = zero, one
            share = (p0 + p1) / 2
            return (share, (m0 + m1 + p1 * fall) / 2), (share, (m0 + p0 * rise + m1) / 2)

        states = self.forward(((half, 0 * half), (half, half * self.level)), update,
                              lambda state: (0 * state[0], 0 * state[1]))
        return [(m0 + m1) / (p0 + p1) for (p0, m0), (p1, m1) in states]

    def peak(self):
        """Largest distance of the value from its mean, of the whole chain."""
        (low, high), = self.extremes()
        mean, = self.means()
        return np.maximum(high - mean, mean - low)

    def spectra(self, centre, size, step):
        """DFT over bins of step of the value less centre at each time, for each case."""
        kernel = Shifts(size, step)
        start = (kernel(-centre) / 2, kernel(self.level - centre) / 2)

        def update(zero, one, rise, fall):
            return (zero + one * kernel(fall)) / 2, (zero * kernel(rise) + one) / 2

        return [zero + one for zero, one in self.forward(start, update, np.zeros_like)]


class Shifts:
    """DFT of a point at each of some values, its weight split between the two nearest bins."""

    def __init__(self, size, step):
        self.size, self.step = size, step
        self.roots = np.exp(-2j * np.pi * np.arange(size) / size)
        self.frequency = np.arange(size // 2 + 1)

    def __call__(self, values):
        bins = np.broadcast_to(np.asarray(values, dtype=float), (np.size(values),)) / self.step
        whole = np.floor(bins)
        share = (bins - whole)[:, None]
        index = (whole.astype(np.int64)[:, None] * self.frequency[None, :]) & (self.size - 1)
        return self.roots[index] * ((1 - share) + share * self.roots[self.frequency])


def fit_codes(params, phase, unit_interval=None):
    """Replica codes with the smallest peak data-dependent echo at the sampling instant.

    Least squares on the cursors of the mean pulses gives continuous codes.
    From them rounded, an integer search on the exact peak (rising and
    falling steps apart) moves to the best code set of the box one code each
    way, then of the box two codes each way, until neither holds a better
    one. The peak is convex in the codes. Like the logic's correlation
    search, the rule ignores the DC level, which no replica code can tell
    from the far data.
    """
    unit_interval = unit_interval or params["unit_interval_s"]
    after = local_offset(params) + phase * unit_interval
    streams = [echo_stream(params, dict.fromkeys(TAPS, 0), unit_interval)] \
        + [tap_stream(params, tap, unit_interval) for tap in TAPS]
    backs = window(streams, after, unit_interval)
    times = after + backs * unit_interval
    shifts = [stream.shifts(times) for stream in streams]
    rising = np.array([pair[0] for pair in shifts])
    falling = np.array([pair[1] for pair in shifts])
    levels = np.array([stream.level for stream in streams])

    def peaks(candidates):
        return Chain(rising[0] + candidates @ rising[1:], falling[0] + candidates @ falling[1:],
                     levels[0] + candidates @ levels[1:]).peak()

    # continuous start
    pulses = np.array([stream.pulse(times, unit_interval) for stream in streams])
    continuous = np.linalg.lstsq(pulses[1:].T, -pulses[0], rcond=None)[0]
    low = np.array([CODE_RANGES[tap][0] for tap in TAPS])
    high = np.array([CODE_RANGES[tap][1] for tap in TAPS])
    best = np.clip(np.round(continuous), low, high).astype(int)
    peak = peaks(best[None, :])[0]

    # integer search on the peak
    boxes = [np.array(list(itertools.product(range(-reach, reach + 1), repeat=len(TAPS))))
             for reach in (1, 2)]
    for _ in range(SEARCH_ROUNDS):
        for box in boxes:
            candidates = np.unique(np.clip(best + box, low, high), axis=0)
            found = peaks(candidates)
            k = int(np.argmin(found))
            if found[k] < peak - 1e-9:
                best, peak = candidates[k], found[k]
                break
        else:
            return {tap: int(code) for tap, code in zip(TAPS, best)}
    raise ModelError(f"the code search did not settle in {SEARCH_ROUNDS} rounds")


def residual_peak(params, codes, phase, unit_interval=None):
    """Peak data-dependent echo at the sampling instant of a lane phase, with the given codes."""
    unit_interval = unit_interval or params["unit_interval_s"]
    chain = Chain.of(echo_stream(params, codes, unit_interval),
                     local_offset(params) + phase * unit_interval, unit_interval)
    return float(chain.peak()[0])


# ==============================================================================
# Distributions
# ==============================================================================

def distribution(amplitudes, sigma=0.0, bounds=(), step=VOLTAGE_STEP):
    """Probability of each voltage bin for a sum of independent terms.

    amplitudes: terms of +a or -a with equal probability, one row per case
    (shape cases x terms). sigma: Gaussian noise. bounds: terms uniform in
    [-b, b]. Returns the bin centres and the probabilities (cases x bins).
    """
    amplitudes = np.atleast_2d(np.asarray(amplitudes, dtype=float))
    size = grid_size(np.abs(amplitudes).sum(axis=1).max() + sum(bounds) + 10 * sigma, step)
    spectrum = two_point_spectrum(amplitudes, size, step) * noise_spectrum(size, step, sigma,
                                                                           bounds)
    return probabilities(spectrum, size, step)


def grid_size(reach, step):
    """Bins for a sum that stays within +/-reach, as a power of two."""
    return 1 << int(math.ceil(math.log2(2 * reach / step + 16)))


def two_point_spectrum(amplitudes, size, step):
    """DFT of the terms +a or -a, each with its weight split between the two nearest bins."""
    frequency = 2 * np.pi * np.fft.rfftfreq(size)
    bins = np.abs(np.atleast_2d(amplitudes)) / step
    whole = np.floor(bins)
    part = bins - whole
    spectrum = np.ones((bins.shape[0], frequency.size))
    for column in range(bins.shape[1]):
        low = whole[:, column:column + 1]
        share = part[:, column:column + 1]
        spectrum *= (1 - share) * np.cos(frequency * low) + share * np.cos(frequency * (low + 1))
    return spectrum


def noise_spectrum(size, step, sigma=0.0, bounds=()):
    """DFT of sampled Gaussian and uniform kernels."""
    offsets = np.fft.fftfreq(size, 1 / size) * step
    spectrum = np.ones(size // 2 + 1)
    kernels = []
    if sigma > 0:
        kernels.append(np.exp(-0.5 * (offsets / sigma) ** 2))
    for bound in bounds:
        if bound > 0:
            kernels.append(np.where(np.abs(offsets) <= bound, 1.0, 0.0))
    for kernel in kernels:
        spectrum = spectrum * np.real(np.fft.rfft(kernel / kernel.sum()))
    return spectrum


def probabilities(spectrum, size, step):
    """Bin centres and probabilities from a product of term spectra.

    The DFT leaves round-off of about 1e-15 in every bin, of either sign, so
    the bins are not clipped here and tails under FLOOR count as zero.
    """
    probability = np.fft.fftshift(np.fft.irfft(spectrum, n=size, axis=1), axes=1)
    probability /= probability.sum(axis=1, keepdims=True)
    centres = (np.arange(size) - size // 2) * step
    return centres, probability


def tails(centres, probability, below, above):
    """P(X < below) and P(X > above) for each case, interpolated in log between bin edges."""
    return tails_of(tail_tables(centres, probability), below, above)


def tail_tables(centres, probability):
    """Bin edges with the probability below and above each edge, for each case."""
    step = centres[1] - centres[0]
    rows = np.arange(probability.shape[0])
    edges = np.concatenate([[centres[0] - step / 2], centres + step / 2])
    lower = np.concatenate([np.zeros((rows.size, 1)), np.cumsum(probability, axis=1)], axis=1)
    upper = np.concatenate([np.ones((rows.size, 1)),
                            np.cumsum(probability[:, ::-1], axis=1)[:, ::-1][:, 1:],
                            np.zeros((rows.size, 1))], axis=1)
    lower, upper = (np.where(table < FLOOR, 0.0, table) for table in (lower, upper))
    return edges, lower, upper, rows


def tails_of(tables, below, above):
    edges, lower, upper, rows = tables
    return (interpolate_log(edges, lower, rows, below),
            interpolate_log(edges, upper, rows, above))


def interpolate_log(edges, table, rows, value):
    step = edges[1] - edges[0]
    position = np.clip((np.broadcast_to(value, rows.shape) - edges[0]) / step, 0,
                       edges.size - 1.000001)
    k = np.floor(position).astype(int)
    fraction = position - k
    left = np.log(np.maximum(table[rows, k], 1e-300))
    right = np.log(np.maximum(table[rows, k + 1], 1e-300))
    result = np.exp((1 - fraction) * left + fraction * right)
    return np.where(result < 1e-290, 0.0, result)


def level_errors(main, mean, amplitudes, threshold, sigma=0.0, bounds=()):
    """Error probability of the ones and of the zeros at a threshold.

    The ones sit at mean + main and the zeros at mean - main, each spread by
    the distribution of the other terms.
    """
    main = np.atleast_1d(np.asarray(main, dtype=float))
    mean = np.broadcast_to(np.asarray(mean, dtype=float), main.shape)
    amplitudes = np.asarray(amplitudes, dtype=float).reshape(main.size, -1)
    centres, probability = distribution(amplitudes, sigma, bounds)
    ones, zeros = tails(centres, probability, threshold - mean - main, threshold - mean + main)
    return ones, zeros


def eye_height(main, amplitudes, sigma=0.0, bounds=(), ber=ASSUMPTIONS["ber"]):
    """Vertical opening at which neither level's error probability passes ber.

    The other terms spread symmetrically, so the opening is twice the main
    cursor less twice the point below which their sum falls with probability ber.
    """
    amplitudes = np.asarray(amplitudes, dtype=float).reshape(1, -1)
    centres, probability = distribution(amplitudes, sigma, bounds)
    step = centres[1] - centres[0]
    cumulative = np.cumsum(probability[0])
    logs = np.log10(np.where(cumulative < FLOOR, 1e-300, cumulative))
    limit = math.log10(ber)
    k = np.flatnonzero(logs > limit)[0]
    inner = centres[k]
    # a tail is interpolated, a lone point mass is not
    if k > 0 and logs[k - 1] > -100:
        inner = centres[k - 1] + step / 2 + (limit - logs[k - 1]) / (logs[k] - logs[k - 1]) * step
    return 2 * (main + inner)


# ==============================================================================
# Timing
# ==============================================================================

def jittered(probability, time_step, sigma=0.0, bounds=(), pairs=()):
    """Error probability against sampling time, averaged over the sampling time's spread.

    sigma: Gaussian jitter. bounds: uniform in [-b, b]. pairs: +d or -d with
    equal probability. Outside the given times the eye counts as closed.
    """
    probability = np.atleast_2d(np.asarray(probability, dtype=float))
    reach = 10 * sigma + sum(bounds) + sum(abs(pair) for pair in pairs)
    half = int(math.ceil(reach / time_step)) + 1
    offsets = np.arange(-half, half + 1) * time_step
    kernel = np.zeros(offsets.size)
    kernel[half] = 1.0
    pieces = []
    if sigma > 0:
        pieces.append(np.exp(-0.5 * (offsets / sigma) ** 2))
    for bound in bounds:
        if bound > 0:
            pieces.append(np.where(np.abs(offsets) <= bound, 1.0, 0.0))
    for pair in pairs:
        if pair != 0:
            pieces.append(split_pair(offsets, pair))
    for piece in pieces:
        kernel = np.convolve(kernel, piece / piece.sum(), mode="same")
    padded = np.pad(probability, ((0, 0), (half, half)), constant_values=1.0)
    return np.array([np.convolve(row, kernel[::-1], mode="valid") for row in padded])


def split_pair(offsets, pair):
    """+pair and -pair with equal weight, each split between the two nearest samples."""
    step = offsets[1] - offsets[0]
    weights = np.zeros(offsets.size)
    for value in (-abs(pair), abs(pair)):
        position = (value - offsets[0]) / step
        k = int(math.floor(position))
        fraction = position - k
        weights[k] += 0.5 * (1 - fraction)
        weights[min(k + 1, offsets.size - 1)] += 0.5 * fraction
    return weights


def eye_width(times, probability, ber):
    """Widest run of sampling times whose error probability stays at or below ber.

    The edges are placed by interpolating log10 of the probability.
    """
    times = np.asarray(times, dtype=float)
    logs = np.log10(np.maximum(probability, 1e-300))
    limit = math.log10(ber)
    open_ = logs <= limit
    best = 0.0
    k = 0
    while k < times.size:
        if not open_[k]:
            k += 1
            continue
        start = k
        while k < times.size and open_[k]:
            k += 1
        stop = k - 1
        left = times[start] if start == 0 else edge(times, logs, start - 1, start, limit)
        right = times[stop] if stop == times.size - 1 else edge(times, logs, stop, stop + 1, limit)
        best = max(best, right - left)
    return best


def vertical_opening(contour, thresholds, ber):
    """Widest run of thresholds at or below ber at any one sampling time (contour is thresholds x times)."""
    step = thresholds[1] - thresholds[0]
    best = 0
    for column in (contour <= ber).T:
        run = 0
        for open_ in column:
            run = run + 1 if open_ else 0
            best = max(best, run)
    return max(best - 1, 0) * step


def edge(times, logs, closed_or_open, other, limit):
    t0, t1 = times[closed_or_open], times[other]
    v0, v1 = logs[closed_or_open], logs[other]
    return t0 + (limit - v0) * (t1 - t0) / (v1 - v0)


# ==============================================================================
# Crosstalk
# ==============================================================================

def crosstalk(params, unit_interval, ladder=None):
    """Slicer-input response of the victim to one driver pulse of each neighbour.

    The ladder's S-parameters (50 ohm ports, pads included) give the port
    voltage for the incident wave I_tx Z0 / 2 that a current-mode driver
    launches into a line and its own 50 ohm front end. The victim's front
    end turns the port current into voltage by its transimpedance, behind
    its single-pole response and delay. Returns (time since the aggressor's
    launch, volts) for 'next', 'fext' and the model's own 'through'.
    """
    ladder = ladder or channel.load()
    driver, frontend = params["driver"], params["frontend"]
    rise = driver["rise_time_s"]
    step = 1e-12
    time, response = port_pulses(ladder, unit_interval, rise, step)
    victim = channel.PORTS.index("a_vic")
    sources = {"next": channel.PORTS.index("a_nb1"), "fext": channel.PORTS.index("b_nb1"),
               "through": channel.PORTS.index("b_vic")}
    shift = params["timing"]["driver_delay_s"] - rise / 2 + frontend["delay_s"]
    waves = {}
    for name, source in sources.items():
        current = driver["current_a"] / 2 * response[:, victim, source]
        slicer = frontend["transimpedance_ohm"] * single_pole(current, step,
                                                              frontend["time_constant_s"])
        waves[name] = (time + shift, slicer)
    return waves


def port_pulses(ladder, bit_time, rise_time, step, duration=12e-9, top=20e9):
    """Port voltages for a one-bit pulse of unit incident wave at each port, from the ladder's S.

    The S-parameters are taken up to top only. Above some tens of GHz the
    ladder's chained matrices lose precision and the end-B columns grow
    without bound, while the pulse's spectrum there is negligible.
    """
    count = 2 * round(duration / step / 2)
    frequency = np.fft.rfftfreq(count, step)
    centre = (bit_time + rise_time) / 2
    spectrum = bit_time * np.sinc(frequency * bit_time) * np.sinc(frequency * rise_time) \
        * np.exp(-2j * np.pi * frequency * centre)
    scattering = np.zeros((frequency.size, 6, 6), dtype=complex)
    inside = frequency <= top
    # DC is taken at 1 kHz, where the ladder's B matrix is still invertible
    scattering[inside] = channel.network(ladder, np.maximum(frequency[inside], 1e3)).s
    response = np.fft.irfft(scattering * spectrum[:, None, None], n=count, axis=0) / step
    return np.arange(count) * step, response


def single_pole(values, step, constant):
    """values through a single pole of time constant constant, sampled every step."""
    alpha = 1 - np.exp(-step / constant)
    out = np.empty_like(values)
    state = values[0]
    for index, value in enumerate(values):
        state += alpha * (value - state)
        out[index] = state
    return out


# ==============================================================================
# Statistical eye
# ==============================================================================

def cursors(function, first_after, unit_interval, count):
    """Values of a pulse response at first_after + n UI, n = -2..count-3."""
    after = np.asarray(first_after, dtype=float)[..., None] \
        + np.arange(-2, count - 2) * unit_interval
    return function(after)


def neighbours(lanes):
    """Neighbours of the interior lane of a group of lanes."""
    return min(2, max(0, int(lanes) - 1))


def sampling_times(unit_interval):
    time_step = unit_interval / TIME_POINTS_PER_UI
    return np.arange(-SAMPLING_SPAN_UI * TIME_POINTS_PER_UI,
                     SAMPLING_SPAN_UI * TIME_POINTS_PER_UI) * time_step


def data_distributions(params, codes, phase_ui, times=(0.0,), unit_interval=None):
    """Slicer input of the far data and the echo alone, noise and crosstalk off.

    For each sampling time (from the far cursor) returns the probabilities
    of the ones and of the zeros of the far bit over bins at centres plus
    offset (one offset a time, volts of sum - ref), with the exact lowest one
    and highest zero of the chains.
    """
    unit_interval = unit_interval or params["unit_interval_s"]
    times = np.atleast_1d(np.asarray(times, dtype=float))
    far = Chain.of(far_stream(params), far_offset(params, unit_interval) + times, unit_interval,
                   cursor=True)
    echo = Chain.of(echo_stream(params, codes, unit_interval),
                    local_offset(params) + phase_ui * unit_interval + times, unit_interval)
    (ones_low, ones_high), (zeros_low, zeros_high) = far.extremes()
    (echo_low, echo_high), = echo.extremes()
    far_centre = (np.minimum(ones_low, zeros_low) + np.maximum(ones_high, zeros_high)) / 2
    echo_centre = (echo_low + echo_high) / 2
    reach = np.max(np.maximum(ones_high, zeros_high) - np.minimum(ones_low, zeros_low)) / 2 \
        + np.max(echo_high - echo_low) / 2
    size = grid_size(reach, VOLTAGE_STEP)
    echo_spectrum, = echo.spectra(echo_centre, size, VOLTAGE_STEP)
    offset = params["levels"]["idle_v"] + far.zero + far_centre + echo.zero + echo_centre
    found = dict(times=times, offset=offset)
    for case, spectrum in zip(("ones", "zeros"), far.spectra(far_centre, size, VOLTAGE_STEP)):
        centres, found[case] = probabilities(spectrum * echo_spectrum, size, VOLTAGE_STEP)
    found["centres"] = centres
    base = params["levels"]["idle_v"] + far.zero + echo.zero
    found["lowest_one"] = base + ones_low + echo_low
    found["highest_zero"] = base + zeros_high + echo_high
    return found


def statistical_eye(params, unit_interval=None, ladder=None, thresholds=None,
                    supply_scales=(1.0,)):
    """Bathtub of every lane phase and the eye width of the worst.

    The sampling time runs over +/-0.75 UI about the far cursor. At each
    lane phase the replica codes are fitted at the sampling instant, and
    the end's own bits and its neighbours' bits at the same end share that
    phase. The decision level is where the echo calibration's DC trim
    leaves the slicer: the trim step nearest the mean of sum - ref at the
    sampling instant with the end transmitting and the far end idle. With
    thresholds (volts from that level), each phase also gets its BER contour
    over thresholds and sampling times. With more than one supply scale,
    the supply noise is scaled by each and one eye is returned for each.
    """
    unit_interval = unit_interval or params["unit_interval_s"]
    assumptions = params["assumptions"]
    frontend = params["frontend"]
    timing = params["timing"]
    idle = params["levels"]["idle_v"]
    count = int(math.ceil(len(params["steps"]["far_rise"]) * params["grid_step_s"]
                          / unit_interval)) + 4
    time_step = unit_interval / TIME_POINTS_PER_UI
    times = sampling_times(unit_interval)
    middle = int(np.argmin(np.abs(times)))

    # far data, split on the bit whose main cursor the instant is
    far = Chain.of(far_stream(params), far_offset(params, unit_interval) + times, unit_interval,
                   cursor=True)
    (ones_low, ones_high), (zeros_low, zeros_high) = far.extremes()
    far_ones_mean, far_zeros_mean = far.means()
    far_low, far_high = np.minimum(ones_low, zeros_low), np.maximum(ones_high, zeros_high)
    far_centre = (far_low + far_high) / 2

    # crosstalk of the neighbours, each both ways
    waves = crosstalk(params, unit_interval, ladder)
    shared = neighbours(assumptions["lanes"])

    def wave_function(name):
        time, value = waves[name]
        return lambda after: np.interp(after, time, value, left=0.0, right=0.0)

    next_function, fext_function = wave_function("next"), wave_function("fext")
    fext = cursors(fext_function, far_offset(params, unit_interval) + times, unit_interval,
                   count)

    supply = assumptions["supply_noise_vpp"] / 2
    gains = (abs(frontend["supply_gain_local"]), abs(frontend["supply_gain_far"]))
    sigma = assumptions["slicer_noise_v"]
    ber = assumptions["ber"]

    # the end's own echo at each lane phase, codes fitted at the sampling instant
    phases = np.arange(PHASES_PER_UI) / PHASES_PER_UI - 0.5
    results = []
    for phase in phases:
        codes = fit_codes(params, phase, unit_interval)
        echo = Chain.of(echo_stream(params, codes, unit_interval),
                        local_offset(params) + phase * unit_interval + times, unit_interval)
        (low, high), = echo.extremes()
        mean, = echo.means()
        target = idle + echo.zero + mean[middle]
        results.append(dict(phase=phase, codes=codes, chain=echo, low=low, high=high,
                            centre=(low + high) / 2, echo_mean=echo.zero + mean,
                            target=target, zero=float(trimmed_zero(params, target))))

    # NEXT shares the lane phase, so one table over all phases and times serves
    stride = TIME_POINTS_PER_UI // PHASES_PER_UI
    extra = TIME_POINTS_PER_UI // 2
    wide = np.arange(times[0] / time_step - extra, times[-1] / time_step + extra + 1) * time_step
    near = cursors(next_function, local_offset(params) + wide, unit_interval, count)

    # grid and the spectra that no phase changes
    largest = max(supply_scales)
    reach = (np.max(far_high - far_low) / 2 + shared * np.abs(fext).sum(axis=1).max()
             + shared * np.abs(near).sum(axis=1).max()
             + max(np.max(result["high"] - result["low"]) / 2 for result in results)
             + largest * supply * sum(gains) + 10 * sigma)
    size = grid_size(reach, VOLTAGE_STEP)
    far_spectra = far.spectra(far_centre, size, VOLTAGE_STEP)
    crossing = two_point_spectrum(fext, size, VOLTAGE_STEP) ** shared
    noises = [noise_spectrum(size, VOLTAGE_STEP, sigma, tuple(scale * supply * gain
                                                              for gain in gains))
              for scale in supply_scales]
    near_spectrum = two_point_spectrum(near, size, VOLTAGE_STEP) ** shared
    eyes = [[dict(result) for result in results] for _ in supply_scales]

    for index, result in enumerate(results):
        rows = slice(index * stride, index * stride + times.size)
        common = crossing * near_spectrum[rows] \
            * result["chain"].spectra(result["centre"], size, VOLTAGE_STEP)[0]
        offset = idle + far.zero + far_centre + result["chain"].zero + result["centre"]
        terms = dict(swing=far_ones_mean - far_zeros_mean,
                     isi=np.maximum(ones_high - ones_low, zeros_high - zeros_low),
                     echo=result["high"] - result["low"],
                     next=2 * shared * np.abs(near[rows]).sum(axis=1),
                     fext=2 * shared * np.abs(fext).sum(axis=1),
                     mean=idle + far.zero + (far_ones_mean + far_zeros_mean) / 2
                     + result["echo_mean"] - result["zero"],
                     dc=result["echo_mean"],
                     trim=np.full(times.size, result["zero"] - result["target"]))
        for eye, noise in zip(eyes, noises):
            tables = [tail_tables(*probabilities(spectrum * common * noise, size, VOLTAGE_STEP))
                      for spectrum in far_spectra]

            def errors(level):
                below = interpolate_log(tables[0][0], tables[0][1], tables[0][3], level - offset)
                above = interpolate_log(tables[1][0], tables[1][2], tables[1][3], level - offset)
                return below, above

            entry = eye[index]
            entry.pop("chain")
            entry["ones"], entry["zeros"] = errors(result["zero"])
            if thresholds is not None and eye is eyes[0]:
                entry["levels"] = [errors(result["zero"] + level) for level in thresholds]
            entry["terms"] = terms

    # sampling-time spread
    clock_bound = supply * abs(timing["clock_supply_s_per_v"])
    found = []
    for scale, eye in zip(supply_scales, eyes):
        spread = dict(sigma=assumptions["random_jitter_s"], bounds=(scale * clock_bound,),
                      pairs=(timing["duty_cycle_error_s"] / 2,))
        for result in eye:
            ones = jittered(result["ones"], time_step, **spread)[0]
            zeros = jittered(result["zeros"], time_step, **spread)[0]
            result["bathtub"] = np.maximum(ones, zeros)
            result["width"] = eye_width(times, result["bathtub"], ber) / unit_interval
            if "levels" in result:
                levels = result.pop("levels")
                ones = jittered(np.array([pair[0] for pair in levels]), time_step, **spread)
                zeros = jittered(np.array([pair[1] for pair in levels]), time_step, **spread)
                result["contour"] = np.maximum(ones, zeros)
                result["height"] = vertical_opening(result["contour"], thresholds, ber)
        worst = min(eye, key=lambda result: result["width"])
        found.append(dict(times=times, unit_interval=unit_interval, results=eye, worst=worst,
                          bounds=tuple(scale * supply * gain for gain in gains),
                          clock_bound=scale * clock_bound, waves=waves))
    return found[0] if len(found) == 1 else found


# ==============================================================================
# Figures
# ==============================================================================

def report(params, ladder=None):
    """Figures of the eye and of the parameters behind it, for the bench to print."""
    ladder = ladder or channel.load()
    assumptions = params["assumptions"]
    unit_interval = params["unit_interval_s"]
    thresholds = np.arange(-250, 251) * 1e-3
    eye, without_supply = statistical_eye(params, unit_interval, ladder=ladder,
                                          thresholds=thresholds, supply_scales=(1.0, 0.0))
    fast = statistical_eye(params, 0.8 * unit_interval, ladder=ladder)
    no_echo = statistical_eye(without_echo(params), unit_interval, ladder=ladder)
    worst = eye["worst"]
    centre = int(np.argmin(worst["bathtub"]))
    terms = {name: float(values[centre]) for name, values in worst["terms"].items()}

    # model through path against the far step measured on transistors
    far = far_stream(params)
    measured = float(far.pulse(far_offset(params, unit_interval), unit_interval))
    time, through = eye["waves"]["through"]
    modelled = float(np.interp(far_offset(params, unit_interval), time, through)) * 2

    steps = params["steps"]
    timing, frontend, slicer = params["timing"], params["frontend"], params["slicer"]
    figures = {
        "eye_width_ui":              worst["width"],
        "eye_width_2g_ui":           fast["worst"]["width"],
        "rate_gbps":                 1e-9 / unit_interval,
        "rate_2g_gbps":              1e-9 / fast["unit_interval"],
        "lanes":                     assumptions["lanes"],
        "neighbours":                neighbours(assumptions["lanes"]),
        "ber_log10":                 math.log10(assumptions["ber"]),
        "supply_noise_mvpp":         1e3 * assumptions["supply_noise_vpp"],
        "random_jitter_ps":          1e12 * assumptions["random_jitter_s"],
        "slicer_noise_mv":           1e3 * assumptions["slicer_noise_v"],
        "best_ber_log10":            math.log10(max(float(np.min(worst["bathtub"])), 1e-300)),
        "best_ber_2g_log10":         math.log10(max(float(np.min(fast["worst"]["bathtub"])),
                                                    1e-300)),
        "eye_width_no_supply_ui":    without_supply["worst"]["width"],
        "eye_width_no_echo_ui":      no_echo["worst"]["width"],
        "eye_height_mv":             1e3 * min(result["height"] for result in eye["results"]),
        "eye_height_lane_phase_mv":  1e3 * next(result["height"] for result in eye["results"]
                                                if result["phase"] == 0.0),
        "worst_phase_ui":            worst["phase"],
        **{f"{tap}_code":            worst["codes"][tap] for tap in TAPS},
        "swing_mv":                  1e3 * terms["swing"],
        "isi_mv":                    1e3 * terms["isi"],
        "echo_residual_mv":          1e3 * terms["echo"],
        "next_mv":                   1e3 * terms["next"],
        "fext_mv":                   1e3 * terms["fext"],
        "supply_mv":                 2e3 * sum(eye["bounds"]),
        "eye_mean_mv":               1e3 * terms["mean"],
        "echo_dc_mv":                1e3 * terms["dc"],
        "trim_error_mv":             1e3 * terms["trim"],
        "clock_supply_jitter_ps":    2e12 * eye["clock_bound"],
        "driver_delay_ps":           1e12 * timing["driver_delay_s"],
        "wire_delay_ps":             1e12 * timing["wire_delay_s"],
        "clock_buffer_delay_ps":     1e12 * timing["clock_buffer_delay_s"],
        "duty_cycle_error_ps":       1e12 * timing["duty_cycle_error_s"],
        "clock_supply_ps_per_mv":    1e9 * timing["clock_supply_s_per_v"],
        **{f"replica_{name[:-len('_skew_s')]}_skew_ps": 1e12 * value
           for name, value in params["replica"].items()
           if name.endswith("_skew_s") and is_number(value)},
        **{f"base_{tap}_code":       params["codes"]["base"][tap] for tap in TAPS},
        "echo_step_mv":              1e3 * float(steps["echo_rise"][-1]),
        **{f"{tap}_tap_step_mv":     1e3 * float(steps[f"{tap}_rise"][-1]) for tap in TAPS},
        "far_step_mv":               1e3 * float(steps["far_rise"][-1]),
        "far_cursor_mv":             1e3 * measured,
        "far_cursor_ladder_mv":      1e3 * modelled,
        "driver_current_ma":         1e3 * params["driver"]["current_a"],
        "driver_rise_ps":            1e12 * params["driver"]["rise_time_s"],
        "input_resistance_ohm":      frontend["input_resistance_ohm"],
        "transimpedance_ohm":        frontend["transimpedance_ohm"],
        "frontend_delay_ps":         1e12 * frontend["delay_s"],
        "frontend_time_constant_ps": 1e12 * frontend["time_constant_s"],
        "supply_gain_local":         frontend["supply_gain_local"],
        "supply_gain_far":           frontend["supply_gain_far"],
        "slicer_threshold_step_mv":  1e3 * slicer["threshold_step_v"],
        "slicer_trim_step_mv":       1e3 * slicer["trim_step_v"],
        "slicer_offset_mv":          1e3 * slicer["offset_v"]["even"],
        "slicer_offset_odd_mv":      1e3 * slicer["offset_v"]["odd"],
        "idle_level_mv":             1e3 * params["levels"]["idle_v"],
    }
    return figures
