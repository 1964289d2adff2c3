# ==============================================================================
# measure.py               lane waveform measurements
# ==============================================================================

import numpy as np


class WaveformError(ValueError):
    pass


# ==============================================================================
# Waveform file
# ==============================================================================

def read_waveforms(path, names, min_rows=2, scale="time"):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into arrays.

    Returns a dict of the scale (time, or frequency for an ac sweep of real
    vectors) and the named vectors.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveforms ({error.strerror})") from None
    numbers = [number for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbers:
        raise WaveformError(f"{path}: empty waveform file")

    header, numbers = lines[numbers[0] - 1].split(), numbers[1:]
    if header[0] != scale:
        raise WaveformError(f"{path}: first vector is {header[0]!r}, not {scale!r}")
    wanted = [scale] + [name for name in names if name != scale]
    for name in wanted:
        if header.count(name) != 1:
            found = "missing from" if name not in header else "repeated in"
            raise WaveformError(f"{path}: vector {name!r} is {found} the header")
    if len(numbers) < min_rows:
        raise WaveformError(f"{path}: {len(numbers)} rows, at least {min_rows} expected "
                            "(truncated run)")

    table = _table(path, lines, numbers, len(header))
    columns = {name: table[:, header.index(name)] for name in wanted}
    for name, column in columns.items():
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            number = numbers[bad[0]]
            raise WaveformError(f"{path}:{number}: vector {name!r} is {column[bad[0]]}")
    step = np.diff(columns[scale])
    if np.any(step <= 0):
        number = numbers[np.flatnonzero(step <= 0)[0] + 1]
        raise WaveformError(f"{path}:{number}: {scale} is not strictly increasing")
    return columns


def _table(path, lines, numbers, width):
    # numpy's own parser is tried first because it is many times faster on a
    # long lane run. Only a table that it rejects is scanned row by row.
    try:
        table = np.loadtxt([lines[number - 1] for number in numbers], ndmin=2)
        if table.shape[1] == width:
            return table
    except ValueError:
        pass

    for number in numbers:
        row = lines[number - 1].split()
        if len(row) != width:
            raise WaveformError(f"{path}:{number}: {len(row)} values for {width} vectors")
        for token in row:
            try:
                float(token)
            except ValueError:
                raise WaveformError(f"{path}:{number}: {token!r} is not a number") from None
    raise WaveformError(f"{path}: unreadable table")


# ==============================================================================
# Timing and sampling
# ==============================================================================

def crossings(time, value, level, edge):
    """Times at which value crosses level on the given edge ('rise' or 'fall')."""
    time, value = _trace(time, value)
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Linear interpolation of value at the given instants."""
    time, value = _trace(time, value)
    instants = np.asarray(instants, dtype=float)
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        raise WaveformError(f"sampling instant {instants[outside][0]:.6g} s is outside "
                            f"the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(instants, time, value)


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError(f"time and value must be equal 1-D arrays of at least two "
                            f"points, got {time.shape} and {value.shape}")
    return time, value


# ==============================================================================
# Bits
# ==============================================================================

def decide(values, level):
    """Slicer decisions, 1 above level and 0 otherwise."""
    return (np.asarray(values, dtype=float) > level).astype(np.uint8)


def compare(sent, received, max_lag, min_bits=127):
    """Align received[k] with sent[k - lag], 0 <= lag <= max_lag.

    Returns (bits compared, errors, lag).
    """
    sent, received = _bits(sent), _bits(received)
    if max_lag < 0:
        raise ValueError(f"max_lag must not be negative, got {max_lag}")
    stop = min(len(sent), len(received))
    if stop - max_lag < min_bits:
        raise ValueError(f"only {max(stop - max_lag, 0)} bits are common to every lag, "
                         f"at least {min_bits} needed")

    # Every lag is scored on the same received bits so that error counts
    # compare fairly. Fewest errors wins, which a complemented stream can't
    # fake as it can a correlation peak.
    errors = [_errors(sent, received, lag, max_lag, stop)[1] for lag in range(max_lag + 1)]
    lag = int(np.argmin(errors))
    tied = [other for other in range(max_lag + 1) if errors[other] == errors[lag]]
    if len(tied) > 1:
        raise ValueError(f"lags {tied} match equally well ({errors[lag]} errors)")

    count, wrong = _errors(sent, received, lag, lag, min(len(received), len(sent) + lag))
    return count, wrong, lag


def _errors(sent, received, lag, start, stop):
    mismatch = received[start:stop] != sent[start - lag:stop - lag]
    return mismatch.size, int(np.count_nonzero(mismatch))


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bit streams must be 1-D arrays of 0 and 1")
    return bits.astype(np.uint8)


# ==============================================================================
# Eye and echo
# ==============================================================================

def eye_height(values, bits):
    """Lowest one less highest zero at the sampling instants (negative if closed)."""
    ones, zeros = _classes(values, bits)
    return float(ones.min() - zeros.max())


def received_swing(values, bits):
    """Mean of the ones less mean of the zeros."""
    ones, zeros = _classes(values, bits)
    return float(ones.mean() - zeros.mean())


def _classes(values, bits):
    values = np.asarray(values, dtype=float)
    bits = _bits(bits)
    if values.shape != bits.shape:
        raise ValueError(f"{values.size} values for {bits.size} bits")
    if bits.all() or not bits.any():
        raise ValueError("values must hold both ones and zeros")
    return values[bits == 1], values[bits == 0]


def residual_echo_pct(values, baseline, swing, min_samples=1):
    """Largest deviation from baseline in percent of the received swing."""
    values = np.asarray(values, dtype=float)
    if not swing > 0:
        raise ValueError(f"received swing must be positive, got {swing}")
    if values.size < max(min_samples, 1):
        raise ValueError(f"{values.size} samples in the echo window, at least "
                         f"{max(min_samples, 1)} needed")
    return float(100.0 * np.max(np.abs(values - baseline)) / swing)


def level_shift(values, baseline):
    """Mean of the values less the baseline, as sum - ref moves once an end transmits."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no samples to take a level from")
    return float(np.mean(values) - baseline)


def worst(figures, sense):
    """(name, value) of the smallest ('min') or largest ('max') figure."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', got {sense!r}")
    if not figures:
        raise ValueError("no figures to choose from")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"figure {name!r} is {value}")

    pick = min if sense == "min" else max
    return pick(figures.items(), key=lambda item: item[1])


# ==============================================================================
# Enable edges and reading windows
# ==============================================================================

def enable_edges(time, value, vdd):
    """Rising and falling crossings of a CMOS enable at half supply, and its level at the start."""
    time, value = _trace(time, value)
    rise = crossings(time, value, vdd / 2, "rise")
    fall = crossings(time, value, vdd / 2, "fall")
    return dict(rise=rise, fall=fall, all=np.sort(np.concatenate((rise, fall))),
                initial=bool(value[0] >= vdd / 2))


def level_at(edges, instants):
    """Whether the enable of enable_edges is high at each instant."""
    instants = np.asarray(instants, dtype=float)
    rises = np.searchsorted(edges["rise"], instants, side="right")
    falls = np.searchsorted(edges["fall"], instants, side="right")
    return (rises - falls + int(edges["initial"])) > 0


def clear_of(instants, main, late, unit_interval, settle_ui=6, chain_settle_ui=2):
    """Instants clear of every enable change.

    A change spans from one UI ahead of its en_main edge (en_next leads it)
    to settle_ui UI after that edge, and to chain_settle_ui UI after the
    en_late4 edge that ends it, whichever is later.
    """
    instants = np.asarray(instants, dtype=float)
    clear = np.ones(instants.shape, dtype=bool)
    for edge in np.asarray(main, dtype=float):
        clear &= ~((instants >= edge - unit_interval)
                   & (instants < edge + settle_ui * unit_interval))
    for edge in np.asarray(late, dtype=float):
        clear &= ~((instants >= edge - unit_interval)
                   & (instants < edge + chain_settle_ui * unit_interval))
    return clear


def chain_delay(main, late):
    """Median time from each en_main edge to the next en_late4 edge."""
    main, late = np.asarray(main, dtype=float), np.asarray(late, dtype=float)
    delays = [late[late > edge][0] - edge for edge in main if np.any(late > edge)]
    if not delays:
        raise ValueError("en_late4 never follows en_main")
    return float(np.median(delays))


# ==============================================================================
# Energy
# ==============================================================================

def energy_pj_per_bit(time, supply_currents, supply_voltages, start, stop,
                      bits_per_second):
    """Mean supply power from start to stop over the bit rate, in pJ/b.

    A current drawn from its supply counts as positive, which is the
    negative of ngspice's i(vsource) for a supply source.
    """
    time = np.asarray(time, dtype=float)
    if len(supply_currents) != len(supply_voltages) or len(supply_currents) == 0:
        raise ValueError("one voltage is needed for each supply current")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s is not inside "
                            f"the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    if not bits_per_second > 0:
        raise ValueError(f"bit rate must be positive, got {bits_per_second}")

    power = sum(np.asarray(current, dtype=float) * np.asarray(voltage, dtype=float)
                for current, voltage in zip(supply_currents, supply_voltages))
    power = np.broadcast_to(power, time.shape)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    window = np.interp(grid, time, power)
    energy = np.sum(np.diff(grid) * (window[1:] + window[:-1]) / 2)
    return float(energy / (stop - start) / bits_per_second * 1e12)


# ==============================================================================
# Filters
# ==============================================================================

def single_pole(values, step, constant):
    """values through a single pole of time constant constant, sampled every step."""
    values = np.asarray(values, dtype=float)
    if not constant > 0 or not step > 0:
        raise ValueError(f"time constant and step must be positive, got {constant} and {step}")
    alpha = 1 - np.exp(-step / constant)
    out = np.empty_like(values)
    state = values[0] if values.size else 0.0
    for index, value in enumerate(values):
        state += alpha * (value - state)
        out[index] = state
    return out
