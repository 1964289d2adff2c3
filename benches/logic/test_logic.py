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

from plant import (DC_HIGH, DC_LOW, DC_OFFSET, DEFAULT_START, RUN, STATES, TAPS, Case, Lane,
                   dc_decode, dc_step, resolve)
from winbidi import model, prbs

PARAMETERS = os.environ["LOGIC_PARAMETERS"]
RESULTS = pathlib.Path(os.environ["LOGIC_RESULTS"])

# The model's phase 0 puts an end's own transitions on its sampling instants,
# as the lane bench does for end a. End b then samples at the far-end phase.
LANE_PHASE_UI = 0.0
SKEW_WORDS = 32
LAG_OFFSET = 16
SEEDS = dict(a=0x7F, b=0x35)
CODE_TOLERANCE = 1
# front-end offset of the range cases, in DAC steps, and of the case beyond it
DC_RANGE_STEPS = 120.4
DC_BEYOND_STEPS = 1.5 * 128
IDLE_STATES = ("reset", "wait_clock", "bias", "dc_leader", "dc_follower")
TAP_FAULTS = tuple(f"echo_{tap}" for tap in TAPS)

# every tap from the bottom or the top of its range, and two mixed corners
BOTTOM = {tap: low for tap, (_, _, low, _) in TAPS.items()}
TOP = {tap: high for tap, (_, _, _, high) in TAPS.items()}
MIXED = {tap: (TOP if index % 2 else BOTTOM)[tap] for index, tap in enumerate(TAPS)}
MIXED_OTHER = {tap: (BOTTOM if index % 2 else TOP)[tap] for index, tap in enumerate(TAPS)}
CORNERS = (BOTTOM, TOP)

OUTPUTS = ("reg_read_data", "tx_word", "tx_enable", "replica_enable", "clock_forward_enable",
           "pre", "main", "post1", "post2", "post3", "post4", "dc_code", "trim_even", "trim_odd",
           "threshold_even", "threshold_odd", "state", "error", "echo_update")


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


def pattern_inputs(params, codes, phase_ui):
    """Slicer inputs over one PRBS7 period with the far end idle."""
    return np.asarray(model.slicer_inputs(params, codes, PATTERN, None, phase_ui=phase_ui))[127:254]


@functools.lru_cache(maxsize=None)
def best_fit(phase_ui):
    """The model's best codes at a lane phase and the peak residual they leave (mean left out)."""
    params = parameters()
    codes = model.fit_codes(params, phase_ui, params["unit_interval_s"])
    codes = {tap: int(codes[tap]) for tap in TAPS}
    return codes, model.residual_peak(params, codes, phase_ui)


def code_residual(params, codes, fit, phase_ui):
    """Worst-pattern change of the slicer input from the best fit's codes to codes, DC left out.

    PRBS7 holds every pattern of the six bits that the taps weigh, so its
    period gives the worst pattern.
    """
    change = pattern_inputs(params, codes, phase_ui) - pattern_inputs(params, fit, phase_ui)
    return float(np.max(change) - np.min(change)) / 2


def ideal_trims(params, codes, phase_ui, dc_error_v, front_v=0.0):
    """Trim of each slicer nearest the median input with the far end idle, threshold at mid code.

    front_v is the front end's own offset with its DAC's correction.
    """
    median = float(np.median(pattern_inputs(params, codes, phase_ui))) + dc_error_v + front_v
    slicers = params["slicer"]
    return {slicer: int(np.clip(np.round(model.TRIM_ZERO + (median - slicers["offset_v"][slicer])
                                         / slicers["trim_step_v"]), 0, 31))
            for slicer in ("even", "odd")}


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
# DC-offset register
# ------------------------------------------------------------------------------

@cocotb.test()
async def dc_register(dut):
    """A written DC-offset code reaches the front end and reads back, and the search replaces it."""
    check = Checks("dc_register")
    params = parameters()
    lane = Lane(dut, params, Case(name="dc_register", seed=11))
    await lane.reset()
    dut.rst_n_a.value = 1
    dut.rst_n_b.value = 1
    written = -37
    await lane.write("a", DC_OFFSET, written & 0xFF)
    await lane.step()
    read = dc_decode(await lane.read("a", DC_OFFSET))
    check("end a reads back a written DC code", read == written and lane.ends["a"].dc_code() == written,
          f"read {read}, front end {lane.ends['a'].dc_code()}")

    while STATES.get(lane.ends["a"].read("state")) != "offset" and lane.cycle < 2000:
        await lane.step()
    found = dc_decode(await lane.read("a", DC_OFFSET))
    residual = params["levels"]["idle_v"] + found * dc_step(params) \
        - float(np.mean(list(params["slicer"]["offset_v"].values())))
    check("the DC-offset search replaces a written code", found != written
          and abs(residual) <= dc_step(params), f"code {found}, {1e3 * residual:+.1f} mV left")


# ------------------------------------------------------------------------------
# Bring-up around the model
# ------------------------------------------------------------------------------

def lane_cases():
    """Every alignment on each end, both skew orders, phases across the UI, taps from both ends."""
    cases = []
    for index in range(16):
        shift = (-0.5, 0.0, 0.5)[index % 3]
        skew = SKEW_WORDS if index % 2 == 0 else -SKEW_WORDS
        corners = (CORNERS[index % 2], CORNERS[1 - index % 2])
        cases.append(Case(name=f"lane_{index:02d}", phase_ui=shift, skew_words=skew,
                          alignment=(index, 15 - index), start_codes=corners, seed=100 + index))

    for index, shift in enumerate((-0.375, -0.25, -0.125, 0.125, 0.25, 0.375)):
        corners = (MIXED, MIXED_OTHER) if index % 2 else (MIXED_OTHER, MIXED)
        cases.append(Case(name=f"phase_{index:02d}", phase_ui=shift, skew_words=SKEW_WORDS,
                          alignment=(3 * index, 7 + index), start_codes=corners, seed=200 + index))

    # the lane's geometry, each end trained at its own phase
    far_end = model.far_end_phase(parameters())
    for index, skew in enumerate((SKEW_WORDS, -SKEW_WORDS)):
        corners = (BOTTOM, TOP) if index % 2 else (TOP, BOTTOM)
        cases.append(Case(name=f"geometry_{index:02d}", phase_ui=LANE_PHASE_UI, phase_b_ui=far_end,
                          skew_words=skew, alignment=(4 + index, 6), start_codes=corners,
                          seed=400 + index))

    # The DC error's size is set at run time from the best fit's residual.
    for index, sign in enumerate((1, -1)):
        cases.append(Case(name=f"dc_error_{index:02d}", phase_ui=0.0, skew_words=-SKEW_WORDS,
                          alignment=(2 + index, 11), start_codes=(DEFAULT_START, DEFAULT_START),
                          dc_error_sign=sign, seed=300 + index))

    # front-end offsets that need codes near either end of the DAC's range
    step = dc_step(parameters())
    for index, steps in enumerate((DC_RANGE_STEPS, -DC_RANGE_STEPS)):
        cases.append(Case(name=f"dc_range_{index:02d}", phase_ui=0.0,
                          skew_words=SKEW_WORDS if index % 2 else -SKEW_WORDS,
                          alignment=(6 + index, 1 + index), start_codes=(DEFAULT_START, DEFAULT_START),
                          front_offset_v=steps * step, seed=500 + index))
    return cases


def dc_error(params):
    """A DC error above the residual's peak at the best codes, kept within the trims' reach."""
    _, best = best_fit(LANE_PHASE_UI)
    step = params["slicer"]["trim_step_v"]
    return float(np.clip(1.2 * best, 6 * step, 10 * step))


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
    dc = case.dc_error_sign * dc_error(params)
    case = Case(**{**case.__dict__, "dc_error_v": dc})
    lane = Lane(dut, params, case)
    await lane.bring_up()
    reports = {key: await lane.report(key) for key in ("a", "b")}

    for key, far in (("a", "b"), ("b", "a")):
        report = reports[key]
        phase = lane.phases[key]
        check(f"end {key} reaches run", report["state"] == "run", report["state"])
        check(f"end {key} has no fault", not report["faults"], report["faults"])
        check(f"end {key} locks", report["locked"])
        # the instant sits on an edge at phase 0, so either bit beside it is the main one
        check(f"end {key} finds the lag", report["lag"] - LAG_OFFSET - case.alignment[key == "b"] in (0, 1),
              f"lag {report['lag']}, alignment {case.alignment[key == 'b']}")

        codes = {tap: report[tap] for tap in TAPS}
        check(f"end {key} reads back its start codes", report["start"] == case.start_codes[key == "b"],
              f"{report['start']} against {case.start_codes[key == 'b']}")
        fit, best = best_fit(phase)
        for tap in TAPS:
            check(f"end {key} {tap} within {CODE_TOLERANCE} codes of the best fit",
                  abs(codes[tap] - fit[tap]) <= CODE_TOLERANCE, f"{codes[tap]} against {fit[tap]}")
        residual = model.residual_peak(params, codes, phase)
        allowed = 1.5 * best + 2e-3
        with open(RESULTS / "echo_ends.jsonl", "a") as handle:
            handle.write(json.dumps(dict(
                test=case.name, end=key, errors={tap: codes[tap] - fit[tap] for tap in TAPS},
                residual_v=residual, best_v=best,
                code_residual_v=code_residual(params, codes, fit, phase))) + "\n")
        check(f"end {key} residual near the best fit's", residual <= allowed,
              f"{1e3 * residual:.1f} mV at {codes} against {1e3 * best:.1f} mV at {fit}, "
              f"{1e3 * allowed:.1f} mV allowed")
        if case.dc_error_v:
            check(f"end {key} DC error beyond the best fit's residual", abs(case.dc_error_v) > best,
                  f"{1e3 * case.dc_error_v:+.1f} mV against {1e3 * best:.1f} mV")

        step = dc_step(params)
        front = case.front_offset_v + report["dc"] * step
        balance = float(np.mean(list(params["slicer"]["offset_v"].values())))
        residual = params["levels"]["idle_v"] + front - balance
        check(f"end {key} DC code within one step of the balance", abs(residual) <= step
              and DC_LOW <= report["dc"] <= DC_HIGH,
              f"code {report['dc']}, {1e3 * residual:+.1f} mV left against a step of {1e3 * step:.1f} mV")
        held = {row[key]["dc"] for row in lane.trace
                if STATES.get(row[key]["state"]) not in IDLE_STATES}
        check(f"end {key} holds its DC code after the search", held == {report["dc"]},
              f"codes {sorted(held)} against {report['dc']}")

        ideal = ideal_trims(params, codes, phase, case.dc_error_v, front)
        for slicer in ("even", "odd"):
            check(f"end {key} {slicer} trim", abs(report[f"trim_{slicer}"] - ideal[slicer]) <= CODE_TOLERANCE,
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

    searching = {key: np.array([row[key]["dc_busy"] for row in lane.trace], dtype=bool) for key in ("a", "b")}
    check("the two ends' DC searches do not overlap", not np.any(searching["a"] & searching["b"])
          and searching["a"].any() and searching["b"].any(),
          f"{int(np.sum(searching['a'] & searching['b']))} words together")

    first = {key: next(row["cycle"] for row in lane.trace if row[key]["tx"]) for key in ("a", "b")}
    check("leader transmits first", first["a"] < first["b"], first)
    return lane, reports


def register_lane_tests():
    for case in lane_cases():
        async def lane_test(dut, case=case):
            check = Checks(case.name)
            lane, reports = await bring_up_checks(dut, case, check)
            (RESULTS / f"{case.name}.json").write_text(json.dumps(dict(
                case=lane.case.__dict__, reports=reports, updates=lane.updates)))
        lane_test.__name__ = lane_test.__qualname__ = case.name
        globals()[case.name] = cocotb.test()(lane_test)


register_lane_tests()


# ------------------------------------------------------------------------------
# Calibration that can't succeed
# ------------------------------------------------------------------------------

async def failing_bring_up(dut, name, params, expected_fault, dc_error_v=0.0, front_offset_v=0.0):
    check = Checks(name)
    case = Case(name=name, phase_ui=LANE_PHASE_UI, skew_words=SKEW_WORDS, alignment=(5, 9),
                dc_error_v=dc_error_v, front_offset_v=front_offset_v, seed=7)
    lane = Lane(dut, params, case)
    await lane.bring_up()
    report = await lane.report("a")
    check(f"{name}: end a ends in error", report["state"] == "error", report["state"])
    expected = (expected_fault,) if isinstance(expected_fault, str) else expected_fault
    check(f"{name}: end a reports {' or '.join(expected)}", any(fault in report["faults"] for fault in expected),
          report["faults"])
    check(f"{name}: end a is silent in error", resolve(dut.end_a.tx_enable, "a.tx_enable") == 0
          and resolve(dut.end_a.error, "a.error") == 1)
    (RESULTS / f"{name}.json").write_text(json.dumps(dict(case=case.__dict__, reports=dict(a=report))))


@cocotb.test()
async def echo_beyond_reach(dut):
    params = parameters()
    # The echo steps hold the replica at the base codes, so the bare echo is
    # scaled (four times, beyond the top main code) and the replica put back.
    scale, base = 4.0, params["codes"]["base"]
    for edge in ("rise", "fall"):
        replica = sum(base[tap] * np.asarray(params["steps"][f"{tap}_{edge}"], dtype=float) for tap in TAPS)
        params["steps"][f"echo_{edge}"] = scale * (params["steps"][f"echo_{edge}"] - replica) + replica
    replica = sum(base[tap] * params["levels"][f"{tap}_zero_v"] for tap in TAPS)
    params["levels"]["echo_zero_v"] = scale * (params["levels"]["echo_zero_v"] - replica) + replica
    await failing_bring_up(dut, "echo_beyond_reach", params, TAP_FAULTS)


@cocotb.test()
async def offset_beyond_trim(dut):
    params = parameters()
    # twice the trim's reach on the even slicer
    params["slicer"]["offset_v"]["even"] = 2.0 * 16 * params["slicer"]["trim_step_v"]
    await failing_bring_up(dut, "offset_beyond_trim", params, "offset_even")


@cocotb.test()
async def dc_beyond_trim(dut):
    params = parameters()
    # a DC error with the end transmitting of twice the trims' reach
    reach = 16 * params["slicer"]["trim_step_v"]
    await failing_bring_up(dut, "dc_beyond_trim", params, "echo_trim", dc_error_v=2.0 * reach)


@cocotb.test()
async def dc_beyond_range(dut):
    params = parameters()
    # a front-end offset of one and a half times the DAC's reach
    await failing_bring_up(dut, "dc_beyond_range", params, "dc_range",
                           front_offset_v=DC_BEYOND_STEPS * dc_step(params))


# ------------------------------------------------------------------------------
# Codes for the lane bench
# ------------------------------------------------------------------------------

@cocotb.test(skip=not os.environ.get("LOGIC_CODES_OUT"))
async def codes(dut):
    params = parameters()
    case = Case(name="codes", phase_ui=LANE_PHASE_UI, phase_b_ui=model.far_end_phase(params),
                alignment=(0, 0), seed=1)
    lane = Lane(dut, params, case)
    await lane.bring_up()
    result = {}
    for key in ("a", "b"):
        report = await lane.report(key)
        result[key] = {name: report[name] for name in (*TAPS, "dc", "trim_even", "trim_odd", "state")}
        result[key]["phase_ui"] = lane.phases[key]
    pathlib.Path(os.environ["LOGIC_CODES_OUT"]).write_text(json.dumps(result, indent=2) + "\n")
