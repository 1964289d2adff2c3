# ==============================================================================
# test_model.py            statistical eye and slicer-input model
# ==============================================================================

import itertools
import json
import pathlib

import numpy as np
import pytest

from winbidi import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests/cases/model_typical.json"
UI = 625e-12
GRID = 5e-12
Q_1E12 = 7.034


def ramp(size, start, stop, final):
    """Step of final volts rising linearly from start to stop seconds."""
    time = np.arange(size) * GRID
    return list(np.clip((time - start) / (stop - start), 0, 1) * final)


def negated(values):
    return [-value for value in values]


def synthetic(size=400):
    """Parameters with straight-line steps whose answers are known by hand."""
    zeros = [0.0] * size
    far = ramp(size, 450e-12, 550e-12, 0.2)
    echo = ramp(size, 100e-12, 200e-12, 0.1)
    steps = {"echo_rise": echo, "echo_fall": negated(echo), "far_rise": far,
             "far_fall": negated(far)}
    for tap in model.TAPS:
        steps[f"{tap}_rise"] = steps[f"{tap}_fall"] = zeros
    return {
        "unit_interval_s": UI,
        "grid_step_s": GRID,
        "codes": {"base": dict.fromkeys(model.TAPS, 0)},
        "taps": {tap: {"lag_ui": model.TAP_LAGS[tap], "range": list(model.CODE_RANGES[tap])}
                 for tap in model.TAPS},
        "steps": steps,
        "levels": {"idle_v": 0.005, "echo_zero_v": -0.05, "far_zero_v": -0.1,
                   **{f"{tap}_zero_v": 0.0 for tap in model.TAPS}},
        "timing": {"driver_delay_s": 100e-12, "echo_delay_s": 150e-12, "wire_delay_s": 300e-12,
                   "clock_buffer_delay_s": 50e-12, "duty_cycle_error_s": 0.0,
                   "clock_supply_s_per_v": 0.0},
        "replica": {"measured_unit_interval_s": UI, "main_skew_s": 0.0},
        "frontend": {"transimpedance_ohm": 400.0, "input_resistance_ohm": 50.0, "delay_s": 30e-12,
                     "time_constant_s": 100e-12, "supply_gain_local": 0.1, "supply_gain_far": 0.1},
        "driver": {"current_a": 1e-3, "rise_time_s": 60e-12},
        "slicer": {"threshold_step_v": 3.5e-3, "trim_step_v": 3.0e-3,
                   "offset_v": {"even": 2e-3, "odd": -1e-3}},
        "assumptions": dict(model.ASSUMPTIONS),
    }


def quiet(raw):
    """No crosstalk and no noise of any kind."""
    raw["assumptions"].update(lanes=1, supply_noise_vpp=0.0, random_jitter_s=0.0,
                              slicer_noise_v=0.0)
    return raw


CODES = dict.fromkeys(model.TAPS, 0)


# ------------------------------------------------------------------------------
# Eye height and noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("main, isi", [(0.1, 0.03), (0.1, -0.03), (0.07, 0.02)])
def test_one_isi_tap_closes_the_eye_by_twice_the_tap(main, isi):
    assert model.eye_height(main, [isi]) == pytest.approx(2 * (main - abs(isi)), abs=1e-6)


def test_isi_taps_add_in_either_order():
    assert model.eye_height(0.1, [0.03, 0.01]) == pytest.approx(0.12, abs=1e-6)
    assert model.eye_height(0.1, [0.01, 0.03]) == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("sigma", [2e-3, 5e-3])
def test_gaussian_noise_shrinks_the_eye_by_7_sigma_each_side(sigma):
    height = model.eye_height(0.1, [0.0], sigma=sigma)
    assert height == pytest.approx(0.2 - 2 * Q_1E12 * sigma, abs=1e-4)


def test_bounded_noise_shrinks_the_eye_by_its_bound_each_side():
    height = model.eye_height(0.1, [0.0], bounds=(0.01,))
    assert height == pytest.approx(0.18, abs=0.5e-3)


def test_level_errors_of_a_closed_and_an_open_eye():
    ones, zeros = model.level_errors([0.05, 0.01], 0.0, [[0.03], [0.03]], 0.0)
    assert ones[0] == 0.0 and zeros[0] == 0.0
    assert ones[1] == pytest.approx(0.5) and zeros[1] == pytest.approx(0.5)


def test_a_mean_above_the_threshold_errs_on_the_zeros_only():
    ones, zeros = model.level_errors([0.05], 0.03, [[0.0]], 0.0, sigma=5e-3)
    assert ones[0] < 1e-20
    # zeros at -20 mV with 5 mV of noise: Q(4)
    assert zeros[0] == pytest.approx(3.167e-5, rel=0.05)


# ------------------------------------------------------------------------------
# Bathtub and jitter
# ------------------------------------------------------------------------------

def bathtub(half_width=100e-12, step=1e-12):
    times = (np.arange(-300, 300) + 0.5) * step
    return times, np.where(np.abs(times) < half_width, 0.0, 0.5)


def test_random_jitter_moves_each_side_by_7_sigma():
    times, errors = bathtub()
    width = model.eye_width(times, model.jittered(errors, 1e-12, sigma=4e-12)[0], 1e-12)
    # the 0.5 floor of the closed eye moves the point by Q^-1(2e-12), 6.93 sigma
    assert width == pytest.approx(200e-12 - 2 * 6.93 * 4e-12, abs=1e-12)


def test_duty_cycle_and_bounded_jitter_move_each_side_by_their_size():
    times, errors = bathtub()
    assert model.eye_width(times, model.jittered(errors, 1e-12, pairs=(10e-12,))[0], 1e-12) \
        == pytest.approx(180e-12, abs=1.5e-12)
    assert model.eye_width(times, model.jittered(errors, 1e-12, bounds=(10e-12,))[0], 1e-12) \
        == pytest.approx(180e-12, abs=1.5e-12)


def test_eye_width_takes_the_widest_open_run():
    times = np.arange(10) * 1.0
    errors = np.array([1, 0, 0, 1, 1, 0, 0, 0, 0, 1], dtype=float)
    # edges interpolated in log10 between 1 and the 1e-300 floor
    assert model.eye_width(times, errors, 1e-12) == pytest.approx(8.96 - 4.04, abs=0.01)


# ------------------------------------------------------------------------------
# Slicer inputs in time
# ------------------------------------------------------------------------------

def test_far_bit_lands_on_its_own_instant():
    params = model.load_parameters(synthetic())
    far = np.array([0, 0, 1, 1, 1, 0, 0, 0])
    values = model.slicer_inputs(params, CODES, None, far)
    # far offset 300 + 312.5 + 50 ps puts every cursor on the settled step
    assert values == pytest.approx(0.005 - 0.1 + 0.2 * far, abs=1e-9)


def test_own_transition_sits_on_the_instant_at_the_lane_phase():
    params = model.load_parameters(synthetic())
    local = np.array([0, 0, 0, 1, 1, 1, 0, 0])
    # local offset 150 ps is the middle of the echo's 100 to 200 ps ramp
    values = model.slicer_inputs(params, CODES, local, None, 0.0) - 0.005 + 0.05
    expected = np.array([0, 0, 0, 0.05, 0.1, 0.1, 0.05, 0])
    assert values == pytest.approx(expected, abs=1e-9)
    later = model.slicer_inputs(params, CODES, local, None, 0.2) - 0.005 + 0.05
    assert later == pytest.approx(0.1 * local, abs=1e-9)


def test_rising_and_falling_edges_keep_their_own_shapes():
    raw = synthetic()
    raw["steps"]["echo_fall"] = ramp(400, 100e-12, 400e-12, -0.1)
    params = model.load_parameters(raw)
    local = np.array([0, 0, 1, 1, 0, 0])
    values = model.slicer_inputs(params, CODES, local, None, 0.0) - 0.005 + 0.05
    # half-way up the fast rise, a sixth of the way down the slow fall
    assert values == pytest.approx([0, 0, 0.05, 0.1, 0.1 - 0.1 / 6, 0], abs=1e-9)


def test_unequal_settled_levels_do_not_pile_up():
    raw = synthetic()
    raw["steps"]["echo_fall"] = ramp(400, 100e-12, 200e-12, -0.09)
    params = model.load_parameters(raw)
    local = np.tile([0, 0, 1, 1], 20)
    values = model.slicer_inputs(params, CODES, local, None, 0.2) - 0.005 + 0.05
    # a one settles at the rising step's level, a zero at the all-zero level
    assert values[-8:] == pytest.approx(0.1 * local[-8:], abs=1e-9)


def test_bits_whose_edges_are_on_their_way_change_nothing():
    raw = synthetic()
    raw["steps"]["far_fall"] = ramp(400, 450e-12, 550e-12, -0.18)
    params = model.load_parameters(raw)
    far = np.random.default_rng(3).integers(0, 2, 60)
    values = model.slicer_inputs(params, CODES, None, far)
    # the next far bit was launched 37.5 ps before the instant, its edge arrives at 450 ps
    for k in range(10, 50):
        flipped = far.copy()
        flipped[k + 1:] = 1 - flipped[k + 1:]
        assert model.slicer_inputs(params, CODES, None, flipped)[k] == pytest.approx(values[k],
                                                                                   abs=1e-12)


def test_main_tap_cancels_the_echo_in_proportion_to_its_code():
    raw = synthetic()
    raw["steps"]["main_rise"] = negated(np.array(raw["steps"]["echo_rise"]) / 40)
    raw["steps"]["main_fall"] = negated(np.array(raw["steps"]["echo_fall"]) / 40)
    raw["codes"]["base"]["main"] = 10
    params = model.load_parameters(raw)
    local = np.array([0, 0, 1, 1, 1, 1, 1, 1])
    settled = model.slicer_inputs(params, dict(CODES, main=22), local, None)[-1]
    assert settled - (0.005 - 0.05) == pytest.approx(0.1 * (1 - (22 - 10) / 40), abs=1e-9)


def test_tap_levels_move_the_dc_with_the_code():
    raw = synthetic()
    raw["levels"]["post1_zero_v"] = 2e-3
    raw["codes"]["base"]["post1"] = 4
    params = model.load_parameters(raw)
    zeros = np.zeros(8, dtype=int)
    level = model.slicer_inputs(params, dict(CODES, post1=-3), zeros, None)
    assert level == pytest.approx(0.005 - 0.05 + (-3 - 4) * 2e-3, abs=1e-12)
    # an idle end adds nothing
    far = model.slicer_inputs(params, dict(CODES, post1=-3), None, zeros)
    assert far == pytest.approx(0.005 - 0.1, abs=1e-12)


def test_echo_removed_leaves_the_far_data_alone():
    raw = synthetic()
    raw["steps"]["main_rise"] = negated(np.array(raw["steps"]["echo_rise"]) / 40)
    raw["steps"]["main_fall"] = negated(np.array(raw["steps"]["echo_fall"]) / 40)
    raw["levels"]["main_zero_v"] = 1e-3
    params = model.load_parameters(raw)
    quiet_params = model.without_echo(params)
    local = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    far = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    codes = dict(CODES, main=7)
    assert model.residual_peak(quiet_params, codes, 0.0) == 0.0
    assert model.residual_peak(params, codes, 0.0) == pytest.approx(0.1 * (1 - 7 / 40) / 2)
    expected = model.slicer_inputs(params, codes, None, far)
    found = model.slicer_inputs(quiet_params, codes, local, far)
    assert found == pytest.approx(expected, abs=1e-12)
    # the parameters given are left as they were
    assert params["steps"]["echo_rise"][-1] == pytest.approx(0.1)


def test_codes_out_of_range_fail():
    params = model.load_parameters(synthetic())
    with pytest.raises(model.ModelError, match="post1"):
        model.slicer_inputs(params, dict(CODES, post1=32), [0, 1], None)
    with pytest.raises(model.ModelError, match="main"):
        model.slicer_inputs(params, dict(CODES, main=-1), [0, 1], None)
    with pytest.raises(model.ModelError, match="pre is missing"):
        model.slicer_inputs(params, {"gain": 3, "post": 1}, [0, 1], None)
    with pytest.raises(model.ModelError, match="length"):
        model.slicer_inputs(params, CODES, [0, 1], [0, 1, 1])


# ------------------------------------------------------------------------------
# Replica taps and their fit
# ------------------------------------------------------------------------------

TAP_SIZE = 1000
TAP_STEP = {"pre": -5e-3, "main": -5e-3, "post1": -8e-3, "post2": -5e-3, "post3": -5e-3,
            "post4": -5e-3}


def tap_step(tap, rise_time=100e-12):
    """Tap step per code: the main cell's edge at 1 UI + 100 ps, moved by the tap's lag."""
    start = (1 + model.TAP_LAGS[tap]) * UI + 100e-12
    return np.array(ramp(TAP_SIZE, start, start + rise_time, TAP_STEP[tap]))


def taps_only(echo_codes, fall_time=100e-12):
    """Echo that the given codes cancel exactly, from codes.base all 0."""
    raw = synthetic(TAP_SIZE)
    raw["timing"]["echo_delay_s"] = UI + 150e-12
    echo_rise, echo_fall = np.zeros(TAP_SIZE), np.zeros(TAP_SIZE)
    for tap in model.TAPS:
        rise, fall = tap_step(tap), -tap_step(tap, fall_time)
        raw["steps"][f"{tap}_rise"], raw["steps"][f"{tap}_fall"] = list(rise), list(fall)
        echo_rise -= echo_codes.get(tap, 0) * rise
        echo_fall -= echo_codes.get(tap, 0) * fall
    raw["steps"]["echo_rise"], raw["steps"]["echo_fall"] = list(echo_rise), list(echo_fall)
    return raw


@pytest.mark.parametrize("phase", [0.0, 0.3, -0.4])
@pytest.mark.parametrize("fall_time", [100e-12, 300e-12])
def test_fit_finds_the_codes_that_cancel_the_echo(phase, fall_time):
    wanted = {"pre": 3, "main": 41, "post1": -7, "post2": 2, "post3": -1, "post4": 4}
    params = model.load_parameters(taps_only(wanted, fall_time))
    assert model.fit_codes(params, phase) == wanted
    assert model.residual_peak(params, wanted, phase) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("tap", model.TAPS)
@pytest.mark.parametrize("sign", [1, -1])
def test_each_tap_cancels_a_cursor_of_its_own_sign(tap, sign):
    # the tap steps fall, so an echo cursor of the main cursor's sign needs a positive code
    code = 3 if tap == "main" else 3 * sign
    params = model.load_parameters(taps_only({tap: code}))
    echo = np.array(params["steps"]["echo_rise"])
    assert np.sign(echo[-1]) == (1 if code > 0 else -1)
    assert model.fit_codes(params, 0.0) == dict(CODES, **{tap: code})


def test_fit_is_the_best_of_its_neighbourhood():
    """An echo the taps can't cancel, with unequal edges: no code set one step away is better."""
    raw = taps_only({"main": 30, "post1": 5}, fall_time=250e-12)
    raw["steps"]["echo_rise"] = list(np.array(raw["steps"]["echo_rise"])
                                     + np.array(ramp(TAP_SIZE, UI, UI + 400e-12, 0.02)))
    params = model.load_parameters(raw)
    found = model.fit_codes(params, 0.1)
    peak = model.residual_peak(params, found, 0.1)
    for offsets in itertools.product((-1, 0, 1), repeat=len(model.TAPS)):
        codes = {tap: found[tap] + offset for tap, offset in zip(model.TAPS, offsets)}
        if all(model.CODE_RANGES[tap][0] <= codes[tap] <= model.CODE_RANGES[tap][1]
               for tap in model.TAPS):
            assert model.residual_peak(params, codes, 0.1) >= peak - 1e-12


def test_residual_peak_bounds_a_random_pattern():
    raw = taps_only({"main": 30, "post1": 5}, fall_time=250e-12)
    params = model.load_parameters(raw)
    codes = dict(CODES, main=28, post1=6, post2=1)
    local = np.random.default_rng(11).integers(0, 2, 4000)
    values = model.slicer_inputs(params, codes, local, None, 0.2)[20:]
    peak = model.residual_peak(params, codes, 0.2)
    stream = model.echo_stream(params, codes, UI)
    mean = model.Chain.of(stream, model.local_offset(params) + 0.2 * UI, UI).means()[0][0]
    distance = np.max(np.abs(values - 0.005 - stream.zero - mean))
    assert 0.9 * peak < distance <= peak + 1e-12


@pytest.mark.parametrize("tap", model.TAPS)
def test_each_tap_moves_by_its_lag_at_another_rate(tap):
    params = model.load_parameters(taps_only({}))
    faster = UI - 40e-12
    after = np.arange(TAP_SIZE) * GRID
    step = model.Part(tap_step(tap), -tap_step(tap), GRID)
    moved = model.echo_stream(params, dict(CODES, **{tap: 4}), faster).rise(after)
    assert moved == pytest.approx(4 * step.rising(after + model.TAP_LAGS[tap] * 40e-12), abs=1e-12)

    # the base code's share inside the echo steps moves as well
    raw = taps_only({})
    raw["codes"]["base"][tap] = 4
    params = model.load_parameters(raw)
    moved = model.echo_stream(params, dict(CODES, **{tap: 4}), faster).rise(after)
    expected = 4 * (step.rising(after + model.TAP_LAGS[tap] * 40e-12) - step.rising(after))
    assert moved == pytest.approx(expected, abs=1e-12)


# ------------------------------------------------------------------------------
# Statistical eye against brute force
# ------------------------------------------------------------------------------

def uneven():
    """Far data and echo with unequal edges, settled levels and DC, no noise or crosstalk."""
    raw = quiet(taps_only({"main": 30, "post1": 5, "pre": 2}, fall_time=260e-12))
    size = TAP_SIZE
    time = np.arange(size) * GRID
    bump = 0.03 * np.exp(-((time - 800e-12) / 120e-12) ** 2)
    raw["steps"]["far_rise"] = list(np.array(ramp(size, 450e-12, 600e-12, 0.2)) + bump)
    raw["steps"]["far_fall"] = ramp(size, 450e-12, 950e-12, -0.19)
    raw["steps"]["echo_rise"] = list(np.array(raw["steps"]["echo_rise"])
                                     + np.array(ramp(size, UI, UI + 500e-12, 0.03)))
    raw["levels"].update(echo_zero_v=-0.02, far_zero_v=-0.09, main_zero_v=1e-3)
    return raw


@pytest.mark.parametrize("phase", [0.0, 0.5])
def test_statistical_eye_holds_the_brute_force_eye(phase):
    """20,000 random bits each way through the same steps, against the eye's distributions.

    The brute force's lowest one over N ones sits at a probability U of the
    true distribution with P(U > 10/N) = e^-10 and P(U < 0.01/N) = 1%, so it
    must lie between those two quantiles of the eye, and the highest zero
    likewise. One more millivolt each way covers the eye's 0.5 mV bins,
    each term's weight split between its two nearest.
    """
    params = model.load_parameters(uneven())
    rng = np.random.default_rng(20240)
    local, far = rng.integers(0, 2, (2, 20000))
    codes = model.fit_codes(params, phase)
    values = model.slicer_inputs(params, codes, local, far, phase)[40:]
    far = far[40:]
    lowest_one, highest_zero = values[far == 1].min(), values[far == 0].max()

    found = model.data_distributions(params, codes, phase)
    assert found["lowest_one"][0] <= lowest_one + 1e-9
    assert found["highest_zero"][0] >= highest_zero - 1e-9

    centres = found["centres"] + found["offset"][0]
    below = np.cumsum(found["ones"][0])
    above = np.cumsum(found["zeros"][0][::-1])[::-1]

    def ones_at(share):
        return centres[np.searchsorted(below, share)]

    def zeros_at(share):
        return centres[np.flatnonzero(above >= share)[-1]]

    margin = 2 * model.VOLTAGE_STEP
    ones, zeros = np.sum(far == 1), np.sum(far == 0)
    assert ones_at(0.01 / ones) - margin <= lowest_one <= ones_at(10 / ones) + margin
    assert zeros_at(10 / zeros) - margin <= highest_zero <= zeros_at(0.01 / zeros) + margin
    height = lowest_one - highest_zero
    assert ones_at(0.01 / ones) - zeros_at(0.01 / zeros) - 2 * margin <= height \
        <= ones_at(10 / ones) - zeros_at(10 / zeros) + 2 * margin


def test_statistical_eye_uses_the_same_distributions():
    raw = uneven()
    params = model.load_parameters(raw)
    thresholds = np.array([-0.02, 0.0, 0.02])
    eye = model.statistical_eye(params, thresholds=thresholds, ladder=None)
    middle = int(np.argmin(np.abs(eye["times"])))
    result = next(result for result in eye["results"] if result["phase"] == 0.0)
    found = model.data_distributions(params, result["codes"], 0.0)
    tables = [model.tail_tables(found["centres"], found[case]) for case in ("ones", "zeros")]
    for row, threshold in zip(result["contour"][:, middle], thresholds):
        level = result["zero"] + threshold - found["offset"]
        ones = model.interpolate_log(tables[0][0], tables[0][1], tables[0][3], level)[0]
        zeros = model.interpolate_log(tables[1][0], tables[1][2], tables[1][3], level)[0]
        assert row == pytest.approx(max(ones, zeros), rel=1e-6, abs=1e-300)


def test_unequal_edges_move_the_eye_where_a_mean_pulse_would_not():
    """Fast rise, slow fall: the lowest one and highest zero by hand.

    At the far cursor (662.5 ps) the rise (500 to 600 ps) has settled at
    200 mV and the fall (500 to 900 ps) has gone 81.25 mV. The previous bit's
    edges have settled. The lowest one is then 200 mV and the highest zero
    118.75 mV; a pulse from the mean of the two steps puts them at 140.6 and
    59.4 mV.
    """
    raw = quiet(synthetic())
    raw["steps"]["far_rise"] = ramp(400, 500e-12, 600e-12, 0.2)
    raw["steps"]["far_fall"] = ramp(400, 500e-12, 900e-12, -0.2)
    raw["steps"]["echo_rise"] = raw["steps"]["echo_fall"] = [0.0] * 400
    raw["levels"].update(idle_v=0.0, echo_zero_v=0.0, far_zero_v=0.0)
    params = model.load_parameters(raw)
    found = model.data_distributions(params, CODES, 0.0)
    assert found["lowest_one"][0] == pytest.approx(0.2, abs=1e-9)
    assert found["highest_zero"][0] == pytest.approx(0.11875, abs=1e-9)


def test_mean_pulse_overstates_an_eye_that_brute_force_shows():
    """A rise that overshoots and a slow fall: every pattern of the bits in reach."""
    size = 400
    time = np.arange(size) * GRID
    rise = np.array(ramp(size, 100e-12, 249e-12, 0.2)) \
        + 0.03 * np.exp(-((time - 399e-12) / 100e-12) ** 2)
    fall = -np.array(ramp(size, 100e-12, 622e-12, 0.2))
    stream = model.Stream([model.Part(rise, fall, GRID)], 0.0)
    after = 399e-12
    chain = model.Chain.of(stream, after, UI, cursor=True)
    (ones_low, _), (_, zeros_high) = chain.extremes()

    patterns = np.array(list(itertools.product((0, 1), repeat=10)))
    values = np.array([model.superpose(stream, bits, after, UI)[-1] for bits in patterns])
    ones = patterns[:, -1] == 1
    assert ones_low[0] == pytest.approx(values[ones].min(), abs=1e-12)
    assert zeros_high[0] == pytest.approx(values[~ones].max(), abs=1e-12)

    mean = (rise - fall) / 2
    pulse = model.Chain.of(model.Stream([model.Part(mean, -mean, GRID)], 0.0), after, UI,
                           cursor=True)
    (mean_low, _), (_, mean_high) = pulse.extremes()
    assert (mean_low - mean_high)[0] > (ones_low - zeros_high)[0] + 0.02


# ------------------------------------------------------------------------------
# DC levels
# ------------------------------------------------------------------------------

def eye_centre(raw):
    eye = model.statistical_eye(model.load_parameters(raw))
    middle = int(np.argmin(np.abs(eye["times"])))
    result = next(result for result in eye["results"] if result["phase"] == 0.0)
    return result["terms"]["mean"][middle], result


def test_far_dc_moves_the_eye_off_the_trimmed_zero():
    raw = quiet(synthetic())
    centre, _ = eye_centre(raw)
    assert centre == pytest.approx(0.0, abs=1e-9)
    raw["levels"]["far_zero_v"] += 0.02
    centre, _ = eye_centre(raw)
    assert centre == pytest.approx(0.02, abs=1e-9)


def test_echo_dc_is_trimmed_within_the_trim_reach_only():
    raw = quiet(synthetic())
    raw["levels"]["echo_zero_v"] += 0.03
    centre, result = eye_centre(raw)
    # 30 mV is ten trim steps of 3 mV
    assert centre == pytest.approx(0.0, abs=1e-9)
    assert result["terms"]["dc"][0] == pytest.approx(0.03, abs=1e-9)

    # the odd slicer's top trim code reaches 15 x 3 mV above its -1 mV offset, short of 55 mV
    raw["levels"]["echo_zero_v"] += 0.02
    centre, _ = eye_centre(raw)
    assert centre == pytest.approx(0.005 + 0.05 - (-0.001 + 15 * 0.003), abs=1e-9)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_decision_level_follows_the_circuit_convention():
    params = model.load_parameters(synthetic())
    level = (40 - 32) * 3.5e-3 + (10 - 16) * 3.0e-3 + 2e-3
    values = np.array([level - 1e-4, level + 1e-4])
    assert list(model.decide(params, values, "even", 10, 40)) == [0, 1]
    odd = level - 3e-3
    assert list(model.decide(params, np.array([odd - 1e-4, odd + 1e-4]), "odd", 10, 40)) == [0, 1]


def test_slicer_noise_has_the_assumed_sigma():
    params = model.load_parameters(synthetic())
    rng = np.random.default_rng(7)
    values = np.full(20000, 2e-3 + 2e-3)
    share = model.decide(params, values, "even", 16, 32, rng).mean()
    # one sigma above the level: 84% ones
    assert share == pytest.approx(0.841, abs=0.01)


def test_bad_slicer_arguments_fail():
    params = model.load_parameters(synthetic())
    with pytest.raises(model.ModelError, match="slicer"):
        model.decide(params, [0.0], "both", 16, 32)
    with pytest.raises(model.ModelError, match="threshold"):
        model.decide(params, [0.0], "even", 16, 64)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_missing_key_is_named(tmp_path):
    raw = synthetic()
    del raw["frontend"]["transimpedance_ohm"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError, match="frontend.transimpedance_ohm"):
        model.load_parameters(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic())[:-40])
    with pytest.raises(model.ModelError, match="not valid JSON"):
        model.load_parameters(path)
    with pytest.raises(model.ModelError, match="missing"):
        model.load_parameters(tmp_path / "absent.json")


def test_non_numbers_and_short_steps_fail():
    raw = synthetic()
    raw["slicer"]["trim_step_v"] = "3 mV"
    with pytest.raises(model.ModelError, match="slicer.trim_step_v"):
        model.load_parameters(raw)
    raw = synthetic()
    raw["steps"]["far_fall"] = raw["steps"]["far_fall"][:-1]
    with pytest.raises(model.ModelError, match="length"):
        model.load_parameters(raw)


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw["codes"]["base"].pop("post3"), "codes.base.post3"),
    (lambda raw: raw["codes"]["base"].update(main=64), "codes.base.main"),
    (lambda raw: raw["codes"]["base"].update(pre=1.5), "codes.base.pre"),
    (lambda raw: raw["taps"]["pre"].update(lag_ui=0), "taps.pre.lag_ui"),
    (lambda raw: raw["taps"]["post1"].update(range=[-16, 15]), "taps.post1.range"),
    (lambda raw: raw["steps"].pop("post4_fall"), "steps.post4_fall"),
    (lambda raw: raw["levels"].pop("post2_zero_v"), "levels.post2_zero_v"),
    (lambda raw: raw["replica"].pop("measured_unit_interval_s"),
     "replica.measured_unit_interval_s"),
    (lambda raw: raw["assumptions"].update(slicer_noise_v=-1e-3), "assumptions.slicer_noise_v"),
])
def test_six_tap_keys_are_checked(change, message):
    raw = synthetic()
    change(raw)
    with pytest.raises(model.ModelError, match=message.replace(".", r"\.")):
        model.load_parameters(raw)


def test_a_two_tap_file_is_named():
    raw = synthetic()
    for name in ("codes", "taps"):
        del raw[name]
    raw["steps"]["post_rise"] = raw["steps"]["post_fall"] = raw["steps"].pop("post1_rise")
    with pytest.raises(model.ModelError, match="two-tap"):
        model.load_parameters(raw)


def test_typical_parameters_load_and_say_they_are_generated():
    params = model.load_parameters(TYPICAL)
    assert "benches/model.py" in params["header"]["generated_by"]
    assert params["header"]["corner"] == "typical"
    assert params["header"]["source"].startswith("transistor-level")


# ------------------------------------------------------------------------------
# Bench measurements
# ------------------------------------------------------------------------------

def bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_crossing_time_of_a_ramp_and_a_falling_step():
    module = bench()
    rising = np.array(ramp(200, 100e-12, 300e-12, 0.2))
    assert module.crossing_time(rising) == pytest.approx(200e-12, abs=0.1e-12)
    assert module.crossing_time(-rising) == pytest.approx(200e-12, abs=0.1e-12)
    late = np.array(ramp(200, 150e-12, 350e-12, 0.2))
    assert module.crossing_time(late) - module.crossing_time(rising) == pytest.approx(50e-12, abs=0.1e-12)


def test_frontend_fit_recovers_gain_delay_and_pole():
    module = bench()
    time = np.arange(0, 20e-9, 1e-12)
    pad = np.where(time > module.RISE, 0.05, 0.0)
    filtered = model.single_pole(pad, 1e-12, 60e-12)
    difference = 8.0 * np.interp(time - 30e-12, time, filtered, left=0.0)
    fit = module.frontend_fit(time, pad, difference)
    assert fit["gain"] == pytest.approx(8.0, rel=0.01)
    assert fit["delay"] == pytest.approx(30e-12, abs=2.5e-12)
    assert fit["constant"] == pytest.approx(60e-12, abs=2.5e-12)


def test_slicer_steps_from_thresholds():
    module = bench()
    thresholds = {"offset": 1e-3, "offset2": 1e-3, "thr_high": 1e-3 + 16 * 4e-3,
                  "thr_low": 1e-3 - 16 * 4e-3, "trim_high": 1e-3 + 12 * 3e-3,
                  "trim_low": 1e-3 - 12 * 3e-3, "offset_resolution": 1e-3}
    found = module.slicer_parameters(thresholds)
    assert found["offset"] == pytest.approx(1e-3)
    assert found["threshold_step"] == pytest.approx(4e-3)
    assert found["trim_step"] == pytest.approx(3e-3)


def test_single_pole_reaches_63_percent_at_its_time_constant():
    response = model.single_pole(np.r_[0.0, np.ones(1000)], 1e-12, 100e-12)
    assert response[101] == pytest.approx(1 - np.exp(-1), abs=0.01)


def clean_edges():
    raw = synthetic()
    for name in ("echo_rise", "echo_fall"):
        raw["steps"][name] = [0.0] * len(raw["steps"][name])
    raw["levels"]["echo_zero_v"] = 0.0
    raw["driver"]["current_a"] = 1e-12
    raw["frontend"]["supply_gain_local"] = raw["frontend"]["supply_gain_far"] = 0.0
    raw["assumptions"]["slicer_noise_v"] = 10e-3
    return raw


def test_eye_width_of_a_clean_linear_edge():
    """Far data only, with 2 mV/ps edges, 10 mV of slicer noise and 4 ps of jitter.

    Voltage noise over the edge's slope is 5 ps of timing, which adds to the
    jitter as 6.4 ps rms, and only half the ones follow a zero, so each side
    loses Q^-1(2e-12) = 6.93 of it.
    """
    params = model.load_parameters(clean_edges())
    eye = model.statistical_eye(params)
    expected = UI - 2 * 6.93 * np.hypot(5e-12, 4e-12)
    assert eye["worst"]["width"] * UI == pytest.approx(expected, abs=3e-12)


def test_contour_opening_of_a_clean_eye():
    """Levels at +/-100 mV with 10 mV of noise open 200 - 2 x 70.3 mV at 1e-12."""
    params = model.load_parameters(clean_edges())
    thresholds = np.arange(-150, 151) * 1e-3
    eye = model.statistical_eye(params, thresholds=thresholds)
    assert eye["worst"]["height"] == pytest.approx(0.2 - 2 * Q_1E12 * 0.01, abs=1.5e-3)
