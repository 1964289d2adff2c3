# ==============================================================================
# test_lane.py             lane bench timing, training and model comparison
# ==============================================================================

import importlib.util
import json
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
    character = dict(driver_delay=70e-12, echo_delay=190e-12, wire_delay=330e-12,
                     buffer_delay=160e-12)
    plan = lane.lane_plan(character)
    launch, forward = plan["launch"], plan["forward"]
    own_transition = launch["a"] + character["echo_delay"]
    phase = (forward["a"] + character["buffer_delay"] - own_transition) % UI
    assert min(phase, UI - phase) == pytest.approx(0.0, abs=1e-15)
    # end B's clock edge at the pad sits half a UI after A's bits arrive there
    assert (forward["b"] - launch["a"] - character["wire_delay"]) % UI == pytest.approx(UI / 2)


def test_lane_plan_moves_with_the_buffer_delay():
    character = dict(driver_delay=70e-12, echo_delay=190e-12, wire_delay=330e-12,
                     buffer_delay=60e-12)
    early = lane.lane_plan(character)
    late = lane.lane_plan(dict(character, buffer_delay=160e-12))
    shift = (late["launch"]["b"] - early["launch"]["b"]) % lane.PERIOD
    assert shift == pytest.approx(lane.PERIOD - 100e-12)


# ------------------------------------------------------------------------------
# Model comparison and training
# ------------------------------------------------------------------------------

def cursor_model(main, post):
    """A stand-in for the model: one far cursor and one far post-cursor, in volts."""
    def slicer_inputs(params, codes, local_bits, far_bits, phase_ui=0.0):
        signed = 2 * np.asarray(far_bits, dtype=float) - 1
        previous = np.concatenate(([signed[0]], signed[:-1]))
        return main * signed + post * previous
    return slicer_inputs


def test_model_eye_known_answer(monkeypatch):
    from winbidi import model
    monkeypatch.setattr(model, "slicer_inputs", cursor_model(0.1, 0.03))
    own = lane.prbs.prbs7(200, 0x7F)
    far = lane.prbs.prbs7(200, 0x2B)
    far_index = np.arange(60, 187)
    found = lane.model_eye({}, dict(gain=10, post=2), own, far, far_index - 5, far_index, 0.0)
    assert found == pytest.approx(2 * (0.1 - 0.03))


def test_model_eye_takes_instants_in_any_order(monkeypatch):
    from winbidi import model
    monkeypatch.setattr(model, "slicer_inputs", cursor_model(0.1, -0.02))
    bits = lane.prbs.prbs7(200, 0x2B)
    far_index = np.arange(40, 167)
    order = np.argsort(far_index % 2, kind="stable")
    found = lane.model_eye({}, dict(gain=0, post=0), bits, bits, far_index[order],
                           far_index[order], 0.0)
    assert found == pytest.approx(2 * (0.1 - 0.02))


def test_model_eye_needs_one_instant_per_bit(monkeypatch):
    from winbidi import model
    monkeypatch.setattr(model, "slicer_inputs", cursor_model(0.1, 0.0))
    bits = lane.prbs.prbs7(200, 0x2B)
    far_index = np.concatenate((np.arange(40, 100), np.arange(101, 168)))
    with pytest.raises(lane.BenchError):
        lane.model_eye({}, dict(gain=0, post=0), bits, bits, far_index, far_index, 0.0)


def test_train_fails_without_codes(monkeypatch, tmp_path):
    monkeypatch.setattr(lane.subprocess, "run",
                        lambda *args, **kwargs: lane.subprocess.CompletedProcess(args, 0))
    with pytest.raises(lane.BenchError):
        lane.train(dict(folder=tmp_path), tmp_path / "parameters.json")


def test_train_reads_both_ends(monkeypatch, tmp_path):
    def bring_up(command, **kwargs):
        codes = {end: dict(gain=gain, post=post, trim_even=15, trim_odd=17, state="run")
                 for end, gain, post in (("a", 19, -2), ("b", 21, 3))}
        pathlib.Path(command[command.index("--codes-out") + 1]).write_text(json.dumps(codes))
        return lane.subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(lane.subprocess, "run", bring_up)
    codes = lane.train(dict(folder=tmp_path), tmp_path / "parameters.json")
    assert codes["a"] == dict(gain=19, post=-2, trims=(15, 17), state="run")
    assert codes["b"]["gain"] == 21 and codes["b"]["post"] == 3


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
