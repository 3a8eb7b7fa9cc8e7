import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import offset  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402

LEVEL = 0.9
RANGE = 0.05


def searched(threshold, steps=10, previous=-0.05, hysteresis=0.0):
    """Log lines of a bisection on an ideal slicer whose threshold moves up after a low decision."""
    moved = threshold + (hysteresis / 2 if previous < 0 else -hysteresis / 2)
    below, above = -RANGE, RANGE
    lines = []
    for _ in range(steps):
        middle = (below + above) / 2
        first = 1.8 if previous > 0 else 0.0
        second = 1.8 if middle > moved else 0.0
        lines.append(f"step_e = {previous} {middle:.9g} {first} {second}")
        if second > LEVEL:
            above = middle
        else:
            below = middle
    return "\n".join(lines) + "\n"


def found(log, previous=-0.05):
    return offset.threshold(offset.search_steps(log, "e"), previous, -RANGE, RANGE, LEVEL)


# BISECTION

@pytest.mark.parametrize("threshold", [0.0037, -0.0037, 0.0211])
def test_bisection_finds_a_known_threshold(threshold):
    assert found(searched(threshold)) == pytest.approx(threshold, abs=0.06e-3)


def test_bisection_reads_each_slicer_from_a_shared_log():
    log = searched(0.004) + searched(-0.006).replace("step_e", "step_o")
    assert offset.bisection([step[1::2] for step in offset.search_steps(log, "o")], -RANGE, RANGE, LEVEL) \
        == pytest.approx(-0.006, abs=0.06e-3)


@pytest.mark.parametrize("threshold", [0.07, -0.07])
def test_threshold_beyond_the_range_raises(threshold):
    with pytest.raises(MeasureError, match="end of the range"):
        found(searched(threshold))


def test_step_off_the_middle_raises():
    lines = searched(0.004).splitlines()
    lines[3] = lines[3].replace(lines[3].split()[3], "0.001")
    with pytest.raises(MeasureError, match="not the middle"):
        found("\n".join(lines))


def test_missing_step_raises():
    lines = searched(0.004).splitlines()
    del lines[2]
    with pytest.raises(MeasureError, match="not the middle"):
        found("\n".join(lines))


@pytest.mark.parametrize("garbled", ["nan", "inf", "1.8.0"])
def test_garbled_output_raises(garbled):
    lines = searched(0.004).splitlines()
    fields = lines[4].split()
    lines[4] = " ".join(fields[:-1] + [garbled])
    with pytest.raises(MeasureError):
        found("\n".join(lines))


def test_log_without_steps_raises():
    with pytest.raises(MeasureError, match="no bisection step"):
        found(searched(0.004).replace("step_e", "step_o"))


def test_first_decision_against_the_preconditioning_raises():
    log = searched(0.004, previous=0.05).replace(" 1.8 ", " 0.0 ", 1)
    with pytest.raises(MeasureError, match="last decision"):
        found(log, previous=0.05)


# OFFSET AND HYSTERESIS

def test_centre_splits_the_two_thresholds():
    after_low = found(searched(-0.002, hysteresis=0.004), previous=-0.05)
    after_high = found(searched(-0.002, previous=0.05, hysteresis=0.004), previous=0.05)
    middle, hysteresis = offset.centre(after_low, after_high)
    assert middle == pytest.approx(-0.002, abs=0.06e-3)
    assert hysteresis == pytest.approx(0.004, abs=0.12e-3)
    assert offset.centre(after_high, after_low)[1] == pytest.approx(-hysteresis)


def test_centre_refuses_nan():
    with pytest.raises(MeasureError):
        offset.centre(math.nan, 0.001)


# BEFORE AND AFTER TRAINING

@pytest.mark.parametrize("offsets", [[0.003, -0.007], [-0.007, 0.003]])
def test_worst_offset_takes_the_larger_magnitude_in_either_order(offsets):
    assert offset.worst_offset(offsets) == pytest.approx(0.007)


@pytest.mark.parametrize("offsets", [[0.001, 0.009], [0.009, 0.001]])
def test_residual_in_either_order(offsets):
    # mean 5 mV is 0.93 of a 5.4 mV step, so the code moves one step
    assert offset.trained_residual(offsets, 0.0054) == pytest.approx(0.0044)


def test_residual_follows_the_sign():
    assert offset.trained_residual([-0.001, -0.009], 0.0054) == pytest.approx(0.0044)


def test_residual_with_a_doubled_step_differs():
    # mean 5 mV is 0.46 of a 10.8 mV step, so the code stays and the larger offset remains
    assert offset.trained_residual([0.001, 0.009], 0.0108) == pytest.approx(0.009)


def test_residual_is_half_the_difference_when_the_mean_lands_on_a_step():
    assert offset.trained_residual([0.0004, 0.0104], 0.0054) == pytest.approx(0.005)


@pytest.mark.parametrize("offsets, step", [([0.001], 0.005), ([0.001, math.nan], 0.005),
                                           ([0.001, 0.002], 0.0), ([0.001, 0.002], math.nan),
                                           ([0.001, 0.002], -0.005)])
def test_residual_refuses_bad_input(offsets, step):
    with pytest.raises(MeasureError):
        offset.trained_residual(offsets, step)


# AT THE TRAINED CODE

def test_residual_at_code_known_answer():
    # code 31 is one step below 32, so eqp - eqn rises by 5.4 mV and each threshold falls by as much
    assert offset.residual_at_code([0.001, 0.009], 0.0054, 31) == pytest.approx(0.0044)
    assert offset.residual_at_code([0.001, 0.009], 0.0054, 32) == pytest.approx(0.009)
    assert offset.residual_at_code([0.001, 0.009], 0.0108, 31) == pytest.approx(0.0098)


def test_residual_at_code_follows_the_sign():
    assert offset.residual_at_code([0.001, 0.009], 0.0054, 33) == pytest.approx(0.0144)
    assert offset.residual_at_code([-0.001, -0.009], 0.0054, 33) == pytest.approx(0.0044)
    assert offset.residual_at_code([-0.001, -0.009], 0.0054, 31) == pytest.approx(0.0144)


@pytest.mark.parametrize("offsets", [[0.002, -0.006], [-0.006, 0.002]])
def test_residual_at_code_in_either_order(offsets):
    assert offset.residual_at_code(offsets, 0.005, 30) == pytest.approx(0.016)
    assert offset.residual_at_code(offsets, 0.005, 34) == pytest.approx(0.012)


def test_residual_at_the_centred_code_is_the_trained_residual():
    offsets, step = [0.001, 0.009], 0.0054
    centred = offset.REFERENCE_CODE - round(np.mean(offsets) / step)
    assert offset.residual_at_code(offsets, step, centred) == pytest.approx(offset.trained_residual(offsets, step))


@pytest.mark.parametrize("offsets, step, code", [
    ([0.001], 0.005, 31), ([0.001, math.nan], 0.005, 31), ([0.001, "x"], 0.005, 31),
    ([0.001, 0.002], 0.0, 31), ([0.001, 0.002], -0.005, 31), ([0.001, 0.002], math.nan, 31),
    ([0.001, 0.002], 0.005, 64), ([0.001, 0.002], 0.005, -1), ([0.001, 0.002], 0.005, 31.5),
    ([0.001, 0.002], 0.005, True), ([0.001, 0.002], 0.005, None)])
def test_residual_at_code_refuses_bad_input(offsets, step, code):
    with pytest.raises(MeasureError):
        offset.residual_at_code(offsets, step, code)


def test_worst_offset_refuses_nan_and_nothing():
    with pytest.raises(MeasureError):
        offset.worst_offset([0.001, math.nan])
    with pytest.raises(MeasureError):
        offset.worst_offset([])
