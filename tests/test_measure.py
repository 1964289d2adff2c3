# ==============================================================================
# test_measure.py          lane measurement checks on known signals
# ==============================================================================

import numpy as np
import pytest

from winbidi import measure
from winbidi.measure import WaveformError
from winbidi.prbs import prbs7

PS = 1e-12


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" if isinstance(value, float)
                                           else str(value) for value in row)
                                  for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows(count=5):
    return [[k * 1e-10, 1.8, 0.9 + 0.01 * k] for k in range(count)]


# ==============================================================================
# Waveform file
# ==============================================================================

def test_read(tmp_path):
    path = write_table(tmp_path / "lane.txt", ["time", "v(vdd)", "v(sum)"], good_rows())
    waves = measure.read_waveforms(path, ["v(sum)"])
    assert sorted(waves) == ["time", "v(sum)"]
    assert waves["time"][3] == pytest.approx(3e-10)
    assert waves["v(sum)"].tolist() == pytest.approx([0.90, 0.91, 0.92, 0.93, 0.94])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        measure.read_waveforms(tmp_path / "absent.txt", ["v(sum)"])


def test_missing_vector(tmp_path):
    path = write_table(tmp_path / "lane.txt", ["time", "v(vdd)", "v(sum)"], good_rows())
    with pytest.raises(WaveformError, match=r"'v\(ref\)' is missing"):
        measure.read_waveforms(path, ["v(sum)", "v(ref)"])


def test_nan_column(tmp_path):
    rows = good_rows()
    rows[2][2] = "nan"
    path = write_table(tmp_path / "lane.txt", ["time", "v(vdd)", "v(sum)"], rows)
    with pytest.raises(WaveformError, match=r":4: vector 'v\(sum\)' is nan"):
        measure.read_waveforms(path, ["v(sum)"])


def test_not_a_number(tmp_path):
    rows = good_rows()
    rows[1][1] = "1.8e+0x"
    path = write_table(tmp_path / "lane.txt", ["time", "v(vdd)", "v(sum)"], rows)
    with pytest.raises(WaveformError, match=":3: '1.8e.0x' is not a number"):
        measure.read_waveforms(path, ["v(vdd)"])


def test_unequal_rows(tmp_path):
    rows = good_rows()
    rows[3] = rows[3][:2]
    path = write_table(tmp_path / "lane.txt", ["time", "v(vdd)", "v(sum)"], rows)
    with pytest.raises(WaveformError, match=":5: 2 values for 3 vectors"):
        measure.read_waveforms(path, ["v(sum)"])


def test_truncated_run(tmp_path):
    path = write_table(tmp_path / "lane.txt", ["time", "v(sum)"], good_rows(3))
    with pytest.raises(WaveformError, match="3 rows, at least 1000 expected"):
        measure.read_waveforms(path, ["v(sum)"], min_rows=1000)


@pytest.mark.parametrize("repeat", [False, True])
def test_time_not_increasing(tmp_path, repeat):
    rows = good_rows()
    rows[3][0] = rows[2][0] if repeat else 1e-10
    path = write_table(tmp_path / "lane.txt", ["time", "v(vdd)", "v(sum)"], rows)
    with pytest.raises(WaveformError, match=":5: time is not strictly increasing"):
        measure.read_waveforms(path, ["v(sum)"])


# ==============================================================================
# Timing and sampling
# ==============================================================================

def test_crossings_of_sine():
    frequency, delay = 800e6, 101.7 * PS
    time = np.arange(0, 6e-9, 5 * PS)
    value = 0.9 + 0.3 * np.sin(2 * np.pi * frequency * (time - delay))

    # level 0.3 * sin(30 degrees) above the middle
    period = 1 / frequency
    start = delay + np.arange(4) * period
    rise = measure.crossings(time, value, 1.05, "rise")
    fall = measure.crossings(time, value, 1.05, "fall")
    np.testing.assert_allclose(rise[:4], start + period / 12, rtol=0, atol=1 * PS)
    np.testing.assert_allclose(fall[:4], start + 5 * period / 12, rtol=0, atol=1 * PS)
    assert len(rise) == len(fall) == 5


def test_crossings_bad_edge():
    with pytest.raises(ValueError, match="'rise' or 'fall'"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_sample():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([1.0, 1.2, 0.8])
    np.testing.assert_allclose(measure.sample(time, value, [0.25e-9, 1.5e-9, 2e-9]),
                               [1.05, 1.0, 0.8])
    with pytest.raises(WaveformError, match="outside the waveform"):
        measure.sample(time, value, [1e-9, 2.1e-9])


def test_decide():
    assert measure.decide([0.95, 0.85, 1.2, 0.89], 0.9).tolist() == [1, 0, 1, 0]


# ==============================================================================
# Bits
# ==============================================================================

def delayed(bits, lag):
    return np.concatenate((np.zeros(lag, np.uint8), bits[:len(bits) - lag]))


def test_compare_finds_lag_and_errors():
    sent = prbs7(300, 0x2B)
    received = delayed(sent, 5)
    received[[40, 200]] ^= 1
    assert measure.compare(sent, received, max_lag=16) == (295, 2, 5)


def test_compare_complement_is_not_a_match():
    sent = prbs7(300, 0x2B)
    bits, errors, lag = measure.compare(sent, 1 - delayed(sent, 5), max_lag=40)
    assert errors > 0.4 * bits


def test_compare_too_few_bits():
    sent = prbs7(140)
    with pytest.raises(ValueError, match="only 124 bits are common to every lag, at least 127"):
        measure.compare(sent, sent, max_lag=16)


def test_compare_ambiguous():
    sent = np.tile([0, 1], 100)
    with pytest.raises(ValueError, match=r"lags \[0, 2\] match equally well"):
        measure.compare(sent, sent, max_lag=3)


# ==============================================================================
# Eye and echo
# ==============================================================================

def test_eye_height():
    bits = [1, 0, 1, 0, 1, 0]
    assert measure.eye_height([1.00, 0.80, 0.95, 0.70, 1.10, 0.75], bits) == pytest.approx(0.15)
    assert measure.eye_height([0.85, 0.90, 1.00, 0.70, 1.10, 0.75], bits) == pytest.approx(-0.05)


def test_eye_needs_both_classes():
    with pytest.raises(ValueError, match="both ones and zeros"):
        measure.eye_height([1.0, 1.1], [1, 1])


def test_received_swing():
    swing = measure.received_swing([1.0, 0.7, 1.1, 0.6, 0.9, 0.8], [1, 0, 1, 0, 1, 0])
    assert swing == pytest.approx(0.3)


def test_residual_echo():
    assert measure.residual_echo_pct([1.00, 1.02, 0.97], 1.0, 0.3) == pytest.approx(10.0)
    with pytest.raises(ValueError, match="swing must be positive"):
        measure.residual_echo_pct([1.0], 1.0, -0.3)


def test_residual_echo_needs_its_samples():
    values = 1.0 + 0.003 * np.sin(np.arange(16))
    assert measure.residual_echo_pct(values, 1.0, 0.3, min_samples=16) == pytest.approx(
        100 * np.max(np.abs(values - 1.0)) / 0.3)
    with pytest.raises(ValueError, match="15 samples in the echo window, at least 16"):
        measure.residual_echo_pct(values[:15], 1.0, 0.3, min_samples=16)


def test_level_shift():
    assert measure.level_shift([0.91, 0.93, 0.92], 0.95) == pytest.approx(-0.03)
    with pytest.raises(ValueError, match="no samples"):
        measure.level_shift([], 0.95)


@pytest.mark.parametrize("figures", [{"slow": 0.06, "fast": 0.09},
                                     {"fast": 0.09, "slow": 0.06}])
def test_worst_both_orders(figures):
    assert measure.worst(figures, "min") == ("slow", 0.06)
    assert measure.worst(figures, "max") == ("fast", 0.09)


def test_worst_rejects_nan():
    with pytest.raises(ValueError, match="'slow' is nan"):
        measure.worst({"typical": 0.07, "slow": float("nan")}, "min")


# ==============================================================================
# Enable edges and reading windows
# ==============================================================================

UI = 625 * PS


def enable_trace(spans, stop, vdd=1.8, edge=50 * PS):
    """CMOS enable high over each (start, stop) span, 50% crossings at the span's ends."""
    time = np.arange(0, stop, 5 * PS)
    value = np.zeros_like(time)
    for start, end in spans:
        value += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - end) / edge + 0.5, 0, 1)
    return time, vdd * value


def test_enable_edges_known_answer():
    time, value = enable_trace([(3e-9, 18e-9), (33e-9, 120e-9)], 125e-9)
    edges = measure.enable_edges(time, value, 1.8)
    np.testing.assert_allclose(edges["rise"], [3e-9, 33e-9], atol=0.1 * PS)
    np.testing.assert_allclose(edges["fall"], [18e-9, 120e-9], atol=0.1 * PS)
    assert not edges["initial"]
    high = measure.level_at(edges, [1e-9, 4e-9, 20e-9, 40e-9, 121e-9])
    assert high.tolist() == [False, True, False, True, False]


def test_enable_starting_high():
    time, value = enable_trace([(-1e-9, 10e-9)], 20e-9)
    edges = measure.enable_edges(time, value, 1.8)
    assert edges["initial"] and edges["rise"].size == 0
    assert measure.level_at(edges, [5e-9, 15e-9]).tolist() == [True, False]


def test_readings_clear_of_enable_edges():
    # en_main rises at 10 UI and falls at 34 UI, en_late4 four UI later each time
    main = np.array([10, 34]) * UI
    late = main + 4 * UI
    instants = (np.arange(0, 60) + 0.5) * UI
    clear = measure.clear_of(instants, main, late, UI, settle_ui=6, chain_settle_ui=2)
    kept = np.floor(instants[clear] / UI).astype(int).tolist()
    assert kept == list(range(0, 9)) + list(range(16, 33)) + list(range(40, 60))
    # the span of one own window, 24 UI long, keeps 17 samples
    assert len(range(16, 33)) == 17


def test_readings_wait_for_a_slow_chain():
    main = np.array([10]) * UI
    late = main + 7 * UI
    instants = (np.arange(0, 30) + 0.5) * UI
    clear = measure.clear_of(instants, main, late, UI, settle_ui=6, chain_settle_ui=2)
    kept = np.floor(instants[clear] / UI).astype(int).tolist()
    assert kept == list(range(0, 9)) + list(range(19, 30))


def test_chain_delay_from_enable_edges():
    main = np.array([10, 34, 58]) * UI
    assert measure.chain_delay(main, main + 4 * UI) == pytest.approx(4 * UI)
    with pytest.raises(ValueError, match="never follows"):
        measure.chain_delay(main, np.array([]))


def test_single_pole_step():
    step = 1 * PS
    out = measure.single_pole(np.r_[0.0, np.ones(999)], step, 100 * PS)
    assert out[100] == pytest.approx(1 - np.exp(-1), rel=1e-2)


# ==============================================================================
# Energy
# ==============================================================================

def test_energy_constant():
    time = np.arange(0, 10e-9, 10 * PS)
    current = np.where(time < 1e-9, 10e-3, 2e-3)
    energy = measure.energy_pj_per_bit(time, [current], [1.8], 2.333e-9, 7.9e-9, 1.6e9)
    assert energy == pytest.approx(2.25, rel=1e-3)


def test_energy_ramp_two_supplies():
    # ramp mean over the window is its value at the window's middle (4.5 ns)
    time = np.arange(0, 10e-9, 10 * PS)
    ramp = 1e-3 + 1e6 * time
    vdd = np.full_like(time, 1.8)
    energy = measure.energy_pj_per_bit(time, [ramp, np.full_like(time, 1e-3)],
                                       [vdd, 1.2], 2.255e-9, 6.745e-9, 1.6e9)
    assert energy == pytest.approx((1.8 * 5.5e-3 + 1.2e-3) / 1.6e9 * 1e12, rel=1e-3)


def test_energy_window_outside():
    time = np.arange(0, 10e-9, 10 * PS)
    with pytest.raises(WaveformError, match="not inside the waveform"):
        measure.energy_pj_per_bit(time, [np.ones_like(time)], [1.8], 5e-9, 11e-9, 1.6e9)
