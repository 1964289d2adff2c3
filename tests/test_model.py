# ==============================================================================
# test_model.py            statistical eye and slicer-input model
# ==============================================================================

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


def synthetic():
    """Parameters with straight-line steps whose answers are known by hand."""
    size = 400
    zeros = [0.0] * size
    far = ramp(size, 450e-12, 550e-12, 0.2)
    echo = ramp(size, 100e-12, 200e-12, 0.1)
    return {
        "unit_interval_s": UI,
        "grid_step_s": GRID,
        "steps": {
            "echo_rise": echo, "echo_fall": [-value for value in echo],
            "main_rise": zeros, "main_fall": zeros,
            "post_rise": zeros, "post_fall": zeros,
            "far_rise": far, "far_fall": [-value for value in far],
        },
        "levels": {"idle_v": 0.005, "echo_zero_v": -0.05, "main_zero_v": 0.0,
                   "post_zero_v": 0.0, "far_zero_v": -0.1},
        "timing": {"driver_delay_s": 100e-12, "echo_delay_s": 150e-12, "wire_delay_s": 300e-12,
                   "clock_buffer_delay_s": 50e-12, "duty_cycle_error_s": 0.0,
                   "clock_supply_s_per_v": 0.0},
        "replica": {"fixed_main_codes": 27.5, "measured_unit_interval_s": UI,
                    "main_skew_s": 0.0, "post_skew_s": 0.0},
        "frontend": {"transimpedance_ohm": 400.0, "input_resistance_ohm": 50.0, "delay_s": 30e-12,
                     "time_constant_s": 100e-12, "supply_gain_local": 0.1, "supply_gain_far": 0.1},
        "driver": {"current_a": 1e-3, "rise_time_s": 60e-12},
        "slicer": {"threshold_step_v": 3.5e-3, "trim_step_v": 3.0e-3,
                   "offset_v": {"even": 2e-3, "odd": -1e-3}},
        "assumptions": dict(model.ASSUMPTIONS),
    }


CODES = {"gain": 0, "post": 0}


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


def test_main_tap_cancels_the_echo_in_proportion_to_its_code():
    raw = synthetic()
    raw["steps"]["main_rise"] = [-value / 40 for value in raw["steps"]["echo_rise"]]
    raw["steps"]["main_fall"] = [-value / 40 for value in raw["steps"]["echo_fall"]]
    params = model.load_parameters(raw)
    local = np.array([0, 0, 1, 1, 1, 1, 1, 1])
    settled = model.slicer_inputs(params, dict(CODES, gain=12), local, None)[-1]
    fixed = 27.5
    assert settled - (0.005 - 0.05) == pytest.approx(0.1 * (1 - (fixed + 12) / 40), abs=1e-9)


def test_codes_out_of_range_fail():
    params = model.load_parameters(synthetic())
    with pytest.raises(model.ModelError, match="post"):
        model.slicer_inputs(params, dict(CODES, post=8), [0, 1], None)
    with pytest.raises(model.ModelError, match="length"):
        model.slicer_inputs(params, CODES, [0, 1], [0, 1, 1])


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


def test_typical_parameters_load_and_say_they_are_generated():
    params = model.load_parameters(TYPICAL)
    assert "benches/model.py" in params["header"]["generated_by"]
    assert params["header"]["corner"] == "typical"
    assert params["header"]["source"].startswith("transistor-level")
    assert params["steps"]["far_rise"][-1] > 0.1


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


def test_fixed_main_codes_from_the_netlist(tmp_path):
    module = bench()
    netlist = tmp_path / "replica.spice"
    netlist.write_text("xcfix vdd vss a b c d e f g replica_driver_cell k=2.8 f=4\n"
                       "xcg0 vdd vss a b c d e f g replica_driver_cell k=0.1\n")
    assert module.fixed_main_codes([netlist]) == pytest.approx(28.0)
    netlist.write_text("xcg0 vdd vss a b c d e f g replica_driver_cell k=0.1\n")
    with pytest.raises(module.BenchError):
        module.fixed_main_codes([netlist])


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
