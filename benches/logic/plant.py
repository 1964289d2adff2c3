# ==============================================================================
# plant.py                 lane model around both logic ends
# ==============================================================================

import dataclasses

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from winbidi import model

WORD = 16
HISTORY_WORDS = 3
FAR_FLIGHT_BITS = 3
GEARBOX_WORDS = 1
CLOCK_NS = 10

STATES = {0: "reset", 1: "wait_clock", 2: "bias", 3: "offset", 4: "echo_leader",
          5: "echo_follower", 6: "preamble_leader", 7: "preamble_follower", 8: "lock",
          9: "margin", 10: "run", 11: "dc_leader", 12: "dc_follower", 15: "error"}
RUN, ERROR = 10, 15

FAULTS = ("no_far_clock", "no_bias", "offset_even", "offset_odd", "offset_timeout", "echo_lag",
          "echo_timeout", "lock_timeout", "margin_timeout", "echo_trim", "echo_pre", "echo_main",
          "echo_post1", "echo_post2", "echo_post3", "echo_post4")
# sequencer fault bits 16 and 17, read from DC_OFFSET
DC_FAULTS = ("dc_range", "dc_timeout")

# register addresses
START_LOW, START_HIGH, CODES_LOW, CODES_HIGH, TRIMS, STATUS = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
FAULT_BITS, ERRORS_EVEN, ERRORS_ODD, MARGIN_EVEN, MARGIN_ODD = 0x6, 0x7, 0x8, 0x9, 0xa
UPDATES, CONTROL, DC_OFFSET = 0xb, 0xc, 0xd

# tap: (width, signed, lowest, highest)
TAPS = {"pre":   (5, True, -16, 15),
        "main":  (6, False, 0, 63),
        "post1": (6, True, -32, 31),
        "post2": (5, True, -16, 15),
        "post3": (5, True, -16, 15),
        "post4": (5, True, -16, 15)}

# fields of the code registers, (tap, lowest bit)
LOW_FIELDS = (("pre", 0), ("main", 5), ("post2", 11))
HIGH_FIELDS = (("post1", 0), ("post3", 6), ("post4", 11))

DEFAULT_START = {"pre": 0, "main": 32, "post1": 0, "post2": 0, "post3": 0, "post4": 0}

# front end's DC-offset DAC: two's complement code and its step at sum - ref
# (benches/blocks/rx_dc_offset_tb.sp at typical, schematic), unless the
# parameter file carries frontend.dc_step_v
DC_BITS = 8
DC_LOW, DC_HIGH = -128, 127
DC_STEP_V = 10.9e-3


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Case:
    name: str
    phase_ui: float = 0.0
    phase_b_ui: float = None         # end b's own phase, when it differs from end a's
    skew_words: int = 0              # positive: end b leaves reset later
    alignment: tuple = (0, 0)        # bit latency of each end's receive path
    start_codes: tuple = (DEFAULT_START, DEFAULT_START)
    dc_error_v: float = 0.0          # added to sum whenever the end transmits
    dc_error_sign: int = 0           # sign of a DC error sized by the test
    front_offset_v: float = 0.0      # front end's own offset at sum - ref, idle or not
    seed: int = 1
    run_words: int = 160
    limit_words: int = 9000


def phases(case):
    """Each end's lane phase."""
    return dict(a=case.phase_ui, b=case.phase_ui if case.phase_b_ui is None else case.phase_b_ui)


def dc_step(params):
    return float(params.get("frontend", {}).get("dc_step_v", DC_STEP_V))


def dc_decode(field):
    field &= (1 << DC_BITS) - 1
    return field - (1 << DC_BITS) if field >> (DC_BITS - 1) else field


def decode(tap, field):
    width, signed, _, _ = TAPS[tap]
    field &= (1 << width) - 1
    return field - (1 << width) if signed and field >> (width - 1) else field


def encode(tap, code):
    width = TAPS[tap][0]
    return code & ((1 << width) - 1)


def pack(codes, fields):
    return sum(encode(tap, codes[tap]) << shift for tap, shift in fields)


def unpack(word, fields):
    return {tap: decode(tap, word >> shift) for tap, shift in fields}


def resolve(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise BenchError(f"{name} is unknown: {value}")
    return int(value)


def bits_of(word):
    return np.array([(word >> i) & 1 for i in range(WORD)], dtype=np.uint8)


def word_of(bits):
    return int(sum(int(bit) << i for i, bit in enumerate(bits)))


# ------------------------------------------------------------------------------
# One end's receive path
# ------------------------------------------------------------------------------

class End:
    def __init__(self, handle, name, alignment, rng):
        self.handle = handle
        self.name = name
        self.alignment = alignment
        self.rng = rng
        self.bits = []
        self.active = []
        self.decisions = []
        self.seen = {}

    def read(self, port):
        """A port's value, read from the simulator once for each step of the lane."""
        if port not in self.seen:
            self.seen[port] = resolve(getattr(self.handle, port), f"{self.name}.{port}")
        return self.seen[port]

    def transmit(self):
        enabled = self.read("tx_enable")
        word = self.read("tx_word")
        self.bits.extend(bits_of(word))
        self.active.extend([bool(enabled)] * WORD)

    def codes(self):
        return {tap: decode(tap, self.read(tap)) for tap in TAPS}

    def trims(self):
        return dict(trim_even=self.read("trim_even"), trim_odd=self.read("trim_odd"))

    def dc_code(self):
        return dc_decode(self.read("dc_code"))


def window(stream, active, stop, length):
    """Bits [stop - length, stop) with zeros before the start, or None when idle."""
    start = stop - length
    if stop <= 0 or not any(active[max(0, stop - WORD):stop]):
        return None
    head = max(0, -start)
    return np.concatenate((np.zeros(head, dtype=np.uint8),
                           np.asarray(stream[max(0, start):stop], dtype=np.uint8)))


def receive(params, near, far, phase_ui, dc_error_v=0.0, front_offset_v=0.0, inputs=None):
    """Decisions of one end for the word it sent this cycle, and its next rx word.

    The front end's offset and its DAC's correction hold whether the ends
    transmit or not. dc_error_v is added only while the end transmits.
    inputs keeps the model's slicer inputs of each set of codes and phase
    met so far, for params alone.
    """
    length = HISTORY_WORDS * WORD
    stop = len(near.bits)
    local = window(near.bits, near.active, stop, length)
    remote = window(far.bits, far.active, stop - FAR_FLIGHT_BITS, length)
    if local is None and remote is None:
        # the model needs one bit stream for its length, so both idle is its idle level
        values = np.full(WORD, float(params["levels"]["idle_v"]))
    else:
        if local is not None and remote is not None and len(remote) != len(local):
            raise BenchError("local and far windows differ in length")
        codes = near.codes()
        key = (tuple(sorted(codes.items())), phase_ui)
        inputs = {} if inputs is None else inputs
        if key not in inputs:
            inputs[key] = model.Inputs(params, codes, phase_ui=phase_ui)
        values = np.asarray(inputs[key].values(local, remote), dtype=float)[-WORD:]
        if local is not None:
            values = values + dc_error_v
    values = values + front_offset_v + near.dc_code() * dc_step(params)
    if values.shape != (WORD,) or not np.all(np.isfinite(values)):
        raise BenchError(f"{near.name}: model returned {values!r}")

    # the slicer of each sample follows the receive index, model instant plus alignment
    decisions = np.zeros(WORD, dtype=np.uint8)
    parity = (np.arange(WORD) + near.alignment) % 2
    for slicer, bit in (("even", 0), ("odd", 1)):
        chosen = parity == bit
        decisions[chosen] = model.decide(params, values[chosen], slicer, near.read(f"trim_{slicer}"),
                                         near.read(f"threshold_{slicer}"), rng=near.rng)
    near.decisions.extend(decisions)

    first = stop - (1 + GEARBOX_WORDS) * WORD - near.alignment
    rx = [near.decisions[index] if index >= 0 else 0 for index in range(first, first + WORD)]
    return word_of(rx)


# ------------------------------------------------------------------------------
# Bring-up of both ends
# ------------------------------------------------------------------------------

class Lane:
    def __init__(self, dut, params, case):
        self.dut = dut
        self.params = params
        self.case = case
        self.ends = dict(
            a=End(dut.end_a, "a", case.alignment[0], np.random.default_rng(case.seed)),
            b=End(dut.end_b, "b", case.alignment[1], np.random.default_rng(case.seed + 1000)))
        self.phases = phases(case)
        self.inputs = dict(a={}, b={})
        self.cycle = 0
        self.trace = []
        self.updates = dict(a=[], b=[])

    async def reset(self):
        dut = self.dut
        for port in ("rx_word_a", "rx_word_b", "reg_address_a", "reg_write_a", "reg_write_data_a",
                     "reg_address_b", "reg_write_b", "reg_write_data_b"):
            getattr(dut, port).value = 0
        dut.bias_ready.value = 1
        dut.rst_n_a.value = 0
        dut.rst_n_b.value = 0
        self.clock = Clock(dut.clk, CLOCK_NS, unit="ns").start()
        for _ in range(4):
            await FallingEdge(dut.clk)

    async def step(self):
        """One word: every end transmits, the model answers, the logic samples."""
        await FallingEdge(self.dut.clk)
        a, b = self.ends["a"], self.ends["b"]
        for end in (a, b):
            end.seen = {}
        released = dict(a=int(self.dut.rst_n_a.value), b=int(self.dut.rst_n_b.value))
        a.transmit()
        b.transmit()
        self.dut.rx_word_a.value = receive(self.params, a, b, self.phases["a"], self.case.dc_error_v,
                                           self.case.front_offset_v, self.inputs["a"])
        self.dut.rx_word_b.value = receive(self.params, b, a, self.phases["b"], self.case.dc_error_v,
                                           self.case.front_offset_v, self.inputs["b"])
        row = dict(cycle=self.cycle)
        for key, end in self.ends.items():
            row[key] = dict(state=end.read("state"), tx=end.read("tx_enable"),
                            locked=end.read("locked"), dc_busy=end.read("dc_busy"),
                            dc=end.dc_code(), offset_busy=end.read("offset_busy"),
                            echo_busy=end.read("echo_busy"), released=released[key],
                            **end.codes())
            if end.read("echo_update"):
                self.updates[key].append({**end.codes(), **end.trims()})
        self.trace.append(row)
        self.cycle += 1

    async def write(self, key, address, data):
        dut = self.dut
        getattr(dut, f"reg_address_{key}").value = address
        getattr(dut, f"reg_write_data_{key}").value = data
        getattr(dut, f"reg_write_{key}").value = 1
        await self.step()
        getattr(dut, f"reg_write_{key}").value = 0

    async def read(self, key, address):
        getattr(self.dut, f"reg_address_{key}").value = address
        await self.step()
        await self.step()
        return resolve(getattr(self.ends[key].handle, "reg_read_data"), f"{key}.reg_read_data")

    async def bring_up(self):
        """Release both resets with the case's skew and run until both ends settle."""
        await self.reset()
        first, second = ("a", "b") if self.case.skew_words >= 0 else ("b", "a")
        getattr(self.dut, f"rst_n_{first}").value = 1
        await self.start_codes(first)
        for _ in range(abs(self.case.skew_words) - 1):
            await self.step()
        getattr(self.dut, f"rst_n_{second}").value = 1
        await self.start_codes(second)

        while self.cycle < self.case.limit_words:
            states = [end.read("state") for end in self.ends.values()]
            if all(state in (RUN, ERROR) for state in states):
                break
            await self.step()
        for _ in range(self.case.run_words):
            await self.step()

    async def start_codes(self, key):
        codes = self.case.start_codes[0 if key == "a" else 1]
        await self.write(key, START_LOW, pack(codes, LOW_FIELDS))
        await self.write(key, START_HIGH, pack(codes, HIGH_FIELDS))

    async def report(self, key):
        """Everything a caller needs from one end, read through the register block."""
        start = {**unpack(await self.read(key, START_LOW), LOW_FIELDS),
                 **unpack(await self.read(key, START_HIGH), HIGH_FIELDS)}
        codes = {**unpack(await self.read(key, CODES_LOW), LOW_FIELDS),
                 **unpack(await self.read(key, CODES_HIGH), HIGH_FIELDS)}
        trims = await self.read(key, TRIMS)
        status = await self.read(key, STATUS)
        faults = await self.read(key, FAULT_BITS)
        dc = await self.read(key, DC_OFFSET)
        margin = [await self.read(key, address) for address in (MARGIN_EVEN, MARGIN_ODD)]
        return dict(
            **{tap: codes[tap] for tap in TAPS}, start={tap: start[tap] for tap in TAPS},
            trim_even=trims & 0x1F, trim_odd=trims >> 5 & 0x1F,
            state=STATES.get(status & 0xF, f"unknown_{status & 0xF}"),
            role="follower" if status >> 4 & 1 else "leader",
            locked=bool(status >> 5 & 1), lag=status >> 6 & 0x3F, retried=bool(status >> 12 & 1), restored=bool(status >> 13 & 1),
            faults=[name for bit, name in enumerate(FAULTS) if faults >> bit & 1]
            + [name for bit, name in enumerate(DC_FAULTS) if dc >> (8 + bit) & 1],
            dc=dc_decode(dc),
            errors_even=await self.read(key, ERRORS_EVEN), errors_odd=await self.read(key, ERRORS_ODD),
            margin_even=dict(low=margin[0] & 0x3F, high=margin[0] >> 6 & 0x3F, found=bool(margin[0] >> 12 & 1)),
            margin_odd=dict(low=margin[1] & 0x3F, high=margin[1] >> 6 & 0x3F, found=bool(margin[1] >> 12 & 1)),
            updates=await self.read(key, UPDATES))
