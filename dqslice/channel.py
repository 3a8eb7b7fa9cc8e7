import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg
import skrf

from .measure import MeasureError, _waveform

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_FOLDER = ROOT / "channels"

PORT_OHMS = 50.0
PAD_FARADS = 250e-15
REFERENCE_HZ = 1e9

# LADDER REALISATION
LOSS_PITCH = 100e-12  # longest line delay that one loss section stands for
SKIN_CORNERS = np.logspace(6, 10, 5)  # Hz
DIELECTRIC_CORNERS = np.logspace(7.5, 10, 3)  # Hz
SKIN_BAND = (1e6, 8e9)
DIELECTRIC_BAND = (1e7, 8e9)
DIGITS = 6


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# DESCRIPTION

@dataclass(frozen=True)
class Segment:
    name: str
    length: float  # m
    r_dc: float  # ohm/m
    skin: float  # ohm/m at 1 GHz, growing as sqrt(f)
    inductance: float  # H/m
    capacitance: float  # F/m at 1 GHz
    loss_tangent: float

    @property
    def impedance(self):
        return math.sqrt(self.inductance / self.capacitance)

    @property
    def delay(self):
        return self.length * math.sqrt(self.inductance * self.capacitance)


@dataclass(frozen=True)
class Channel:
    name: str
    title: str
    segments: tuple
    pad: float = PAD_FARADS

    @property
    def delay(self):
        return sum(segment.delay for segment in self.segments)

    @property
    def r_dc(self):
        return sum(segment.r_dc * segment.length for segment in self.segments)


BOARD = dict(r_dc=12.0, skin=190.0, inductance=340e-9, capacitance=136e-12,
             loss_tangent=0.020)  # narrow stripline, 50 ohm
SOCKET = dict(r_dc=4.0, skin=40.0, inductance=520e-9, capacitance=123e-12,
              loss_tangent=0.010)  # 65 ohm
MODULE = dict(r_dc=15.0, skin=200.0, inductance=330e-9, capacitance=110e-12,
              loss_tangent=0.020)  # microstrip, 55 ohm


def socketed(name, title, board_length):
    return Channel(name, title, (Segment("board", board_length, **BOARD),
                                 Segment("socket", 0.008, **SOCKET),
                                 Segment("module", 0.060, **MODULE)))


CHANNELS = {
    "chan_long": socketed("chan_long", "Long channel", 0.4130),
    "chan_short": socketed("chan_short", "Short channel", 0.0817),
    "chan_12db": socketed("chan_12db", "12 dB channel", 0.5075),
}

# Test cases: a long board in a lower-loss stripline, more delay than any channel above, and the
# standard board long enough for 25 dB
WIDE_BOARD = dict(BOARD, skin=150.0, loss_tangent=0.012)
CASES = {
    "chan_board_5ns": Channel("chan_board_5ns", "5 ns board channel", (Segment("board", 0.700, **WIDE_BOARD),
                                                                       Segment("socket", 0.008, **SOCKET),
                                                                       Segment("module", 0.060, **MODULE))),
    "chan_25db": socketed("chan_25db", "25 dB channel", 1.12),
}
CASE_FOLDER = ROOT / "tests" / "cases"


# BRANCH FITS

def _branch_weights(corners, band, power):
    """Saturating branch amplitudes whose sum follows f**power across the band."""
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), 400)
    ratio = frequency[:, None] / corners[None, :]
    basis = ratio**2 / (1.0 + ratio**2) / frequency[:, None] ** power
    weights, *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if np.any(weights <= 0):
        raise ValueError("a branch fit gave a non-positive element")
    return weights


SKIN_WEIGHTS = _branch_weights(SKIN_CORNERS, SKIN_BAND, 0.5)
DIELECTRIC_WEIGHTS = _branch_weights(DIELECTRIC_CORNERS, DIELECTRIC_BAND, 1.0)


# LADDER STAGES

def _unit(omega):
    matrix = np.zeros((omega.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = 1.0
    matrix[:, 1, 1] = 1.0
    return matrix


@dataclass(frozen=True)
class Series:
    resistance: float
    branches: tuple = ()  # (R, L) in parallel, the pairs in series

    def impedance(self, omega):
        s = 1j * np.asarray(omega, dtype=float)
        total = self.resistance + 0 * s
        for resistance, inductance in self.branches:
            total = total + resistance * s * inductance / (resistance + s * inductance)
        return total

    def abcd(self, omega):
        matrix = _unit(omega)
        matrix[:, 0, 1] = self.impedance(omega)
        return matrix


@dataclass(frozen=True)
class Shunt:
    capacitance: float
    branches: tuple = ()  # (R, C) in series, the pairs in parallel

    def admittance(self, omega):
        s = 1j * np.asarray(omega, dtype=float)
        total = s * self.capacitance
        for resistance, capacitance in self.branches:
            total = total + s * capacitance / (1.0 + s * resistance * capacitance)
        return total

    def abcd(self, omega):
        matrix = _unit(omega)
        matrix[:, 1, 0] = self.admittance(omega)
        return matrix


@dataclass(frozen=True)
class Line:
    impedance: float
    delay: float

    def abcd(self, omega):
        theta = omega * self.delay
        matrix = np.empty((omega.size, 2, 2), dtype=complex)
        matrix[:, 0, 0] = np.cos(theta)
        matrix[:, 0, 1] = 1j * self.impedance * np.sin(theta)
        matrix[:, 1, 0] = 1j * np.sin(theta) / self.impedance
        matrix[:, 1, 1] = np.cos(theta)
        return matrix


def _loss_section(segment, length):
    """Conductor and dielectric loss of a piece of line, its L and C left to a T line."""
    skin = segment.skin * length / math.sqrt(REFERENCE_HZ)
    skin_branches = []
    for corner, weight in zip(SKIN_CORNERS, SKIN_WEIGHTS):
        resistance = rounded(weight * skin)
        skin_branches.append((resistance, rounded(resistance / (2 * math.pi * corner))))

    conductance = 2 * math.pi * segment.capacitance * length * segment.loss_tangent
    dielectric_branches = []
    for corner, weight in zip(DIELECTRIC_CORNERS, DIELECTRIC_WEIGHTS):
        branch = weight * conductance
        capacitance = branch / (2 * math.pi * corner)
        dielectric_branches.append((rounded(1.0 / branch), rounded(capacitance)))

    return (Series(rounded(segment.r_dc * length), tuple(skin_branches)),
            Shunt(0.0, tuple(dielectric_branches)))


def _line(segment, length, shunt, share):
    """Lossless line for a share of a cell, less the capacitance its branches add at 1 GHz."""
    omega = 2 * math.pi * REFERENCE_HZ
    branch_capacitance = float(shunt.admittance(np.array([omega])).imag[0]) / omega
    inductance = segment.inductance * length
    capacitance = segment.capacitance * length - branch_capacitance
    if capacitance <= 0:
        raise ValueError(f"{segment.name}: the dielectric branches exceed the line capacitance")
    delay = share * math.sqrt(inductance * capacitance)
    return Line(rounded(math.sqrt(inductance / capacitance)), rounded(delay))


def stages(channel):
    """The ladder as a list of two-port stages, port a first.

    Each segment is cut into cells of at most LOSS_PITCH of delay. A cell is one loss
    section in the middle of a lossless T line that carries all of the cell's L and C,
    so the lumped part holds no delay and adds no dispersion of its own.
    """
    ladder = [Shunt(rounded(channel.pad))]
    for segment in channel.segments:
        count = max(1, math.ceil(segment.delay / LOSS_PITCH - 1e-9))
        length = segment.length / count
        series, shunt = _loss_section(segment, length)
        half = _line(segment, length, shunt, 0.5)
        whole = _line(segment, length, shunt, 1.0)
        ladder.append(half)
        for index in range(count):
            ladder.extend((series, shunt, half if index == count - 1 else whole))
    ladder.append(Shunt(rounded(channel.pad)))
    return ladder


# NETWORK VIEW

def cascade(ladder, frequency):
    """ABCD matrix of the stages in order, and the log of the scale taken out of it.

    Far above its cut-off a long ladder overflows a plain product, so the running
    product is renormalised after every stage.
    """
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    total = _unit(omega)
    log_scale = np.zeros(omega.size)
    for stage in ladder:
        total = total @ stage.abcd(omega)
        size = np.abs(total).max(axis=(1, 2))
        total /= size[:, None, None]
        log_scale += np.log(size)
    return total, log_scale


def abcd_to_s(matrix, log_scale=None, z0=PORT_OHMS):
    """S-parameters of an ABCD matrix between equal real port impedances.

    A renormalised cascade loses its determinant to cancellation deep in the stop
    band. Every stage here is reciprocal, so S12 is then taken equal to S21.
    """
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty_like(matrix)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    if log_scale is None:
        s[:, 1, 0] = 2 / denominator
        s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    else:
        s[:, 1, 0] = 2 * np.exp(-np.asarray(log_scale)) / denominator
        s[:, 0, 1] = s[:, 1, 0]
    return s


def network(channel, frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = abcd_to_s(*cascade(stages(channel), frequency))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                        z0=PORT_OHMS, name=channel.name)


def loss_db(channel, frequency=REFERENCE_HZ):
    s21 = network(channel, [frequency]).s[0, 1, 0]
    return -20 * math.log10(abs(s21))


# PULSE RESPONSE

def trapezoid_spectrum(frequency, width, edge, start):
    """Fourier transform of a 1 V pulse with linear edges, width taken at half height."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return (width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_response(s21, step, count, width, edge, start):
    """Far-end voltage when a 1 V pulse drives the port through its own impedance.

    s21 is given on np.fft.rfftfreq(count, step). The incident wave is half the
    source voltage, and a matched load makes the far-end voltage equal to b2.
    """
    frequency = np.fft.rfftfreq(count, step)
    s21 = np.asarray(s21)
    if s21.shape != frequency.shape:
        raise MeasureError(f"S21 has {s21.size} points where the grid has {frequency.size}")
    spectrum = trapezoid_spectrum(frequency, width, edge, start)
    return np.fft.irfft(s21 * spectrum / 2, n=count) / step


def pulse_error_pct(time, measured, reference, step):
    """Worst error of a simulated pulse response against the reference, in % of its peak.

    reference is sampled every step from t = 0. The simulation must cover the
    pulse, so a reference that has not died away by its end is refused.
    """
    time, measured = _waveform(time, measured)
    reference = np.asarray(reference, dtype=float)
    reference_time = step * np.arange(reference.size)
    if time[0] < 0 or time[-1] > reference_time[-1]:
        raise MeasureError("the simulation runs outside the reference window")
    peak = np.abs(reference).max()
    if not peak > 0:
        raise MeasureError("the reference pulse is zero")
    after = np.abs(reference[reference_time > time[-1]])
    if after.size and after.max() > 0.01 * peak:
        raise MeasureError(f"the simulation stops at {time[-1] * 1e9:.2f} ns, "
                           "before the pulse has died away")
    expected = np.interp(time, reference_time, reference)
    return 100.0 * np.abs(measured - expected).max() / peak


# NETLIST VIEW

def _number(value):
    return f"{value:.{DIGITS}g}"


class _Writer:
    def __init__(self):
        self.lines = []
        self.counts = {}

    def name(self, kind):
        self.counts[kind] = self.counts.get(kind, 0) + 1
        return f"{kind}{self.counts[kind]}"

    def add(self, kind, *fields):
        self.lines.append(" ".join([self.name(kind)] + [str(field) for field in fields]))


def netlist(channel):
    """The ladder as an ngspice subcircuit between ports a and b, ground as reference."""
    ladder = stages(channel)
    final = max(index for index, stage in enumerate(ladder) if not isinstance(stage, Shunt))
    writer = _Writer()
    node = "a"
    for index, stage in enumerate(ladder):
        if isinstance(stage, Shunt):
            if stage.capacitance:
                writer.add("c", node, 0, _number(stage.capacitance))
            for resistance, capacitance in stage.branches:
                inner = writer.name("n")
                writer.add("r", node, inner, _number(resistance))
                writer.add("c", inner, 0, _number(capacitance))
            continue

        following = "b" if index == final else writer.name("n")
        if isinstance(stage, Line):
            writer.add("t", node, 0, following, 0, f"z0={_number(stage.impedance)}",
                       f"td={_number(stage.delay)}", "rel=10")
        else:
            chain = [writer.name("n") for _ in stage.branches] + [following]
            writer.add("r", node, chain[0], _number(stage.resistance))
            for position, (resistance, inductance) in enumerate(stage.branches):
                writer.add("r", chain[position], chain[position + 1], _number(resistance))
                writer.add("l", chain[position], chain[position + 1], _number(inductance))
        node = following
    body = "\n".join(writer.lines)
    return f".subckt {channel.name} a b\n{body}\n.ends {channel.name}\n"


def channel_file(channel):
    segments = ", ".join(f"{segment.name} {segment.length * 1e3:.1f} mm"
                         for segment in channel.segments)
    return (f"* {channel.title}, {loss_db(channel):.2f} dB at 1 GHz between 50 ohm ports\n"
            f"* Generated by dqslice/channel.py, remade by python3 -m dqslice.channel\n"
            f"* {segments}, {channel.delay * 1e9:.3f} ns, {channel.pad * 1e15:.0f} fF pads\n"
            + netlist(channel))


def same_text(written, expected, tolerance=1e-5):
    """True when two channel files differ at most in the last digit of their values.

    Another BLAS can move the branch fit in its sixth digit, which must not make a
    file count as stale.
    """
    number = re.compile(r"(?<![\w.])[-+]?\d+\.?\d*(?:e[-+]?\d+)?(?![\w.])")
    written_numbers = [float(value) for value in number.findall(written)]
    expected_numbers = [float(value) for value in number.findall(expected)]
    if number.sub("#", written) != number.sub("#", expected):
        return False
    if len(written_numbers) != len(expected_numbers):
        return False
    return bool(np.allclose(written_numbers, expected_numbers, rtol=tolerance, atol=0))


def channel_path(name):
    return CHANNEL_FOLDER / f"{name}.sp"


def case_file(channel):
    """A test channel, its first line naming the generator."""
    return (f"* Generated by dqslice/channel.py, remade by python3 -m dqslice.channel --cases\n"
            + channel_file(channel).replace("* Generated by dqslice/channel.py, remade by python3 -m dqslice.channel\n", ""))


def write_all(cases=False):
    folder, table, text = (CASE_FOLDER, CASES, case_file) if cases else (CHANNEL_FOLDER, CHANNELS, channel_file)
    folder.mkdir(parents=True, exist_ok=True)
    for name, channel in table.items():
        path = folder / f"{name}.sp"
        path.write_text(text(channel))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    write_all(cases="--cases" in sys.argv[1:])


# DELAY OF A CHANNEL NETLIST

DELAY_BAND = (0.1e9, 1e9)    # Hz, the strobe's fundamental and below


def subcircuit(text):
    """(name, ports, element lines) of the one subcircuit in a channel netlist."""
    found = None
    elements = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if found is not None:
                raise MeasureError("a channel netlist holds more than one subcircuit")
            found = (fields[1], fields[2:])
        elif keyword == ".ends":
            if found is None:
                raise MeasureError(".ends before .subckt in a channel netlist")
            return found[0], found[1], elements
        elif fields[0].startswith("+"):
            if not elements:
                raise MeasureError("a continuation line before any element")
            elements[-1] = elements[-1] + fields[1:]
        elif found is not None:
            elements.append(fields)
    raise MeasureError("no whole subcircuit in the channel netlist")


def _value(text):
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    if not match or match.group(2) not in scale:
        raise MeasureError(f"'{text}' is not a value")
    return float(match.group(1)) * scale[match.group(2)]


def netlist_transfer(text, frequency, z0=PORT_OHMS):
    """Far-end voltage over the source voltage of a channel subcircuit between z0 ports, by nodal analysis.

    R, L, C and lossless T elements are understood; anything else fails.
    """
    name, ports, elements = subcircuit(text)
    if len(ports) != 2:
        raise MeasureError(f"{name} has {len(ports)} ports, 2 needed")
    nodes = {}

    def index(node):
        if node == "0":
            return None
        return nodes.setdefault(node, len(nodes))

    parsed = []
    for fields in elements:
        kind = fields[0][0].lower()
        if kind in "rlc" and len(fields) >= 4:
            parsed.append((kind, index(fields[1]), index(fields[2]), _value(fields[3])))
        elif kind == "t" and len(fields) >= 7:
            options = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
            if fields[2] != "0" or fields[4] != "0" or "z0" not in options or "td" not in options:
                raise MeasureError(f"T line not understood: {' '.join(fields)}")
            parsed.append(("t", index(fields[1]), index(fields[3]), (_value(options["z0"]), _value(options["td"]))))
        else:
            raise MeasureError(f"channel element not understood: {' '.join(fields)}")
    for port in ports:
        if port not in nodes:
            raise MeasureError(f"port {port} connects to nothing")
    first, last = nodes[ports[0]], nodes[ports[1]]

    result = []
    for omega in 2 * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float)):
        matrix = scipy.sparse.lil_matrix((len(nodes), len(nodes)), dtype=complex)

        def stamp(a, b, admittance, mutual=None):
            for node in (a, b):
                if node is not None:
                    matrix[node, node] += admittance
            if a is not None and b is not None:
                off = -admittance if mutual is None else mutual
                matrix[a, b] += off
                matrix[b, a] += off

        for kind, a, b, value in parsed:
            if kind == "r":
                stamp(a, b, 1.0 / value)
            elif kind == "l":
                stamp(a, b, 1.0 / (1j * omega * value))
            elif kind == "c":
                stamp(a, b, 1j * omega * value)
            else:
                impedance, delay = value
                theta = omega * delay
                if abs(math.sin(theta)) < 1e-6:
                    theta += 1e-5           # a line a whole number of half waves long has no Y matrix
                stamp(a, b, -1j / (impedance * math.tan(theta)), 1j / (impedance * math.sin(theta)))
        matrix[first, first] += 1.0 / z0
        matrix[last, last] += 1.0 / z0
        drive = np.zeros(len(nodes), dtype=complex)
        drive[first] = 1.0 / z0
        result.append(scipy.sparse.linalg.spsolve(matrix.tocsc(), drive)[last])
    return np.asarray(result)


def netlist_delay(path, band=DELAY_BAND, points=46):
    """Mean group delay of a channel netlist over band, from the phase of its transfer between 50 ohm ports."""
    text = Path(path).read_text()
    frequency = np.linspace(band[0], band[1], points)
    phase = np.unwrap(np.angle(netlist_transfer(text, frequency)))
    delay = -(phase[-1] - phase[0]) / (2 * math.pi * (frequency[-1] - frequency[0]))
    if not np.isfinite(delay) or delay <= 0:
        raise MeasureError(f"{Path(path).name} gives a group delay of {delay:.4g} s")
    return float(delay)
