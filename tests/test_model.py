import copy
import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

from dqslice import model
from dqslice.model import ModelError

UI = 500e-12
STEP = 5e-12
DELAY = 1.1e-9               # pulse start, DRAM boundary to slicer input
BITS = model.PATTERN
ONES = int(BITS.sum())       # 64 of 127


# SYNTHETIC BLOCK RUNS

def trapezoid(t, edge):
    """One-UI pulse whose linear edges are centred on its boundaries."""
    return np.clip((t + edge / 2) / edge, 0, 1) - np.clip((t - UI + edge / 2) / edge, 0, 1)


def pulse(main=1.0, post=0.0, pre=0.0, edge=250e-12, tail=0.0, tau=20e-9, length=40 * UI):
    t = np.arange(0, length, STEP)
    shape = (main * trapezoid(t - DELAY, edge) + post * trapezoid(t - DELAY - UI, edge)
             + pre * trapezoid(t - DELAY + UI, edge))
    return shape + tail * np.exp(-(t - DELAY) / tau) * (t >= DELAY)


IDENTITY = {"in": [-2.0, 0.0, 2.0], "out": [-2.0, 0.0, 2.0]}


def block_run(pulses=None, mean=0.0, vref_step=0.0086, gain=-1.0, offset=0.0, sensitivity=0.0,
              aperture=0.0, clk_e=(1.2e-9, 1.7e-9), clk_o=(1.7e-9, 2.2e-9), code_step=5e-12,
              codes=128, transfer=IDENTITY):
    pulses = pulses or {boost: pulse(post=0.4) for boost in range(8)}
    delay = [code_step * code for code in range(codes)]
    return {
        "format": "dqslice-blocks-2", "corner": "tt", "vdd": 1.8, "vddq": 1.8, "ui": UI, "step": STEP,
        "read": {"long": {str(boost): {"mean": mean, "pulse": [float(v) for v in shape],
                                       "transfer": copy.deepcopy(transfer)}
                          for boost, shape in pulses.items()}},
        "vref": [1.26 + vref_step * (code - 32) for code in range(64)],
        "vref_gain": {str(boost): gain for boost in range(8)},
        "slicer": {"offset": offset, "sensitivity": sensitivity, "aperture": aperture,
                   "clock_to_q": 150e-12},
        "dqs": {"path": {"long": {"clk_e": {"0": clk_e[0], "1": clk_e[1]},
                                  "clk_o": {"0": clk_o[0], "1": clk_o[1]}}},
                "code_delay": {"clk_e": delay, "clk_o": list(delay)}},
        "cpu_s": 12.0,
    }


def blocks(**options):
    return model.Blocks.from_dict(block_run(**options))


def corner_run(lossy=0.1):
    """A corner's block runs on three boards: a clean 400 mV eye on the long channel at every boost, a
    short one tallest at boost 7, and the 12 dB board's run at boost 7 with lossy of the swing."""
    data = block_run(pulses=square(0.4))
    data["read"]["short"] = block_run(pulses={boost: (0.2 + 0.01 * boost) * pulse(edge=10e-12)
                                              for boost in range(8)})["read"]["long"]
    data["read"]["12db"] = block_run(pulses={7: lossy * pulse(post=0.4)})["read"]["long"]
    data["dqs"]["path"]["short"] = data["dqs"]["path"]["long"]
    return data


def square(amplitude):
    """A clean eye of one whole UI: short edges and no ISI."""
    return {boost: amplitude * pulse(edge=10e-12) for boost in range(8)}


def q_inverse(probability):
    return -ndtri(probability)


# SUPERPOSITION AND EYE

@pytest.mark.parametrize("post, edge, width_ui, height", [
    (0.4, 250e-12, 0.90, 0.6),
    (0.2, 250e-12, 0.95, 0.8),
    (0.4, 400e-12, 0.84, 0.6),
])
def test_two_tap_eye_by_hand(post, edge, width_ui, height):
    # A run into a transition starts (1 + post) / 2 from 0 and crosses post * edge / 2 late; an
    # isolated bit crosses on the boundary. The opening runs from the late crossing to the next
    # boundary.
    found = model.eye(blocks(pulses={3: pulse(post=post, edge=edge)}), "long", 3)
    late = post * edge / 2
    assert found.width_ui == pytest.approx(width_ui, abs=1e-6)
    assert found.height == pytest.approx(height, abs=1e-6)
    assert found.height_centre == pytest.approx(height, abs=1e-6)
    assert found.delay == pytest.approx(DELAY + (late + UI) / 2, abs=0.2e-12)
    assert found.centre == pytest.approx(np.mod(DELAY + (late + UI) / 2, UI), abs=0.2e-12)
    assert found.errors == 0


def test_precursor_moves_the_centre_the_other_way():
    late = model.eye(blocks(pulses={0: pulse(post=0.4)}), "long", 0)
    early = model.eye(blocks(pulses={0: pulse(pre=0.4)}), "long", 0)
    assert late.delay == pytest.approx(DELAY + 275e-12, abs=0.2e-12)
    assert early.delay == pytest.approx(DELAY + 225e-12, abs=0.2e-12)
    assert early.width_ui == pytest.approx(0.9, abs=1e-6)


def test_a_closed_eye_keeps_its_bits_on_the_main_cursor():
    # two postcursors of 0.6 and 0.5 against a main cursor of 1 close the eye
    t = np.arange(0, 40 * UI, STEP)
    shape = pulse(post=0.6) + 0.5 * trapezoid(t - DELAY - 2 * UI, 250e-12)
    found = model.eye(blocks(pulses={5: shape}), "long", 5)
    assert found.height < 0 and found.height_centre < 0 and found.errors > 0
    assert DELAY < found.delay < DELAY + UI


def test_mean_and_vref_move_the_level_with_the_right_sign():
    run = blocks(mean=0.05)
    assert model.eye(run, "long", 7).level == pytest.approx(0.05, abs=1e-9)
    # raising VREF by 5 codes lowers eqp - eqn by 43 mV at a gain of -1
    assert model.eye(run, "long", 7, vref_code=37).level == pytest.approx(0.05 - 0.043, abs=1e-9)
    _, at_32 = model.waveform(run, "long", 7, BITS)
    _, at_27 = model.waveform(run, "long", 7, BITS, vref_code=27)
    assert np.allclose(at_27 - at_32, 0.043)


def compressing(knee=0.1, outer=0.5):
    """Unit gain within knee of the centre, outer gain beyond, on a uniform grid."""
    source = np.linspace(-1.0, 1.0, 201)
    inner = np.clip(source, -knee, knee)
    return {"in": source.tolist(), "out": (inner + outer * (source - inner)).tolist()}


def test_a_compressing_transfer_lowers_the_outer_levels_by_hand():
    # Main cursor 0.4 and postcursor 0.1 give levels of 0.15 and 0.25 either side. Above 0.1 the
    # transfer has half the gain, so they become 0.125 and 0.175, and the eye 0.25 instead of 0.3.
    # The threshold crossings keep their times, so the width does not move.
    shapes = {2: 0.4 * pulse(post=0.25, edge=10e-12)}
    linear = model.eye(blocks(pulses=shapes), "long", 2)
    squeezed = blocks(pulses=shapes, transfer=compressing())
    found = model.eye(squeezed, "long", 2)
    assert linear.height == pytest.approx(0.3, abs=1e-6)
    assert found.height == pytest.approx(0.25, abs=1e-6)
    assert found.width_ui == pytest.approx(linear.width_ui, abs=1e-3)
    _, y = model.waveform(squeezed, "long", 2, BITS)
    assert y.max() == pytest.approx(0.175, abs=1e-6) and y.min() == pytest.approx(-0.175, abs=1e-6)


def test_compression_on_one_side_lowers_only_that_side():
    # levels of 0.35 and 0.65 either side; above 0.2 the gain halves, so the inner one becomes 0.275
    source = np.linspace(-1.0, 1.0, 201)
    upper = {"in": source.tolist(), "out": np.where(source > 0.2, 0.2 + 0.5 * (source - 0.2), source).tolist()}
    shapes = {6: pulse(post=0.3, edge=10e-12)}
    plain = model.eye(blocks(pulses=shapes), "long", 6)
    found = model.eye(blocks(pulses=shapes, transfer=upper), "long", 6)
    assert plain.height == pytest.approx(0.7, abs=1e-6)
    assert found.height == pytest.approx(0.625, abs=1e-6)
    assert found.level == pytest.approx((0.275 - 0.35) / 2, abs=1e-6)


def test_an_identity_transfer_leaves_the_superposition_alone():
    shapes = {1: pulse(post=0.3, tail=0.02)}
    wide = {"in": [-5.0, -1.0, 3.0, 5.0], "out": [-5.0, -1.0, 3.0, 5.0]}
    run, same = blocks(pulses=shapes, mean=0.02), blocks(pulses=shapes, mean=0.02, transfer=wide)
    _, y = model.waveform(run, "long", 1, BITS)
    _, z = model.waveform(same, "long", 1, BITS)
    assert np.allclose(y, z, rtol=0, atol=1e-12)
    for name, value in vars(model.eye(run, "long", 1)).items():
        assert getattr(model.eye(same, "long", 1), name) == pytest.approx(value, abs=1e-12)


def test_waveform_is_the_periodic_steady_state():
    shape = pulse(post=0.3, tail=0.02, tau=20e-9, length=400e-9)
    run = blocks(pulses={4: shape}, mean=0.01)
    bits = BITS[:31]
    t, y = model.waveform(run, "long", 4, bits)
    per_ui = int(round(UI / STEP))
    assert t.size == bits.size * per_ui and t[1] - t[0] == pytest.approx(STEP)

    # every earlier period still adds its tail
    direct = np.full(t.size, 0.01)
    for k in range(-(shape.size // t.size + 1) * bits.size, bits.size):
        first = k * per_ui
        index = np.arange(t.size) - first
        inside = (index >= 0) & (index < shape.size)
        direct[inside] += (bits[k % bits.size] - 0.5) * shape[index[inside]]
    assert np.allclose(y, direct, atol=1e-12)

    # a start-up sum of one period misses the tail
    first_only = np.full(t.size, 0.01)
    for k in range(bits.size):
        index = np.arange(t.size) - k * per_ui
        inside = (index >= 0) & (index < shape.size)
        first_only[inside] += (bits[k] - 0.5) * shape[index[inside]]
    assert not np.allclose(y, first_only, atol=1e-3)


# SAMPLING AND DECISIONS

def expected_stream(run, dqs_code, swap, delay=DELAY + 275e-12):
    even, odd = model.sample_times(run, "long", dqs_code, swap)
    first = [int(round((edge - delay) / UI)) for edge in (even, odd)]
    count = np.arange(BITS.size)
    stream = np.empty(2 * BITS.size, dtype=np.uint8)
    stream[0::2] = BITS[(first[0] + 2 * count) % BITS.size]
    stream[1::2] = BITS[(first[1] + 2 * count) % BITS.size]
    return stream


def test_sample_times_add_the_code_and_follow_swap():
    run = blocks(clk_e=(1.2e-9, 1.71e-9), clk_o=(1.69e-9, 2.2e-9), code_step=12e-12)
    assert model.sample_times(run, "long", 0, 0) == pytest.approx((1.2e-9, 1.69e-9))
    assert model.sample_times(run, "long", 10, 0) == pytest.approx((1.32e-9, 1.81e-9))
    assert model.sample_times(run, "long", 10, 1) == pytest.approx((1.83e-9, 2.32e-9))


def test_decisions_at_the_centre_are_the_pattern_in_time_order():
    run = blocks()
    # code 35 puts clk_e on the centre of bit 0 and clk_o on bit 1; swap moves both by a UI
    stream = model.decide(run, "long", 7, 32, 35, 0, BITS)
    assert stream.size == 254
    assert np.array_equal(stream, np.tile(BITS, 2))
    swapped = model.decide(run, "long", 7, 32, 35, 1, BITS)
    assert np.array_equal(swapped, np.roll(np.tile(BITS, 2), -1))
    assert np.array_equal(swapped, expected_stream(run, 35, 1))
    assert model.passes(run, "long", 7, 32, 35, 1, BITS)


def test_decisions_are_the_waveform_at_the_clock_edges():
    # clk_o runs 180 ps more than a UI after clk_e, onto the edge of the odd bits' eyes
    run = blocks(clk_e=(1.2e-9, 1.7e-9), clk_o=(1.88e-9, 2.2e-9))
    t, y = model.waveform(run, "long", 7, BITS)
    even, odd = model.sample_times(run, "long", 35, 0)
    clocks = 2 * UI * np.arange(BITS.size)
    period = t[-1] + STEP
    stream = model.decide(run, "long", 7, 32, 35, 0, BITS, skew=20e-12, offset=(0.1, -0.1))
    for first, edges, threshold in ((0, even + clocks, 0.1), (1, odd + clocks, -0.1)):
        values = np.interp(np.mod(edges - 20e-12, period), np.append(t, period), np.append(y, y[0]))
        assert np.array_equal(stream[first::2], (values > threshold).astype(np.uint8))


@pytest.mark.parametrize("bits, count", [([1, 0, 0, 1], 4), ([1, 1, 0], 6)])
def test_decisions_cover_the_joint_period(bits, count):
    assert model.decide(blocks(), "long", 7, 32, 35, 0, bits).size == count


def test_skew_moves_the_sample_with_the_right_sign():
    run = blocks()
    # code 75 samples 200 ps after the centre of a 450 ps eye
    assert model.passes(run, "long", 7, 32, 75, 0, BITS)
    assert model.passes(run, "long", 7, 32, 75, 0, BITS, skew=30e-12)
    assert not model.passes(run, "long", 7, 32, 75, 0, BITS, skew=-30e-12)
    assert model.bit_errors(run, "long", 7, 32, 75, 0, BITS, skew=-30e-12) == 64


@pytest.mark.parametrize("offset, wrong", [((0.32, 0.0), 0), ((0.0, 0.32), 1)])
def test_each_slicer_takes_its_own_offset(offset, wrong):
    run = blocks()
    stream = model.decide(run, "long", 7, 32, 35, 0, BITS, offset=offset)
    expected = np.tile(BITS, 2)
    errors = stream != expected
    assert errors[wrong::2].any()
    assert not errors[1 - wrong::2].any()
    # a raised threshold reads weak ones as zeros and never the reverse
    assert np.all(expected[errors] == 1)


def test_sample_delay_moves_the_sampling_instant_later():
    data = block_run()
    data["slicer"]["sample_delay"] = 30e-12
    run = model.Blocks.from_dict(data)
    assert not model.passes(run, "long", 7, 32, 75, 0, BITS)
    assert model.passes(run, "long", 7, 32, 75, 0, BITS, skew=30e-12)
    assert model.sample_times(run, "long", 75, 0) == model.sample_times(blocks(), "long", 75, 0)
    assert model.best_codes(run, "long").dqs == 29


def test_sensitivity_and_aperture_narrow_the_decision():
    assert model.passes(blocks(sensitivity=0.01), "long", 7, 32, 35, 0, BITS, offset=(0.28, -0.28))
    assert not model.passes(blocks(sensitivity=0.03), "long", 7, 32, 35, 0, BITS, offset=(0.28, 0.0))
    assert not model.passes(blocks(sensitivity=0.03), "long", 7, 32, 35, 0, BITS, offset=(0.0, -0.28))
    assert model.passes(blocks(aperture=40e-12), "long", 7, 32, 75, 0, BITS)
    assert not model.passes(blocks(aperture=60e-12), "long", 7, 32, 75, 0, BITS)


def test_unresolved_samples_repeat_the_previous_decision():
    run = blocks(sensitivity=0.01)
    # with the threshold at +0.3 V the isolated ones (0.3 V) do not resolve
    stream = model.decide(run, "long", 7, 32, 35, 0, BITS, offset=(0.3, 0.3))
    levels = np.where(BITS == 1, np.where(np.roll(BITS, 1) == 1, 0.7, 0.3), -0.5)
    expected = np.empty(254, dtype=np.uint8)
    for first in (0, 1):
        samples = np.tile(levels, 2)[first::2]
        previous = 1
        for index in range(samples.size):
            if samples[index] >= 0.31:
                previous = 1
            elif samples[index] <= 0.29:
                previous = 0
            expected[first + 2 * index] = previous
    # the first decisions wrap from the end of the period
    assert np.array_equal(stream, expected)


def test_vref_code_moves_the_threshold_with_the_right_sign():
    run = blocks(vref_step=0.01)
    expected = np.tile(BITS, 2)
    low = model.decide(run, "long", 7, 0, 35, 0, BITS)      # eqp - eqn up by 0.32 V
    high = model.decide(run, "long", 7, 63, 35, 0, BITS)    # down by 0.31 V
    assert np.all(low >= expected) and (low != expected).any()
    assert np.all(high <= expected) and (high != expected).any()
    assert model.passes(run, "long", 7, 36, 35, 0, BITS)


@pytest.mark.parametrize("change", [
    dict(vref_code=64), dict(dqs_code=128), dict(dqs_code=-1), dict(swap=2), dict(bits=[1, 2, 0]),
    dict(bits=[]), dict(offset=(0.1,)), dict(boost=9), dict(dqs_code=35.0), dict(swap=True),
])
def test_decide_rejects_a_bad_argument(change):
    arguments = dict(boost=7, vref_code=32, dqs_code=35, swap=0, bits=BITS) | change
    with pytest.raises(ModelError):
        model.decide(blocks(pulses={7: pulse()}), "long", arguments["boost"], arguments["vref_code"],
                     arguments["dqs_code"], arguments["swap"], arguments["bits"],
                     offset=arguments.get("offset", (0.0, 0.0)))


def test_decide_superposes_once_for_every_code(monkeypatch):
    run = blocks()
    model.passes(run, "long", 7, 32, 0, 0, BITS)
    calls = []
    inverse = np.fft.irfft
    monkeypatch.setattr(np.fft, "irfft", lambda *args, **kwargs: calls.append(1) or inverse(*args, **kwargs))
    for code in range(128):
        model.passes(run, "long", 7, 32, code, code % 2, BITS, skew=1e-12 * code)
    assert not calls
    model.passes(run, "long", 6, 32, 0, 0, BITS)
    assert len(calls) == 1


# STATISTICAL EYE

def run_tail(phase, log10_ber, target=1e-12):
    below = phase[log10_ber < math.log10(target)]
    return below.min(), below.max()


@pytest.mark.parametrize("sigma", [5e-12, 10e-12])
def test_bathtub_of_a_square_eye_with_jitter_only(sigma):
    # every boundary of the PRBS7 with a transition (64 of 127) spreads by a Gaussian
    tub = model.bathtub(blocks(pulses=square(0.2)), "long", 3, vref_code=32, jitter_rms=sigma,
                        noise_rms=1e-6)
    expected = UI - 2 * sigma * q_inverse(1e-12 * BITS.size / 64)
    assert tub.width == pytest.approx(expected, abs=1e-12)
    assert tub.jitter_rms == sigma and tub.noise_rms == 1e-6 and tub.target == 1e-12
    # near the rule of thumb of 7.03 sigma a side, which takes a transition at every boundary
    assert abs(tub.width - (UI - 2 * 7.03 * sigma)) < 0.2 * sigma


@pytest.mark.parametrize("sigma, sensitivity", [(3e-3, 0.0), (6e-3, 0.0), (3e-3, 5e-3)])
def test_error_rate_of_a_square_eye_with_noise_only(sigma, sensitivity):
    amplitude = 0.06
    tub = model.bathtub(blocks(pulses=square(amplitude), sensitivity=sensitivity), "long", 3,
                        vref_code=32, jitter_rms=0.0, noise_rms=sigma)
    expected = math.log10(ndtr(-(amplitude / 2 - sensitivity) / sigma))
    assert tub.log10_ber_centre == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("offset, code", [(0.0086, 31), (-0.0086, 33), (0.0, 32)])
def test_best_vref_takes_out_the_slicer_offset(offset, code):
    run = blocks(pulses=square(0.06), offset=offset)
    tub = model.bathtub(run, "long", 3, noise_rms=3e-3)
    assert tub.vref_code == code
    assert tub.log10_ber_centre == pytest.approx(math.log10(ndtr(-10.0)), abs=0.01)
    # at code 32 the offset closes one side by 8.6 mV
    if offset:
        fixed = model.bathtub(run, "long", 3, vref_code=32, noise_rms=3e-3)
        worse = math.log10(ONES / 127 * ndtr(-(0.03 - abs(offset)) / 3e-3) * (offset > 0)
                           + (127 - ONES) / 127 * ndtr(-(0.03 - abs(offset)) / 3e-3) * (offset < 0))
        assert fixed.log10_ber_centre == pytest.approx(worse, abs=0.02)


def test_margin_takes_each_timing_allowance_once():
    # A 290 ps eye: a postcursor of 0.84 with edges of a whole UI crosses 210 ps late after a run.
    # 25 ps DQS steps (12.5 ps allowance), clk_o 15 ps off one UI, 40 ps aperture, 5 ps rms jitter.
    sigma, aperture = 5e-12, 40e-12
    run = blocks(pulses={7: pulse(post=0.84, edge=UI)}, aperture=aperture, code_step=25e-12,
                 clk_e=(1.2e-9, 1.715e-9), clk_o=(1.715e-9, 2.2e-9))
    found = model.eye(run, "long", 7)
    assert found.width_ui * UI == pytest.approx(290e-12, abs=0.01e-12)

    tub = model.bathtub(run, "long", 7, vref_code=32, jitter_rms=sigma, noise_rms=1e-6)
    assert tub.dqs_step == pytest.approx(12.5e-12)
    assert tub.duty == pytest.approx(15e-12)

    # runs into a transition (32 of 127) close the left side, isolated bits (32) the right side
    left, right = -145e-12 + aperture / 2, 145e-12 - aperture / 2
    density = 32 / 127

    def log_rate(phase):
        return math.log10(density * (ndtr((left - phase) / sigma) + ndtr((phase - right) / sigma))) + 12

    edges = brentq(log_rate, left, 0.0, xtol=1e-16), brentq(log_rate, 0.0, right, xtol=1e-16)
    width = edges[1] - edges[0]
    assert tub.width == pytest.approx(width, abs=0.5e-12)
    assert width == pytest.approx(290e-12 - aperture - 2 * sigma * q_inverse(1e-12 / density), abs=0.1e-12)
    assert tub.margin_ui * UI == pytest.approx(width - 12.5e-12 - 15e-12, abs=0.5e-12)


@pytest.mark.parametrize("spacing, first", [((15e-12, -5e-12), 15e-12), ((5e-12, -15e-12), 15e-12)])
def test_allowances_take_the_worst_in_either_order(spacing, first):
    run = blocks(clk_e=(1.2e-9, 1.7e-9), clk_o=(1.7e-9 + spacing[0], 2.2e-9 + spacing[1]))
    assert model.timing_allowances(run, "long")[1] == pytest.approx(first)
    data = block_run()
    data["dqs"]["code_delay"]["clk_e"][1] = 30e-12
    data["dqs"]["code_delay"]["clk_o"][-1] = data["dqs"]["code_delay"]["clk_o"][-2] + 40e-12
    assert model.timing_allowances(model.Blocks.from_dict(data), "long")[0] == pytest.approx(20e-12)
    data["dqs"]["code_delay"]["clk_e"][1] = 50e-12
    assert model.timing_allowances(model.Blocks.from_dict(data), "long")[0] == pytest.approx(25e-12)


def test_statistical_eye_states_its_parameters_and_rejects_bad_ones():
    run = blocks(pulses=square(0.06))
    found = model.statistical(run, "long", 3)
    assert found.jitter_rms == 5e-12 and found.noise_rms == 3e-3
    assert found.log10_ber.shape == (64, found.phase.size)
    with pytest.raises(ModelError):
        model.statistical(run, "long", 3, noise_rms=0.0)
    with pytest.raises(ModelError):
        model.statistical(run, "long", 3, jitter_rms=-1e-12)


# BEST CODES

@pytest.mark.parametrize("wide", [0, 7])
def test_best_boost_is_the_widest_in_either_order(wide):
    pulses = {boost: pulse(post=0.4) for boost in range(8)}
    pulses[wide] = pulse(post=0.2)
    assert model.best_codes(blocks(pulses=pulses), "long").boost == wide


@pytest.mark.parametrize("tall", [2, 5])
def test_best_boost_is_the_taller_on_a_tie_in_either_order(tall):
    pulses = {boost: pulse(post=0.4) for boost in range(8)}
    pulses[tall] = pulse(main=1.2, post=0.48)
    codes = model.best_codes(blocks(pulses=pulses), "long")
    assert codes.boost == tall
    assert codes.eye.height == pytest.approx(0.72, abs=1e-6)


@pytest.mark.parametrize("mean, vref", [(0.043, 37), (-0.043, 27)])
def test_best_vref_centres_the_level(mean, vref):
    codes = model.best_codes(blocks(mean=mean), "long")
    assert codes.vref == vref
    assert codes.eye.level == pytest.approx(0.0, abs=1e-9)


def test_best_dqs_code_and_swap_land_on_the_centre():
    codes = model.best_codes(blocks(), "long")
    assert (codes.dqs, codes.swap) == (35, 0) and codes.sample_offset == pytest.approx(0, abs=1e-15)
    # in swap state 1 the line reaches the centre exactly, in state 0 only within 10 ps
    run = blocks(code_step=25e-12, clk_e=(1.19e-9, 1.7e-9), clk_o=(1.69e-9, 2.2e-9))
    codes = model.best_codes(run, "long")
    assert (codes.dqs, codes.swap) == (7, 1)


# BLOCK-RUN FILE

def test_load_reads_a_block_run_file(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(block_run()))
    run = model.load(path)
    assert run.corner == "tt" and run.dqs.codes == 128 and run.samples_per_ui == 100
    assert model.eye(run, "long", 7).width_ui == pytest.approx(0.9, abs=1e-6)


def test_load_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.load(tmp_path / "absent.json")
    for text in ("", "{\"format\": \"dqslice-blocks-2\"", "[1, 2]", "not json"):
        path = tmp_path / "garbled.json"
        path.write_text(text)
        with pytest.raises(ModelError):
            model.load(path)


def remove(*keys):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        del target[keys[-1]]
    return change


def put(value, *keys):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (put("dqslice-blocks-0", "format"), "format"),
    (remove("format"), "format"),
    (remove("dqs", "code_delay"), "code_delay"),
    (remove("slicer", "aperture"), "aperture"),
    (remove("read"), "read"),
    (remove("cpu_s"), "cpu_s"),
    (remove("vref_gain", "5"), "vref_gain.5"),
    (remove("read", "long", "3", "pulse"), "pulse"),
    (put({}, "read", "long"), "no boost"),
    (put({"mean": 0.0, "pulse": [0.0] * 400, "transfer": IDENTITY}, "read", "long", "8"), "boost code"),
    (remove("read", "long", "3", "transfer"), "transfer"),
    (remove("read", "long", "3", "transfer", "out"), "transfer.out"),
    (put([-1.0, 0.5, 0.4], "read", "long", "1", "transfer", "out"), "does not rise with"),
    (put([-1.0, 0.0, 0.0], "read", "long", "1", "transfer", "in"), "does not rise at"),
    (put([-1.0, 1.0], "read", "long", "1", "transfer", "in"), "three or more"),
    (put([0.0, 0.5, float("nan")], "read", "long", "1", "transfer", "out"), "finite"),
    (put("garbled", "read", "long", "1", "transfer", "in"), "transfer.in"),
    (put([0.1, 0.2, 0.3], "read", "long", "1", "transfer", "in"), "outside"),
    (put([1.26] * 63, "vref"), "63"),
    (put([0.0] * 100, "dqs", "code_delay", "clk_e"), "100"),
    (put([0.0] * 64, "dqs", "code_delay", "clk_o"), "different"),
    (put([1e-12] + [0.0] * 127, "dqs", "code_delay", "clk_e"), "code 0"),
    (put(float("nan"), "read", "long", "2", "mean"), "finite"),
    (put([0.0, float("inf")] + [0.0] * 300, "read", "long", "2", "pulse"), "finite"),
    (put("0.5", "slicer", "offset"), "finite"),
    (put(True, "vdd"), "finite"),
    (put(0.3, "vref_gain", "7"), "lower"),
    (put(-1e-3, "slicer", "sensitivity"), "below"),
    (put(4.99e-12, "step"), "whole number"),
    (put([0.1] * 150, "read", "long", "0", "pulse"), "two UIs"),
    (put(None, "dqs", "path", "long", "clk_o", "1"), "finite"),
    (remove("dqs", "path"), "path"),
    (put({}, "dqs", "path"), "no channel"),
    (remove("dqs", "path", "long", "clk_e"), "clk_e"),
    (put(float("inf"), "slicer", "sample_delay"), "finite"),
    (put([float(v) for v in pulse(tail=0.1, tau=50e-9, length=20 * UI)], "read", "long", "4", "pulse"),
     "settled"),
])
def test_load_names_what_is_wrong(tmp_path, change, message):
    data = copy.deepcopy(block_run(pulses={boost: pulse(length=20 * UI) for boost in range(8)}))
    change(data)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        model.load(path)


def test_an_absent_channel_or_boost_code_fails_when_asked():
    run = blocks(pulses={7: pulse()})
    with pytest.raises(ModelError, match="boost code 3"):
        model.eye(run, "long", 3)
    with pytest.raises(ModelError, match="12db"):
        model.bathtub(run, "12db", 7)
    with pytest.raises(ModelError):
        model.best_codes(run, "long")


def test_each_channel_samples_with_its_own_strobe():
    data = block_run()
    data["read"]["short"] = copy.deepcopy(data["read"]["long"])
    data["dqs"]["path"]["short"] = {"clk_e": {"0": 0.9e-9, "1": 1.4e-9}, "clk_o": {"0": 1.4e-9, "1": 1.9e-9}}
    run = model.Blocks.from_dict(data)
    assert model.sample_times(run, "long", 10, 0) == pytest.approx((1.25e-9, 1.75e-9))
    assert model.sample_times(run, "short", 10, 0) == pytest.approx((0.95e-9, 1.45e-9))
    assert model.sample_times(run, "short", 10, 1) == pytest.approx((1.45e-9, 1.95e-9))
    # the short strobe arrives 300 ps earlier, so the same eye needs 60 codes more of delay
    assert model.best_codes(run, "short").dqs == model.best_codes(run, "long").dqs + 60


def test_a_channel_without_a_strobe_cannot_be_sampled():
    data = block_run()
    data["read"]["short"] = copy.deepcopy(data["read"]["long"])
    run = model.Blocks.from_dict(data)
    assert model.eye(run, "short", 7).width_ui == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(ModelError, match="no DQS path"):
        model.sample_times(run, "short", 0, 0)
    with pytest.raises(ModelError, match="no DQS path"):
        model.best_codes(run, "short")
