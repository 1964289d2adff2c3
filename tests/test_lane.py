# ==============================================================================
# test_lane.py             lane and model bench sources, timing and training
# ==============================================================================

import importlib.util
import json
import pathlib
import re

import numpy as np
import pytest

from winbidi import bench, measure, model

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load("lane")
model_bench = load("model")

UI = bench.UNIT_INTERVAL


def points(wave):
    numbers = [float(token) for token in wave[len("pwl("):-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# ------------------------------------------------------------------------------
# Module split
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, other", [("lane", "model"), ("model", "lane")])
def test_benches_do_not_import_each_other(name, other):
    text = (ROOT / "benches" / f"{name}.py").read_text()
    assert not re.search(rf"^\s*(import {other}\b|from {other} import)", text, re.M)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def test_bit_wave_edges_start_at_bit_boundaries():
    times, values = points(bench.bit_wave([0, 1, 1, 0], 1e-9, 0.5e-9, 1.8))
    assert values[0] == 0.0
    assert np.allclose(times[1:], [1.5e-9, 1.55e-9, 2.5e-9, 2.55e-9])
    assert np.allclose(values[1:], [0.0, 1.8, 1.8, 0.0])


def test_bit_wave_high_first_bit():
    times, values = points(bench.bit_wave([1, 0], 1e-9, 0.5e-9, 1.8))
    assert values[0] == 1.8
    assert np.allclose(times[1:], [1.5e-9, 1.55e-9])


def test_enable_wave_merges_touching_windows():
    times, values = points(lane.enable_wave([(5e-9, 6e-9), (4e-9, 5e-9)], 1.8))
    assert np.all(np.diff(times) > 0)
    assert np.count_nonzero(np.diff(values) > 0) == 1


def test_clock_rises_at_given_instant():
    text = bench.clock_source("clk", "clk", 1.8, 3.3e-9)
    fields = text.split("pulse(")[1].split(")")[0].split()
    delay, rise = float(fields[2]), float(fields[3])
    period = float(fields[6])
    assert period == pytest.approx(2 * UI)
    assert (delay + rise / 2 - 3.3e-9) % period == pytest.approx(0.0, abs=1e-15)


def test_data_sources_hold_each_half_around_its_launch():
    bits = np.array([1, 0, 0, 1, 1, 1])
    text = bench.data_sources("a", bits, 5e-9, 1.8)
    even = points(text.splitlines()[0].split(" 0 ", 1)[1])
    odd = points(text.splitlines()[2].split(" 0 ", 1)[1])
    # even bits 1, 0, 1 change half a UI before their launch
    assert np.allclose(even[0][1:3], [5e-9 + 2 * UI - UI / 2, 5e-9 + 2 * UI - UI / 2 + bench.EDGE])
    # odd bits 0, 1, 1 change half a UI after the even launch
    assert np.allclose(odd[0][1], 5e-9 + 2 * UI + UI / 2)


# ------------------------------------------------------------------------------
# Codes and the lane_end instance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, width, expected", [
    (5, 5, [1, 0, 1, 0, 0]),
    (-1, 5, [1, 1, 1, 1, 1]),
    (-16, 5, [0, 0, 0, 0, 1]),
    (15, 5, [1, 1, 1, 1, 0]),
    (-32, 6, [0, 0, 0, 0, 0, 1]),
    (-3, 6, [1, 0, 1, 1, 1, 1]),
    (-128, 8, [0, 0, 0, 0, 0, 0, 0, 1]),
    (-3, 8, [1, 0, 1, 1, 1, 1, 1, 1]),
    (100, 8, [0, 0, 1, 0, 0, 1, 1, 0]),
])
def test_signed_code_bits_are_twos_complement(code, width, expected):
    assert bench.code_bits(code, width, signed=True) == expected


@pytest.mark.parametrize("tap, code", [("pre", 16), ("pre", -17), ("post1", 32),
                                       ("main", -1), ("main", 64), ("post4", 2.5)])
def test_tap_codes_outside_their_range_fail(tap, code):
    with pytest.raises(bench.BenchError):
        bench.tap_bits(tap, code)


def test_main_code_splits_into_gain_and_coarse():
    assert bench.tap_bits("main", 45) == [1, 0, 1, 1, 0, 1]
    assert bench.tap_bits("main", 13) == [1, 0, 1, 1, 0, 0]


def lane_end_ports():
    text = (ROOT / "spice/lane_end.spice").read_text()
    header = re.search(r"^\.subckt lane_end(.*?)\n(?!\+)", text, re.M | re.S)[1]
    return header.replace("+", " ").split()


def test_end_instance_follows_the_lane_end_ports():
    codes = dict(pre=-3, main=40, post1=-20, post2=7, post3=0, post4=-16)
    text = bench.end_instance("a", "vdd_a", "pwl(0 0)", codes, trims=(12, 19), dc=-6)
    nodes = text.splitlines()[0].split()[1:-1]
    ports = lane_end_ports()
    assert [node.removesuffix("_a") for node in nodes[2:]] == ports[2:]

    # every code pin tied to a rail, signed codes in two's complement
    tied = dict(re.findall(r"^r(\w+)_a \w+_a (\S+) 1k$", text, re.M))
    assert [tied[f"pre{bit}"] != "0" for bit in range(5)] == [True, False, True, True, True]
    assert [tied[f"post1_{bit}"] != "0" for bit in range(6)] == [False, False, True, True,
                                                                False, True]
    assert [tied[f"post4_{bit}"] != "0" for bit in range(5)] == [False] * 4 + [True]
    assert [tied[f"gain{bit}"] != "0" for bit in range(5)] + [tied["coarse"] != "0"] == \
        [False, False, False, True, False, True]
    assert [tied[f"trim_o{bit}"] != "0" for bit in range(5)] == [True, True, False, False, True]
    assert [tied[f"dc{bit}"] != "0" for bit in range(8)] == [False, True, False] + [True] * 5
    pins = {port for port in ports if re.fullmatch(r"(seg|gain|coarse|pre|post|trim|thr|dc)\w*", port)}
    assert pins == set(tied)


def test_end_instance_needs_every_tap():
    with pytest.raises(bench.BenchError):
        bench.end_instance("a", "vdd", "pwl(0 0)", dict(main=32, post1=0))


def test_start_state_covers_transistor_blocks_only():
    line = bench.start_state(("a", "c"), {"tx_driver"}, {"a": 1.8, "c": 1.7})
    assert "v(xa.xtx.xle.xb)=1.8" in line and "v(xc.xtx.xlo.xb)=1.7" in line
    assert "xslc" not in line
    assert bench.start_state(("a",), set(), {"a": 1.8}) == ""


def test_enable_start_holds_every_enable_latch_at_zero():
    line = bench.enable_start(("a", "b"), {"tx_driver"})
    held = re.findall(r"v\((\S+?)\)=(\S+)", line)
    assert line.startswith(".ic ") and len(held) == 2 * len(bench.ENABLE_LATCHES)
    assert {value for _, value in held} == {"0"}
    assert ("xb.xtx.xll4.x", "0") in held
    assert bench.enable_start(("a",), {"slicer"}) == ""


def lane_deck_text(supplies):
    setup_ = dict(supplies=supplies, transistors=set(bench.BLOCKS), header=pathlib.Path("h.spice"),
                  cells=[pathlib.Path("c.spice")])
    codes = {end: dict(bench.nominal_codes(), trims=(bench.TRIM_CODE, bench.TRIM_CODE))
             for end in ("a", "b")}
    return lane.lane_deck(setup_, lane.lane_plan(lane.NOMINAL_CHARACTER), codes)[0]


def test_only_the_supply_split_deck_holds_the_enable_chains():
    assert not re.search(r"^\.ic ", lane_deck_text({"a": 1.8, "b": 1.8}), re.M)
    text = lane_deck_text(dict(lane.SPLIT_SUPPLIES))
    held = re.search(r"^\.ic (.*)$", text, re.M)[1].split()
    nodeset = re.search(r"^\.nodeset (.*)$", text, re.M)[1].split()
    assert len(held) == 14 and set(held) <= set(nodeset)


def test_lane_end_wires_every_new_net_with_a_load():
    text = (ROOT / "spice/lane_end.spice").read_text()
    for net in ["txd_next", "txd_late1", "txd_late4", "en_next", "en_main", "en_late4"]:
        assert re.search(rf"^cw_{net}\s+{net}\s+vss\s+\d+f\s+\$", text, re.M)


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_edge_delay_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    launches = np.array([2e-9, 5e-9])
    value = np.where((time > 2e-9 + 80e-12) & (time < 5e-9 + 80e-12), 1.0, -1.0)
    assert bench.edge_delay(time, value, launches, 0.0) == pytest.approx(80e-12, abs=2e-12)


def test_mid_level_known_answer_and_short_input():
    value = np.concatenate((np.full(40, 0.70), np.full(60, 0.80)))
    assert bench.mid_level(value) == pytest.approx(0.75)
    assert bench.mid_level(value[::-1]) == pytest.approx(0.75)
    with pytest.raises(bench.BenchError):
        bench.mid_level(value[:5])


def test_edge_delay_without_crossing_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(bench.BenchError):
        bench.edge_delay(time, np.ones_like(time), np.array([2e-9]), 0.0)


def test_pair_delay_known_answer_and_order():
    inputs = np.array([1e-9, 2.25e-9, 3.5e-9])
    outputs = inputs + 93e-12
    assert bench.pair_delay(inputs, outputs) == pytest.approx(93e-12)
    with pytest.raises(bench.BenchError):
        bench.pair_delay(outputs + 10e-9, inputs)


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
    shift = (late["launch"]["b"] - early["launch"]["b"]) % bench.PERIOD
    assert shift == pytest.approx(bench.PERIOD - 100e-12)


def test_windows_hold_30_ui_alone_and_144_both_ways():
    found = lane.windows({"a": 3e-9, "b": 3.2e-9})
    assert found["echo_a"][1] - found["echo_a"][0] == pytest.approx(30 * UI)
    assert found["echo_b"][0] == pytest.approx(found["echo_a"][1])
    assert found["echo_b"][1] - found["echo_b"][0] == pytest.approx(30 * UI)
    assert found["both"][1] - found["both"][0] == pytest.approx(144 * UI)


def test_echo_window_keeps_16_samples_six_ui_clear_of_every_enable_edge():
    """en_late4 follows en_main by 4 UI, and en_next leads it by one."""
    start, stop = 10e-9, 10e-9 + lane.ECHO_BITS * UI
    main = np.array([start, stop])
    late = main + 4 * UI
    instants = np.arange(0.0, 40e-9, UI) + 0.3 * UI
    clear = measure.clear_of(instants, main, late, UI, settle_ui=lane.SETTLE_UI,
                             chain_settle_ui=lane.CHAIN_SETTLE_UI)
    inside = clear & (instants > start) & (instants < stop)
    assert np.count_nonzero(inside) >= lane.RESIDUAL_SAMPLES
    assert not np.any(inside & (instants < late[0] + 6 * UI))


# ------------------------------------------------------------------------------
# Model comparison and training
# ------------------------------------------------------------------------------

def cursor_model(main, post):
    """A stand-in for the model: one far cursor and one far post-cursor, in volts."""
    def slicer_inputs(params, codes, local_bits, far_bits, phase_ui=0.0):
        assert set(codes) == set(bench.TAP_NAMES)
        signed = 2 * np.asarray(far_bits, dtype=float) - 1
        previous = np.concatenate(([signed[0]], signed[:-1]))
        return main * signed + post * previous
    return slicer_inputs


CODES = dict(bench.nominal_codes(), trims=(16, 16), state="run")


def test_model_values_known_answer(monkeypatch):
    from winbidi import model
    monkeypatch.setattr(model, "slicer_inputs", cursor_model(0.1, 0.03))
    own = lane.prbs.prbs7(200, 0x7F)
    far = lane.prbs.prbs7(200, 0x2B)
    far_index = np.arange(60, 187)
    values = lane.model_values({}, CODES, own, far, far_index - 5, far_index, 0.0)
    assert measure.eye_height(values, far[far_index]) == pytest.approx(2 * (0.1 - 0.03))


def test_model_values_keep_the_order_of_the_instants(monkeypatch):
    from winbidi import model
    monkeypatch.setattr(model, "slicer_inputs", cursor_model(0.1, -0.02))
    bits = lane.prbs.prbs7(200, 0x2B)
    far_index = np.arange(40, 167)
    order = np.argsort(far_index % 2, kind="stable")
    shuffled = lane.model_values({}, CODES, bits, bits, far_index[order], far_index[order], 0.0)
    straight = lane.model_values({}, CODES, bits, bits, far_index, far_index, 0.0)
    assert np.allclose(shuffled, straight[order])


def test_model_values_need_one_instant_per_bit(monkeypatch):
    from winbidi import model
    monkeypatch.setattr(model, "slicer_inputs", cursor_model(0.1, 0.0))
    bits = lane.prbs.prbs7(200, 0x2B)
    far_index = np.concatenate((np.arange(40, 100), np.arange(101, 168)))
    with pytest.raises(bench.BenchError):
        lane.model_values({}, CODES, bits, bits, far_index, far_index, 0.0)


def test_neighbour_crosstalk_superposes_each_bit():
    pulse = (np.array([0.0, 1e-12, UI, UI + 1e-12]), np.array([0.0, 1e-3, 1e-3, 0.0]))
    pulses = {("a", 0): pulse}
    length = 40
    launch = {"a": 1e-9, "b": 1.2e-9}
    bits = lane.neighbour_bits("a", 0, length)
    instants = launch["a"] + (np.arange(5, 30) + 0.5) * UI
    found = lane.neighbour_crosstalk(pulses, launch, length, instants)
    assert np.allclose(found, 1e-3 * (bits[5:30] - 0.5))


def test_train_fails_without_codes(monkeypatch, tmp_path):
    monkeypatch.setattr(lane.subprocess, "run",
                        lambda *args, **kwargs: lane.subprocess.CompletedProcess(args, 0))
    with pytest.raises(bench.BenchError):
        lane.train(dict(folder=tmp_path), tmp_path / "parameters.json")


def bring_up(found):
    def run(command, **kwargs):
        pathlib.Path(command[command.index("--codes-out") + 1]).write_text(json.dumps(found))
        return lane.subprocess.CompletedProcess(command, 0)
    return run


def test_train_reads_six_taps_and_trims(monkeypatch, tmp_path):
    found = {end: dict(pre=pre, main=main, post1=-9, post2=2, post3=0, post4=-1, dc=dc,
                       trim_even=15, trim_odd=17, state="run", phase_ui=phase)
             for end, pre, main, dc, phase in (("a", -2, 41, -4, 0.0), ("b", 3, 38, 1, -0.09))}
    monkeypatch.setattr(lane.subprocess, "run", bring_up(found))
    codes = lane.train(dict(folder=tmp_path), tmp_path / "parameters.json")
    assert codes["a"] == dict(pre=-2, main=41, post1=-9, post2=2, post3=0, post4=-1,
                              trims=(15, 17), dc=-4, state="run", phase_ui=0.0)
    assert codes["b"]["pre"] == 3 and codes["b"]["main"] == 38 and codes["b"]["phase_ui"] == -0.09
    assert codes["b"]["dc"] == 1


@pytest.mark.parametrize("post1, dc", [(40, 0), (0, 128), (0, -129), (0, None)])
def test_train_rejects_a_code_outside_its_range(monkeypatch, tmp_path, post1, dc):
    found = {end: dict(pre=0, main=32, post1=post1, post2=0, post3=0, post4=0, dc=dc,
                       trim_even=16, trim_odd=16, state="run", phase_ui=0.0) for end in ("a", "b")}
    if dc is None:
        for codes in found.values():
            del codes["dc"]
    monkeypatch.setattr(lane.subprocess, "run", bring_up(found))
    with pytest.raises(bench.BenchError, match="unreadable codes"):
        lane.train(dict(folder=tmp_path), tmp_path / "parameters.json")


@pytest.mark.parametrize("echo", [400e-12, 949e-12, 1300e-12])
def test_far_end_phase_matches_the_lane_plan(echo):
    character = dict(echo_delay=echo, wire_delay=1065e-12, buffer_delay=167e-12)
    plan = lane.lane_plan(character)
    params = dict(unit_interval_s=UI, timing=dict(echo_delay_s=echo, wire_delay_s=1065e-12,
                                                  clock_buffer_delay_s=167e-12))
    phases = {}
    for end, far in (("a", "b"), ("b", "a")):
        ahead = (plan["forward"][end] + plan["buffer_delay"] - plan["launch"][end] - echo) / UI
        phases[end] = (ahead + 0.5) % 1.0 - 0.5
    assert abs(phases["a"]) < 1e-9 or abs(abs(phases["a"]) - 0.5) < 1e-9
    assert model.far_end_phase(params) == pytest.approx(phases["b"], abs=1e-9)


def test_breakpoints_count_shared_corners_once():
    body = ("v1 a 0 pwl(0 0 1e-9 0 1.05e-9 1)\n"
            "v2 b 0 pwl(0 0 1e-9 0 1.05e-9 1)\n"
            "v3 c 0 pwl(0 0 2e-9 0 2.05e-9 1)\n")
    window = 4 * UI
    assert bench.breakpoints_per_ui(body, 0.5e-9, 0.5e-9 + window) == pytest.approx(4 / 4)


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
    with pytest.raises(bench.BenchError):
        lane.line_rate(time, clock, 1.8)


def test_setup_without_signoff_or_corner_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        lane.setup([])


# ------------------------------------------------------------------------------
# Rows of the main job
# ------------------------------------------------------------------------------

SIM_OUTPUT = """\
lane typical: bit_errors=0, bits_each_way=131, eye_height_mv=143.2
row prbs_errors_typical, met on the schematic: 0 (at most 0) at typical
row residual_echo, missed on the schematic: 12.3 % (at most 10) at typical
row energy_per_bit, missed on the schematic: 8.1 pJ/b (at most 3) at typical
Not a sign-off. Schematic of pad_esd, bias; runs in build/signoff/winbidi.sim.lane/spec
"""


def test_rows_met_and_missed(tmp_path):
    met, missed, unmeasured, failed = lane.rows(SIM_OUTPUT)
    assert [name for name, _ in met] == ["prbs_errors_typical"]
    assert [name for name, _ in missed] == ["residual_echo", "energy_per_bit"]
    assert not unmeasured and not failed
    path = tmp_path / "sim.log"
    path.write_text(SIM_OUTPUT)
    assert lane.report_rows(path) == lane.MISSED
    path.write_text(SIM_OUTPUT.replace("missed on", "met on"))
    assert lane.report_rows(path) == lane.MET


def test_rows_of_a_failed_run(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text("lane typical: the command of bench lane exited with 1: lane: ngspice "
                    "failed; see build/signoff/x/command.log\n"
                    "row prbs_errors, not measured: the bench printed no figure\n")
    assert lane.report_rows(path) == lane.FAILED
    assert lane.report_rows(tmp_path / "absent.log") == lane.FAILED


# ------------------------------------------------------------------------------
# Model bench passes
# ------------------------------------------------------------------------------

def test_moved_codes_move_one_tap_inside_its_range():
    for tap in bench.TAP_NAMES:
        moved = model_bench.moved_codes(tap)
        changed = [name for name in bench.TAP_NAMES if moved[name] != model_bench.NOMINAL[name]]
        assert changed == [tap]
        assert abs(moved[tap] - model_bench.NOMINAL[tap]) == model_bench.TAP_MOVE
        bench.tap_bits(tap, moved[tap])


def test_code_moves_is_the_largest_change():
    before = bench.nominal_codes()
    after = dict(before, pre=-2, post3=1)
    assert model_bench.code_moves(before, after) == 2


def test_step_span_keeps_the_falling_edge_out_of_the_rising_step():
    # the post4 tap moves five UI after the launch
    assert model_bench.SPAN >= 8 * UI
    # a UI clear of the falling edge, which the pre-cursor tap answers first
    assert model_bench.RISE + model_bench.SPAN <= model_bench.FALL - UI + 1e-15
    assert model_bench.FALL + model_bench.SPAN <= model_bench.STOP + 1e-15


def test_model_bench_circuits():
    setup_ = dict(vdd=1.8, transistors=set(bench.BLOCKS), header=pathlib.Path("h.spice"),
                  cells=[pathlib.Path("c.spice")])
    one = model_bench.step_circuit(model_bench.NOMINAL, 1.8, termination=(48.0, 0.7))
    assert one.count(" lane_end\n") == 1 and "xa vdd 0 " in one
    assert "xpad_b pad_b vdd_b 0 pad_esd" in one and "rterm_b pad_b term_b 48" in one
    both = model_bench.step_circuit(model_bench.NOMINAL, 1.8)
    assert both.count(" lane_end\n") == 2 and " slicer\n" not in both
    assert "rsupply_a supply_a vdd_a 0.1" in both and "rsupply_b supply_b vdd_b 0.1" in both
    text, vectors = model_bench.slicer_deck(setup_)
    assert text.count(" slicer\n") == len(model_bench.SLICERS) and " lane_end\n" not in text
    assert "v(q_offset)" in vectors


def test_code_pins_follow_the_supply_and_alter_to_any_code():
    codes = dict(bench.nominal_codes(), pre=-3, post1=5)
    text = bench.code_pins("a", "vdd_a", codes)
    # main 32: gain bits low, coarse high, each through 1k to its rail
    assert "rgain0_a_high gain0_a vdd_a 1e+12\nrgain0_a_low gain0_a 0 1000\n" in text
    assert "rcoarse_a_high coarse_a vdd_a 1000\nrcoarse_a_low coarse_a 0 1e+12\n" in text
    alters = bench.code_alters("a", codes)
    assert len(alters) == 2 * sum(len(bench.TAPS[tap]["pins"]) for tap in bench.TAP_NAMES)
    # -3 in five bits is 11101
    pre = [line for line in alters if line.startswith("alter rpre")]
    assert pre[0:2] == ["alter rpre0_a_high = 1000", "alter rpre0_a_low = 1e+12"]
    assert pre[2:4] == ["alter rpre1_a_high = 1e+12", "alter rpre1_a_low = 1000"]
    with pytest.raises(bench.BenchError):
        bench.code_alters("a", dict(bench.nominal_codes(), post2=16))


def test_end_instance_with_alterable_pins_holds_each_pin_once():
    text = bench.end_instance("a", "vdd_a", "pwl(0 0)", bench.nominal_codes(), alterable=True)
    for tap in bench.TAP_NAMES:
        for pin in bench.TAPS[tap]["pins"]:
            assert len(re.findall(rf"^r{pin}_a\S* {pin}_a ", text, re.M)) == 2


FAKE_SIGNOFF = """\
import pathlib, sys
folder = pathlib.Path("build/signoff/winbidi.sim.lane/spec/lane") / sys.argv[-1]
folder.mkdir(parents=True, exist_ok=True)
(folder / "command.log").write_text("lane: corner typical\\nmodel: pass A\\nbit_errors = 0\\n"
                                     "lane: two-end deck\\n")
print(open(sys.argv[1]).read(), end="")
sys.exit(1)
"""


def test_main_job_follows_the_stages_and_lists_the_rows(tmp_path, capsys):
    script = tmp_path / "fake_signoff.py"
    script.write_text(FAKE_SIGNOFF)
    (tmp_path / "sim.txt").write_text(SIM_OUTPUT)
    status = lane.main_job("typical", f"{lane.sys.executable} {script} {tmp_path / 'sim.txt'}",
                           root=tmp_path)
    captured = capsys.readouterr()
    assert status == lane.MISSED
    assert "lane: corner typical\nmodel: pass A\nlane: two-end deck\n" in captured.err
    assert "bit_errors" not in captured.err
    assert "no eye.npz" in captured.err
    assert "rows missed: 2" in captured.out
    assert captured.out.rstrip().endswith("a row missed (signoff sim exited 1)")


class FakeSession:
    """Stands in for an ngspice session and records the runs queued in it."""

    def __init__(self, name, runs):
        self.name, self.runs_queued, self.cpu, self.runs = name, runs, None, {}
        self.transients = 0

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.cpu = 1.0
        return False

    def sweep(self, commands):
        assert self.transients == 0
        self.runs_queued.append(f"{self.name}:sweep")
        return "sweep"

    def transient(self, run, stop, vectors, commands=()):
        self.transients += 1
        self.runs_queued.append(f"{self.name}:{run}")
        return run

    def wait(self, mark):
        return ""

    def result(self, run, mark):
        self.runs[run] = dict(iterations=3.0, accepted=1.0, points=1.0, rejected=0.0, seconds=1.0)
        return run, self.runs[run]


def fake_passes(monkeypatch, fits):
    """Stand-ins for the runs and the fit; returns the list of runs queued."""
    runs, fits = [], list(fits)

    def simulate(setup_, name, deck):
        runs.append(name)
        return name, dict(cpu=1.0, iterations=3.0, accepted=1.0, points=1.0, rejected=0.0,
                          seconds=1.0)

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "slicer_deck", lambda setup_: ("", []))
    monkeypatch.setattr(model_bench, "slicer_thresholds", lambda wave, vdd: {})
    monkeypatch.setattr(model_bench, "slicer_parameters", lambda thresholds: "slicer")
    monkeypatch.setattr(model_bench, "two_end_session",
                        lambda setup_: FakeSession("two_end", runs))
    monkeypatch.setattr(model_bench, "one_end_session",
                        lambda setup_, termination: FakeSession("one_end", runs))
    monkeypatch.setattr(model_bench, "session_run",
                        lambda session, run, mark, vectors: session.result(run, mark)[0])
    monkeypatch.setattr(model_bench, "supply_commands", lambda vdd: [])
    monkeypatch.setattr(model_bench, "supply_rejection", lambda folder: {})
    monkeypatch.setattr(model_bench, "blocks", lambda setup_, wave: dict(
        nominal="nominal", input_resistance=48.0, far_pad_idle=0.7))
    monkeypatch.setattr(model_bench, "one_end", lambda wave, near, far: wave)
    monkeypatch.setattr(model_bench, "near_end", lambda wave, near: wave)
    monkeypatch.setattr(model_bench, "tap_responses", lambda nominal, moved: {})
    monkeypatch.setattr(model_bench, "far_end_correction", lambda both, one: None)
    monkeypatch.setattr(model_bench, "corrected", lambda run, correction: run)
    monkeypatch.setattr(model_bench, "parameters",
                        lambda setup_, measured, taps, echo, base: dict(base=dict(base), echo=echo))
    monkeypatch.setattr(model_bench, "fitted", lambda values: dict(fits.pop(0)))
    return runs


# slicers alone, then the two-end sweep and nominal run, then the one-end taps
PASS_A = ["slicers", "two_end:sweep", "two_end:blocks",
          *[f"one_end:tap_{tap}" for tap in model_bench.MOVED]]
SETUP = dict(vdd=1.8, folder=pathlib.Path("unused"))


def codes_with(**moves):
    return dict(bench.nominal_codes(), **moves)


def test_pass_b_accepted_when_no_code_moves_by_more_than_one(monkeypatch):
    first = codes_with(main=40, post1=9)
    runs = fake_passes(monkeypatch, [first, codes_with(main=41, post1=9, pre=-1)])
    values, counts, passes = model_bench.measure_corner(dict(SETUP))
    assert runs == [*PASS_A, "one_end:echo1"]
    assert values == dict(base=first, echo="echo1")
    assert passes["moves"] == 1 and passes["pass_b_runs"] == 1
    processes = sorted(name for name, count in counts.items() if "cpu" in count)
    assert processes == ["one_end", "slicers", "two_end"]
    assert sorted(name for name, count in counts.items() if "accepted" in count) == sorted(
        ["slicers", "blocks", "echo1", *[f"tap_{tap}" for tap in model_bench.MOVED]])


def test_pass_b_repeats_at_most_twice_more(monkeypatch):
    fits = [codes_with(main=40), codes_with(main=43), codes_with(main=46), codes_with(main=49)]
    runs = fake_passes(monkeypatch, fits)
    values, _, passes = model_bench.measure_corner(dict(SETUP))
    assert runs == [*PASS_A, "one_end:echo1", "one_end:echo2", "one_end:echo3"]
    assert values["base"] == codes_with(main=46) and values["echo"] == "echo3"
    assert passes["moves"] == 3 and passes["pass_b_runs"] == 3


def test_pass_b_reuses_the_nominal_run_at_nominal_codes(monkeypatch):
    runs = fake_passes(monkeypatch, [bench.nominal_codes(), bench.nominal_codes()])
    values, _, passes = model_bench.measure_corner(dict(SETUP))
    assert runs == PASS_A
    assert values["echo"] == "nominal" and passes["moves"] == 0


def test_far_end_correction_puts_the_two_end_difference_back():
    both = dict(echo=[np.array([0.0, 0.10, 0.12]), np.array([0.0, -0.10, -0.13])], idle=0.011,
                shift=0.005)
    one = dict(echo=[np.array([0.0, 0.09, 0.125]), np.array([0.0, -0.102, -0.128])], idle=0.010,
               shift=0.004)
    correction = model_bench.far_end_correction(both, one)
    # a run at other codes: the one-end steps plus the same far-end difference
    run = dict(echo=[np.array([0.0, 0.05, 0.06]), np.array([0.0, -0.04, -0.07])], idle=0.012,
               shift=0.001)
    fixed = model_bench.corrected(run, correction)
    assert np.allclose(fixed["echo"][0], [0.0, 0.06, 0.055])
    assert np.allclose(fixed["echo"][1], [0.0, -0.038, -0.072])
    assert fixed["idle"] == pytest.approx(0.013) and fixed["shift"] == pytest.approx(0.002)
    # the nominal run itself comes back as the two-end run
    again = model_bench.corrected(one, correction)
    assert all(np.allclose(a, b) for a, b in zip(again["echo"], both["echo"]))


def test_a_failed_slicer_ramp_stops_the_bench_before_any_session(monkeypatch):
    runs = fake_passes(monkeypatch, [])

    def unreadable(wave, vdd):
        raise bench.BenchError("slicer offset: decisions 1111 on its ramp")

    monkeypatch.setattr(model_bench, "slicer_thresholds", unreadable)
    with pytest.raises(bench.BenchError):
        model_bench.measure_corner(dict(SETUP))
    assert runs == ["slicers"]


# ------------------------------------------------------------------------------
# Lane figures on a synthetic run
# ------------------------------------------------------------------------------

CHARACTER = dict(driver_delay=0.9e-9, echo_delay=1.0e-9, wire_delay=1.1e-9, buffer_delay=0.15e-9)
SWING, SHIFT, RESIDUAL = 0.15, -0.02, 0.004


def square(time, rises, vdd=1.8):
    """Clock that rises at each instant of rises and falls half a period later."""
    phase = np.zeros_like(time)
    for rise in rises:
        phase += (time >= rise) & (time < rise + UI)
    return vdd * phase


def held(time, instants, values):
    """Each value from its instant to the next."""
    index = np.searchsorted(instants, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values)[np.clip(index, 0, None)], 0.0)


def synthetic_run():
    plan = lane.lane_plan(CHARACTER)
    window = lane.windows(plan["launch"])
    length = int(round(window["stop"] / UI)) + 8
    bits = {end: lane.prbs.prbs7(length, lane.SEED[end]) for end in ("a", "b")}
    time = np.arange(0, window["stop"], 5e-12)
    wave = {"time": time}
    both = (window["both"][0], window["stop"] + bench.PERIOD)
    spans = {"a": [window["echo_a"], both], "b": [window["echo_b"], both]}
    for end in ("a", "b"):
        on = np.zeros_like(time, dtype=bool)
        late = np.zeros_like(time, dtype=bool)
        for start, stop in spans[end]:
            on |= (time >= start) & (time < stop)
            late |= (time >= start + 4 * UI) & (time < stop + 4 * UI)
        wave[f"v(x{end}.en_main)"] = 1.8 * on
        wave[f"v(x{end}.en_late4)"] = 1.8 * late
    for end, far in (("a", "b"), ("b", "a")):
        first = plan["forward"][end] + plan["buffer_delay"]
        first -= np.floor(first / bench.PERIOD) * bench.PERIOD
        instants = first + np.arange(int((time[-1] - first) / UI)) * UI
        wave[f"v(x{end}.clk)"] = square(time, instants[0::2])
        wave[f"v(x{end}.clkb)"] = square(time, instants[1::2])
        index = np.round((instants - plan["forward"][end] - plan["buffer_delay"]) / UI).astype(int)
        index = np.clip(index, 0, None)
        far_on = wave[f"v(x{far}.en_main)"][np.searchsorted(time, instants)] > 0.9
        own_on = wave[f"v(x{end}.en_main)"][np.searchsorted(time, instants)] > 0.9
        signed = 2.0 * bits[far][index] - 1
        own_bits = 2.0 * bits[end][np.clip(index + 3, 0, length - 1)] - 1
        level = far_on * SWING * signed + own_on * (SHIFT + RESIDUAL * own_bits)
        wave[f"v(x{end}.sum)"] = np.interp(time, instants, level)
        wave[f"v(x{end}.ref)"] = np.zeros_like(time)
        decisions = np.where(far_on, bits[far][index], 0)
        for parity, slicer in ((0, "q_even"), (1, "q_odd")):
            wave[f"v({slicer}_{end})"] = 1.8 * held(time, instants[parity::2] + 50e-12,
                                                    decisions[parity::2])
        for trace in ("nb1", "nb2"):
            wave[f"v({trace}_{end})"] = 0.8 + 0.05 * np.sign(np.sin(time * 3e9))
        for number in range(1, lane.OTHER_LANES + 1):
            wave[f"@ilane{number}_{end}[current]"] = np.full_like(time, lane.LANE_CURRENT)
        wave[f"i(vmeas_{end})"] = np.full_like(time, 5e-3)
        wave[f"v(vdd_lane_{end})"] = np.full_like(time, 1.8)
    return wave, plan, bits, window


def test_lane_figures_on_a_synthetic_run():
    wave, plan, bits, window = synthetic_run()
    setup_ = dict(supplies={"a": 1.8, "b": 1.8})
    figures, samples, edges = lane.lane_figures(wave, setup_, plan, bits, window)
    assert figures["bit_errors"] == 0
    assert figures["bits_each_way"] >= 127
    for end in ("a", "b"):
        assert 16 <= figures[f"residual_samples_{end}"] <= lane.ECHO_BITS - 4 - lane.SETTLE_UI - 1
        assert figures[f"sum_shift_{end}_mv"] == pytest.approx(1e3 * SHIFT, abs=1e3 * RESIDUAL)
        assert figures[f"enable_chain_{end}_ui"] == pytest.approx(4, abs=0.02)
        assert figures[f"swing_{end}_mv"] == pytest.approx(2e3 * SWING, rel=0.05)
        assert np.all(np.diff(samples[end]["far_index"][np.argsort(samples[end]["instants"])]) == 1)
    expected = 100 * (abs(SHIFT) + RESIDUAL) / (2 * SWING)
    assert figures["residual_echo_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["aggressors"] == 2 and figures["supply_lanes"] == 16


# ==============================================================================
# Supply rejection sweep
# ==============================================================================

def write_sweep(folder, end, columns, frequency=None):
    frequency = np.logspace(2, np.log10(1.6e9), 40) if frequency is None else frequency
    names = ("sum_a", "sum_b", "pad_a", "pad_b")
    lines = [" frequency " + " ".join(names)]
    for index, value in enumerate(frequency):
        lines.append(f" {value:.8e} " + " ".join(f"{columns[name][index]:.8e}" for name in names))
    (folder / f"supply_{end}.dat").write_text("\n".join(lines) + "\n")
    return frequency


def peaked(peak, at, base=0.01, points=40):
    values = np.full(points, base)
    values[at] = peak
    return values


def test_supply_rejection_reads_own_and_far_peaks_of_both_ends(tmp_path):
    # a's supply moves a's sum by 0.3 at point 30 and b's sum by 0.12 at point 5;
    # b's supply moves b's sum by 0.2 and a's sum by 0.25, so own is 0.3 and far 0.25
    frequency = write_sweep(tmp_path, "a", dict(sum_a=peaked(0.3, 30), sum_b=peaked(0.12, 5),
                                                pad_a=peaked(0.02, 3), pad_b=peaked(0.01, 3)))
    write_sweep(tmp_path, "b", dict(sum_a=peaked(0.25, 10), sum_b=peaked(0.2, 20),
                                    pad_a=peaked(0.01, 3), pad_b=peaked(0.04, 7)))
    found = model_bench.supply_rejection(tmp_path)
    assert found["local_peak"] == pytest.approx(0.3)
    assert found["far_peak"] == pytest.approx(0.25)
    assert found["local_peak_hz"] == pytest.approx(frequency[30], rel=1e-6)
    assert found["far_peak_hz"] == pytest.approx(frequency[10], rel=1e-6)
    assert found["pad_peak"] == pytest.approx(0.04)
    assert found["local_low"] == pytest.approx(0.01)


def test_supply_rejection_takes_the_worse_end_in_either_order(tmp_path):
    write_sweep(tmp_path, "a", dict(sum_a=peaked(0.1, 30), sum_b=peaked(0.05, 5),
                                    pad_a=peaked(0.02, 3), pad_b=peaked(0.01, 3)))
    write_sweep(tmp_path, "b", dict(sum_a=peaked(0.07, 10), sum_b=peaked(0.2, 20),
                                    pad_a=peaked(0.01, 3), pad_b=peaked(0.01, 7)))
    found = model_bench.supply_rejection(tmp_path)
    assert found["local_peak"] == pytest.approx(0.2)
    assert found["far_peak"] == pytest.approx(0.07)


def test_supply_rejection_fails_on_a_missing_or_short_sweep(tmp_path):
    columns = dict(sum_a=peaked(0.1, 3), sum_b=peaked(0.1, 3), pad_a=peaked(0.1, 3),
                   pad_b=peaked(0.1, 3))
    write_sweep(tmp_path, "a", columns)
    with pytest.raises(bench.BenchError, match="missing"):
        model_bench.supply_rejection(tmp_path)
    write_sweep(tmp_path, "b", columns, frequency=np.logspace(2, 8, 40))
    write_sweep(tmp_path, "a", columns, frequency=np.logspace(2, 8, 40))
    with pytest.raises(bench.BenchError, match="supply sweep covers"):
        model_bench.supply_rejection(tmp_path)


def test_supply_rejection_fails_on_a_garbled_sweep(tmp_path):
    columns = dict(sum_a=peaked(0.1, 3), sum_b=peaked(0.1, 3), pad_a=peaked(0.1, 3),
                   pad_b=peaked(0.1, 3))
    write_sweep(tmp_path, "a", columns)
    write_sweep(tmp_path, "b", columns)
    text = (tmp_path / "supply_b.dat").read_text().replace("sum_a", "time", 1)
    (tmp_path / "supply_b.dat").write_text(text)
    with pytest.raises(measure.WaveformError, match="sum_a"):
        model_bench.supply_rejection(tmp_path)
