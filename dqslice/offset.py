"""Slicer offset from a bisection of its threshold, and what one shared VREF leaves of it."""
import math
import re

import numpy as np

from .measure import MeasureError

REFERENCE_CODE = 32          # the offset bench's VREF code, at which it sets the slicers' common mode
VREF_CODES = 64
STEP_LINE = re.compile(r"^step_(\w+)\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def search_steps(log, slicer):
    """The bisection steps of one slicer from a log, as (previous input, input, first output, second output).

    Each step is one short transient: a first decision on the previous input, which sets the
    slicer's last decision, then the decision on the input under test.
    """
    steps = []
    for name, *fields in STEP_LINE.findall(log):
        if name == slicer:
            steps.append(tuple(_number(field, f"a step of slicer {slicer}") for field in fields))
    if not steps:
        raise MeasureError(f"the log holds no bisection step of slicer {slicer}")
    return steps


def bisection(steps, low, high, level):
    """Threshold from a bisection that started on [low, high], replayed from its steps.

    steps are (input, output) in order, and an output above level is a high decision. Every
    input must be the middle of the interval left by the steps before it, so a log that was cut
    or mixed up raises. A threshold that the search pushed against either end of the range may
    lie beyond it, and raises too.
    """
    if not low < high:
        raise MeasureError(f"a bisection range of {low!r} to {high!r}")
    if not steps:
        raise MeasureError("a bisection needs one or more steps")
    below, above = low, high
    for count, (value, output) in enumerate(steps, 1):
        value = _number(value, f"input {count}")
        output = _number(output, f"output {count}")
        middle = (below + above) / 2
        if abs(value - middle) > 1e-6 * (high - low):
            raise MeasureError(f"step {count} tried {value:.6g}, not the middle {middle:.6g} of what was left")
        if output > level:
            above = value
        else:
            below = value
    if below == low or above == high:
        raise MeasureError(f"the threshold lies at the end of the range {low:.4g} to {high:.4g}, or beyond it")
    return (below + above) / 2


def threshold(steps, previous, low, high, level):
    """Threshold with the last decision set by the previous input, high for a positive one."""
    for count, (before, _, first, _) in enumerate(steps, 1):
        if abs(before - previous) > 1e-9 or (first > level) != (previous > 0):
            raise MeasureError(f"step {count}: the first decision on {before:.4g} came out {first:.4g}, "
                               f"so the last decision was not set by {previous:.4g}")
    return bisection([(value, second) for _, value, _, second in steps], low, high, level)


def centre(after_low, after_high):
    """Offset and hysteresis from the thresholds after a low and after a high decision.

    A slicer that tends to repeat its last decision needs more input to go high after a low,
    so its hysteresis comes out positive.
    """
    after_low = _number(after_low, "the threshold after a low decision")
    after_high = _number(after_high, "the threshold after a high decision")
    return (after_low + after_high) / 2, after_low - after_high


def worst_offset(offsets):
    """Larger magnitude of the slicers' offsets."""
    offsets = [_number(value, "an offset") for value in offsets]
    if not offsets:
        raise MeasureError("no offset to judge")
    return max(abs(value) for value in offsets)


def _shared_vref(offsets, step):
    """The offsets of two or more slicers sharing one VREF, and a positive VREF step."""
    offsets = np.array([_number(value, "an offset") for value in offsets])
    if offsets.size < 2:
        raise MeasureError("a shared VREF needs two or more slicers")
    step = _number(step, "the VREF step")
    if step <= 0:
        raise MeasureError(f"a VREF step of {step!r}")
    return offsets, step


def trained_residual(offsets, step):
    """Worst offset left once one VREF, in whole steps, is centred on the slicers sharing it.

    The VREF sweep of rd_train centres the code on the window in which every slicer of the bit
    decides right, which lies at the slicers' mean offset, and the code can only land on a
    whole step. Halves round away from zero.
    """
    offsets, step = _shared_vref(offsets, step)
    mean = float(np.mean(offsets)) / step
    shift = step * math.copysign(math.floor(abs(mean) + 0.5), mean)
    return float(np.max(np.abs(offsets - shift)))


def residual_at_code(offsets, step, code, reference=REFERENCE_CODE):
    """Worst offset left of the slicers sharing one VREF at code, against the reference code.

    offsets are the slicers' thresholds at the slicer input, and step is the move of eqp - eqn
    for one code, both as the offset bench measures them at its reference code.
    """
    offsets, step = _shared_vref(offsets, step)
    for value, name in ((code, "VREF code"), (reference, "reference code")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < VREF_CODES:
            raise MeasureError(f"a {name} of {value!r}")
    # a code above the reference lowers eqp - eqn by a step a code, which raises every threshold by as much
    return float(np.max(np.abs(offsets + (code - reference) * step)))
