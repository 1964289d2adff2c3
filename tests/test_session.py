# ==============================================================================
# test_session.py          ngspice sessions of the step benches
# ==============================================================================

import pytest

from winbidi import bench, measure

# A source behind a coupled pair of inductors: at DC the first carries
# 1 V / 60 ohm and the second nothing, whatever ran before.
COUPLED = """* coupled pair
vin in 0 dc 1 pulse(1 0 1n 10p 10p 1n 2n)
rin in a 10
l1 a b 1n
rb b 0 50
l2 c d 1n
rc c 0 50
rd d 0 50
k1 l1 l2 0.3
.end
"""

VECTORS = ["v(b)", "v(d)"]


def first_levels(path):
    wave = measure.read_waveforms(path, VECTORS, min_rows=10)
    return wave["v(b)"][0], wave["v(d)"][0]


def test_every_run_starts_from_the_true_operating_point(tmp_path):
    with bench.Session(tmp_path, "coupled", COUPLED) as session:
        marks = [session.transient(f"run{run}", 3e-9, VECTORS) for run in range(3)]
        paths = [session.result(f"run{run}", mark)[0] for run, mark in enumerate(marks)]
    for path in paths:
        b, d = first_levels(path)
        assert b == pytest.approx(50 / 60, abs=1e-6) and d == pytest.approx(0, abs=1e-6)


def test_alter_between_runs_and_counts_per_run(tmp_path):
    with bench.Session(tmp_path, "coupled", COUPLED, options="option method=trap") as session:
        first = session.result("first", session.transient("first", 3e-9, VECTORS))
        second = session.result("second", session.transient("second", 3e-9, VECTORS,
                                                              ["alter rb = 20"]))
    assert first_levels(first[0])[0] == pytest.approx(50 / 60, abs=1e-6)
    assert first_levels(second[0])[0] == pytest.approx(20 / 30, abs=1e-6)
    # each run's counts are its own, not the process's running total
    assert second[1]["accepted"] == pytest.approx(first[1]["accepted"], rel=0.2)
    assert session.cpu > 0 and (tmp_path / "cpu_seconds").exists()


def test_a_failed_command_fails_the_run(tmp_path):
    with pytest.raises(bench.BenchError, match="no such device"):
        with bench.Session(tmp_path, "coupled", COUPLED) as session:
            session.result("bad", session.transient("bad", 3e-9, VECTORS, ["alter rnone = 5"]))


def test_a_sweep_after_a_transient_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="before the session's first transient"):
        with bench.Session(tmp_path, "coupled", COUPLED) as session:
            session.result("run", session.transient("run", 3e-9, VECTORS))
            session.sweep(["op"])


def test_klu_is_checked_in_every_run(tmp_path):
    with bench.Session(tmp_path, "coupled", COUPLED) as session:
        _, counts = session.result("run", session.transient("run", 3e-9, VECTORS))
    assert counts["iterations"] > 0
    assert "Using KLU" in (tmp_path / "coupled.log").read_text()
