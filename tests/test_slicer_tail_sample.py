# ==============================================================================
# test_slicer_tail_sample.py   replayed slicer mismatch sample
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import corners                                           # noqa: E402
import slicer_tail_sample                                # noqa: E402

SAMPLE = ROOT / "tests/cases/slicer_tail_sample.spice"

# ngspice prints seven digits, so a regenerated shift can part by one in the
# last of them; a resized device changes its shift by tens of percent.
TOLERANCE_V = 1e-7


def committed():
    text = SAMPLE.read_text()
    corner, seed = re.search(r"--corner (\w+) --seed (\d+)", text).groups()
    listed = re.findall(r"@(m\.\S+)\[delvto\]", text)
    shifts = [float(value) for value in re.findall(r"let tail_shift\[\d+\] = (\S+)", text)]
    return corner, int(seed), listed, shifts


def test_committed_sample_is_that_of_the_netlist_as_it_stands():
    corner, seed, listed, shifts = committed()
    now, shift = slicer_tail_sample.sample_shifts(corner, seed)
    assert listed == now
    assert len(shifts) == len(listed)
    worst = max(abs(shift[path] - value) for path, value in zip(listed, shifts))
    assert worst < TOLERANCE_V


def test_sample_is_a_mismatch_draw_and_not_a_corner_shift():
    corner, seed, listed, shifts = committed()
    assert any(abs(value) > 1e-3 for value in shifts)
    assert sum(value > 0 for value in shifts) > len(shifts) // 4
    assert sum(value < 0 for value in shifts) > len(shifts) // 4


def test_device_missing_from_the_circuit_fails():
    corner = corners.corners(ROOT / corners.LIMITS)["typical"]
    with pytest.raises(SystemExit, match="no shift"):
        slicer_tail_sample.shifts(corner, 1, 1, ["m.xdut.xnone.msky130_fd_pr__nfet_01v8"])


def test_text_lists_every_device_with_its_shift():
    text = slicer_tail_sample.text("slow_cold", 7, "", ["m.xdut.xa.mx", "m.xdut.xb.mx"],
                                   {"m.xdut.xa.mx": 1.5e-3, "m.xdut.xb.mx": -2.0e-3})
    assert "set tail_devices = ( @m.xdut.xa.mx[delvto]\n+ @m.xdut.xb.mx[delvto] )" in text
    assert "let tail_shift[0] = 1.500000e-03" in text
    assert "let tail_shift[1] = -2.000000e-03" in text
