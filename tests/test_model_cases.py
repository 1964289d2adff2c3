# ==============================================================================
# test_model_cases.py      held and refitted replica codes
# ==============================================================================

import importlib.util
import pathlib

import pytest

import test_model
from winbidi import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_cases", ROOT / "tools" / "model_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

WANTED = {"pre": 3, "main": 41, "post1": -7, "post2": 2, "post3": -1, "post4": 4}
MOVED = dict(WANTED, main=45, post1=-5)


def test_held_codes_leave_nothing_where_they_were_fitted():
    params = model.load_parameters(test_model.taps_only(WANTED))
    found = cases.rows(params, {"same": params})
    assert len(found) == len(cases.PHASES)
    for row in found:
        assert row["held"] == pytest.approx(0.0, abs=1e-12)
        assert row["refit"] == pytest.approx(0.0, abs=1e-12)


def test_held_codes_leave_the_moved_echo_and_a_refit_removes_it():
    reference = model.load_parameters(test_model.taps_only(WANTED))
    moved = model.load_parameters(test_model.taps_only(MOVED))
    for row in cases.rows(reference, {"moved": moved}):
        assert row["held"] > 1e-3
        assert row["refit"] == pytest.approx(0.0, abs=1e-12)
        assert row["codes"] == MOVED


def test_case_without_a_file_fails():
    with pytest.raises(SystemExit):
        cases.main([str(ROOT / "tests/cases/model_typical.json"), "nofile"])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        cases.main([str(ROOT / "tests/cases/model_typical.json"), f"gone={tmp_path / 'gone.json'}"])
