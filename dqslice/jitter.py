"""Data jitter of an NRZ waveform against an ideal bit grid."""
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, _waveform

LEAST_DENSITY = 0.25         # crossings a UI below which the waveform is taken as stuck or garbled
LEAST_LOCK = 0.5             # length of the mean crossing phasor below which no grid fits


@dataclass
class Jitter:
    pp: float                # latest minus earliest crossing against the fitted grid, s
    rms: float
    early: float             # earliest crossing against the grid (negative), s
    late: float              # latest crossing against the grid, s
    phase: float             # grid phase in [0, ui), s
    times: np.ndarray        # crossing times, s
    residuals: np.ndarray    # each crossing against the grid, mean removed, s
    rising: np.ndarray       # True where the waveform crosses upwards
    bits: int                # whole UIs in the window


def _checked(t, v, start, stop, ui):
    t, v = _waveform(t, v)
    if not (np.isfinite(ui) and ui > 0):
        raise MeasureError(f"a UI of {ui!r} s")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError(f"a window from {start!r} to {stop!r} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s leaves the waveform, "
                           f"which spans {t[0]:.4g} to {t[-1]:.4g} s")
    return t, v


def zero_crossings(t, v, start, stop, ui):
    """Times in [start, stop) at which v changes sign, linearly interpolated, and whether each rises."""
    t, v = _checked(t, v, start, stop, ui)
    above = v > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    keep = (times >= start) & (times < stop)
    return times[keep], above[index + 1][keep]


def grid_residuals(times, ui):
    """Phase of the ui grid that fits the crossing times best, and each crossing against it, mean removed.

    The phase comes from the mean of the crossings as unit phasors, so a grid that straddles a
    multiple of ui is fitted like any other.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError(f"{times.size} crossings, at least two needed to fit a grid")
    phasor = np.mean(np.exp(2j * np.pi * times / ui))
    if abs(phasor) < LEAST_LOCK:
        raise MeasureError(f"the crossings spread round the UI (phasor length {abs(phasor):.2f}); "
                           "no grid fits them")
    phase = np.mod(np.angle(phasor) * ui / (2 * np.pi), ui)
    residuals = np.mod(times - phase + ui / 2, ui) - ui / 2
    shift = residuals.mean()
    return float(np.mod(phase + shift, ui)), residuals - shift


def data_jitter(t, v, start, stop, ui, least_bits):
    """Jitter of the zero crossings of v in [start, stop) against a grid of pitch ui with a fitted phase.

    The window must hold least_bits whole UIs and at least a crossing for every four of them,
    and no more crossings than UI boundaries. Crossings that spread over half a UI or more
    leave the grid ambiguous and raise.
    """
    t, v = _checked(t, v, start, stop, ui)
    bits = int(np.floor((stop - start) / ui + 1e-9))
    if bits < least_bits:
        raise MeasureError(f"the window holds {bits} UIs, {least_bits} needed")
    times, rising = zero_crossings(t, v, start, stop, ui)
    if times.size == 0:
        raise MeasureError("the waveform does not cross zero in the window")
    if times.size < LEAST_DENSITY * bits:
        raise MeasureError(f"{times.size} crossings in {bits} UIs, under {LEAST_DENSITY:g} a UI")
    if times.size > bits + 1:
        raise MeasureError(f"{times.size} crossings in {bits} UIs, more than one a UI boundary")
    phase, residuals = grid_residuals(times, ui)
    early, late = float(residuals.min()), float(residuals.max())
    if late - early >= ui / 2:
        raise MeasureError(f"the crossings spread over {(late - early) / ui:.2f} UI; no grid fits them")
    return Jitter(pp=late - early, rms=float(np.sqrt(np.mean(residuals ** 2))), early=early, late=late,
                  phase=phase, times=times, residuals=residuals, rising=rising, bits=bits)
