#!/usr/bin/env python3
# ==============================================================================
# run.py                   logic testbench runner and code finder
# ==============================================================================

import argparse
import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = pathlib.Path(__file__).resolve().parent
PACKAGES = sorted((ROOT / "rtl").glob("*_pkg.sv"))
SOURCES = PACKAGES + sorted(set((ROOT / "rtl").glob("*.sv")) - set(PACKAGES)) + [BENCH / "logic_bench.sv"]
TOP = "logic_bench"

# cocotb's runner hands the simulator this process's sys.path as PYTHONPATH
# and drops any PYTHONPATH given in extra_env, so the project goes in here.
sys.path[:0] = [str(ROOT), str(BENCH)]


class RunError(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(description="Run both lane ends' logic on the model in Icarus.")
    parser.add_argument("--parameters", default=str(ROOT / "tests/cases/model_typical.json"),
                        help="model parameter file")
    parser.add_argument("--codes-out", help="write each end's codes to this JSON file and run nothing else")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR or build/logic/run)")
    parser.add_argument("--tests", nargs="*", help="run only these tests")
    return parser.parse_args(argv)


def simulate(args, folder, results):
    parameters = pathlib.Path(args.parameters).resolve()
    if not parameters.is_file():
        raise RunError(f"no model parameters at {parameters}")
    if not SOURCES[:-1]:
        raise RunError("no RTL under rtl/")

    environment = {
        "LOGIC_PARAMETERS": str(parameters),
        "LOGIC_RESULTS": str(results),
        "OMP_NUM_THREADS": "1",
        "OPENBLAS_NUM_THREADS": "1",
    }
    if args.codes_out:
        environment["LOGIC_CODES_OUT"] = str(pathlib.Path(args.codes_out).resolve())
    tests = ["codes"] if args.codes_out else args.tests

    # Simulator output goes to sim.log, so that only the figures reach stdout.
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                 timescale=("1ns", "1ps"), build_args=["-Wall", "-Wno-timescale"], always=True,
                 log_file=folder / "build.log")
    xml = runner.test(test_module="test_logic", hdl_toplevel=TOP, test_dir=folder,
                      build_dir=folder / "sim_build", extra_env=environment, testcase=tests,
                      results_xml=str(folder / "results.xml"), seed=1, log_file=folder / "sim.log")
    return pathlib.Path(xml)


def test_results(xml):
    """(tests run, tests failed) from the cocotb results file."""
    if not xml.is_file():
        raise RunError(f"cocotb wrote no results file at {xml}")
    cases = list(ElementTree.parse(xml).getroot().iter("testcase"))
    if not cases:
        raise RunError("cocotb ran no test")
    run = [case for case in cases if case.find("skipped") is None]
    failed = [case.get("name") for case in run
              if case.find("failure") is not None or case.find("error") is not None]
    return len(run), failed


def check_results(results):
    path = results / "checks.jsonl"
    if not path.is_file():
        raise RunError("the tests recorded no checks")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records.append((record["test"], record["check"], bool(record["ok"]), record["detail"]))
        except (ValueError, KeyError) as error:
            raise RunError(f"checks.jsonl line {number} unreadable: {error}") from error
    return records


def echo_ends(results):
    """Largest end error of each tap, and the worst residuals, over every end of the lane cases.

    None when no lane case reached its code checks, as when the logic fails
    before its bring-up ends; those cases are counted among the failures.
    """
    path = results / "echo_ends.jsonl"
    if not path.is_file():
        return None
    errors, residual, codes = {}, [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            for tap, error in record["errors"].items():
                errors[tap] = max(errors.get(tap, 0), abs(int(error)))
            residual.append(float(record["residual_v"]))
            codes.append(float(record["code_residual_v"]))
        except (ValueError, KeyError, AttributeError) as error:
            raise RunError(f"echo_ends.jsonl line {number} unreadable: {error}") from error
    if not residual:
        raise RunError("echo_ends.jsonl holds no end")
    figures = {f"end_error_{tap}_codes": value for tap, value in errors.items()}
    figures["residual_at_logic_codes_mv"] = 1e3 * max(residual)
    figures["code_residual_mv"] = 1e3 * max(codes)
    figures["echo_ends"] = len(residual)
    return figures


def main(argv=None):
    args = arguments(argv)
    folder = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run").resolve()
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for old in results.glob("*.json*"):
        old.unlink()
    if args.codes_out:
        pathlib.Path(args.codes_out).unlink(missing_ok=True)

    try:
        xml = simulate(args, folder, results)
        run, failed = test_results(xml)
        if args.codes_out:
            if failed or not pathlib.Path(args.codes_out).is_file():
                raise RunError("the code run failed")
            print(pathlib.Path(args.codes_out).read_text(), end="")
            return 0
        records = check_results(results)
        unknown_file = results / "unknown_outputs.json"
        if not unknown_file.is_file():
            raise RunError("the reset test recorded no unknown-output count")
        unknown = int(json.loads(unknown_file.read_text())["unknown_outputs"])
        ends = echo_ends(results) if args.tests is None else {}
        if ends is None:
            print("logic bench: no lane case reached its code checks, so no end error is printed")
            ends = {}
    except Exception as error:  # a bench that can't run must never read as a pass
        print(f"logic bench: {error} (logs in {folder})", file=sys.stderr)
        return 1

    missed = [record for record in records if not record[2]]
    for test, check, _, detail in missed:
        print(f"missed: {test}: {check} ({detail})")
    for test in failed:
        print(f"test failed: {test}")
    print(f"logic bench: {run} tests run, simulator log in {folder / 'sim.log'}")
    print(f"failures = {len(missed) + len(failed)}")
    print(f"checks = {len(records)}")
    print(f"unknown_outputs = {unknown}")
    for name, value in ends.items():
        print(f"{name} = {value:.6g}")

    # A crashed test counts among the failures above, so the figures stand.
    return 0


if __name__ == "__main__":
    sys.exit(main())
