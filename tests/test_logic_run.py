# ==============================================================================
# test_logic_run.py        echo search ends read by the logic runner
# ==============================================================================

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches/logic/run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def end(test, errors, residual, code):
    return dict(test=test, end="a", errors=errors, residual_v=residual, best_v=0.01,
                code_residual_v=code)


def write(folder, records):
    (folder / "echo_ends.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_tap_and_residual_in_either_order(tmp_path, order):
    records = [end("lane_00", {"main": 2, "post1": -1}, 0.030, 0.004),
               end("lane_01", {"main": -1, "post1": -3}, 0.021, 0.009)][::order]
    write(tmp_path, records)
    figures = run.echo_ends(tmp_path)
    assert figures["end_error_main_codes"] == 2
    assert figures["end_error_post1_codes"] == 3
    assert figures["residual_at_logic_codes_mv"] == pytest.approx(30.0)
    assert figures["code_residual_mv"] == pytest.approx(9.0)
    assert figures["echo_ends"] == 2


def test_no_ends_reads_as_none_and_empty_or_garbled_ends_fail(tmp_path):
    assert run.echo_ends(tmp_path) is None
    write(tmp_path, [])
    with pytest.raises(run.RunError):
        run.echo_ends(tmp_path)
    (tmp_path / "echo_ends.jsonl").write_text('{"test": "lane_00", "errors": {"main": 1}}\n')
    with pytest.raises(run.RunError):
        run.echo_ends(tmp_path)
    (tmp_path / "echo_ends.jsonl").write_text("not json\n")
    with pytest.raises(run.RunError):
        run.echo_ends(tmp_path)
