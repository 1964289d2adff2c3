# ==============================================================================
# model.py                 statistical eye of the lane from step responses
# ==============================================================================
"""Statistical eye of one winbidi end, built from step responses on transistors.

The slicer input (sum - ref) is the idle level plus three parts that add:
the far end's data, the residual of the end's own echo after the replica,
and the crosstalk of the two neighbours, each transmitting both ways. Every
part is a sum of pulse responses p(t) = s(t) - s(t - T) of its bits. The
eye at a sampling time is the distribution of that sum over random bits,
widened by the supply droop of both dies (bounded) and by slicer noise
(Gaussian), and its bathtub is widened in time by random jitter, the duty
cycle error and the supply's pull on the clock buffer.
"""

import copy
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

CODE_RANGES     = {"gain": (0, 31), "post": (-8, 7)}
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


class ModelError(Exception):
    pass


# ==============================================================================
# Parameter file
# ==============================================================================

STEP_NAMES = ("echo_rise", "echo_fall", "main_rise", "main_fall", "post_rise", "post_fall",
              "far_rise", "far_fall")
NUMBERS = {
    "unit_interval_s":             "positive",
    "grid_step_s":                 "positive",
    "levels.idle_v":               "any",
    "levels.echo_zero_v":          "any",
    "levels.main_zero_v":          "any",
    "levels.post_zero_v":          "any",
    "levels.far_zero_v":           "any",
    "timing.driver_delay_s":       "positive",
    "timing.echo_delay_s":         "positive",
    "timing.wire_delay_s":         "positive",
    "timing.clock_buffer_delay_s": "positive",
    "timing.duty_cycle_error_s":   "any",
    "timing.clock_supply_s_per_v": "any",
    "replica.fixed_main_codes":    "positive",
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
    "assumptions.supply_noise_vpp": "positive",
    "assumptions.random_jitter_s": "positive",
    "assumptions.slicer_noise_v":  "positive",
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

    for key, kind in NUMBERS.items():
        value = lookup(table, key, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or (kind == "positive" and not value > 0):
            raise ModelError(f"{where}: {key} must be a {'positive ' if kind == 'positive' else ''}"
                             f"finite number, not {value!r}")

    steps = {}
    for name in STEP_NAMES:
        values = lookup(table, f"steps.{name}", where)
        if not isinstance(values, list) or len(values) < 2 or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) for value in values):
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


# ==============================================================================
# Step and pulse responses
# ==============================================================================

class Step:
    """Step response against the time since its transition, 0 before and held after its grid."""

    def __init__(self, values, grid_step, delay=0.0, scale=1.0):
        self.values = np.asarray(values, dtype=float) * scale
        self.grid = np.arange(self.values.size) * grid_step
        self.delay = delay

    def __call__(self, after):
        return np.interp(np.asarray(after, dtype=float) - self.delay, self.grid, self.values,
                         left=0.0, right=self.values[-1])

    @property
    def tail(self):
        return float(self.values[-1])

    @property
    def span(self):
        return float(self.grid[-1] + self.delay)

    def __add__(self, other):
        return Sum(self, other)


class Sum:
    def __init__(self, *parts):
        self.parts = parts

    def __call__(self, after):
        return sum(part(after) for part in self.parts)

    @property
    def tail(self):
        return sum(part.tail for part in self.parts)

    @property
    def span(self):
        return max(part.span for part in self.parts)

    def __add__(self, other):
        return Sum(self, other)


class Stream:
    """One bit stream's contribution: rising and falling steps and its all-zero level."""

    def __init__(self, rise, fall, zero):
        self.rise, self.fall, self.zero = rise, fall, zero

    def pulse(self, after, unit_interval):
        """Pulse of one bit from the mean of the rising and the negated falling step."""
        def step(time):
            return (self.rise(time) - self.fall(time)) / 2
        return step(after) - step(after - unit_interval)


def echo_stream(params, gain, post, unit_interval):
    """Echo less the replica at the given codes."""
    steps, grid = params["steps"], params["grid_step_s"]
    replica = params["replica"]
    # the post tap follows the previous bit, one UI of the measured rate late
    post_shift = unit_interval - replica["measured_unit_interval_s"]
    main_codes = replica["fixed_main_codes"] + gain
    parts = {}
    for edge in ("rise", "fall"):
        parts[edge] = (Step(steps[f"echo_{edge}"], grid)
                       + Step(steps[f"main_{edge}"], grid, 0.0, main_codes)
                       + Step(steps[f"post_{edge}"], grid, post_shift, post))
    levels = params["levels"]
    zero = levels["echo_zero_v"] + main_codes * levels["main_zero_v"] + post * levels["post_zero_v"]
    return Stream(parts["rise"], parts["fall"], zero)


def far_stream(params):
    steps, grid = params["steps"], params["grid_step_s"]
    return Stream(Step(steps["far_rise"], grid), Step(steps["far_fall"], grid),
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


# ==============================================================================
# Slicer inputs in time
# ==============================================================================

def superpose(stream, bits, first_after, unit_interval):
    """Stream's value at instants k, with bit j seen at first_after + (k - j) UI.

    Each value is the settled level of the newest bit less what each recent
    transition has still to travel, so that unequal rising and falling
    levels do not accumulate. Bits before the first hold the first.
    """
    bits = np.asarray(bits, dtype=int)
    count = bits.size
    ahead = max(0, int(math.floor(first_after / unit_interval)) + 1)
    memory = int(math.ceil(stream.rise.span / unit_interval)) + 2
    backs = np.arange(-ahead, memory + 1)
    index = np.arange(count)[:, None] - backs[None, :]
    held = bits[np.clip(index, 0, count - 1)]
    previous = bits[np.clip(index - 1, 0, count - 1)]
    after = first_after + backs[None, :] * unit_interval
    change = held - previous
    remaining = np.where(change > 0, stream.rise.tail - stream.rise(after), 0.0) \
        + np.where(change < 0, stream.fall.tail - stream.fall(after), 0.0)
    newest = held[:, 0]
    settled = stream.zero + np.where(newest == 1, stream.rise.tail, 0.0)
    return settled - remaining.sum(axis=1)


def check_codes(codes):
    for name, (low, high) in CODE_RANGES.items():
        value = codes.get(name) if isinstance(codes, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                or not low <= value <= high:
            raise ModelError(f"code {name} must be a whole number from {low} to {high}, "
                             f"not {value!r}")


def check_bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{name} must be a non-empty 1-D array of 0 and 1")
    return bits.astype(int)


def slicer_inputs(params, codes, local_bits, far_bits, phase_ui=0.0):
    """sum - ref in volts at the end's sampling instants k = 0..n-1.

    At phase_ui 0 the transition into local bit k sits on instant k. A
    positive phase_ui moves the instants later against the end's own bits,
    while far_bits[k] keeps its main cursor on instant k, as the far end's
    forwarded clock places the instants. Either stream may be None for an
    idle end, and the level of an enabled end is included.
    """
    check_codes(codes)
    if not -0.5 <= phase_ui <= 0.5:
        raise ModelError(f"phase_ui must lie in [-0.5, 0.5], not {phase_ui}")
    given = {name: check_bits(bits, name) for name, bits in
             (("local_bits", local_bits), ("far_bits", far_bits)) if bits is not None}
    if not given:
        raise ModelError("local_bits and far_bits are both None, so the length is unknown")
    lengths = {bits.size for bits in given.values()}
    if len(lengths) != 1:
        raise ModelError(f"local_bits and far_bits differ in length ({sorted(lengths)})")

    unit_interval = params["unit_interval_s"]
    values = np.full(lengths.pop(), params["levels"]["idle_v"])
    if "local_bits" in given:
        stream = echo_stream(params, codes["gain"], codes["post"], unit_interval)
        values += superpose(stream, given["local_bits"],
                            local_offset(params) + phase_ui * unit_interval, unit_interval)
    if "far_bits" in given:
        values += superpose(far_stream(params), given["far_bits"],
                            far_offset(params, unit_interval), unit_interval)
    return values


def decision_level(params, slicer, trim, threshold):
    if slicer not in ("even", "odd"):
        raise ModelError(f"slicer must be 'even' or 'odd', not {slicer!r}")
    for name, value, (low, high) in (("trim", trim, TRIM_RANGE),
                                     ("threshold", threshold, THRESHOLD_RANGE)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                or not low <= value <= high:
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


def fit_codes(params, phase, unit_interval):
    """Gain and post codes with the smallest data-dependent echo at the sampling instant.

    Like the logic's correlation search, the rule ignores the DC level,
    which no replica code can tell from the far data.
    """
    offset = local_offset(params) + phase * unit_interval
    count = int(math.ceil(len(params["steps"]["echo_rise"]) * params["grid_step_s"]
                          / unit_interval)) + 4
    parts = []
    for gain, post in ((0, 0), (1, 0), (0, 1)):
        stream = echo_stream(params, gain, post, unit_interval)
        parts.append(cursors(lambda after: stream.pulse(after, unit_interval), offset,
                             unit_interval, count))
    base, per_gain, per_post = parts[0], parts[1] - parts[0], parts[2] - parts[0]
    gains = np.arange(32)[:, None, None]
    posts = np.arange(-8, 8)[None, :, None]
    spread = np.abs(base + gains * per_gain + posts * per_post).sum(axis=2)
    gain, post = np.unravel_index(np.argmin(spread), spread.shape)
    return {"gain": int(gain), "post": int(post) - 8}


def statistical_eye(params, unit_interval=None, ladder=None, thresholds=None):
    """Bathtub of every lane phase and the eye width of the worst.

    The sampling time runs over +/-0.75 UI about the far cursor. At each
    lane phase the replica codes are fitted at the sampling instant, and
    the end's own bits and its neighbours' bits at the same end share that
    phase. The threshold is the idle level, where the offset calibration
    leaves the slicer. With thresholds (volts from the idle level), each
    phase also gets its BER contour over thresholds and sampling times.
    """
    unit_interval = unit_interval or params["unit_interval_s"]
    assumptions = params["assumptions"]
    frontend = params["frontend"]
    timing = params["timing"]
    count = int(math.ceil(len(params["steps"]["far_rise"]) * params["grid_step_s"]
                          / unit_interval)) + 4
    time_step = unit_interval / TIME_POINTS_PER_UI
    times = np.arange(-SAMPLING_SPAN_UI * TIME_POINTS_PER_UI,
                      SAMPLING_SPAN_UI * TIME_POINTS_PER_UI) * time_step

    # far data: main cursor, its other cursors and its mean
    far = far_stream(params)
    far_cursors = cursors(lambda after: far.pulse(after, unit_interval),
                          far_offset(params, unit_interval) + times, unit_interval, count)
    main = far_cursors[:, 2] / 2
    far_mean = far.zero + far_cursors.sum(axis=1) / 2
    far_isi = np.delete(far_cursors, 2, axis=1) / 2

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
    bounds = (supply * abs(frontend["supply_gain_local"]),
              supply * abs(frontend["supply_gain_far"]))
    sigma = assumptions["slicer_noise_v"]
    ber = assumptions["ber"]
    threshold = 0.0

    # the end's own echo at each lane phase, codes fitted at the sampling instant
    phases = np.arange(PHASES_PER_UI) / PHASES_PER_UI - 0.5
    results = []
    for phase in phases:
        codes = fit_codes(params, phase, unit_interval)
        echo = echo_stream(params, codes["gain"], codes["post"], unit_interval)
        offset = local_offset(params) + phase * unit_interval + times
        echo_cursors = cursors(lambda after: echo.pulse(after, unit_interval), offset,
                               unit_interval, count) / 2
        results.append(dict(phase=phase, codes=codes, echo=echo_cursors,
                            mean=far_mean + echo.zero + echo_cursors.sum(axis=1)))

    # NEXT shares the lane phase, so one table over all phases and times serves
    stride = TIME_POINTS_PER_UI // PHASES_PER_UI
    extra = TIME_POINTS_PER_UI // 2
    wide = np.arange(times[0] / time_step - extra, times[-1] / time_step + extra + 1) * time_step
    near = cursors(next_function, local_offset(params) + wide, unit_interval, count)

    # grid and the spectra that no phase changes
    reach = (np.abs(far_isi).sum(axis=1).max() + shared * np.abs(fext).sum(axis=1).max()
             + shared * np.abs(near).sum(axis=1).max()
             + max(np.abs(result["echo"]).sum(axis=1).max() for result in results)
             + sum(bounds) + 10 * sigma)
    size = grid_size(reach, VOLTAGE_STEP)
    fixed = two_point_spectrum(far_isi, size, VOLTAGE_STEP) \
        * two_point_spectrum(fext, size, VOLTAGE_STEP) ** shared \
        * noise_spectrum(size, VOLTAGE_STEP, sigma, bounds)
    near_spectrum = two_point_spectrum(near, size, VOLTAGE_STEP) ** shared

    for index, result in enumerate(results):
        rows = slice(index * stride, index * stride + times.size)
        spectrum = fixed * near_spectrum[rows] * two_point_spectrum(result["echo"], size,
                                                                    VOLTAGE_STEP)
        tables = tail_tables(*probabilities(spectrum, size, VOLTAGE_STEP))
        result["ones"], result["zeros"] = tails_of(tables, threshold - result["mean"] - main,
                                                   threshold - result["mean"] + main)
        if thresholds is not None:
            result["levels"] = [tails_of(tables, level - result["mean"] - main,
                                         level - result["mean"] + main) for level in thresholds]
        result["terms"] = dict(swing=2 * main, isi=2 * np.abs(far_isi).sum(axis=1),
                               echo=2 * np.abs(result["echo"]).sum(axis=1),
                               next=2 * shared * np.abs(near[rows]).sum(axis=1),
                               fext=2 * shared * np.abs(fext).sum(axis=1),
                               mean=result["mean"])

    # sampling-time spread
    clock_bound = supply * abs(timing["clock_supply_s_per_v"])
    spread = dict(sigma=assumptions["random_jitter_s"], bounds=(clock_bound,),
                  pairs=(timing["duty_cycle_error_s"] / 2,))
    for result in results:
        ones = jittered(result["ones"], time_step, **spread)[0]
        zeros = jittered(result["zeros"], time_step, **spread)[0]
        result["bathtub"] = np.maximum(ones, zeros)
        result["width"] = eye_width(times, result["bathtub"], ber) / unit_interval
        if thresholds is not None:
            levels = result.pop("levels")
            ones = jittered(np.array([pair[0] for pair in levels]), time_step, **spread)
            zeros = jittered(np.array([pair[1] for pair in levels]), time_step, **spread)
            result["contour"] = np.maximum(ones, zeros)
            result["height"] = vertical_opening(result["contour"], thresholds, ber)
    worst = min(results, key=lambda result: result["width"])
    return dict(times=times, unit_interval=unit_interval, results=results, worst=worst,
                bounds=bounds, clock_bound=clock_bound, waves=waves)


# ==============================================================================
# Figures
# ==============================================================================

def report(params, ladder=None):
    """Figures of the eye and of the parameters behind it, for the bench to print."""
    ladder = ladder or channel.load()
    assumptions = params["assumptions"]
    unit_interval = params["unit_interval_s"]
    thresholds = np.arange(-250, 251) * 1e-3
    eye = statistical_eye(params, unit_interval, ladder=ladder, thresholds=thresholds)
    fast = statistical_eye(params, 0.8 * unit_interval, ladder=ladder)
    quiet = copy.deepcopy(params)
    quiet["assumptions"]["supply_noise_vpp"] = 0.0
    without_supply = statistical_eye(quiet, unit_interval, ladder=ladder)
    worst = eye["worst"]
    centre = int(np.argmin(worst["bathtub"]))
    terms = {name: float(values[centre]) for name, values in worst["terms"].items()}

    # model through path against the far step measured on transistors
    far = far_stream(params)
    measured = far.pulse(far_offset(params, unit_interval), unit_interval)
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
        "eye_height_mv":             1e3 * min(result["height"] for result in eye["results"]),
        "eye_height_lane_phase_mv":  1e3 * next(result["height"] for result in eye["results"]
                                                if result["phase"] == 0.0),
        "worst_phase_ui":            worst["phase"],
        "gain_code":                 worst["codes"]["gain"],
        "post_code":                 worst["codes"]["post"],
        "swing_mv":                  1e3 * terms["swing"],
        "isi_mv":                    1e3 * terms["isi"],
        "echo_residual_mv":          1e3 * terms["echo"],
        "next_mv":                   1e3 * terms["next"],
        "fext_mv":                   1e3 * terms["fext"],
        "supply_mv":                 2e3 * sum(eye["bounds"]),
        "eye_mean_mv":               1e3 * terms["mean"],
        "clock_supply_jitter_ps":    2e12 * eye["clock_bound"],
        "driver_delay_ps":           1e12 * timing["driver_delay_s"],
        "wire_delay_ps":             1e12 * timing["wire_delay_s"],
        "clock_buffer_delay_ps":     1e12 * timing["clock_buffer_delay_s"],
        "duty_cycle_error_ps":       1e12 * timing["duty_cycle_error_s"],
        "clock_supply_ps_per_mv":    1e9 * timing["clock_supply_s_per_v"],
        "replica_main_skew_ps":      1e12 * params["replica"]["main_skew_s"],
        "replica_post_skew_ps":      1e12 * params["replica"]["post_skew_s"],
        "echo_step_mv":              1e3 * float(steps["echo_rise"][-1]),
        "main_tap_step_mv":          1e3 * float(steps["main_rise"][-1]),
        "post_tap_step_mv":          1e3 * float(steps["post_rise"][-1]),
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
        "idle_level_mv":             1e3 * params["levels"]["idle_v"],
    }
    return figures
