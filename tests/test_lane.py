# ==============================================================================
# test_lane.py             lane bench timing and code rule
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI = lane.UNIT_INTERVAL


def points(wave):
    numbers = [float(token) for token in wave[len("pwl("):-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def test_bit_wave_edges_start_at_bit_boundaries():
    times, values = points(lane.bit_wave([0, 1, 1, 0], 1e-9, 0.5e-9, 1.8))
    assert values[0] == 0.0
    assert np.allclose(times[1:], [1.5e-9, 1.55e-9, 2.5e-9, 2.55e-9])
    assert np.allclose(values[1:], [0.0, 1.8, 1.8, 0.0])


def test_bit_wave_high_first_bit():
    times, values = points(lane.bit_wave([1, 0], 1e-9, 0.5e-9, 1.8))
    assert values[0] == 1.8
    assert np.allclose(times[1:], [1.5e-9, 1.55e-9])


def test_enable_wave_merges_touching_windows():
    times, values = points(lane.enable_wave([(5e-9, 6e-9), (4e-9, 5e-9)], 1.8))
    assert np.all(np.diff(times) > 0)
    assert np.count_nonzero(np.diff(values) > 0) == 1


def test_clock_rises_at_given_instant():
    text = lane.clock_source("clk", "clk", 1.8, 3.3e-9)
    fields = text.split("pulse(")[1].split(")")[0].split()
    delay, rise = float(fields[2]), float(fields[3])
    period = float(fields[6])
    assert period == pytest.approx(2 * UI)
    assert (delay + rise / 2 - 3.3e-9) % period == pytest.approx(0.0, abs=1e-15)


def test_data_sources_hold_each_half_around_its_launch():
    bits = np.array([1, 0, 0, 1, 1, 1])
    text = lane.data_sources("a", bits, 5e-9, 1.8)
    even = points(text.splitlines()[0].split(" 0 ", 1)[1])
    odd = points(text.splitlines()[2].split(" 0 ", 1)[1])
    # even bits 1, 0, 1 change half a UI before their launch
    assert np.allclose(even[0][1:3], [5e-9 + 2 * UI - UI / 2, 5e-9 + 2 * UI - UI / 2 + lane.EDGE])
    # odd bits 0, 1, 1 change half a UI after the even launch
    assert np.allclose(odd[0][1], 5e-9 + 2 * UI + UI / 2)


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_edge_delay_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    launches = np.array([2e-9, 5e-9])
    value = np.where((time > 2e-9 + 80e-12) & (time < 5e-9 + 80e-12), 1.0, -1.0)
    assert lane.edge_delay(time, value, launches, 0.0) == pytest.approx(80e-12, abs=2e-12)


def test_mid_level_known_answer_and_short_input():
    value = np.concatenate((np.full(40, 0.70), np.full(60, 0.80)))
    assert lane.mid_level(value) == pytest.approx(0.75)
    assert lane.mid_level(value[::-1]) == pytest.approx(0.75)
    with pytest.raises(lane.BenchError):
        lane.mid_level(value[:5])


def test_edge_delay_without_crossing_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lane.BenchError):
        lane.edge_delay(time, np.ones_like(time), np.array([2e-9]), 0.0)


def test_pair_delay_known_answer_and_order():
    inputs = np.array([1e-9, 2.25e-9, 3.5e-9])
    outputs = inputs + 93e-12
    assert lane.pair_delay(inputs, outputs) == pytest.approx(93e-12)
    with pytest.raises(lane.BenchError):
        lane.pair_delay(outputs + 10e-9, inputs)


def test_lane_plan_puts_own_transitions_on_sampling_instants():
    character = dict(driver_delay=70e-12, wire_delay=330e-12, buffer_delay=90e-12)
    plan = lane.lane_plan(character)
    launch, forward = plan["launch"], plan["forward"]
    own_transition = launch["a"] + character["driver_delay"]
    phase = (forward["a"] - own_transition) % UI
    assert min(phase, UI - phase) == pytest.approx(0.0, abs=1e-15)
    # end B's clock sits half a UI after A's bits arrive
    assert (forward["b"] - launch["a"] - character["wire_delay"]) % UI == pytest.approx(UI / 2)


# ------------------------------------------------------------------------------
# Code rule
# ------------------------------------------------------------------------------

def ramp(after, width=0.4 * UI):
    return np.clip(np.asarray(after, dtype=float) / width, 0.0, 1.0)


def synthetic_character(gain, post):
    """Three step runs whose residual vanishes at the given codes.

    The main tap follows the local bit at once and the post tap one UI
    later, each as a linear ramp of 0.4 UI.
    """
    launch = lane.START + lane.PERIOD
    rise = launch + lane.STEP_LEAD * UI
    fall = rise + lane.STEP_BITS * UI
    time = np.linspace(0, fall + lane.STEP_TAIL * UI, 40001)
    level = ramp(time - rise) - ramp(time - fall)
    late = ramp(time - rise - UI) - ramp(time - fall - UI)

    echo = 0.1 * ((0.40 + 0.45 * gain / 31) * level - 0.15 * post / 8 * late)
    gain0 = echo - 0.1 * 0.40 * level
    gain31 = echo - 0.1 * 0.85 * level
    post7 = gain0 + 0.1 * 0.15 * 7 / 8 * late
    waves = {name: {"time": time, "v(xa.sum)": 1.2 + part, "v(xa.ref)": np.full_like(time, 1.2)}
             for name, part in zip(lane.CHARACTER_RUNS, (gain0, gain31, post7))}
    return dict(waves=waves, launch=launch, rise=rise, fall=fall)


@pytest.mark.parametrize("gain, post", [(20, -3), (3, 6)])
def test_fit_codes_finds_cancelling_pair(gain, post):
    character = synthetic_character(gain, post)
    found = lane.fit_codes(character, UI / 2)
    assert found[:2] == (gain, post)
    assert found[2] == pytest.approx(0.0, abs=1e-9)


def test_residual_grows_away_from_the_cancelling_pair():
    character = synthetic_character(12, 2)
    pattern = lane.prbs.prbs7(lane.prbs.PERIOD, lane.SEED["a"])
    gain0, gain31, post7 = (
        lane.superpose(lane.step_responses(character["waves"][name], character["rise"],
                                           character["fall"]), pattern, UI / 2)
        for name in lane.CHARACTER_RUNS)

    def peak(gain, post):
        residual = gain0 + gain / 31 * (gain31 - gain0) + post / 7 * (post7 - gain0)
        return np.max(np.abs(residual))

    assert peak(12, 2) == pytest.approx(0.0, abs=1e-9)
    # one main-tap step is 0.1 x 0.45/31 of the unit swing at a one
    assert peak(13, 2) == pytest.approx(0.1 * 0.45 / 31, rel=0.02)
    assert peak(11, 2) == pytest.approx(peak(13, 2), rel=0.02)
    assert peak(12, 3) > 0.5 * 0.1 * 0.15 / 8


def test_superpose_matches_a_linear_system():
    tau = UI / 3
    rising = lambda after: np.where(np.asarray(after) < 0, 0.0, 1 - np.exp(-np.maximum(after, 0) / tau))
    falling = lambda after: -rising(after)
    bits = lane.prbs.prbs7(127, 0x35)
    offset = 0.4 * UI
    found = lane.superpose((rising, falling), bits, offset)

    # direct sum over every earlier transition of the periodic pattern
    periodic = np.concatenate((bits, bits, bits)).astype(int)
    expected = []
    for index in range(len(bits)):
        here = index + 2 * len(bits)
        instant = here * UI + offset
        total = 0.0
        for edge in range(1, here + 1):
            change = periodic[edge] - periodic[edge - 1]
            if change:
                total += change * (1 - np.exp(-(instant - edge * UI) / tau))
        total += periodic[0]
        expected.append(total)
    assert np.allclose(found, expected, atol=1e-6)


def test_superpose_keeps_rise_and_fall_apart():
    rising = lambda after: np.where(np.asarray(after) < 0, 0.0, 1.0)
    falling = lambda after: np.where(np.asarray(after) < 0, 0.0, -0.5)
    found = lane.superpose((rising, falling), np.array([0, 1, 1, 0, 0, 0, 1, 0]), 0.1 * UI)
    # a one sits at the rising level, a zero at the base level once settled
    assert found[2] == pytest.approx(1.0)
    assert found[5] == pytest.approx(0.0)


def test_step_responses_need_samples_before_the_step():
    character = synthetic_character(10, 0)
    wave = character["waves"]["gain0"]
    early = {key: value[wave["time"] > character["rise"] - 0.01e-9] for key, value in wave.items()}
    with pytest.raises(lane.BenchError):
        lane.step_responses(early, character["rise"], character["fall"])


def test_breakpoints_count_shared_corners_once():
    body = ("v1 a 0 pwl(0 0 1e-9 0 1.05e-9 1)\n"
            "v2 b 0 pwl(0 0 1e-9 0 1.05e-9 1)\n"
            "v3 c 0 pwl(0 0 2e-9 0 2.05e-9 1)\n")
    window = 4 * UI
    assert lane.breakpoints_per_ui(body, 0.5e-9, 0.5e-9 + window) == pytest.approx(4 / 4)


def square_clock(period, cycles, jitter, seed):
    """Half-rate clock sampled every 5 ps, rising edges moved by Gaussian jitter."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, cycles * period, 5e-12)
    rises = np.arange(cycles) * period + period / 4 + rng.normal(0, jitter, cycles)
    phase = np.zeros_like(time)
    for rise in rises:
        phase += np.clip((time - rise) / 50e-12 + 0.5, 0, 1)
        phase -= np.clip((time - rise - period / 2) / 50e-12 + 0.5, 0, 1)
    return time, 1.8 * phase


def test_line_rate_known_answer_under_crossing_jitter():
    time, clock = square_clock(2 * UI, 80, 130e-15, seed=3)
    assert lane.line_rate(time, clock, 1.8) == 1.6


def test_line_rate_sees_a_slower_clock():
    time, clock = square_clock(2 / 1.59e9, 80, 130e-15, seed=4)
    assert lane.line_rate(time, clock, 1.8) == pytest.approx(1.59, abs=1e-4)


def test_line_rate_needs_enough_crossings():
    time, clock = square_clock(2 * UI, 10, 0.0, seed=5)
    with pytest.raises(lane.BenchError):
        lane.line_rate(time, clock, 1.8)


def test_setup_without_signoff_or_corner_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.BenchError):
        lane.setup([])
