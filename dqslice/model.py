import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.ndimage import convolve1d, maximum_filter1d
from scipy.special import ndtr

from . import measure
from .prbs import prbs7

FORMAT = "dqslice-blocks-2"
BOOSTS = range(8)
VREF_CODES = 64
VREF_MID = 32
DQS_CODE_COUNTS = (64, 128)   # 6-bit and 7-bit delay lines
PATTERN = prbs7(127)

JITTER_RMS = 5e-12
NOISE_RMS = 3e-3
TARGET_BER = 1e-12
PHASE_STEP = 1e-12            # statistical eye grid
PHASE_SPAN = 0.75             # UI either side of the eye centre
KERNEL_SIGMAS = 9
BER_FLOOR = 1e-300
TAIL_LEFT = 0.02              # largest pulse in the last UI, part of the peak


class ModelError(RuntimeError):
    pass


# BLOCK-RUN FILE

@dataclass
class Slicer:
    offset: float
    sensitivity: float
    aperture: float
    clock_to_q: float
    sample_delay: float = 0.0   # effective sampling instant after the clock pin's 50 % crossing


@dataclass
class Strobe:
    clk_e: tuple              # swap state -> clk_e rise after the DQS source's rising boundary
    clk_o: tuple


@dataclass
class Dqs:
    path: dict                # channel -> Strobe, the whole path at code 0 through that channel
    delay_e: np.ndarray       # added delay of each code over code 0
    delay_o: np.ndarray

    @property
    def codes(self):
        return self.delay_e.size

    def strobe(self, channel):
        if channel not in self.path:
            raise ModelError(f"the block-run file has no DQS path through the {channel!r} channel")
        return self.path[channel]


@dataclass
class Transfer:
    linear: np.ndarray        # eqp - eqn by superposition of the small-signal pulse, V, rising
    output: np.ndarray        # eqp - eqn of the eq at full swing, V, rising

    def apply(self, y):
        """The eq's output for a superposed waveform; beyond the measured levels the end values hold."""
        return np.interp(y, self.linear, self.output)


@dataclass
class Response:
    mean: float
    pulse: np.ndarray
    transfer: Transfer


@dataclass
class Blocks:
    corner: str
    vdd: float
    vddq: float
    ui: float
    step: float
    read: dict                # channel -> boost -> Response
    vref: np.ndarray
    vref_gain: dict           # boost -> d(eqp - eqn)/d(vref)
    slicer: Slicer
    dqs: Dqs
    cpu_s: float
    cache: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def samples_per_ui(self):
        return int(round(self.ui / self.step))

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("the block-run file does not hold a JSON object")
        if data.get("format") != FORMAT:
            raise ModelError(f"format tag is {data.get('format')!r}, expected {FORMAT!r}")
        corner = _item(data, "corner", "")
        if not isinstance(corner, str) or not corner:
            raise ModelError("corner must be a non-empty string")
        vdd, vddq, ui, step = (_number(data, name, "", positive=True)
                               for name in ("vdd", "vddq", "ui", "step"))
        per_ui = ui / step
        if abs(per_ui - round(per_ui)) > 1e-6 * per_ui or round(per_ui) < 4:
            raise ModelError(f"ui / step is {per_ui:.6g}, which must be a whole number of 4 or more")
        per_ui = int(round(per_ui))

        # read channels
        channels = _item(data, "read", "")
        if not isinstance(channels, dict) or not channels:
            raise ModelError("read holds no channel")
        read = {}
        for channel, codes in channels.items():
            where = f"read.{channel}."
            if not isinstance(codes, dict) or not codes:
                raise ModelError(f"read.{channel} holds no boost code")
            read[channel] = {}
            for code, run in codes.items():
                boost = _boost(code, f"read.{channel}")
                mean = _number(run, "mean", f"{where}{code}.")
                pulse = _array(run, "pulse", f"{where}{code}.")
                if pulse.size < 2 * per_ui:
                    raise ModelError(f"{where}{code}.pulse holds {pulse.size} samples, "
                                     f"fewer than two UIs ({2 * per_ui})")
                if np.abs(pulse[-per_ui:]).max() > TAIL_LEFT * np.abs(pulse).max():
                    raise ModelError(f"{where}{code}.pulse has not settled in its last UI")
                read[channel][boost] = Response(mean, pulse, _transfer(run, f"{where}{code}.", mean))

        # VREF
        vref = _array(data, "vref", "", length=VREF_CODES)
        gains = _item(data, "vref_gain", "")
        if not isinstance(gains, dict):
            raise ModelError("vref_gain is not an object")
        vref_gain = {}
        for boost in BOOSTS:
            gain = _number(gains, str(boost), "vref_gain.")
            if gain >= 0:
                raise ModelError(f"vref_gain.{boost} is {gain:g}; raising VREF must lower eqp - eqn")
            vref_gain[boost] = gain

        # slicer
        block = _item(data, "slicer", "")
        slicer = Slicer(_number(block, "offset", "slicer."),
                        *(_number(block, name, "slicer.", least=0.0)
                          for name in ("sensitivity", "aperture", "clock_to_q")))
        if isinstance(block, dict) and "sample_delay" in block:
            slicer.sample_delay = _number(block, "sample_delay", "slicer.")

        # DQS path
        block = _item(data, "dqs", "")
        paths = _item(block, "path", "dqs.")
        if not isinstance(paths, dict) or not paths:
            raise ModelError("dqs.path holds no channel")
        path = {}
        for channel, clocks in paths.items():
            edges = {}
            for clock in ("clk_e", "clk_o"):
                states = _item(clocks, clock, f"dqs.path.{channel}.")
                edges[clock] = tuple(_number(states, state, f"dqs.path.{channel}.{clock}.")
                                     for state in ("0", "1"))
            path[channel] = Strobe(edges["clk_e"], edges["clk_o"])
        table = _item(block, "code_delay", "dqs.")
        delay_e = _array(table, "clk_e", "dqs.code_delay.")
        delay_o = _array(table, "clk_o", "dqs.code_delay.")
        for name, delay in (("clk_e", delay_e), ("clk_o", delay_o)):
            if delay.size not in DQS_CODE_COUNTS:
                raise ModelError(f"dqs.code_delay.{name} holds {delay.size} codes, "
                                 f"expected one of {DQS_CODE_COUNTS}")
            if abs(delay[0]) > 1e-15:
                raise ModelError(f"dqs.code_delay.{name} is {delay[0]:g} s at code 0, where it must be 0")
        if delay_e.size != delay_o.size:
            raise ModelError("dqs.code_delay.clk_e and clk_o hold different numbers of codes")
        dqs = Dqs(path, delay_e, delay_o)

        cpu_s = _number(data, "cpu_s", "", least=0.0)
        return cls(corner, vdd, vddq, ui, step, read, vref, vref_gain, slicer, dqs, cpu_s)

    def response(self, channel, boost):
        if channel not in self.read:
            raise ModelError(f"the block-run file has no {channel!r} channel")
        if boost not in self.read[channel]:
            raise ModelError(f"the {channel!r} channel has no run at boost code {boost}")
        return self.read[channel][boost]

    def vref_shift(self, boost, vref_code):
        """Move of eqp - eqn from VREF code 32 to vref_code."""
        _code(vref_code, VREF_CODES, "VREF code")
        return self.vref_gain[boost] * (self.vref[vref_code] - self.vref[VREF_MID])


def _item(data, name, where):
    if not isinstance(data, dict) or name not in data:
        raise ModelError(f"{where}{name} is missing")
    return data[name]


def _number(data, name, where, positive=False, least=None):
    value = _item(data, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}{name} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{where}{name} is {value:g} and must be positive")
    if least is not None and value < least:
        raise ModelError(f"{where}{name} is {value:g}, below {least:g}")
    return float(value)


def _array(data, name, where, length=None):
    value = _item(data, name, where)
    if not isinstance(value, list) or not value:
        raise ModelError(f"{where}{name} is not a list of numbers")
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise ModelError(f"{where}{name} holds an item that is not a number")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where}{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise ModelError(f"{where}{name} holds {array.size} values, expected {length}")
    return array


def _transfer(run, where, mean):
    block = _item(run, "transfer", where)
    linear = _array(block, "in", f"{where}transfer.")
    output = _array(block, "out", f"{where}transfer.")
    if linear.size != output.size or linear.size < 3:
        raise ModelError(f"{where}transfer holds {linear.size} inputs and {output.size} outputs; "
                         "it needs three or more of each, in pairs")
    if np.any(np.diff(linear) <= 0):
        raise ModelError(f"{where}transfer.in does not rise at every point")
    if np.any(np.diff(output) <= 0):
        raise ModelError(f"{where}transfer.out does not rise with its input")
    if not linear[0] < mean < linear[-1]:
        raise ModelError(f"{where}mean ({mean:g} V) lies outside the transfer's input "
                         f"({linear[0]:g} to {linear[-1]:g} V)")
    return Transfer(linear, output)


def _boost(code, where):
    if code not in {str(boost) for boost in BOOSTS}:
        raise ModelError(f"{where} has a boost code {code!r}; codes are '0' to '7'")
    return int(code)


def _code(value, count, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ModelError(f"{name} {value!r} is not a whole number from 0 to {count - 1}")


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the block-run file {path}: {error.strerror}") from error
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from error
    try:
        return Blocks.from_dict(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


# SUPERPOSITION

def _pattern(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("the pattern must be a sequence of two or more 0 and 1 bits")
    return bits.astype(np.uint8)


def _periodic(blocks, channel, boost, bits):
    """One period of the steady-state waveform at VREF code 32, sampled at the file's step."""
    key = (channel, boost, bits.tobytes())
    if key not in blocks.cache:
        response = blocks.response(channel, boost)
        count, per_ui = bits.size, blocks.samples_per_ui

        # fold the pulse onto one pattern period, one row a UI
        length = count * per_ui
        pulse = np.zeros(-(-response.pulse.size // length) * length)
        pulse[:response.pulse.size] = response.pulse
        folded = pulse.reshape(-1, length).sum(axis=0).reshape(count, per_ui)

        # circular convolution over the UI index, one column a phase
        weights = bits - 0.5
        spectrum = np.fft.rfft(weights)[:, None] * np.fft.rfft(folded, axis=0)
        linear = response.mean + np.fft.irfft(spectrum, n=count, axis=0).reshape(-1)
        blocks.cache[key] = response.transfer.apply(linear)
    return blocks.cache[key]


def _at(blocks, y, times):
    """Linear interpolation of a periodic waveform."""
    position = np.mod(np.asarray(times, dtype=float) / blocks.step, y.size)
    floor = np.floor(position)
    index = floor.astype(np.intp)
    index[index == y.size] = 0       # a remainder that rounds up to the period
    fraction = position - floor
    following = index + 1
    following[following == y.size] = 0
    return y[index] * (1 - fraction) + y[following] * fraction


def waveform(blocks, channel, boost, bits, vref_code=VREF_MID):
    """Slicer input eqp - eqn over one period of a periodic DRAM pattern.

    Bit k leaves the DRAM at k * ui, and t = 0 is the leading boundary of bit 0. The pulse is
    folded onto the period, so the result is the steady state that the pattern repeats forever.
    """
    bits = _pattern(bits)
    y = _periodic(blocks, channel, boost, bits) + blocks.vref_shift(boost, vref_code)
    return np.arange(y.size) * blocks.step, y


# EYE

@dataclass
class Eye:
    height: float          # opening at the best phase, V
    width_ui: float        # widest opening at the threshold, UI
    centre: float          # centre of the opening within the UI, s after the DRAM bit boundary
    delay: float           # DRAM bit boundary to the centre of that bit's eye, s
    height_centre: float   # opening at the centre, V
    level: float           # middle of the opening at the centre, V
    errors: int            # decisions at the centre against the pattern, threshold 0


def eye(blocks, channel, boost, vref_code=VREF_MID, bits=PATTERN):
    """PRBS7 eye at the slicer input with threshold 0, measured as the transistor lane measures it."""
    bits = _pattern(bits)
    t, y = waveform(blocks, channel, boost, bits, vref_code)
    period = bits.size * blocks.ui
    try:
        found = measure.eye(np.concatenate([t, t + period]), np.tile(y, 2), blocks.ui,
                            np.tile(bits, 4))
    except measure.MeasureError as error:
        raise ModelError(f"no eye on the {channel!r} channel at boost {boost}: {error}") from error

    # The bit at the centre is the pulse's main cursor at that phase, which still holds when
    # a closed eye leaves the alignment of the decisions to chance.
    pulse = blocks.response(channel, boost).pulse
    centre = float(np.mod(found.centre, blocks.ui))
    cursors = np.interp(centre + blocks.ui * np.arange(pulse.size // blocks.samples_per_ui),
                        blocks.step * np.arange(pulse.size), pulse)
    delay = centre + blocks.ui * int(np.argmax(cursors))
    values = _at(blocks, y, delay + blocks.ui * np.arange(bits.size))
    ones, zeros = values[bits == 1], values[bits == 0]
    return Eye(found.height, found.width_ui, centre, delay, float(ones.min() - zeros.max()),
               float((ones.min() + zeros.max()) / 2), int(np.count_nonzero((values > 0) != bits)))


# SAMPLING AND DECISIONS

def sample_times(blocks, channel, dqs_code, swap):
    """clk_e and clk_o rises at the slicer clock pins after the DRAM boundary of an even bit.

    The strobe comes through the same channel as the data. The code's added delay is taken
    per clock pin in both swap states, as the code-stepping run of the delay line gives it.
    """
    _code(dqs_code, blocks.dqs.codes, "DQS code")
    _code(swap, 2, "swap")
    strobe = blocks.dqs.strobe(channel)
    return (strobe.clk_e[swap] + blocks.dqs.delay_e[dqs_code],
            strobe.clk_o[swap] + blocks.dqs.delay_o[dqs_code])


def decide(blocks, channel, boost, vref_code, dqs_code, swap, bits, skew=0.0, offset=(0.0, 0.0)):
    """Slicer decisions over the joint period of the pattern and the two-UI clock.

    The decisions alternate even (clk_e) and odd (clk_o) in time order, starting with an even one.
    A slicer decides 1 when its input stays at least the sensitivity above its threshold (the
    file's offset plus its own) over the whole aperture, and 0 when it stays that far below. The
    aperture is centred on the clock edge plus the slicer's sample delay. Otherwise the latch
    does not resolve and repeats its previous decision, so the worst ISI pattern (a long run into
    a transition) is read as an error.
    """
    _code(dqs_code, blocks.dqs.codes, "DQS code")
    return sweep_decisions(blocks, channel, boost, vref_code, [dqs_code], swap, bits, skew, offset)[0]


def sweep_decisions(blocks, channel, boost, vref_code, dqs_codes, swap, bits, skew=0.0, offset=(0.0, 0.0)):
    """decide() at several DQS codes at once, one row a code."""
    bits = _pattern(bits)
    if len(offset) != 2:
        raise ModelError("offset must give the even and the odd slicer")
    codes = np.asarray(dqs_codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ModelError("a sweep takes one or more DQS codes")
    for code in codes:
        _code(code, blocks.dqs.codes, "DQS code")
    _code(swap, 2, "swap")
    y = _periodic(blocks, channel, boost, bits) + blocks.vref_shift(boost, vref_code)
    ui, slicer = blocks.ui, blocks.slicer

    # clock edges, odd after even
    strobe = blocks.dqs.strobe(channel)
    even = strobe.clk_e[swap] + blocks.dqs.delay_e[codes]
    odd = strobe.clk_o[swap] + blocks.dqs.delay_o[codes]
    odd = even + np.mod(odd - even, 2 * ui)
    clocks = 2 * ui * np.arange(np.lcm(bits.size, 2) // 2)
    edges = np.stack([even[:, None] + clocks, odd[:, None] + clocks], axis=1) + slicer.sample_delay - skew
    aperture = np.array([-0.5, 0.0, 0.5]) * slicer.aperture

    # resolve
    values = _at(blocks, y, edges[..., None] + aperture)
    values -= slicer.offset + np.asarray(offset, dtype=float)[:, None, None]
    above, below = values >= slicer.sensitivity, values <= -slicer.sensitivity
    high, low = above[..., 0], below[..., 0]
    for point in range(1, aperture.size):      # np.all over so short an axis is slow
        high = high & above[..., point]
        low = low & below[..., point]
    resolved = high | low
    count = edges.shape[-1]
    latest = np.maximum.accumulate(np.where(resolved, np.arange(count), -1), axis=-1)
    final = latest[..., -1:]
    latest = np.where(latest < 0, final, latest)
    decisions = np.take_along_axis(high, np.maximum(latest, 0), axis=-1) & (final >= 0)
    return decisions.astype(np.uint8).transpose(0, 2, 1).reshape(codes.size, -1)


def sweep_errors(decisions, bits):
    """Fewest errors of each row of decisions against the pattern at any alignment."""
    bits = _pattern(bits)
    decisions = np.atleast_2d(decisions)
    repeated = np.tile(bits, decisions.shape[1] // bits.size + 2)
    windows = np.lib.stride_tricks.sliding_window_view(repeated, decisions.shape[1])[:bits.size]
    return np.count_nonzero(windows[None] != decisions[:, None], axis=2).min(axis=1)


def bit_errors(blocks, channel, boost, vref_code, dqs_code, swap, bits, skew=0.0, offset=(0.0, 0.0)):
    """Fewest errors of the decisions against the pattern at any alignment."""
    decisions = decide(blocks, channel, boost, vref_code, dqs_code, swap, bits, skew, offset)
    return int(sweep_errors(decisions, bits)[0])


def passes(blocks, channel, boost, vref_code, dqs_code, swap, bits, skew=0.0, offset=(0.0, 0.0)):
    return bit_errors(blocks, channel, boost, vref_code, dqs_code, swap, bits, skew, offset) == 0


# STATISTICAL EYE

@dataclass
class StatisticalEye:
    phase: np.ndarray      # s from the PRBS7 eye centre
    log10_ber: np.ndarray  # VREF code by phase
    centre: float          # PRBS7 eye centre within the UI, s
    jitter_rms: float
    noise_rms: float


@dataclass
class Bathtub:
    phase: np.ndarray      # s from the PRBS7 eye centre
    log10_ber: np.ndarray
    vref_code: int
    width: float           # opening below the target, s
    margin_ui: float
    log10_ber_centre: float
    target: float
    jitter_rms: float
    noise_rms: float
    dqs_step: float        # timing allowances taken from the width, s
    duty: float


def statistical(blocks, channel, boost, jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS, bits=PATTERN):
    """Estimated bit-error rate by VREF code and sampling phase. An estimate, not a run.

    At each phase the pattern gives every bit's exact ISI. Gaussian noise of noise_rms is added
    at the slicer input, and a bit counts as an error when its input falls inside the slicer's
    sensitivity band on the wrong side of the threshold (the file's offset, moved by the VREF
    code). The slicer must hold its decision over the aperture, so the error rate at a phase is
    the worst over the aperture centred there. Gaussian jitter of jitter_rms on the sampling
    instant then spreads the rate over phase. Rates are floored at 1e-300.
    """
    if noise_rms <= 0 or jitter_rms < 0:
        raise ModelError("the noise must be positive and the jitter not negative")
    bits = _pattern(bits)
    found = eye(blocks, channel, boost, bits=bits)
    y = _periodic(blocks, channel, boost, bits)
    ui, slicer = blocks.ui, blocks.slicer

    # ISI of every bit at every phase
    span = int(round(PHASE_SPAN * ui / PHASE_STEP))
    phase = PHASE_STEP * np.arange(-span, span + 1)
    instants = found.delay + ui * np.arange(bits.size)[:, None] + phase
    values = _at(blocks, y, instants)

    # noise against the threshold of each VREF code
    gain = blocks.vref_gain[boost]
    threshold = slicer.offset - gain * (blocks.vref - blocks.vref[VREF_MID])
    sign = np.where(bits == 1, 1.0, -1.0)[:, None]
    ber = np.array([ndtr(((level - values) * sign + slicer.sensitivity) / noise_rms).mean(axis=0)
                    for level in threshold])

    # aperture, then jitter
    width = int(round(slicer.aperture / PHASE_STEP)) + 1
    if width > 1:
        ber = maximum_filter1d(ber, width, axis=1, mode="nearest")
    if jitter_rms > 0:
        reach = int(math.ceil(KERNEL_SIGMAS * jitter_rms / PHASE_STEP))
        edges = (np.arange(-reach, reach + 2) - 0.5) * PHASE_STEP / jitter_rms
        kernel = np.diff(ndtr(edges))
        ber = convolve1d(ber, kernel / kernel.sum(), axis=1, mode="nearest")

    log10_ber = np.log10(np.maximum(ber, BER_FLOOR))
    return StatisticalEye(phase, log10_ber, found.centre, jitter_rms, noise_rms)


def _opening(phase, log10_ber, limit):
    """Width of the region below limit around the lowest point, edges interpolated."""
    best = int(np.argmin(log10_ber + 1e-9 * np.abs(phase)))
    if log10_ber[best] >= limit:
        return 0.0
    below = log10_ber < limit
    left, right = best, best
    while left > 0 and below[left - 1]:
        left -= 1
    while right < phase.size - 1 and below[right + 1]:
        right += 1
    if left == 0 or right == phase.size - 1:
        raise ModelError("the bathtub does not close within the phase range")

    def edge(inside, outside):
        fraction = (limit - log10_ber[inside]) / (log10_ber[outside] - log10_ber[inside])
        return phase[inside] + fraction * (phase[outside] - phase[inside])

    return float(edge(right, right + 1) - edge(left, left - 1))


def timing_allowances(blocks, channel):
    """Half the largest DQS code step and the worst clk_o spacing error over codes and swap."""
    dqs = blocks.dqs
    strobe = dqs.strobe(channel)
    step = max(np.abs(np.diff(dqs.delay_e)).max(), np.abs(np.diff(dqs.delay_o)).max()) / 2
    duty = 0.0
    for swap in (0, 1):
        spacing = strobe.clk_o[swap] + dqs.delay_o - strobe.clk_e[swap] - dqs.delay_e
        error = np.mod(spacing, 2 * blocks.ui) - blocks.ui
        duty = max(duty, np.abs(error).max())
    return float(step), float(duty)


def bathtub(blocks, channel, boost, vref_code=None, jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS,
            target=TARGET_BER, bits=PATTERN):
    """Bathtub at one VREF code, or at the code with the widest opening below the target.

    The aperture is inside the statistical eye and the jitter inside its tails. The margin then
    takes the DQS step allowance (half the largest code step) and the duty allowance (the worst
    clk_o spacing error) from the width, each once. A tie between VREF codes goes to the lower
    rate at the eye centre.
    """
    found = statistical(blocks, channel, boost, jitter_rms, noise_rms, bits)
    limit = math.log10(target)
    widths = np.array([_opening(found.phase, row, limit) for row in found.log10_ber])
    centre = int(np.argmin(np.abs(found.phase)))
    if vref_code is None:
        vref_code = min(range(VREF_CODES),
                        key=lambda code: (-widths[code], found.log10_ber[code, centre]))
    else:
        _code(vref_code, VREF_CODES, "VREF code")
    step, duty = timing_allowances(blocks, channel)
    width = float(widths[vref_code])
    return Bathtub(found.phase, found.log10_ber[vref_code], vref_code, width,
                   (width - step - duty) / blocks.ui, float(found.log10_ber[vref_code, centre]),
                   target, jitter_rms, noise_rms, step, duty)


# BEST CODES

@dataclass
class Codes:
    boost: int
    vref: int
    dqs: int
    swap: int
    eye: Eye               # at these codes
    sample_offset: float   # the farther of the two sampling instants from the eye centre, s


def best_codes(blocks, channel):
    """Boost with the widest eye (the taller on a tie), VREF at the eye's middle, DQS at its centre.

    Widths count as equal within one waveform step.
    """
    eyes = {boost: eye(blocks, channel, boost) for boost in BOOSTS}
    quantum = blocks.step / blocks.ui
    boost = max(BOOSTS, key=lambda code: (round(eyes[code].width_ui / quantum), eyes[code].height, -code))

    # VREF that moves the middle of the opening onto the slicer's threshold
    shift = blocks.vref_gain[boost] * (blocks.vref - blocks.vref[VREF_MID])
    vref = int(np.argmin(np.abs(eyes[boost].level + shift - blocks.slicer.offset)))
    found = eye(blocks, channel, boost, vref)

    # DQS code and swap state, both samples near the centre
    best = None
    strobe = blocks.dqs.strobe(channel)
    for swap in (0, 1):
        even = strobe.clk_e[swap] + blocks.dqs.delay_e + blocks.slicer.sample_delay
        odd = strobe.clk_o[swap] + blocks.dqs.delay_o + blocks.slicer.sample_delay
        distance = np.maximum(np.abs(_wrap(even - found.delay, blocks.ui)),
                              np.abs(_wrap(odd - found.delay, blocks.ui)))
        distance = np.round(distance, 15)       # to femtoseconds, so a tie goes to the lower code
        code = int(np.argmin(distance))
        if best is None or distance[code] < best[0]:
            best = (float(distance[code]), code, swap)
    return Codes(boost, vref, best[1], best[2], found, best[0])


def _wrap(time, ui):
    return np.mod(time + ui / 2, ui) - ui / 2


# CORNER FIGURES

LONG, SHORT, LOSSY = "long", "short", "12db"
LOSSY_BOOST = 7              # the 12 dB board's one read run


def figures(blocks, codes=None):
    """The model's rows from one corner's block runs, with the codes, jitter and noise they used.

    codes, a boost and VREF code, adds the long channel's eye at those codes as lane_codes_*.
    """
    out = {}

    # LONG CHANNEL
    best = best_codes(blocks, LONG)
    out.update(eye_mv=best.eye.height * 1e3, eye_ui=best.eye.width_ui, eye_boost=best.boost,
               eye_vref=best.vref, eye_dqs=best.dqs, eye_swap=best.swap,
               eye_sample_offset_ps=best.sample_offset * 1e12)
    if codes is not None:
        fixed = eye(blocks, LONG, *codes)
        out.update(lane_codes_eye_mv=fixed.height * 1e3, lane_codes_eye_ui=fixed.width_ui)

    # SHORT CHANNEL
    short = best_codes(blocks, SHORT)
    out.update(short_eye_mv=short.eye.height * 1e3, short_eye_ui=short.eye.width_ui,
               short_boost=short.boost, short_vref=short.vref)

    # STATISTICAL ESTIMATES
    tub = bathtub(blocks, LONG, best.boost)
    out.update(margin_ui=tub.margin_ui, margin_boost=best.boost, margin_vref=tub.vref_code,
               margin_width_ps=tub.width * 1e12, jitter_rms_ps=tub.jitter_rms * 1e12,
               noise_rms_mv=tub.noise_rms * 1e3)
    lossy = statistical(blocks, LOSSY, LOSSY_BOOST)
    lowest = np.unravel_index(int(np.argmin(lossy.log10_ber)), lossy.log10_ber.shape)
    out.update(log10_ber_12db=float(lossy.log10_ber[lowest]), ber_12db_boost=LOSSY_BOOST,
               ber_12db_vref=int(lowest[0]), ber_12db_phase_ps=float(lossy.phase[lowest[1]]) * 1e12)
    return out
