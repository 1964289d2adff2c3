# ==============================================================================
# test_logic.py            cocotb tests of both lane ends on the model
# ==============================================================================

import functools
import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from plant import RUN, Case, Lane, resolve
from winbidi import model, prbs

PARAMETERS = os.environ["LOGIC_PARAMETERS"]
RESULTS = pathlib.Path(os.environ["LOGIC_RESULTS"])

# The model's phase 0 puts an end's own transitions on its sampling instants,
# as the lane bench does.
LANE_PHASE_UI = 0.0
SKEW_WORDS = 32
LAG_OFFSET = 16
SEEDS = dict(a=0x7F, b=0x35)
CORNERS = ((0, -8), (31, 7))

OUTPUTS = ("reg_read_data", "tx_word", "tx_enable", "replica_enable", "clock_forward_enable",
           "gain", "post", "trim_even", "trim_odd", "threshold_even", "threshold_odd",
           "state", "error", "echo_update")


def parameters():
    params = model.load_parameters(PARAMETERS)
    if not isinstance(params, dict):
        raise model.ModelError(f"{PARAMETERS} holds no parameter table")
    return params


class Checks:
    def __init__(self, test):
        self.test = test
        self.path = RESULTS / "checks.jsonl"

    def __call__(self, name, ok, detail=""):
        with open(self.path, "a") as handle:
            handle.write(json.dumps(dict(test=self.test, check=name, ok=bool(ok), detail=str(detail))) + "\n")
        if not ok:
            cocotb.log.error(f"{self.test}: {name} failed: {detail}")
        return ok


# ------------------------------------------------------------------------------
# Residual echo on the model
# ------------------------------------------------------------------------------

PATTERN = np.tile(prbs.prbs7(127), 3)


def peak_residual(params, codes, phase_ui):
    """Largest data-dependent echo over one PRBS7 period, far end idle.

    The mean is left out, as no replica code can tell it from the far data.
    """
    values = np.asarray(model.slicer_inputs(params, codes, PATTERN, None,
                                            phase_ui=phase_ui))[127:254]
    return float(np.max(np.abs(values - np.mean(values))))


@functools.lru_cache(maxsize=None)
def best_residual(phase_ui):
    params = parameters()
    return min(peak_residual(params, dict(gain=gain, post=post), phase_ui)
               for gain in range(32) for post in range(-8, 8))


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

def unknown_bits(handle):
    count = 0
    for port in OUTPUTS:
        text = str(getattr(handle, port).value)
        count += sum(character not in "01" for character in text)
    return count


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit of both ends is 0 or 1 in reset and after it."""
    check = Checks("reset_outputs")
    for port in ("rx_word_a", "rx_word_b", "reg_address_a", "reg_write_a", "reg_write_data_a",
                 "reg_address_b", "reg_write_b", "reg_write_data_b"):
        getattr(dut, port).value = 0
    dut.bias_ready.value = 1
    dut.rst_n_a.value = 0
    dut.rst_n_b.value = 0
    Clock(dut.clk, 10, unit="ns").start()

    unknown = 0
    for cycle in range(40):
        await FallingEdge(dut.clk)
        if cycle == 4:
            dut.rst_n_a.value = 1
            dut.rst_n_b.value = 1
        if cycle >= 2:
            unknown += unknown_bits(dut.end_a) + unknown_bits(dut.end_b)
    (RESULTS / "unknown_outputs.json").write_text(json.dumps(dict(unknown_outputs=unknown)))
    check("no unknown output bit in and after reset", unknown == 0, f"{unknown} unknown bits")
    check("both ends leave reset state", resolve(dut.end_a.state, "a.state") != 0
          and resolve(dut.end_b.state, "b.state") != 0)


# ------------------------------------------------------------------------------
# Bring-up around the model
# ------------------------------------------------------------------------------

def lane_cases():
    """Every alignment on each end, both skew orders and three phases, taps from both corners."""
    cases = []
    for index in range(16):
        shift = (-0.5, 0.0, 0.5)[index % 3]
        skew = SKEW_WORDS if index % 2 == 0 else -SKEW_WORDS
        corners = (CORNERS[index % 2], CORNERS[1 - index % 2])
        cases.append(Case(name=f"lane_{index:02d}", phase_ui=shift, skew_words=skew,
                          alignment=(index, 15 - index), start_codes=corners, seed=100 + index))
    return cases


def window_overlaps(trace, end, far, busy):
    """Cycles where an end calibrates while the far end transmits, within the plant's latency."""
    far_tx = np.array([row[far]["tx"] for row in trace], dtype=bool)
    near_busy = np.array([row[end][busy] for row in trace], dtype=bool)
    spread = far_tx.copy()
    for shift in range(1, 4):
        spread[shift:] |= far_tx[:-shift]
        spread[:-shift] |= far_tx[shift:]
    return int(np.sum(spread & near_busy))


async def bring_up_checks(dut, case, check):
    params = parameters()
    phase = LANE_PHASE_UI + case.phase_ui
    case = Case(**{**case.__dict__, "phase_ui": phase})
    lane = Lane(dut, params, case)
    await lane.bring_up()
    reports = {key: await lane.report(key) for key in ("a", "b")}

    for key, far in (("a", "b"), ("b", "a")):
        report = reports[key]
        check(f"end {key} reaches run", report["state"] == "run", report["state"])
        check(f"end {key} has no fault", not report["faults"], report["faults"])
        check(f"end {key} locks", report["locked"])
        # the instant sits on an edge at phase 0, so either bit beside it is the main one
        check(f"end {key} finds the lag", report["lag"] - LAG_OFFSET - case.alignment[key == "b"] in (0, 1),
              f"lag {report['lag']}, alignment {case.alignment[key == 'b']}")

        codes = dict(gain=report["gain"], post=report["post"])
        residual = peak_residual(params, codes, phase)
        best = best_residual(phase)
        check(f"end {key} residual near the best codes", residual <= 1.5 * best + 2e-3,
              f"{1e3 * residual:.1f} mV at {codes} against {1e3 * best:.1f} mV")

        slicers, idle = params["slicer"], params["levels"]["idle_v"]
        ideal = {slicer: int(np.clip(np.round(16 + (idle - slicers["offset_v"][slicer]) / slicers["trim_step_v"]),
                                     0, 31)) for slicer in ("even", "odd")}
        for slicer in ("even", "odd"):
            check(f"end {key} {slicer} trim", abs(report[f"trim_{slicer}"] - ideal[slicer]) <= 1,
                  f"{report[f'trim_{slicer}']} against {ideal[slicer]}")
            margin = report[f"margin_{slicer}"]
            check(f"end {key} {slicer} margin scan opens about mid code",
                  margin["found"] and margin["low"] < 32 < margin["high"], margin)

        running = sum(1 for row in lane.trace if row[key]["state"] == RUN and row[key]["locked"])
        compared = 16 * max(0, running - 8)
        errors = report["errors_even"] + report["errors_odd"]
        check(f"end {key} receives PRBS7 without error", errors == 0 and compared >= 127,
              f"{errors} errors in {compared} bits")
        check(f"end {key} calibrates clear of the far end",
              window_overlaps(lane.trace, key, far, "offset_busy") == 0
              and window_overlaps(lane.trace, key, far, "echo_busy") == 0)

    for key, end in lane.ends.items():
        sent = np.asarray(end.bits, dtype=np.uint8)[np.asarray(end.active, dtype=bool)]
        expected = prbs.prbs7(sent.size, SEEDS[key])
        check(f"end {key} sends PRBS7 from its own seed", sent.size >= 127 and np.array_equal(sent, expected),
              f"{sent.size} bits, first mismatch at {int(np.argmax(sent != expected)) if sent.size else None}")

    first = {key: next(row["cycle"] for row in lane.trace if row[key]["tx"]) for key in ("a", "b")}
    check("leader transmits first", first["a"] < first["b"], first)
    return lane, reports


def register_lane_tests():
    for case in lane_cases():
        async def lane_test(dut, case=case):
            check = Checks(case.name)
            lane, reports = await bring_up_checks(dut, case, check)
            (RESULTS / f"{case.name}.json").write_text(json.dumps(dict(
                case=case.__dict__, reports=reports, updates=lane.updates)))
        lane_test.__name__ = lane_test.__qualname__ = case.name
        globals()[case.name] = cocotb.test()(lane_test)


register_lane_tests()


# ------------------------------------------------------------------------------
# Calibration that can't succeed
# ------------------------------------------------------------------------------

async def failing_bring_up(dut, name, params, expected_fault):
    check = Checks(name)
    case = Case(name=name, phase_ui=LANE_PHASE_UI, skew_words=SKEW_WORDS, alignment=(5, 9), seed=7)
    lane = Lane(dut, params, case)
    await lane.bring_up()
    report = await lane.report("a")
    check(f"{name}: end a ends in error", report["state"] == "error", report["state"])
    check(f"{name}: end a reports {expected_fault}", expected_fault in report["faults"], report["faults"])
    check(f"{name}: end a is silent in error", resolve(dut.end_a.tx_enable, "a.tx_enable") == 0
          and resolve(dut.end_a.error, "a.error") == 1)
    (RESULTS / f"{name}.json").write_text(json.dumps(dict(case=case.__dict__, reports=dict(a=report))))


@cocotb.test()
async def echo_beyond_reach(dut):
    params = parameters()
    # an echo 1.6 times the measured one, beyond the top main code
    for edge in ("echo_rise", "echo_fall"):
        params["steps"][edge] = 1.6 * np.asarray(params["steps"][edge], dtype=float)
    params["levels"]["echo_zero_v"] *= 1.6
    await failing_bring_up(dut, "echo_beyond_reach", params, "echo_gain")


@cocotb.test()
async def offset_beyond_trim(dut):
    params = parameters()
    # twice the trim's reach on the even slicer
    params["slicer"]["offset_v"]["even"] = 2.0 * 16 * params["slicer"]["trim_step_v"]
    await failing_bring_up(dut, "offset_beyond_trim", params, "offset_even")


# ------------------------------------------------------------------------------
# Codes for the lane bench
# ------------------------------------------------------------------------------

@cocotb.test(skip=not os.environ.get("LOGIC_CODES_OUT"))
async def codes(dut):
    params = parameters()
    case = Case(name="codes", phase_ui=LANE_PHASE_UI, alignment=(0, 0), seed=1)
    lane = Lane(dut, params, case)
    await lane.bring_up()
    result = {}
    for key in ("a", "b"):
        report = await lane.report(key)
        result[key] = {name: report[name] for name in
                       ("gain", "post", "trim_even", "trim_odd", "state", "faults", "lag")}
    pathlib.Path(os.environ["LOGIC_CODES_OUT"]).write_text(json.dumps(result, indent=2) + "\n")
