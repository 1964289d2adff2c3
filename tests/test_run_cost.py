# ==============================================================================
# test_run_cost.py         CPU table of a CI run from process accounting
# ==============================================================================

import datetime
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import run_cost  # noqa: E402

EPOCH = datetime.datetime(2026, 12, 22, 15, 0, 0, tzinfo=datetime.timezone.utc).timestamp()


def line(name, pid, ppid, cpu, start, elapsed):
    """One dump-acct record: cpu and elapsed in seconds, start in seconds after EPOCH."""
    when = datetime.datetime.fromtimestamp(EPOCH + start, datetime.timezone.utc)
    return (f"{name:16}|v3|{100 * cpu * 0.75:9.2f}|{100 * cpu * 0.25:9.2f}|{100 * elapsed:9.2f}|"
            f"     0|     0|  2560.00|     0.00|{pid:8d}|{ppid:8d}|     |       0|__      |"
            f"{when:%a %b %d %H:%M:%S %Y}")


def run_folder(out, path, start, end):
    command = out / path
    command.parent.mkdir(parents=True, exist_ok=True)
    command.write_text("cd somewhere && command\n")
    log = command.with_suffix("")
    log.write_text("log\n")
    os.utime(command, (EPOCH + start, EPOCH + start))
    os.utime(log, (EPOCH + end, EPOCH + end))


@pytest.fixture
def signoff_run(tmp_path):
    """A run with two lane corners, two slicer decks starting together and a fault."""
    out = tmp_path / "winbidi"
    run_folder(out, "spec/lane/typical/command.log.cmd", 10.2, 400)
    run_folder(out, "spec/lane/slow/command.log.cmd", 10.4, 420)
    run_folder(out, "spec/slicer/typical/run.log.cmd", 12.1, 30.2)
    run_folder(out, "spec/slicer/typical_sample_1/run.log.cmd", 12.3, 17.2)
    run_folder(out, "faults/slicer_fault/run.log.cmd", 500.0, 600)
    records = [
        line("make", 100, 1, 0.5, 0, 700),
        line("python", 101, 100, 30.0, 1, 8),
        line("python3", 102, 100, 2.0, 10, 690),
        # lane typical: its bench and one ngspice run under it
        line("python", 103, 102, 5.0, 10, 390),
        line("ngspice", 104, 103, 300.0, 20, 300),
        # lane slow, started in the same second
        line("python", 105, 102, 7.0, 10, 410),
        line("ngspice", 106, 105, 350.0, 20, 350),
        # two decks of one second, told apart by their ends
        line("ngspice", 107, 102, 18.0, 12, 18.1),
        line("ngspice", 108, 102, 4.5, 12, 5.0),
        # the fault's own signoff and its run
        line("python3", 109, 102, 1.0, 500, 100),
        line("ngspice", 110, 109, 40.0, 501, 90),
        # a process outside the run
        line("ngspice", 200, 1, 99.0, 50, 60),
    ]
    return out, "\n".join(records) + "\n"


def charged(out, text, root=100):
    found = run_cost.records(text)
    return dict(run_cost.charge(found, run_cost.parents(found), run_cost.folders(out), root))


def test_each_process_goes_to_its_bench_and_corner(signoff_run):
    rows = charged(*signoff_run)
    assert rows[("lane", "typical")][:2] == [pytest.approx(305.0), 1]
    assert rows[("lane", "slow")][:2] == [pytest.approx(357.0), 1]
    assert rows[("slicer", "typical")][:2] == [pytest.approx(22.5), 2]
    assert rows[("fault slicer_fault", "")][:2] == [pytest.approx(41.0), 1]
    assert rows[("signoff", "")][:2] == [pytest.approx(2.0), 0]
    assert rows[("install, build and pytest", "")][:2] == [pytest.approx(30.5), 0]


def test_the_root_leaves_out_other_processes(signoff_run):
    everything = charged(*signoff_run, root=None)
    inside = charged(*signoff_run)
    total = sum(figures[0] for figures in everything.values())
    assert total - sum(figures[0] for figures in inside.values()) == pytest.approx(99.0)


def test_table_sums_the_rows(signoff_run):
    rows = charged(*signoff_run)
    text = run_cost.table(rows, total_wall=1200)
    assert text.splitlines()[-1] == ("whole run: 12.6 CPU minutes, 20.0 minutes of wall time, "
                                     "5 ngspice runs")
    # the two lane corners add up, from the first start to the last end
    lane = [line for line in text.splitlines() if line.startswith("lane ") and "typical" not in line
            and "slow" not in line]
    assert lane[0].split()[1:] == ["2", "11.0", "6.8"]


def test_a_bench_run_without_a_folder_fails(signoff_run):
    out, text = signoff_run
    (out / "spec/lane/slow/command.log.cmd").unlink()
    with pytest.raises(run_cost.CostError, match="no command run folder"):
        charged(out, text)


def test_garbled_or_empty_accounting_fails(signoff_run):
    out, text = signoff_run
    with pytest.raises(run_cost.CostError, match="not a v3 record"):
        run_cost.records(text.replace("|v3|", "|v2|", 1))
    with pytest.raises(run_cost.CostError, match="record 1"):
        run_cost.records(text.replace("make", "make").replace("Dec 22", "Dec 99", 1))
    with pytest.raises(run_cost.CostError, match="holds no process"):
        run_cost.records("")


def test_an_empty_signoff_folder_fails(tmp_path):
    with pytest.raises(run_cost.CostError, match="no run folder"):
        run_cost.folders(tmp_path)
