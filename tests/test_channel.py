# ==============================================================================
# test_channel.py          ladder against its scikit-rf model
# ==============================================================================

import dataclasses
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winbidi import channel  # noqa: E402

LADDER_SPICE = ROOT / "benches" / "channel_25mm.spice"

# Both sides solve the same circuit, so they part only by ngspice's solver
# tolerances and printed digits (2e-5 dB when this was written). 0.01 dB
# leaves room for another ngspice release and still catches any one element
# that is 1% off, which moves S21 at 800 MHz by about 0.03 dB.
AC_TOLERANCE_DB = 0.01

# The transient takes 1 ps steps against 50 ps edges. The two pulses agreed
# within 0.02% of the peak, and 0.5% still stands well below the 4% that the
# first post-cursor carries.
PULSE_TOLERANCE = 0.005

BIT_TIME = 625e-12
RISE_TIME = 50e-12
DELAY = 100e-12


@pytest.fixture(scope="module")
def ladder():
    return channel.load()


def run_ngspice(folder, source, commands):
    """Ladder with 50 ohm ports and ideal pads of the parameter file, driven at a_vic."""
    pad = channel.load().pad_capacitance
    loads = [f"r_{port} {port} 0 50" for port in channel.PORTS if port != "a_vic"]
    pads = [f"c_{port} {port} 0 {pad:g}" for port in channel.PORTS]
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        "channel ladder against its model",
        f".include {LADDER_SPICE}",
        source,
        "r_source source a_vic 50",
        *loads,
        *pads,
        "x_channel " + " ".join(channel.PORTS) + " channel_25mm",
        ".control", "set num_threads=1", "set wr_singlescale", *commands, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:]
    return np.loadtxt(folder / "out.txt")


# ------------------------------------------------------------------------------
# Ladder against the model
# ------------------------------------------------------------------------------

def test_ac_matches_model(ladder, tmp_path):
    # 2 V behind 50 ohm is a unit incident wave, so port voltages read as S
    table = run_ngspice(tmp_path, "v_source source 0 dc 0 ac 2",
                        ["ac lin 32 100e6 3.2e9", "wrdata out.txt v(b_vic) v(a_nb1)"])
    frequency = table[:, 0]
    through = table[:, 1] + 1j * table[:, 2]
    near_end = table[:, 3] + 1j * table[:, 4]

    # The ladder is reciprocal, so vic into nb1 equals nb1 into vic
    model = channel.network(ladder, frequency)
    through_error = channel.decibels(through) - channel.decibels(channel.through(model))
    near_end_error = channel.decibels(near_end) - channel.decibels(channel.near_end_crosstalk(model))
    assert np.max(np.abs(through_error)) < AC_TOLERANCE_DB
    assert np.max(np.abs(near_end_error)) < AC_TOLERANCE_DB


def test_pulse_matches_fft(ladder, tmp_path):
    flat_top = BIT_TIME - RISE_TIME
    source = f"v_source source 0 pulse(0 2 {DELAY} {RISE_TIME} {RISE_TIME} {flat_top} 1)"
    table = run_ngspice(tmp_path, source, ["tran 1p 8n 0 1p", "wrdata out.txt v(b_vic) v(a_nb1)"])
    time, through, near_end = table[:, 0], table[:, 1], table[:, 2]

    model_time, response = channel.pulse_response(ladder, BIT_TIME, RISE_TIME)
    vic, nb1, end_b = (channel.PORTS.index(port) for port in ("a_vic", "a_nb1", "b_vic"))
    model_through = np.interp(time - DELAY, model_time, response[:, end_b, vic], left=0.0)
    model_near_end = np.interp(time - DELAY, model_time, response[:, nb1, vic], left=0.0)

    peak = np.max(np.abs(model_through))
    assert np.max(np.abs(through - model_through)) < PULSE_TOLERANCE * peak
    assert np.max(np.abs(near_end - model_near_end)) < PULSE_TOLERANCE * peak


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_model_meets_targets(ladder):
    model = channel.network(ladder, [800e6])
    assert 4.0 <= -channel.decibels(channel.through(model))[0] <= 4.5
    assert -28.0 <= channel.decibels(channel.near_end_crosstalk(model))[0] <= -26.5


def test_sections_hold_to_5ghz(ladder):
    """Against a ladder of 50 times as many sections, which stands for the distributed line."""
    frequency = np.linspace(100e6, 5e9, 50)
    ladder_through = channel.through(channel.network(ladder, frequency))
    fine = dataclasses.replace(ladder, sections=50 * ladder.sections)
    line_through = channel.through(channel.network(fine, frequency))
    assert np.max(np.abs(channel.decibels(ladder_through / line_through))) < 0.25
    assert np.max(np.abs(np.angle(ladder_through / line_through, deg=True))) < 2.0


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_spice_file_is_current(tmp_path):
    written = tmp_path / "channel_25mm.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "make_channel.py"), str(written)], check=True)
    assert written.read_text() == LADDER_SPICE.read_text()


def test_missing_file_is_named(tmp_path):
    with pytest.raises(channel.LadderError, match="missing"):
        channel.load(tmp_path / "ladder.toml")


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "ladder.toml"
    path.write_text("length_mm = 25.0\nsections = [16\n")
    with pytest.raises(channel.LadderError, match="not valid TOML"):
        channel.load(path)


def test_bad_value_is_named(tmp_path):
    path = tmp_path / "ladder.toml"
    path.write_text(channel.LADDER_FILE.read_text().replace("inductance_nh  = 0.194", "inductance_nh  = -0.194"))
    with pytest.raises(channel.LadderError, match="series.inductance_nh"):
        channel.load(path)
