import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import eqjit  # noqa: E402
from dqslice.jitter import data_jitter, grid_residuals, zero_crossings  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402

UI = 500e-12
EDGE = 60e-12
SWING = 0.3
PS = 1e-12


def waveform(bits, shifts, phase=137e-12, start=2e-9):
    """NRZ at +-SWING with linear edges, each boundary moved by its shift; corners only, so
    linear interpolation gives the crossings exactly."""
    t, v = [0.0], [SWING if bits[0] else -SWING]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = start + phase + index * UI + shifts[index]
            t += [centre - EDGE / 2, centre + EDGE / 2]
            v += [v[-1], SWING if bits[index] else -SWING]
    t.append(start + phase + (len(bits) + 1) * UI)
    v.append(v[-1])
    return np.array(t), np.array(v)


def alternating(count):
    return np.arange(count) % 2


def measure(t, v, count, least_bits=None, start=2e-9):
    return data_jitter(t, v, start, start + count * UI, UI, least_bits or count - 2)


# KNOWN ANSWERS

def test_sinusoidal_jitter_gives_its_peak_to_peak_and_rms():
    count = 400
    shifts = 20 * PS * np.sin(2 * np.pi * np.arange(count) / 8)
    found = measure(*waveform(alternating(count), shifts), count)
    assert found.pp == pytest.approx(40 * PS, abs=0.01 * PS)
    assert found.rms == pytest.approx(20 * PS / np.sqrt(2), rel=0.01)


def test_step_jitter_is_late_then_early_by_its_size():
    count = 400
    shifts = np.where(np.arange(count) < count // 2, 20 * PS, -20 * PS)
    found = measure(*waveform(alternating(count), shifts), count)
    assert found.pp == pytest.approx(40 * PS, abs=0.01 * PS)
    assert found.late == pytest.approx(20 * PS, abs=0.1 * PS)
    assert found.early == pytest.approx(-20 * PS, abs=0.1 * PS)
    late = count // 2 - 1                # boundaries 1 to 199 come late
    assert np.all(found.residuals[:late] > 0) and np.all(found.residuals[late:] < 0)


def test_rising_edges_late_and_falling_edges_early_keep_their_signs():
    count = 400
    bits = alternating(count)
    shifts = np.where(bits == 1, 15 * PS, -15 * PS)
    found = measure(*waveform(bits, shifts), count)
    assert found.pp == pytest.approx(30 * PS, abs=0.01 * PS)
    assert np.allclose(found.residuals[found.rising], 15 * PS, atol=0.05 * PS)
    assert np.allclose(found.residuals[~found.rising], -15 * PS, atol=0.05 * PS)


def test_clean_prbs_has_no_jitter_at_any_phase():
    bits = eqjit.stream(0, 600)
    for phase in (0.0, 137e-12, 249e-12, 251e-12, 499e-12):
        found = measure(*waveform(bits, np.zeros(bits.size), phase=phase), 600)
        assert found.pp < 0.01 * PS
        assert found.times.size == np.count_nonzero(np.diff(bits[:600]))


def test_jitter_across_the_grid_wrap_is_not_folded():
    count = 400
    shifts = 20 * PS * np.sin(2 * np.pi * np.arange(count) / 8)
    found = measure(*waveform(alternating(count), shifts, phase=UI / 2 - 5 * PS), count)
    assert found.pp == pytest.approx(40 * PS, abs=0.01 * PS)


# WORST PICKED IN EITHER ORDER

@pytest.mark.parametrize("first, last, late, early", [(30, -10, 30, -10), (-10, 30, 30, -10),
                                                       (-30, 10, 10, -30), (10, -30, 10, -30)])
def test_outliers_in_either_order_and_sign(first, last, late, early):
    count = 400
    shifts = np.zeros(count)
    shifts[10], shifts[count - 10] = first * PS, last * PS
    found = measure(*waveform(alternating(count), shifts), count)
    assert found.pp == pytest.approx((late - early) * PS, abs=0.01 * PS)
    assert found.late - found.early == pytest.approx(found.pp)
    assert found.late > 0 > found.early
    assert found.late == pytest.approx(late * PS, abs=0.2 * PS)
    assert found.early == pytest.approx(early * PS, abs=0.2 * PS)


def test_grid_residuals_remove_their_mean_and_keep_their_order():
    times = 3e-9 + UI * np.arange(6) + np.array([0, 10, -10, 30, 0, -30]) * PS
    phase, residuals = grid_residuals(times, UI)
    assert residuals.mean() == pytest.approx(0, abs=1e-18)
    assert np.allclose(residuals, np.array([0, 10, -10, 30, 0, -30]) * PS, atol=1e-16)
    assert phase == pytest.approx(0, abs=1e-16) or phase == pytest.approx(UI, abs=1e-16)


def test_lfeq_gain_is_off_minus_on():
    assert eqjit.lfeq_gain(60e-12, 45e-12) == pytest.approx(15e-12)
    assert eqjit.lfeq_gain(45e-12, 60e-12) == pytest.approx(-15e-12)


# WINDOWS

def test_preroll_covers_five_time_constants_of_the_slowest_zero():
    bits = eqjit.preroll_bits()
    assert bits * UI >= 5 / (2 * np.pi * 10e6)
    assert (bits - 1) * UI < 5 / (2 * np.pi * 10e6)


def test_window_follows_the_channel_delay():
    short = eqjit.window(160, 1.0e-9)
    long = eqjit.window(160, 3.3e-9)
    assert long[0] - short[0] == pytest.approx(2.3e-9)
    assert long[1] - long[0] == pytest.approx(eqjit.MEASURED_BITS * UI)


# INPUTS THAT MUST FAIL

def test_flat_waveform_has_no_crossings():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="does not cross"):
        data_jitter(t, np.full(t.size, 0.2), 1e-8, 1e-8 + 1000 * UI, UI, 1000)


def test_nan_in_waveform_raises():
    count = 400
    t, v = waveform(alternating(count), np.zeros(count))
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure(t, v, count)


def test_too_few_bits_raise():
    count = 400
    t, v = waveform(alternating(count), np.zeros(count))
    with pytest.raises(MeasureError, match="UIs"):
        measure(t, v, count, least_bits=count + 1)


def test_stuck_waveform_with_a_few_crossings_raises():
    count = 400
    bits = np.zeros(count, dtype=int)
    bits[100:103] = 1
    with pytest.raises(MeasureError, match="crossings"):
        measure(*waveform(bits, np.zeros(count)), count)


def test_crossings_spread_round_the_ui_raise():
    count = 400
    rng = np.random.default_rng(5)
    shifts = rng.uniform(-0.4 * UI, 0.4 * UI, count)
    with pytest.raises(MeasureError, match="grid"):
        measure(*waveform(alternating(count), shifts), count)


def test_window_outside_the_waveform_raises():
    count = 400
    t, v = waveform(alternating(count), np.zeros(count))
    with pytest.raises(MeasureError, match="leaves the waveform"):
        data_jitter(t, v, 2e-9, 2e-9 + (count + 10) * UI, UI, count)


def test_time_that_does_not_rise_raises():
    with pytest.raises(MeasureError, match="increase"):
        zero_crossings([0, 1e-9, 1e-9, 2e-9], [-1, 1, -1, 1], 0, 2e-9, UI)
