"""Waveform measurements for the lane benches: edges, eyes, bit errors, rate and energy.

Every function raises MeasureError on an input it cannot judge, so a bench that
cannot measure stops instead of printing a figure.
"""
from dataclasses import dataclass

import numpy as np


class MeasureError(RuntimeError):
    pass


# INPUT CHECKS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase strictly")
    return t, v


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{name} is empty or not a sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} holds a value other than 0 and 1")
    return bits.astype(np.uint8)


def window(t, v, start, stop):
    t, v = _waveform(t, v)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return t[keep], v[keep]


# EDGES

def crossings(t, v, level, edge="both"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(times, t, v)


def period(edge_times, least=3):
    edges = np.asarray(edge_times, dtype=float)
    if edges.size < least:
        raise MeasureError(f"{edges.size} edges found, {least} needed for a period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def spacing(first_edges, second_edges, least=3):
    """Median time from each edge of first_edges to the next edge of second_edges."""
    first = np.asarray(first_edges, dtype=float)
    second = np.sort(np.asarray(second_edges, dtype=float))
    if first.ndim != 1 or second.ndim != 1:
        raise MeasureError("edge times must be sequences")
    following = np.searchsorted(second, first, side="right")
    first = first[following < second.size]
    if first.size < least:
        raise MeasureError(f"{first.size} edges with a following edge, {least} needed for a spacing")
    return float(np.median(second[following[following < second.size]] - first))


def clock_rate_gbps(edge_times, bits_per_period=2):
    """Data rate from the rising edges of a half-rate clock."""
    return bits_per_period / period(edge_times) * 1e-9


def data_rate_gbps(transition_times, nominal_ui):
    """Data rate from the transitions of an NRZ stream.

    Each transition is given the whole number of nominal UIs since the first one,
    and the UI is the slope of a straight-line fit through them.
    """
    times = np.asarray(transition_times, dtype=float)
    if times.size < 3:
        raise MeasureError(f"{times.size} transitions found, 3 needed for a rate")
    slots = np.rint((times - times[0]) / nominal_ui)
    if np.any(np.diff(slots) < 1):
        raise MeasureError("two transitions fall in one UI: the nominal UI is wrong")
    ui = np.polyfit(slots, times, 1)[0]
    return 1e-9 / ui


# BIT ERRORS

@dataclass
class Comparison:
    errors: int
    bits: int
    shift: int


def compare_bits(received, sent, least_bits, max_shift=None):
    """Bit errors of received against sent, at the shift of sent that fits best.

    received[k] is compared with sent[shift + k]; every shift from 0 to max_shift
    is tried and the one with the fewest errors is kept (the earliest on a tie).
    """
    received = _bits(received, "the received stream")
    sent = _bits(sent, "the sent stream")
    if received.size < least_bits:
        raise MeasureError(f"{received.size} bits received, {least_bits} needed")
    last = sent.size - received.size
    if max_shift is not None:
        last = min(last, max_shift)
    if last < 0:
        raise MeasureError("the sent stream is shorter than the received one")
    best = None
    for shift in range(last + 1):
        errors = int(np.count_nonzero(received != sent[shift:shift + received.size]))
        if best is None or errors < best.errors:
            best = Comparison(errors, int(received.size), shift)
    return best


def words_to_bits(words):
    """Deserialiser words (one row a word, q0 first in time) to a bit stream."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[0] == 0:
        raise MeasureError("no deserialiser words")
    return _bits(words.reshape(-1), "the deserialiser words")


# EYE

@dataclass
class Eye:
    height: float          # vertical opening at the best phase, volts
    height_centre: float   # vertical opening at the centre of the widest opening, volts
    width_ui: float        # widest horizontal opening at the threshold, UI
    centre: float          # time of one centre of the opening, seconds
    shift: int             # index into the reference of the first UI measured
    errors: int            # decisions at the centre against the reference
    uis: int               # UIs folded


def eye(t, v, ui, reference, threshold=0.0, start=None, stop=None, steps=64):
    """Eye of an NRZ waveform against the bits that were sent.

    The width is the widest gap, on the circle of one UI, between the threshold
    crossings. The bits are labelled by aligning the centre decisions with the
    reference, so a closed eye gives a negative height instead of a flattering one.
    """
    t, v = _waveform(t, v)
    if ui <= 0:
        raise MeasureError("the UI must be positive")
    reference = _bits(reference, "the reference")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    t, v = window(t, v, start, stop)

    edges = crossings(t, v, threshold)
    if edges.size < 2:
        raise MeasureError("fewer than two threshold crossings: no eye to fold")
    phases = np.sort(np.mod(edges - t[0], ui))
    gaps = np.diff(np.concatenate([phases, [phases[0] + ui]]))
    widest = int(np.argmax(gaps))
    width_ui = gaps[widest] / ui
    centre_phase = phases[widest] + gaps[widest] / 2

    first = t[0] + np.mod(centre_phase, ui)
    count = int(np.floor((t[-1] - first) / ui)) + 1
    if first - ui / 2 < t[0]:
        first += ui
        count -= 1
    while first + (count - 1) * ui + ui / 2 > t[-1]:
        count -= 1
    if count < 8:
        raise MeasureError(f"only {count} whole UIs in the window")
    centres = first + ui * np.arange(count)
    decisions = (np.interp(centres, t, v) > threshold).astype(np.uint8)
    match = compare_bits(decisions, reference, least_bits=8)
    labels = reference[match.shift:match.shift + count].astype(bool)
    if labels.all() or not labels.any():
        raise MeasureError("the reference holds only one level over the window")

    def opening(offset):
        values = np.interp(centres + offset, t, v)
        return values[labels].min() - values[~labels].max()

    offsets = (np.arange(steps) / steps - 0.5) * ui
    heights = np.array([opening(offset) for offset in offsets])
    return Eye(float(heights.max()), float(opening(0.0)), float(width_ui),
               float(first), match.shift, match.errors, count)


# ENERGY

def energy_pj_per_bit(t, power, bits, start=None, stop=None):
    """Energy per bit from an instantaneous power waveform, in pJ."""
    t, power = _waveform(t, power)
    if bits <= 0:
        raise MeasureError("the bit count must be positive")
    if start is not None or stop is not None:
        t, power = window(t, power, t[0] if start is None else start,
                          t[-1] if stop is None else stop)
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(t))
    return energy / bits * 1e12


# KICKBACK

@dataclass
class Kickback:
    differential: float    # median, volts; positive when the kick moves the pair towards the other level
    common_mode: float     # median, volts; positive upwards, so a dip is negative
    count: int             # clock rises measured


def _largest(excursions):
    """Per row, the signed value of largest magnitude."""
    index = np.argmax(np.abs(excursions), axis=1)
    return excursions[np.arange(excursions.shape[0]), index]


def kickback(t, positive, negative, rises, previous_bits, bits, next_bits, span=150e-12, lead=20e-12,
             points=61):
    """Disturbance of a differential pair by the clock rises of the latches that it drives.

    For each rise, the pair's differential and common-mode voltages over span after it
    are taken from their levels lead before it, and the excursion of largest magnitude
    is kept. Only rises whose bit equals the next one are used, so that no data edge
    falls in the span, and the previous one as well, because the eq output is still
    settling from an edge one UI back when it is sampled early. The differential
    excursion is signed against the bit (a kick that pulls a 1 down or a 0 up is
    positive, as it closes the eye); the common mode is signed as measured. Returns the
    medians.
    """
    t, positive = _waveform(t, positive)
    _, negative = _waveform(t, negative)
    rises = np.asarray(rises, dtype=float)
    previous_bits = _bits(previous_bits, "the bits before the clock rises")
    bits = _bits(bits, "the bits at the clock rises")
    next_bits = _bits(next_bits, "the bits after the clock rises")
    if rises.ndim != 1 or not rises.shape == previous_bits.shape == bits.shape == next_bits.shape:
        raise MeasureError(f"{rises.size} clock rises for {previous_bits.size}, {bits.size} and "
                           f"{next_bits.size} bits")
    if not np.all(np.isfinite(rises)):
        raise MeasureError("a clock rise time is not finite")
    if span <= 0 or lead < 0:
        raise MeasureError("the span must be positive and the lead not negative")
    if rises.size and (rises.min() - lead < t[0] or rises.max() + span > t[-1]):
        raise MeasureError("a clock rise lies too near an end of the waveform to measure its kick")

    quiet = (previous_bits == bits) & (bits == next_bits)
    if not np.any(quiet):
        raise MeasureError("no clock rise with a bit equal to its neighbours")
    rises = rises[quiet]
    sign = np.where(bits[quiet] == 1, -1.0, 1.0)[:, None]

    differential = positive - negative
    common_mode = (positive + negative) / 2
    offsets = np.linspace(0, span, points)
    times = rises[:, None] + offsets[None, :]
    before = rises - lead
    kick_differential = (np.interp(times, t, differential) - np.interp(before, t, differential)[:, None]) * sign
    kick_common_mode = np.interp(times, t, common_mode) - np.interp(before, t, common_mode)[:, None]
    return Kickback(float(np.median(_largest(kick_differential))),
                    float(np.median(_largest(kick_common_mode))), int(rises.size))


def kick_share(t, kicked, calm, rises, delays, least=8):
    """Share of the level that the latches' kick takes, at each delay after their clock rises.

    kicked and calm are the same node on the same time base under the same stimulus, with the
    latches clocked and with them held still. At each delay the least-squares slope of
    (kicked - calm) against calm over the rises is that share: -0.3 when the kick pulls the
    level 30 % of the way to zero, positive when it pushes the level out.
    """
    t, kicked = _waveform(t, kicked)
    _, calm = _waveform(t, calm)
    rises = np.asarray(rises, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if rises.ndim != 1 or rises.size < least:
        raise MeasureError(f"{rises.size} clock rises, at least {least} needed")
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise MeasureError("the delays must be a list of finite times")
    if not np.all(np.isfinite(rises)):
        raise MeasureError("a clock rise time is not finite")
    if rises.min() + delays.min() < t[0] or rises.max() + delays.max() > t[-1]:
        raise MeasureError("a delay after a clock rise lies outside the waveforms")
    shares = []
    for delay in delays:
        level = np.interp(rises + delay, t, calm)
        change = np.interp(rises + delay, t, kicked) - level
        spread = level - level.mean()
        if np.ptp(level) < 1e-9:
            raise MeasureError("the calm level is the same at every rise: no share to fit")
        shares.append(float(np.sum(spread * (change - change.mean())) / np.sum(spread ** 2)))
    return np.array(shares)
