import numpy as np
import pytest

from dqslice import measure
from dqslice.measure import MeasureError
from dqslice.prbs import prbs7

UI = 500e-12


def nrz(bits, amplitude=0.1, edge=60e-12, postcursor=0.0, skew=None, step=5e-12):
    """Linear-edged NRZ with an optional one-tap postcursor and per-edge skew."""
    levels = amplitude * (2.0 * bits - 1.0)
    if postcursor:
        levels[1:] += postcursor * (2.0 * bits[:-1] - 1.0)
    t = np.arange(0, len(bits) * UI, step)
    v = np.empty_like(t)
    boundaries = UI * np.arange(len(bits)) + (0.0 if skew is None else skew)
    for index, time in enumerate(t):
        k = min(int(time // UI), len(bits) - 1)
        previous = levels[k - 1] if k else levels[0]
        since = time - boundaries[k]
        fraction = np.clip(since / edge + 0.5, 0.0, 1.0)
        v[index] = previous + (levels[k] - previous) * fraction
    return t, v


# EDGES

def test_crossings_of_a_sine_rise_and_fall():
    t = np.linspace(0.1e-9, 4.1e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(rises[:3], [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(falls[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_clock_rate_counts_two_bits_a_period():
    edges = 1e-9 * np.arange(10)
    assert measure.clock_rate_gbps(edges) == pytest.approx(2.0)
    assert measure.clock_rate_gbps(edges, bits_per_period=1) == pytest.approx(1.0)


def test_data_rate_from_sparse_transitions():
    slots = np.array([0, 1, 4, 5, 11, 12, 19])
    assert measure.data_rate_gbps(slots * 500e-12, 500e-12) == pytest.approx(2.0)
    assert measure.data_rate_gbps(slots * 1e-9, 1e-9) == pytest.approx(1.0)


def test_data_rate_rejects_a_wrong_nominal_ui():
    with pytest.raises(MeasureError):
        measure.data_rate_gbps(np.array([0, 1, 2, 3]) * 250e-12, 1e-9)


def test_spacing_of_two_clocks_in_both_orders():
    early = 1e-9 * np.arange(8)
    late = early + 480e-12
    assert measure.spacing(early, late) == pytest.approx(480e-12)
    assert measure.spacing(late, early) == pytest.approx(520e-12)


def test_spacing_takes_the_median():
    early = 1e-9 * np.arange(5)
    late = early + np.array([470, 480, 490, 700, 485]) * 1e-12
    assert measure.spacing(early, late) == pytest.approx(485e-12)


def test_spacing_needs_following_edges():
    with pytest.raises(MeasureError):
        measure.spacing(1e-9 * np.arange(5), [0.2e-9, 1.2e-9])
    with pytest.raises(MeasureError):
        measure.spacing(1e-9 * np.arange(5), [])


def test_period_needs_edges():
    with pytest.raises(MeasureError):
        measure.clock_rate_gbps([1e-9])


# BIT ERRORS

def test_compare_finds_shift_and_errors():
    sent = prbs7(300)
    received = sent[17:17 + 200].copy()
    received[[3, 50, 150]] ^= 1
    result = measure.compare_bits(received, sent, least_bits=127)
    assert (result.errors, result.bits, result.shift) == (3, 200, 17)


def test_compare_keeps_the_better_shift_in_either_order():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0], dtype=np.uint8)
    early = sent[0:8].copy()
    assert measure.compare_bits(early, sent, 8).shift == 0
    late = sent[4:12].copy()
    assert measure.compare_bits(late, sent, 8).shift == 4


def test_compare_refuses_short_or_garbled_streams():
    sent = prbs7(300)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent[:100], sent, least_bits=127)
    with pytest.raises(MeasureError):
        measure.compare_bits(np.array([0, 1, 2] * 60), sent, least_bits=127)
    with pytest.raises(MeasureError):
        measure.compare_bits([], sent, least_bits=1)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, sent[:10], least_bits=1)


def test_all_zero_stream_counts_errors():
    sent = prbs7(300)
    result = measure.compare_bits(np.zeros(200, dtype=np.uint8), sent, least_bits=127)
    assert result.errors > 80


def test_words_to_bits_keeps_time_order():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]])
    assert list(measure.words_to_bits(words)) == [1] + [0] * 14 + [1]


# EYE

def test_eye_of_clean_nrz():
    bits = prbs7(160)
    t, v = nrz(bits, amplitude=0.1)
    result = measure.eye(t, v, UI, bits, start=2 * UI, stop=150 * UI)
    assert result.height == pytest.approx(0.2, abs=1e-3)
    assert result.height_centre == pytest.approx(0.2, abs=1e-3)
    assert result.width_ui == pytest.approx(1.0, abs=0.02)
    assert result.errors == 0


def test_eye_height_with_postcursor():
    bits = prbs7(160)
    t, v = nrz(bits, amplitude=0.1, postcursor=0.03)
    result = measure.eye(t, v, UI, bits, start=2 * UI, stop=150 * UI)
    assert result.height_centre == pytest.approx(2 * (0.1 - 0.03), abs=2e-3)


def test_eye_width_with_skewed_edges():
    bits = prbs7(160)
    skew = np.where(np.arange(160) % 2 == 0, 100e-12, 0.0)
    t, v = nrz(bits, amplitude=0.1, skew=skew)
    result = measure.eye(t, v, UI, bits, start=2 * UI, stop=150 * UI)
    assert result.width_ui == pytest.approx(0.8, abs=0.02)
    skew = np.where(np.arange(160) % 2 == 1, 100e-12, 0.0)
    t, v = nrz(bits, amplitude=0.1, skew=skew)
    assert measure.eye(t, v, UI, bits, start=2 * UI, stop=150 * UI).width_ui == \
        pytest.approx(0.8, abs=0.02)


def test_inverted_eye_is_not_an_open_one():
    bits = prbs7(160)
    t, v = nrz(bits, amplitude=0.1)
    result = measure.eye(t, -v, UI, bits, start=2 * UI, stop=150 * UI)
    assert result.errors > 20
    assert result.height < 0


def test_eye_rejects_bad_input():
    bits = prbs7(160)
    t, v = nrz(bits)
    with pytest.raises(MeasureError):
        measure.eye(t, v[:-1], UI, bits)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.eye(t, bad, UI, bits)
    with pytest.raises(MeasureError):
        measure.eye(t, np.full_like(v, 0.1), UI, bits)
    with pytest.raises(MeasureError):
        measure.eye(t, v, UI, np.ones(160, dtype=np.uint8))


# ENERGY

def test_energy_of_constant_power():
    t = np.linspace(0, 10e-9, 101)
    power = np.full_like(t, 1e-3)
    assert measure.energy_pj_per_bit(t, power, 20) == pytest.approx(0.5)
    assert measure.energy_pj_per_bit(t, power, 20, start=5e-9) == pytest.approx(0.25)


def test_energy_rejects_no_bits():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(t, np.ones_like(t), 0)


# KICKBACK

KICK_TAU = 40e-12


def kicked_pair(bits, differential_kicks, common_kicks, late=150e-12, swing=0.3, centre=0.9):
    """eq outputs carrying NRZ bits, kicked after a clock rise at every even bit.

    Each rise comes late in its bit, so a data edge falls in the 150 ps after it wherever
    the next bit differs. A differential kick is given towards closing the eye.
    """
    bits = np.asarray(bits)
    t, data = nrz(bits, amplitude=swing / 2, step=1e-12)
    sampled = np.arange(2, len(bits) - 1, 2)
    rises = UI * sampled + UI / 2 + late
    differential = data.copy()
    common_mode = np.full_like(t, centre)
    for rise, bit, kick_d, kick_c in zip(rises, bits[sampled], differential_kicks, common_kicks):
        since = np.clip(t - rise, 0, None) / KICK_TAU
        shape = since * np.exp(1 - since)
        differential += (-1 if bit else 1) * kick_d * shape
        common_mode += kick_c * shape
    return (t, common_mode + differential / 2, common_mode - differential / 2, rises, bits[sampled - 1],
            bits[sampled], bits[sampled + 1])


def test_kickback_known_answer_skips_data_edges():
    bits = prbs7(64)
    count = len(bits) // 2
    t, p, n, rises, previous, sampled, following = kicked_pair(bits, [0.1] * count, [-0.15] * count)
    found = measure.kickback(t, p, n, rises, previous, sampled, following)
    assert found.differential == pytest.approx(0.1, abs=2e-3)
    assert found.common_mode == pytest.approx(-0.15, abs=2e-3)
    assert found.count == np.count_nonzero((previous == sampled) & (sampled == following))
    # the rises before a data edge, taken as quiet, would measure the edge
    edge = sampled != following
    wrong = measure.kickback(t, p, n, rises[edge], sampled[edge], sampled[edge], sampled[edge])
    assert wrong.differential > 0.25


def test_kickback_signs():
    bits = prbs7(64)
    count = len(bits) // 2
    t, p, n, rises, previous, sampled, following = kicked_pair(bits, [-0.08] * count, [0.05] * count)
    found = measure.kickback(t, p, n, rises, previous, sampled, following)
    # a kick that opens the eye is negative; a common-mode rise is positive
    assert found.differential == pytest.approx(-0.08, abs=2e-3)
    assert found.common_mode == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_kickback_median_of_unequal_kicks_in_both_orders(order):
    bits = np.array([1, 1, 1, 1, 0, 0, 0, 0] * 4 + [1])
    sampled = np.arange(2, len(bits) - 1, 2)
    quiet = (bits[sampled - 1] == bits[sampled]) & (bits[sampled] == bits[sampled + 1])
    # larger kicks where an edge is near, which must be left out
    differential = np.full(sampled.size, 0.25)
    differential[quiet] = [0.02, 0.2, 0.05, 0.04, 0.03, 0.3, 0.01, 0.06][::order]
    t, p, n, rises, previous, sampled, following = kicked_pair(bits, differential, -differential)
    found = measure.kickback(t, p, n, rises, previous, sampled, following)
    assert found.count == 8
    assert found.differential == pytest.approx(0.045, abs=2e-3)
    assert found.common_mode == pytest.approx(-0.045, abs=2e-3)


def test_kickback_rejects_bad_input():
    bits = prbs7(32)
    count = len(bits) // 2
    t, p, n, rises, previous, sampled, following = kicked_pair(bits, [0.1] * count, [-0.1] * count)
    with pytest.raises(MeasureError):
        measure.kickback(t, p, n[:-1], rises, previous, sampled, following)
    garbled = p.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.kickback(t, garbled, n, rises, previous, sampled, following)
    with pytest.raises(MeasureError):
        measure.kickback(t, p, n, rises[:-1], previous, sampled, following)
    with pytest.raises(MeasureError):
        measure.kickback(t, p, n, rises, previous, sampled, 1 - sampled)
    with pytest.raises(MeasureError):
        measure.kickback(t, p, n, rises + t[-1], previous, sampled, following)
    with pytest.raises(MeasureError):
        measure.kickback(t, p, n, [], [], [], [])


# KICK SHARE

def kicked_nrz(shape_peak, peak_delay=50e-12, span=100e-12):
    """PRBS7 NRZ, and the same pulled toward zero by a triangle of shares after a rise in each UI."""
    bits = prbs7(127)
    t, calm = nrz(bits, amplitude=0.3, edge=60e-12)
    rises = UI * np.arange(2, 120) + UI / 2
    since = np.mod(t - UI / 2, UI)
    share = np.where(since < span, shape_peak * (1 - np.abs(since - peak_delay) / peak_delay), 0.0)
    share[(t < rises[0]) | (since >= span)] = 0.0
    return t, calm * (1 + share), calm, rises


def test_kick_share_gives_the_triangle_back():
    t, kicked, calm, rises = kicked_nrz(-0.3)
    shares = measure.kick_share(t, kicked, calm, rises, [25e-12, 50e-12, 75e-12, 200e-12])
    assert shares == pytest.approx([-0.15, -0.3, -0.15, 0.0], abs=0.005)


def test_kick_share_is_positive_when_the_kick_pushes_out():
    t, kicked, calm, rises = kicked_nrz(0.12)
    assert measure.kick_share(t, kicked, calm, rises, [50e-12])[0] == pytest.approx(0.12, abs=0.003)


def test_kick_share_refuses_bad_input():
    t, kicked, calm, rises = kicked_nrz(-0.3)
    with pytest.raises(MeasureError):
        measure.kick_share(t, kicked, calm, rises[:3], [50e-12])
    with pytest.raises(MeasureError):
        measure.kick_share(t, kicked, calm, rises, [t[-1]])
    with pytest.raises(MeasureError):
        measure.kick_share(t, kicked, np.full_like(calm, 0.2), rises, [50e-12])
    with pytest.raises(MeasureError):
        measure.kick_share(t, kicked[:-5], calm, rises, [50e-12])
    with pytest.raises(MeasureError):
        measure.kick_share(t, kicked, calm, rises, [])
