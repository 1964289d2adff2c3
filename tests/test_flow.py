# ==============================================================================
# test_flow.py             figures read from the flow's reports
# ==============================================================================
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# flow/run.py shares its module name with the logic bench's runner
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}
FINISH = {
    "finish__timing__setup__ws": 0.183,
    "finish__timing__hold__ws": 0.087,
    "finish__design__instance__count__stdcell": 10370,
    "finish__design__instance__area__stdcell": 83012.1,
}
ROUTE_LOG = """[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def write_run(folder, route=ROUTE, finish=FINISH, route_log=ROUTE_LOG, markers=""):
    logs = folder / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = folder / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))
    if route_log is not None:
        (logs / "5_2_route.log").write_text(route_log)
    if markers is not None:
        (reports / "5_route_drc.rpt").write_text(markers)
    return folder


# ------------------------------------------------------------------------------
# Clean run
# ------------------------------------------------------------------------------

def test_clean_run(tmp_path):
    values = flow.figures(write_run(tmp_path))
    assert values["route_violations"] == 0
    assert values["antenna_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.183)
    assert values["hold_slack_ns"] == pytest.approx(0.087)


def test_printed_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert flow.main(["--dir", str(tmp_path), "--reports-only"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in printed
    assert "setup_slack_ns = 0.183" in printed


# ------------------------------------------------------------------------------
# Reports that can't be read never pass
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["route", "finish", "route_log", "markers"])
def test_missing_report(tmp_path, missing):
    write_run(tmp_path, **{missing: None})
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_missing_slack(tmp_path, capsys):
    finish = {key: value for key, value in FINISH.items() if "hold" not in key}
    write_run(tmp_path, finish=finish)
    assert flow.main(["--dir", str(tmp_path), "--reports-only"]) == 2
    assert "hold__ws" in capsys.readouterr().err


def test_unparsed_slack(tmp_path):
    write_run(tmp_path, finish=dict(FINISH, **{"finish__timing__setup__ws": "N/A"}))
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_route_markers_disagree(tmp_path):
    markers = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    write_run(tmp_path, markers=markers)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_antenna_log_disagrees(tmp_path):
    write_run(tmp_path, route_log=ROUTE_LOG + "[INFO ANT-0002] Found 3 net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_no_antenna_check(tmp_path):
    write_run(tmp_path, route_log="[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
