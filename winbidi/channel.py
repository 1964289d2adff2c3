# ==============================================================================
# channel.py               coupled RLGC ladder of the package trace
# ==============================================================================

import dataclasses
import tomllib
from pathlib import Path

import numpy as np
import skrf

LADDER_FILE = Path(__file__).resolve().parent.parent / "channel" / "ladder.toml"
PORTS = ("a_vic", "a_nb1", "a_nb2", "b_vic", "b_nb1", "b_nb2")
CONDUCTORS = ("vic", "nb1", "nb2")
PORT_IMPEDANCE = 50.0


class LadderError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Ladder:
    """Per-metre values in SI units. Cells are listed from the lowest corner up."""

    length: float
    sections: int
    resistance: float
    inductance: float
    mutual_inductance: float
    capacitance: float
    coupling_capacitance: float
    skin_resistance: tuple
    skin_corner: tuple
    dielectric_conductance: tuple
    dielectric_corner: tuple
    pad_capacitance: float

    @property
    def section_length(self):
        return self.length / self.sections


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def load(path=LADDER_FILE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LadderError(f"{path}: the ladder's parameter file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LadderError(f"{path}: not valid TOML ({error})") from None

    def number(section, key):
        value = (table if section is None else table.get(section, {})).get(key)
        where = key if section is None else f"{section}.{key}"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LadderError(f"{path}: {where} must be a positive number, not {value!r}")
        return float(value)

    def cells(section, values_key, corners_key):
        block = table.get(section, {})
        values, corners = block.get(values_key), block.get(corners_key)
        if not isinstance(values, list) or not isinstance(corners, list) or len(values) != len(corners) or not values:
            raise LadderError(f"{path}: {section}.{values_key} and {section}.{corners_key} must be lists of one length")
        for value in values + corners:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise LadderError(f"{path}: {section} holds {value!r}, where a positive number belongs")
        return tuple(map(float, values)), tuple(map(float, corners))

    sections = table.get("sections")
    if not isinstance(sections, int) or isinstance(sections, bool) or sections < 1:
        raise LadderError(f"{path}: sections must be a whole number of at least 1, not {sections!r}")

    per_mm = 1e3
    skin_resistance, skin_corner = cells("skin", "resistance_ohm", "corner_mhz")
    dielectric_conductance, dielectric_corner = cells("dielectric", "conductance_ms", "corner_mhz")
    ladder = Ladder(
        length=number(None, "length_mm") / per_mm,
        sections=sections,
        resistance=number("series", "resistance_ohm") * per_mm,
        inductance=number("series", "inductance_nh") * 1e-9 * per_mm,
        mutual_inductance=number("series", "mutual_nh") * 1e-9 * per_mm,
        capacitance=number("shunt", "capacitance_pf") * 1e-12 * per_mm,
        coupling_capacitance=number("shunt", "coupling_pf") * 1e-12 * per_mm,
        skin_resistance=tuple(value * per_mm for value in skin_resistance),
        skin_corner=tuple(value * 1e6 for value in skin_corner),
        dielectric_conductance=tuple(value * 1e-3 * per_mm for value in dielectric_conductance),
        dielectric_corner=tuple(value * 1e6 for value in dielectric_corner),
        pad_capacitance=number("pad", "capacitance_ff") * 1e-15,
    )
    if not ladder.mutual_inductance < ladder.inductance / np.sqrt(2):
        raise LadderError(f"{path}: series.mutual_nh must stay below inductance_nh / sqrt(2) for a passive line")
    return ladder


# ------------------------------------------------------------------------------
# Per-metre impedance and admittance matrices
# ------------------------------------------------------------------------------

def series_impedance(ladder, frequency):
    """Z(f) per metre, conductors vic nb1 nb2. Each skin cell is R parallel L with L = R / (2 pi f_corner)."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
    skin = sum(resistance * omega / (omega + 2 * np.pi * corner)
               for resistance, corner in zip(ladder.skin_resistance, ladder.skin_corner))
    mutual = ladder.mutual_inductance
    inductance = np.array([[ladder.inductance, mutual, mutual],
                           [mutual, ladder.inductance, 0.0],
                           [mutual, 0.0, ladder.inductance]])
    return (ladder.resistance + skin) * np.eye(3) + omega * inductance


def shunt_admittance(ladder, frequency):
    """Y(f) per metre. Each dielectric cell is G in series with C = G / (2 pi f_corner)."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
    dielectric = sum(conductance * omega / (omega + 2 * np.pi * corner)
                     for conductance, corner in zip(ladder.dielectric_conductance, ladder.dielectric_corner))
    ground, coupling = ladder.capacitance, ladder.coupling_capacitance
    capacitance = np.array([[ground + 2 * coupling, -coupling, -coupling],
                            [-coupling, ground + coupling, 0.0],
                            [-coupling, 0.0, ground + coupling]])
    return dielectric * np.eye(3) + omega * capacitance


# ------------------------------------------------------------------------------
# Ladder as a 6-port
# ------------------------------------------------------------------------------

def admittance_matrix(ladder, frequency, pad_capacitance=None):
    """Y of the 6-port, ports in PORTS order. Sections are pi-shaped, so half a shunt arm sits at each end."""
    frequency = np.asarray(frequency, dtype=float)
    step = ladder.section_length
    identity, zero = np.broadcast_to(np.eye(3), (len(frequency), 3, 3)), np.zeros((len(frequency), 3, 3))

    series = series_impedance(ladder, frequency) * step
    shunt = shunt_admittance(ladder, frequency) * step
    series_arm = np.block([[identity, series], [zero, identity]])
    half_shunt = np.block([[identity, zero], [shunt / 2, identity]])
    section = half_shunt @ series_arm @ half_shunt
    chain = np.linalg.matrix_power(section, ladder.sections)

    # V_a = A V_b + B I_b and I_a = C V_b + D I_b, with I_b leaving end B
    a, b, c, d = chain[:, :3, :3], chain[:, :3, 3:], chain[:, 3:, :3], chain[:, 3:, 3:]
    b_inverse = np.linalg.inv(b)
    admittance = np.block([[d @ b_inverse, c - d @ b_inverse @ a],
                           [-b_inverse, b_inverse @ a]])

    pad = ladder.pad_capacitance if pad_capacitance is None else pad_capacitance
    return admittance + 2j * np.pi * frequency[:, None, None] * pad * np.eye(6)


def network(ladder, frequency, pad_capacitance=None):
    """S-parameters in 50 ohm. pad_capacitance=0 leaves the pads out."""
    admittance = admittance_matrix(ladder, frequency, pad_capacitance)
    scattering = skrf.network.y2s(admittance, z0=PORT_IMPEDANCE)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=scattering,
                        z0=PORT_IMPEDANCE, name="channel")


def through(network):
    return network.s[:, PORTS.index("b_vic"), PORTS.index("a_vic")]


def near_end_crosstalk(network):
    return network.s[:, PORTS.index("a_vic"), PORTS.index("a_nb1")]


def far_end_crosstalk(network):
    return network.s[:, PORTS.index("b_vic"), PORTS.index("a_nb1")]


def input_impedance(ladder, frequency, pad_capacitance=None):
    """Impedance into a_vic with every other port held by 50 ohm."""
    admittance = admittance_matrix(ladder, frequency, pad_capacitance)
    terminations = np.diag([0.0] + [1 / PORT_IMPEDANCE] * 5)
    return np.linalg.inv(admittance + terminations)[:, 0, 0]


def decibels(value):
    return 20 * np.log10(np.abs(value))


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def pulse_response(ladder, bit_time, rise_time, time_step=1e-12, duration=20e-9, pad_capacitance=None):
    """Port voltages for a one-bit pulse of unit incident wave at each port in turn, from an FFT of S.

    The pulse is bit_time wide at half height with linear edges of rise_time, and its first edge
    starts at t = 0. Returns time and response[time, output port, input port].
    """
    count = 2 * round(duration / time_step / 2)
    frequency = np.fft.rfftfreq(count, time_step)
    centre = (bit_time + rise_time) / 2
    spectrum = bit_time * np.sinc(frequency * bit_time) * np.sinc(frequency * rise_time) * np.exp(-2j * np.pi * frequency * centre)

    scattering = skrf.network.y2s(admittance_matrix(ladder, frequency, pad_capacitance), z0=PORT_IMPEDANCE)
    response = np.fft.irfft(scattering * spectrum[:, None, None], n=count, axis=0) / time_step
    return np.arange(count) * time_step, response
