import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import blocks  # noqa: E402
from dqslice.model import TAIL_LEFT  # noqa: E402
from dqslice.benchsetup import Setup  # noqa: E402
from dqslice.measure import MeasureError, crossings  # noqa: E402

VDD = 1.8
DELAY = 3.3e-9           # channel delay of the synthetic waveforms
TRIM = (32, 32)          # pull-up and pull-down leg codes


@pytest.fixture
def setup(tmp_path):
    return Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def pwl_points(deck, source):
    text = re.search(rf"^{source} \S+ \S+ pwl\(([^)]*)\)", deck, re.MULTILINE).group(1)
    values = [float(field) for field in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


# READ DECK

def test_read_deck_sends_a_small_pulse_then_a_full_swing_burst_from_the_mean(setup):
    deck = blocks.read_deck(setup, "long", 5, VDD, 1.71, "read.dat", TRIM, channel_delay=DELAY)
    t, v = pwl_points(deck, "vdram")
    small, window, burst, stop = blocks.read_times(DELAY)
    mean = 1.71 / 2
    assert small + DELAY + blocks.PULSE_TAIL == pytest.approx(window)
    assert burst + DELAY == pytest.approx(window + blocks.BURST_GUARD)
    assert v[0] == pytest.approx(mean)
    assert np.interp(small + blocks.UI / 2, t, v) == pytest.approx(mean * (1 + blocks.PULSE_SHARE))
    assert np.interp(small + blocks.UI + blocks.EDGE, t, v) == pytest.approx(mean)
    assert np.interp(burst - blocks.EDGE, t, v) == pytest.approx(mean)
    centres = burst + blocks.UI * (np.arange(blocks.BURST_BITS) + 0.5)
    assert np.interp(centres, t, v) == pytest.approx(1.71 * blocks.burst_bits())
    assert np.interp(burst + blocks.BURST_BITS * blocks.UI + blocks.EDGE, t, v) == pytest.approx(mean)
    assert np.interp(burst, t, v) == pytest.approx((mean + 1.71) / 2)
    assert stop == pytest.approx(burst + DELAY + blocks.BURST_BITS * blocks.UI + blocks.BURST_TAIL)
    assert re.search(rf"^tran {blocks.READ_STEP:.4g} {stop:.5e} 0 {blocks.READ_STEP:.4g}$", deck, re.MULTILINE)


def test_burst_holds_both_longest_runs_of_prbs7_and_lone_bits():
    text = "".join(map(str, blocks.burst_bits()))
    assert len(text) == blocks.BURST_BITS
    assert "1111111" in text and "000000" in text and "10101" in text and "00000100" in text


def test_read_deck_sets_boost_and_termination_through_registers(setup):
    deck = blocks.read_deck(setup, "short", 5, VDD, VDD, "read.dat", TRIM)
    assert "rcode_b0 code_high b0 1000" in deck
    assert "rcode_b1 code_low b1 1000" in deck
    assert "rcode_b2 code_high b2 1000" in deck
    assert "rcode_odt0 code_high odt0 1000" in deck
    assert "rcode_oe0 code_low oe0 1000" in deck
    assert "xchan dram pad chan_short" in deck
    assert re.search(r"^xdrv pad ser_out0 oe0 odt0 ", deck, re.MULTILINE)
    assert not re.search(r"^x.* deser8$", deck, re.MULTILINE)


def test_read_deck_sets_the_zq_codes_on_the_legs(setup):
    deck = blocks.read_deck(setup, "long", 0, VDD, VDD, "read.dat", (45, 20))
    levels = {name: level for level, name in re.findall(r"^rcode_(?:put|pdt)\d (code_\w+) (\w+) ", deck, re.MULTILINE)}
    assert [levels[f"put{bit}"] == "code_high" for bit in range(6)] == [bool(45 >> bit & 1) for bit in range(6)]
    assert [levels[f"pdt{bit}"] == "code_high" for bit in range(6)] == [bool(20 >> bit & 1) for bit in range(6)]


def test_block_run_without_zq_codes_makes_no_deck(setup):
    with pytest.raises(MeasureError):
        blocks.BlockRun(setup, {"long": (7,)}).trim


def test_block_run_calibrates_through_the_loop_it_is_given(setup):
    with pytest.raises(MeasureError, match="ZQ calibration"):
        blocks.BlockRun(setup, {"long": (7,)}).calibrate()
    calls = []

    def calibrator(*args, **options):
        calls.append((args, options))
        return SimpleNamespace(resistor_ohm=240, pu_code=29, pd_code=30, fail=False, cpu_s=12.0)

    run = blocks.BlockRun(setup, {"long": (7,)}, calibrator=calibrator)
    assert run.calibrate().pu_code == 29 and run.cpu == {"zq": 12.0}
    assert calls == [((setup, run.folder / "zq", blocks.ZQ_OHM), {"verify": False})]
    failing = blocks.BlockRun(setup, {"long": (7,)}, calibrator=lambda *args, **options: SimpleNamespace(
        fail=True, cpu_s=1.0))
    with pytest.raises(MeasureError, match="failed"):
        failing.calibrate()


def test_read_deck_ends_its_operating_points_at_vref_code_32(setup):
    deck = blocks.read_deck(setup, "long", 0, VDD, VDD, "read.dat", TRIM)
    points = re.findall(r"^let out_(\d+) ", deck, re.MULTILINE)
    assert points == ["31", "33", "32"]
    last = deck.rindex("op\n")
    code32 = [f"alter vvc{index} = {VDD * bit:g}" for index, bit in enumerate([0, 0, 0, 0, 0, 1])]
    block = deck[:last].rsplit("let out_33", 1)[1]
    assert all(line in block for line in code32)
    only = blocks.read_deck(setup, "long", 0, VDD, VDD, "read.dat", TRIM, gain=False)
    assert re.findall(r"^let out_(\d+) ", only, re.MULTILINE) == ["32"]


def test_read_batch_runs_each_code_in_turn_with_its_own_tags(setup):
    deck = blocks.read_deck(setup, "long", (7, 0), VDD, VDD, "read_long_{boost}.dat", TRIM)
    assert "rcode_b0 vb0_src b0 1000" in deck
    assert re.findall(r"^wrdata (\S+) ", deck, re.MULTILINE) == ["read_long_7.dat", "read_long_0.dat"]
    assert re.findall(r"^let out_(\d+_b\d) ", deck, re.MULTILINE) == ["31_b7", "33_b7", "32_b7",
                                                                      "31_b0", "33_b0", "32_b0"]
    seven, zero = deck.split("wrdata read_long_7.dat")
    assert all(f"alter vvb{index} = {VDD:g}" in seven for index in range(3))
    assert all(f"alter vvb{index} = 0" in zero for index in range(3))
    assert zero.index("alter vvb0") < zero.index("let out_31_b0") < zero.index("tran ")
    steps = re.findall(r"^tran (\S+) \S+ 0 (\S+)$", deck, re.MULTILINE)
    assert [tuple(float(value) for value in step) for step in steps] == [(blocks.READ_STEP,) * 2] * 2
    with pytest.raises(MeasureError):
        blocks.read_deck(setup, "long", (), VDD, VDD, "read_{boost}.dat", TRIM)


def test_read_result_takes_the_values_of_its_own_code(tmp_path):
    write_wave(tmp_path / "read.dat", *pulse_and_burst(triangle, mean=LOG["out_32"]))
    text = read_log({f"{name}_b3": value for name, value in LOG.items()})
    text += read_log({f"{name}_b4": value * 3 for name, value in LOG.items()})
    result = blocks.read_result(text, tmp_path / "read.dat", DELAY, tag="_b3")
    assert result["mean"] == pytest.approx(LOG["out_32"])
    with pytest.raises(MeasureError):
        blocks.read_result(text, tmp_path / "read.dat", DELAY, tag="_b5")


def test_read_batches_put_the_slicer_run_first(setup):
    run = blocks.BlockRun(setup, {"short": (0, 1), "long": tuple(blocks.BOOSTS)})
    batches = run.batches()
    assert batches[0][0] == "long" and batches[0][1][0] == 7
    assert sorted(boost for channel, boosts in batches if channel == "long" for boost in boosts) == list(blocks.BOOSTS)
    assert ("short", (0, 1)) in batches


# PULSES

def squash(x):
    """A compressing eq output: unit gain at small signal, 0.3 V at most."""
    return 0.3 * np.tanh(x / 0.3)


def burst_linear(shape, t):
    """The burst's superposition of shape, each bit from the mean."""
    burst = blocks.read_times(DELAY)[2]
    return sum((bit - 0.5) * shape(t - burst - index * blocks.UI)
               for index, bit in enumerate(blocks.burst_bits()))


def pulse_and_burst(shape, output=squash, even=None, mean=0.02, edges=None):
    """A waveform with a known small-signal pulse and a known output transfer.

    The small pulse shows shape * PULSE_SHARE / 2 above the mean; the burst passes its
    superposition of shape through output, and edges(t) is added on top.
    """
    small, window, burst, stop = blocks.read_times(DELAY)
    t = np.linspace(0.0, stop, int(round(stop / 2e-12)) + 1)
    even = even or (lambda x: np.zeros_like(x))
    extra = edges(t) if edges else 0.0
    return t, (mean + blocks.PULSE_SHARE * shape(t - small) / 2 + even(t - small) + output(burst_linear(shape, t)) + extra)


def triangle(x):
    return np.where((x > 3.5e-9) & (x < 4.5e-9), 0.4 * (1 - np.abs(x - 4e-9) / 0.5e-9), 0.0)


def undershoot(x):
    """A triangle with a negative tail that runs under the following bits."""
    after = np.maximum(x - 4.5e-9, 0.0)
    return triangle(x) - 0.05 * np.exp(-after / 4e-9) * (1 - np.exp(-after / 0.1e-9))


def test_pulse_is_the_small_pulse_at_full_swing():
    t, y = pulse_and_burst(triangle, even=lambda x: 1e-4 * triangle(x))
    pulse = blocks.pulse_samples(t, y, 0.02, DELAY)
    assert pulse.size == int(round((DELAY + blocks.PULSE_TAIL) / blocks.STEP))
    assert pulse.max() == pytest.approx(0.4, rel=3e-3)
    assert np.argmax(pulse) * blocks.STEP == pytest.approx(4e-9, abs=blocks.STEP)
    assert pulse[: int(3.4e-9 / blocks.STEP)] == pytest.approx(0.0, abs=1e-9)


def test_pulse_sign_follows_the_level_of_the_small_pulse():
    t, y = pulse_and_burst(lambda x: -triangle(x))
    assert blocks.pulse_samples(t, y, 0.02, DELAY).min() == pytest.approx(-0.4, rel=1e-3)


def test_pulse_refuses_a_short_garbled_or_unordered_waveform():
    t, y = pulse_and_burst(triangle)
    with pytest.raises(MeasureError):
        blocks.pulse_samples(t[: t.size // 2], y[: t.size // 2], 0.02, DELAY)
    bad = y.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        blocks.pulse_samples(t, bad, 0.02, DELAY)
    with pytest.raises(MeasureError):
        blocks.pulse_samples(t[::-1], y, 0.02, DELAY)
    with pytest.raises(MeasureError):
        blocks.pulse_samples(t, y[:-1], 0.02, DELAY)


def start_up(t, step=2e-4, burst=2e-3):
    """A start from an operating point 0.2 mV off the level the transient settles to, with a
    burst of 2 mV dying out over the first 2 ns, as the read run gave under a starved eq bias."""
    return step * (1 - np.exp(-t / 0.3e-9)) + burst * np.sin(t / 0.1e-9) * np.exp(-((t - 0.8e-9) / 0.3e-9) ** 2)


def test_small_pulse_is_read_against_the_settled_level_and_not_the_operating_point():
    t, y = pulse_and_burst(triangle)
    y = y + start_up(t)
    pulse = blocks.small_pulse(t, y, DELAY)
    grid = np.arange(pulse.size) * blocks.STEP
    assert pulse == pytest.approx(triangle(grid), abs=2e-4)
    # against the operating point the same run keeps 4 mV, 1 % of the peak, to its last sample
    assert blocks.pulse_samples(t, y, 0.02, DELAY)[-1] == pytest.approx(2 * 2e-4 / blocks.PULSE_SHARE, rel=1e-3)
    level, spread = blocks.rest_level(t, y)
    assert level == pytest.approx(0.02 + 2e-4, abs=1e-6) and spread < 1e-6


def test_small_pulse_keeps_a_true_long_tail():
    tail = lambda x: triangle(x) + np.where(x > 4.5e-9, 0.04 * np.exp(-(x - 4.5e-9) / 20e-9), 0.0)
    t, y = pulse_and_burst(tail, output=lambda x: x)
    pulse = blocks.small_pulse(t, y + start_up(t), DELAY)
    last = np.abs(pulse[-int(round(blocks.UI / blocks.STEP)):]).max()
    assert last == pytest.approx(0.04 * np.exp(-(pulse.size * blocks.STEP - 4.5e-9) / 20e-9), rel=0.05)
    assert last > TAIL_LEFT * pulse.max()


def test_small_pulse_refuses_an_output_that_moves_before_the_pulse():
    t, y = pulse_and_burst(triangle)
    with pytest.raises(MeasureError, match="before the small pulse"):
        blocks.small_pulse(t, y + start_up(t, burst=0.0) + 2e-3 * np.sin(t / 0.2e-9), DELAY)
    late = t > blocks.PULSE_START - blocks.UI
    with pytest.raises(MeasureError):
        blocks.small_pulse(t[late], y[late], DELAY)

def test_main_cursors_lie_one_ui_apart_around_the_peak():
    pulse = np.zeros(2000)
    pulse[300] = 1.0
    offsets = blocks.main_cursors(pulse)
    reach = int(round(blocks.SAMPLE_REACH / blocks.STEP))
    assert offsets.size == blocks.BURST_BITS * (2 * reach + 1)
    assert offsets.min() == 300 - reach and offsets.max() == 300 + 100 * (blocks.BURST_BITS - 1) + reach
    assert np.all(np.abs(np.mod(offsets - 300 + 50, 100) - 50) <= reach)
    with pytest.raises(MeasureError):
        blocks.main_cursors(-pulse)


def test_burst_superposition_is_the_sum_of_shifted_pulses():
    pulse = np.zeros(4000)
    pulse[200:240] = 1.0
    offsets = 200 + 100 * np.arange(blocks.BURST_BITS)
    assert blocks.burst_superposition(pulse, offsets) == pytest.approx(blocks.burst_bits() - 0.5)
    with pytest.raises(MeasureError):
        blocks.burst_superposition(pulse[:1000], offsets)


@pytest.mark.parametrize("shape", [triangle, undershoot])
def test_transfer_follows_a_known_compression_on_both_sides(shape):
    # the main cursors reach +-0.2 V by superposition, where the output is 0.3 tanh(2/3) = 0.175
    t, y = pulse_and_burst(shape)
    pulse = blocks.pulse_samples(t, y, 0.02, DELAY)
    linear, actual = blocks.transfer_points(t, y, 0.02, pulse, DELAY)
    assert np.all(np.diff(linear) > 0) and np.all(np.diff(actual) > 0)
    assert linear.min() < 0.02 - 0.15 and linear.max() > 0.02 + 0.15
    assert 0.22 - 2e-3 < linear.max() < 0.3
    assert actual.max() == pytest.approx(0.02 + squash(linear.max() - 0.02), abs=2e-3)
    assert actual == pytest.approx(0.02 + squash(linear - 0.02), abs=2e-3)


def test_transfer_is_the_identity_for_a_linear_eq():
    t, y = pulse_and_burst(undershoot, output=lambda x: x)
    linear, actual = blocks.transfer_points(t, y, 0.02, blocks.pulse_samples(t, y, 0.02, DELAY), DELAY)
    assert actual == pytest.approx(linear, abs=1e-3)


def test_transfer_refuses_an_output_that_falls_or_a_pulse_without_a_peak():
    t, y = pulse_and_burst(triangle, output=lambda x: -x)
    pulse = blocks.pulse_samples(t, y, 0.02, DELAY)
    with pytest.raises(MeasureError):
        blocks.transfer_points(t, y, 0.02, pulse, DELAY)
    with pytest.raises(MeasureError):
        blocks.transfer_points(t, y, 0.02, -np.abs(pulse), DELAY)


def test_monotone_fit_pools_what_falls():
    assert blocks.monotone_fit([1.0, 3.0, 2.0, 4.0]) == pytest.approx([1.0, 2.5, 2.5, 4.0])
    assert blocks.monotone_fit([3.0, 2.0, 1.0]) == pytest.approx([2.0, 2.0, 2.0])
    assert blocks.monotone_fit([0.0, 1.0, 2.0]) == pytest.approx([0.0, 1.0, 2.0])


def test_rising_transfer_gives_a_pooled_level_at_its_mean_input():
    linear, actual = blocks.rising_transfer(np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 1.2, 1.0, 3.0]))
    assert linear == pytest.approx([0.0, 1.5, 3.0])
    assert actual == pytest.approx([0.0, 1.1, 3.0])


def test_transfer_leaves_out_the_edges_between_main_cursors():
    # 100 mV on every sample more than 100 ps from a main cursor, as a lagging edge would add
    small, window, burst, stop = blocks.read_times(DELAY)

    def lag(t):
        phase = np.mod(t - burst - 4e-9 + blocks.UI / 2, blocks.UI) - blocks.UI / 2
        return np.where((np.abs(phase) > 100e-12) & (t > window), 0.1, 0.0)

    t, y = pulse_and_burst(triangle, edges=lag)
    linear, actual = blocks.transfer_points(t, y, 0.02, blocks.pulse_samples(t, y, 0.02, DELAY), DELAY)
    assert actual == pytest.approx(0.02 + squash(linear - 0.02), abs=2e-3)


def test_transfer_refuses_a_level_far_from_the_others_at_its_input():
    # the first bit, a one, 0.2 V under the other ones of the same input
    burst = blocks.read_times(DELAY)[2]
    first = lambda t: np.where((t > burst + 3.9e-9) & (t < burst + 4.1e-9), -0.2, 0.0)
    t, y = pulse_and_burst(triangle, edges=first)
    with pytest.raises(MeasureError):
        blocks.transfer_points(t, y, 0.02, blocks.pulse_samples(t, y, 0.02, DELAY), DELAY)


def test_transfer_refuses_a_burst_read_a_ui_off():
    t, y = pulse_and_burst(triangle)
    pulse = blocks.pulse_samples(t, y, 0.02, DELAY)
    late = 0.02 + squash(burst_linear(triangle, t - blocks.UI))
    burst = t > blocks.read_times(DELAY)[1]
    with pytest.raises(MeasureError):
        blocks.transfer_points(t, np.where(burst, late, y), 0.02, pulse, DELAY)


def read_log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def write_wave(path, t, y):
    with open(path, "w") as handle:
        handle.write("time v(eqp) v(eqn)\n")
        for moment, value in zip(t, y):
            handle.write(f"{moment:.9e} {1.2 + value / 2:.9e} {1.2 - value / 2:.9e}\n")


LOG = {"out_31": 0.0272, "vref_31": 1.2557, "cm_31": 1.2, "out_33": 0.0164, "vref_33": 1.2729,
       "cm_33": 1.2, "out_32": 0.02, "vref_32": 1.2643, "cm_32": 1.2}


def test_read_result_gives_mean_gain_pulse_and_transfer(tmp_path):
    t, y = pulse_and_burst(triangle)
    write_wave(tmp_path / "read.dat", t[::4], y[::4])
    result = blocks.read_result(read_log(LOG), tmp_path / "read.dat", DELAY)
    assert result["mean"] == pytest.approx(0.02)
    assert result["cm"] == pytest.approx(1.2)
    assert result["vref_gain"] == pytest.approx((0.0164 - 0.0272) / (1.2729 - 1.2557))
    assert result["pulse"].max() == pytest.approx(0.4, rel=1e-2)
    assert result["transfer"]["out"].max() == pytest.approx(0.02 + squash(0.2), abs=3e-3)


def test_read_result_fails_on_a_missing_value_or_file(tmp_path):
    t, y = pulse_and_burst(triangle)
    write_wave(tmp_path / "read.dat", t[::4], y[::4])
    partial = dict(LOG)
    del partial["vref_33"]
    with pytest.raises(MeasureError):
        blocks.read_result(read_log(partial), tmp_path / "read.dat", DELAY)
    with pytest.raises(MeasureError):
        blocks.read_result(read_log(LOG), tmp_path / "missing.dat", DELAY)
    still = dict(LOG, vref_33=LOG["vref_31"])
    with pytest.raises(MeasureError):
        blocks.read_result(read_log(still), tmp_path / "read.dat", DELAY)
    with pytest.raises(MeasureError):
        blocks.read_result(read_log(dict(LOG, out_32=0.05)), tmp_path / "read.dat", DELAY)
    (tmp_path / "garbled.dat").write_text("time v(eqp) v(eqn)\n0 1.2 1.2\n1e-9 oops 1.2\n")
    with pytest.raises(MeasureError):
        blocks.read_result(read_log(LOG), tmp_path / "garbled.dat", DELAY)


# VREF DAC

def test_vref_deck_steps_every_code_in_order(setup):
    deck = blocks.vref_deck(setup, VDD, VDD)
    assert re.findall(r"^let vref_(\d+) ", deck, re.MULTILINE) == [str(code) for code in range(64)]
    block = deck.split("let vref_44 ")[0].rsplit("let vref_43 ", 1)[1]
    assert [f"alter vvc{index} = {VDD * bit:g}" in block for index, bit in enumerate([0, 0, 1, 1, 0, 1])] == [True] * 6


def test_vref_levels_read_in_code_order_and_must_rise():
    levels = {f"vref_{code}": 0.99 + 0.0086 * code for code in range(64)}
    found = blocks.vref_levels(read_log(levels))
    assert found[0] == pytest.approx(0.99)
    assert found[63] == pytest.approx(0.99 + 0.0086 * 63)
    with pytest.raises(MeasureError):
        blocks.vref_levels(read_log(dict(levels, vref_40=0.5)))
    partial = dict(levels)
    del partial["vref_7"]
    with pytest.raises(MeasureError):
        blocks.vref_levels(read_log(partial))


# SLICER

def test_best_split_in_both_directions():
    positions = np.arange(10.0)
    point, rising = blocks.best_split(positions, [1, 1, 1, 1, 0, 0, 0, 0, 0, 0])
    assert (point, rising) == (3.5, False)
    point, rising = blocks.best_split(positions, [0, 0, 0, 0, 0, 0, 0, 1, 1, 1])
    assert (point, rising) == (6.5, True)
    point, rising = blocks.best_split(positions, [1, 1, 1, 0, 1, 0, 0, 0, 0, 0])
    assert rising is False and point in (2.5, 4.5)


def test_best_split_refuses_no_change_or_bad_input():
    with pytest.raises(MeasureError):
        blocks.best_split(np.arange(10.0), [1, 0, 1, 0, 1, 0, 1, 0, 1, 0])
    with pytest.raises(MeasureError):
        blocks.best_split(np.arange(5.0), [1, 1, 0])
    with pytest.raises(MeasureError):
        blocks.best_split([0.0, 2.0, 1.0], [1, 0, 0])


def test_aperture_inputs_step_at_the_planned_times():
    t, v = np.array(blocks.aperture_inputs(0.045, 0.005)).T
    steps = blocks.step_times()
    assert np.interp(steps - 2e-12 - blocks.INPUT_EDGE / 2, t, v) == pytest.approx(np.full(steps.size, -0.045))
    assert np.interp(steps + blocks.INPUT_EDGE / 2, t, v) == pytest.approx(np.full(steps.size, 0.005))


def ramp(t, moment, rising=True):
    """0 to VDD (or back) in 20 ps, crossing half way exactly at moment."""
    level = np.clip((t - moment) / 20e-12 + 0.5, 0.0, 1.0)
    return VDD * (level if rising else 1 - level)


def synthetic_slicer(takes_new_until, clock_delay=40e-12, tcq=150e-12):
    """Clock and output of a slicer that decides high for the cycles before takes_new_until."""
    t = np.arange(0.0, blocks.clock_rise(blocks.SLICER_CYCLES) + 1e-9, 2e-12)
    clock = np.zeros_like(t)
    for cycle in range(blocks.SLICER_CYCLES):
        rise = blocks.clock_rise(cycle) + clock_delay
        clock += ramp(t, rise) - ramp(t, rise + 500e-12)
    switch = blocks.clock_rise(takes_new_until) + clock_delay + tcq
    outp = ramp(t, blocks.clock_rise(0) + clock_delay + tcq) - ramp(t, switch)
    outn = VDD - outp
    return t, clock, outp, outn


def test_aperture_point_is_the_step_time_where_decisions_change():
    t, clock, outp, _ = synthetic_slicer(20)
    data = {"time": t, "v(clk_a50)": clock, "v(outp_a50)": outp}
    point = blocks.aperture_point(data, "a50", VDD)
    rises = np.array([blocks.clock_rise(cycle) + 40e-12 for cycle in (19, 20)])
    expected = np.mean(blocks.step_times()[[19, 20]] - rises)
    assert point == pytest.approx(expected, abs=1.5e-12)
    late = blocks.aperture_point(dict(data, **{"v(clk_a50)": synthetic_slicer(20, 100e-12)[1]}), "a50", VDD)
    assert late == pytest.approx(point - 60e-12, abs=1.5e-12)


def test_aperture_point_refuses_a_slicer_that_only_takes_late_steps():
    t, clock, outp, outn = synthetic_slicer(20)
    data = {"time": t, "v(clk_a50)": clock, "v(outp_a50)": outn}
    with pytest.raises(MeasureError):
        blocks.aperture_point(data, "a50", VDD)


def test_cycle_decisions_need_every_clock_edge():
    t, clock, outp, _ = synthetic_slicer(20)
    clock[t > blocks.clock_rise(30)] = 0.0
    with pytest.raises(MeasureError):
        blocks.cycle_decisions(t, clock, outp, VDD, blocks.SLICER_CYCLES)


def slicer_run(flips, wrong_levels=(), threshold=0.001, tcq=150e-12):
    """Every instance of a slicer run: aperture flips by cycle, sensitivity misses, ramp threshold."""
    t, clock, _, _ = synthetic_slicer(0)
    data = {"time": t}
    rises = np.array([blocks.clock_rise(cycle) + 40e-12 for cycle in range(blocks.SLICER_CYCLES)])
    for name, instance in blocks.slicer_instances().items():
        if name in flips:
            decided = np.arange(blocks.SLICER_CYCLES) < flips[name]
        elif name == "ramp":
            times, values = np.array(instance).T
            decided = np.interp(rises, times, values) > threshold
        else:
            level = blocks.SENSITIVITY_LEVELS[int(name[1:])]
            decided = np.array(blocks.sensitivity_values(level)) > 0
            if level in wrong_levels:
                decided[5] = not decided[5]
        outp = np.zeros_like(t)
        last = 0
        for cycle, high in enumerate(decided.astype(int)):
            outp += (high - last) * ramp(t, rises[cycle] + tcq)
            last = high
        data.update({f"v(clk_{name})": clock, f"v(outp_{name})": outp, f"v(outn_{name})": VDD - outp})
    return data


def test_slicer_figures_from_a_run_with_known_answers():
    found = blocks.slicer_figures(slicer_run({"a10": 20, "a50": 26, "a90": 30}, wrong_levels=(0.001,)), VDD)
    assert found["aperture"] == pytest.approx(10 * blocks.STEP_PITCH, abs=0.5e-12)
    assert found["sensitivity"] == 0.002
    assert found["offset"] == pytest.approx(0.001, abs=0.2e-3)
    assert found["clock_to_q"] == pytest.approx(150e-12, abs=2.5e-12)
    step = blocks.step_times()[[25, 26]] - np.array([blocks.clock_rise(cycle) + 40e-12 for cycle in (25, 26)])
    assert found["sample_delay"] == pytest.approx(step.mean(), abs=0.5e-12)


def test_slicer_figures_refuse_swapped_aperture_steps_and_a_missed_large_level():
    with pytest.raises(MeasureError):
        blocks.slicer_figures(slicer_run({"a10": 30, "a50": 26, "a90": 20}), VDD)
    with pytest.raises(MeasureError):
        blocks.slicer_figures(slicer_run({"a10": 20, "a50": 26, "a90": 30}, wrong_levels=(0.05,)), VDD)


def test_a_slicer_that_misses_8_mv_takes_the_next_level_it_resolves_with_every_larger_one():
    found = blocks.slicer_figures(slicer_run({"a10": 20, "a50": 26, "a90": 30}, wrong_levels=(0.001, 0.008)), VDD)
    assert found["sensitivity"] == 0.02
    found = blocks.slicer_figures(slicer_run({"a10": 20, "a50": 26, "a90": 30}, wrong_levels=(0.02,)), VDD)
    assert found["sensitivity"] == 0.05


def test_output_delay_is_the_worst_changed_decision():
    t, clock, outp, outn = synthetic_slicer(20, tcq=150e-12)
    rises, decided = blocks.cycle_decisions(t, clock, outp, VDD, blocks.SLICER_CYCLES)
    assert blocks.output_delay(t, outp, outn, rises, decided, VDD) == pytest.approx(150e-12, abs=2.5e-12)
    with pytest.raises(MeasureError):
        blocks.output_delay(t, outp, outn, rises, np.ones_like(decided), VDD)


# DQS PATH

def clocks(delay_e, delay_o, swapped_e, swapped_o, first_early=100e-12, channel_delay=3.3e-9, early_rises=1,
           times=None):
    """Clock waves at the slicer pins for a DQS run on a channel of the given delay, and its swap and stop
    (those of times where given)."""
    settle, swap, stop = times or blocks.dqs_times(channel_delay)
    t = np.arange(0.0, stop, 2e-12)
    waves = {}
    for name, plain, swapped in (("e", delay_e, swapped_e), ("o", delay_o, swapped_o)):
        wave = np.zeros_like(t)
        edge = 0
        while True:
            rise = blocks.DQS_START + edge * 2 * blocks.UI + plain
            if edge < early_rises:
                rise -= first_early
            if rise > swap + 0.2e-9:
                rise = blocks.DQS_START + edge * 2 * blocks.UI + swapped
            if rise > stop - 0.1e-9:
                break
            wave[(t >= rise) & (t < rise + 480e-12)] = VDD
            edge += 1
        waves[name] = wave
    return t, waves["e"], waves["o"], (settle, swap, stop)


def test_dqs_delays_fold_each_swap_state_onto_its_own_period():
    t, clk_e, clk_o, times = clocks(5.06e-9, 5.56e-9, 5.56e-9, 5.06e-9)
    found = blocks.dqs_delays(t, clk_e, clk_o, VDD, *times)
    assert found["clk_e"]["0"] == pytest.approx(5.06e-9, abs=2e-12)
    assert found["clk_o"]["0"] == pytest.approx(5.56e-9, abs=2e-12)
    assert found["clk_e"]["1"] == pytest.approx(5.56e-9, abs=2e-12)
    assert found["clk_o"]["1"] == pytest.approx(5.06e-9, abs=2e-12)


def test_dqs_delays_skip_an_early_first_rise_at_a_long_delay():
    t, clk_e, clk_o, times = clocks(7.64e-9, 8.32e-9, 8.30e-9, 7.66e-9, first_early=160e-12,
                                         channel_delay=4.1e-9)
    found = blocks.dqs_delays(t, clk_e, clk_o, VDD, *times)
    assert found["clk_e"]["0"] == pytest.approx(7.64e-9, abs=2e-12)
    assert found["clk_o"]["1"] == pytest.approx(7.66e-9, abs=2e-12)


def test_dqs_delays_wait_one_channel_delay_for_the_pad_to_settle():
    t, clk_e, clk_o, times = clocks(6.06e-9, 6.56e-9, 6.56e-9, 6.06e-9, first_early=10e-12, early_rises=3)
    found = blocks.dqs_delays(t, clk_e, clk_o, VDD, *times)
    assert found["clk_e"]["0"] == pytest.approx(6.06e-9, abs=1.5e-12)
    assert found["clk_o"]["0"] == pytest.approx(6.56e-9, abs=1.5e-12)


def test_dqs_delays_keep_unequal_clocks_apart():
    t, clk_e, clk_o, times = clocks(4.20e-9, 4.75e-9, 4.72e-9, 4.23e-9, channel_delay=1.0e-9)
    found = blocks.dqs_delays(t, clk_e, clk_o, VDD, *times)
    assert found["clk_o"]["0"] - found["clk_e"]["0"] == pytest.approx(550e-12, abs=3e-12)
    assert found["clk_e"]["1"] - found["clk_o"]["1"] == pytest.approx(490e-12, abs=3e-12)


def test_dqs_delays_refuse_a_stopped_clock():
    t, clk_e, clk_o, times = clocks(5.06e-9, 5.56e-9, 5.56e-9, 5.06e-9)
    stopped = clk_e.copy()
    stopped[t > times[1] - 1.5e-9] = 0.0
    with pytest.raises(MeasureError):
        blocks.dqs_delays(t, stopped, clk_o, VDD, *times)
    with pytest.raises(MeasureError):
        blocks.dqs_delays(t, np.zeros_like(t), clk_o, VDD, *times)


def test_dqs_windows_follow_the_channel_delay():
    for delay in (0.2e-9, 1.0e-9, 3.3e-9, 5.2e-9):
        settle, swap, stop = blocks.dqs_times(delay)
        assert settle >= max(blocks.DQS_SETTLE, delay)
        later_first = blocks.DQS_START + delay + blocks.DQS_PATH
        assert swap - (later_first + settle) >= blocks.DQS_RISES * 2 * blocks.UI
        assert stop - (swap + blocks.DQS_SETTLE) >= blocks.DQS_RISES * 2 * blocks.UI
    assert blocks.dqs_times(5.2e-9)[1] - blocks.dqs_times(1.0e-9)[1] == pytest.approx(2 * 4.2e-9)
    with pytest.raises(MeasureError):
        blocks.dqs_times(-1e-9)


# A 25 dB channel, as its DQS run at ss_hot gave it: clk_e's first rise comes 240 ps early and its
# second never comes, since the first edge holds the receiver high over the next two. clk_o's first
# rise is missing too, and its second comes 70 ps late, 5.2 ns after the first edge reaches the pad.
LOSSY_DELAY = 8.27e-9
LOSSY_PAD = blocks.DQS_START + LOSSY_DELAY
LOSSY = {"clk_e": (LOSSY_DELAY + 3.68e-9, LOSSY_DELAY + 4.13e-9),      # swap 0 and 1
         "clk_o": (LOSSY_DELAY + 4.13e-9, LOSSY_DELAY + 3.68e-9)}
LOSSY_FIRST = {"clk_e": {0: -240e-12, 1: None}, "clk_o": {0: None, 1: 70e-12}}


def lossy_clocks(times):
    """clk_e and clk_o of the 25 dB channel with the swap and stop of times."""
    _, swap, stop = times
    t = np.arange(0.0, stop, 2e-12)
    waves = []
    for name in ("clk_e", "clk_o"):
        wave = np.zeros_like(t)
        for edge in range(int(stop / (2 * blocks.UI)) + 1):
            rise = blocks.DQS_START + edge * 2 * blocks.UI + LOSSY[name][0]
            if rise > swap + 0.2e-9:
                rise = blocks.DQS_START + edge * 2 * blocks.UI + LOSSY[name][1]
            shift = LOSSY_FIRST[name].get(edge, 0.0)
            if shift is None or rise + shift > stop - 0.1e-9:
                continue
            wave[(t >= rise + shift) & (t < rise + shift + 480e-12)] = VDD
        waves.append(wave)
    return t, waves[0], waves[1]


def counted_rises(t, clock, start, stop):
    rises = crossings(t, clock, VDD / 2, "rise")
    return int(np.count_nonzero((rises > start) & (rises < stop)))


def test_dqs_windows_hold_two_rises_in_each_state_after_a_late_first_rise():
    first = LOSSY_PAD + 5.2e-9
    times = settle, swap, stop = blocks.dqs_times(LOSSY_DELAY, first)
    t, clk_e, clk_o = lossy_clocks(times)
    assert blocks.first_rise(t, clk_e, VDD) == pytest.approx(LOSSY_PAD + 3.44e-9, abs=2e-12)
    assert blocks.first_rise(t, clk_o, VDD) == pytest.approx(first, abs=2e-12)
    for clock in (clk_e, clk_o):
        before = counted_rises(t, clock, blocks.first_rise(t, clock, VDD) + settle, swap)
        after = counted_rises(t, clock, swap + blocks.DQS_SETTLE, stop)
        assert before >= blocks.DQS_RISES and after >= blocks.DQS_RISES
    found = blocks.dqs_delays(t, clk_e, clk_o, VDD, *times)
    for name in ("clk_e", "clk_o"):
        assert found[name]["0"] == pytest.approx(LOSSY[name][0], abs=2e-12)
        assert found[name]["1"] == pytest.approx(LOSSY[name][1], abs=2e-12)


def test_dqs_windows_on_the_path_bound_alone_miss_a_late_first_rise():
    times = blocks.dqs_times(LOSSY_DELAY)
    t, clk_e, clk_o = lossy_clocks(times)
    with pytest.raises(MeasureError, match="1 clock rises between"):
        blocks.dqs_delays(t, clk_e, clk_o, VDD, *times)


def test_dqs_delays_put_clk_o_half_a_period_after_clk_e_whichever_of_its_rises_comes_first():
    # clk_o 450 ps after clk_e, its first rise a period late; and 550 ps after, its first rise on time
    for spacing, first_o in ((450e-12, {0: None}), (550e-12, {})):
        values = dict(LOSSY, clk_o=(LOSSY["clk_e"][0] + spacing, LOSSY["clk_e"][1] - spacing))
        first = dict(LOSSY_FIRST, clk_o=first_o)
        times = blocks.dqs_times(LOSSY_DELAY, LOSSY_PAD + 5.2e-9)
        with pytest.MonkeyPatch.context() as patch:
            patch.setitem(globals(), "LOSSY", values)
            patch.setitem(globals(), "LOSSY_FIRST", first)
            t, clk_e, clk_o = lossy_clocks(times)
        found = blocks.dqs_delays(t, clk_e, clk_o, VDD, *times)
        assert found["clk_o"]["0"] - found["clk_e"]["0"] == pytest.approx(spacing, abs=2e-12)
        assert found["clk_e"]["1"] - found["clk_o"]["1"] == pytest.approx(spacing, abs=2e-12)


def test_a_first_rise_inside_the_path_bound_leaves_the_windows_alone():
    for delay in (0.9e-9, 3.3e-9, 8.27e-9):
        bound = blocks.DQS_START + delay + blocks.DQS_PATH
        assert blocks.dqs_times(delay, bound - 0.3e-9) == blocks.dqs_times(delay)
        assert blocks.dqs_times(delay, bound) == blocks.dqs_times(delay)
        late = blocks.dqs_times(delay, bound + 1e-9)
        assert late[0] == blocks.dqs_times(delay)[0]
        assert late[1] - blocks.dqs_times(delay)[1] == pytest.approx(1e-9)
        assert late[2] - late[1] == pytest.approx(blocks.dqs_times(delay)[2] - blocks.dqs_times(delay)[1])
    for first in (blocks.DQS_START, float("nan")):
        with pytest.raises(MeasureError):
            blocks.dqs_times(3.3e-9, first)


def fake_dqs_runs(setup, monkeypatch, make_clocks, delay):
    """A block run whose DQS runs write the clocks of make_clocks at the deck's own swap and stop."""
    runs = []

    def simulate(self, name, text, part=None):
        swap = float(re.search(r"^vswap swap_src 0 pwl\(\S+ \S+ (\S+) ", text, re.MULTILINE).group(1))
        stop = float(re.search(r"^tran \S+ (\S+) ", text, re.MULTILINE).group(1))
        settle = blocks.dqs_times(delay)[0]
        times = (settle, swap, swap + blocks.dqs_times(delay)[2] - blocks.dqs_times(delay)[1])
        assert stop == pytest.approx(times[2], rel=1e-5)
        t, clk_e, clk_o = make_clocks(times)
        with open(self.folder / f"{name}.dat", "w") as handle:
            handle.write("time v(clk_e) v(clk_o)\n")
            for row in zip(t, clk_e, clk_o):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        runs.append((name, swap))
        return ""

    monkeypatch.setattr(blocks.BlockRun, "simulate", simulate)
    monkeypatch.setattr(blocks.clockload, "subcircuit", lambda *args: "")
    monkeypatch.setattr(blocks, "netlist_delay", lambda path: delay)
    calibration = SimpleNamespace(resistor_ohm=240, pu_code=32, pd_code=32)
    return blocks.BlockRun(setup, {"long": (7,)}, calibration=calibration), runs


def test_dqs_block_run_repeats_with_the_swap_after_a_late_first_rise(setup, monkeypatch):
    run, runs = fake_dqs_runs(setup, monkeypatch, lossy_clocks, LOSSY_DELAY)
    found = run.dqs("long")
    assert [name for name, _ in runs] == ["dqs_long", "dqs_long_late"]
    assert runs[0][1] == pytest.approx(blocks.dqs_times(LOSSY_DELAY)[1], abs=1e-14)
    assert runs[1][1] == pytest.approx(blocks.dqs_times(LOSSY_DELAY, LOSSY_PAD + 5.2e-9)[1], abs=20e-12)
    for name in ("clk_e", "clk_o"):
        assert found[name]["0"] == pytest.approx(LOSSY[name][0], abs=2e-12)
        assert found[name]["1"] == pytest.approx(LOSSY[name][1], abs=2e-12)


def test_dqs_block_run_runs_once_when_the_clocks_rise_within_the_bound(setup, monkeypatch):
    values = dict(delay_e=3.3e-9 + 3.0e-9, delay_o=3.3e-9 + 3.5e-9, swapped_e=3.3e-9 + 3.5e-9,
                  swapped_o=3.3e-9 + 3.0e-9, channel_delay=3.3e-9)
    run, runs = fake_dqs_runs(setup, monkeypatch, lambda times: clocks(**values, times=times)[:3], 3.3e-9)
    found = run.dqs("long")
    assert [name for name, _ in runs] == ["dqs_long"]
    assert found["clk_e"]["0"] == pytest.approx(values["delay_e"], abs=2e-12)
    assert found["clk_o"]["1"] == pytest.approx(values["swapped_o"], abs=2e-12)


def test_dqs_delays_refuse_a_clock_too_late_for_the_swap():
    t, clk_e, clk_o, times = clocks(5.06e-9, 5.56e-9, 5.56e-9, 5.06e-9)
    with pytest.raises(MeasureError):
        blocks.dqs_delays(t, clk_e, clk_o, VDD, times[0], blocks.DQS_START + 4e-9, times[2])


def test_channel_netlist_takes_a_name_or_a_file(tmp_path):
    path, name = blocks.channel_netlist("short")
    assert name == "chan_short" and path.exists()
    other = tmp_path / "board.sp"
    other.write_text("* a board\n.subckt board_x a b\nr1 a b 1\n.ends board_x\n")
    assert blocks.channel_netlist(other) == (other, "board_x")
    with pytest.raises(MeasureError):
        blocks.channel_netlist(tmp_path / "missing.sp")


def test_code_pins_follow_the_port_list():
    text = ".subckt dqs_slice pad_p pad_n odt\n+ c0 c1 c2 swap clk_e\n+ vdd vss\nx1 a b c\n.ends\n"
    assert blocks.code_pins(text, "dqs_slice") == ["c0", "c1", "c2"]
    with pytest.raises(MeasureError):
        blocks.code_pins(text.replace("c1 c2", "c2 c1"), "dqs_slice")
    with pytest.raises(MeasureError):
        blocks.code_pins(text, "dqs_dly")


def test_dqs_deck_sets_swap_part_way_and_holds_code_0(setup, tmp_path):
    deck = blocks.dqs_deck(setup, VDD, VDD, tmp_path / "load.spice", "dqs.dat", (45, 20), "long", 3.3e-9)
    _, swap, stop = blocks.dqs_times(3.3e-9)
    pins = blocks.code_pins((ROOT / "circuits" / "dqs_slice.sp").read_text(), "dqs_slice")
    assert all(f"rcode_dc{index} code_low dc{index} 1000" in deck for index in range(len(pins)))
    assert "rcode_put0 code_high put0 1000" in deck and "rcode_put1 code_low put1 1000" in deck
    assert f"tran 1e-11 {stop:.5e} 0 1e-11" in deck
    assert "xchan_p dram_p pad_p chan_long" in deck
    t, v = pwl_points(deck, "vswap")
    assert np.interp(swap - 0.1e-9, t, v) == 0.0
    assert np.interp(swap + blocks.DQS_SETTLE, t, v) == pytest.approx(VDD)
    p_t, p_v = pwl_points(deck, "vdram_p")
    n_t, n_v = pwl_points(deck, "vdram_n")
    assert p_v[0] < n_v[0]
    assert np.interp(blocks.DQS_START + blocks.UI / 2, p_t, p_v) == pytest.approx(VDD)
    assert np.interp(blocks.DQS_START + blocks.UI / 2, n_t, n_v) == pytest.approx(0.0)


# WHOLE RUN

def test_block_run_refuses_a_plan_without_the_runs_it_needs(setup):
    with pytest.raises(MeasureError):
        blocks.BlockRun(setup, {"long": (0, 1, 2), "short": (7,)}).run()
    with pytest.raises(MeasureError):
        blocks.BlockRun(setup, {"short": tuple(range(8))}).run()


def test_bench_without_ngspice_output_prints_no_figure(silent_ngspice):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks.py")],
                            cwd=ROOT, env=silent_ngspice, capture_output=True, text=True)
    assert result.returncode != 0
    assert "eye_mv" not in result.stdout


# THE MODEL'S FIGURES

from scipy.special import ndtri  # noqa: E402

from dqslice import model  # noqa: E402
from test_model import corner_run  # noqa: E402

BLOCKS_NAMES = ["pu_trim", "pd_trim", "eye_mv", "eye_ui", "eye_boost", "eye_vref", "eye_dqs", "eye_swap",
                "eye_sample_offset_ps", "lane_codes_eye_mv", "lane_codes_eye_ui", "short_eye_mv", "short_eye_ui",
                "short_boost", "short_vref", "margin_ui", "margin_boost", "margin_vref", "margin_width_ps",
                "jitter_rms_ps", "noise_rms_mv", "log10_ber_12db", "ber_12db_boost", "ber_12db_vref",
                "ber_12db_phase_ps", "blocks_cpu_s", "cpu_s"]


def test_model_figures_known_answers():
    found = model.figures(model.Blocks.from_dict(corner_run()))
    assert found["eye_mv"] == pytest.approx(400, abs=0.5)
    assert found["eye_ui"] == pytest.approx(1.0, abs=0.02)
    assert found["short_eye_mv"] == pytest.approx(270, abs=0.5)
    assert found["short_boost"] == 7 and found["eye_boost"] == 0
    assert found["margin_boost"] == found["eye_boost"]
    assert (found["jitter_rms_ps"], found["noise_rms_mv"]) == (5, 3)
    # a clean eye loses the jitter's tails at about half a transition a bit either side
    assert found["margin_width_ps"] == pytest.approx(500 + 10 * ndtri(2e-12), abs=2)
    assert found["ber_12db_boost"] == model.LOSSY_BOOST
    assert "lane_codes_eye_mv" not in found


def test_model_figures_12db_estimate_follows_its_eye():
    # 60 mV of eye against 3 mV rms noise is 10 sigma either side; twice the swing is far below
    narrow = model.figures(model.Blocks.from_dict(corner_run(0.1)))["log10_ber_12db"]
    wide = model.figures(model.Blocks.from_dict(corner_run(0.2)))["log10_ber_12db"]
    assert -25 < narrow < -22
    assert wide < -80


def test_model_figures_at_given_codes():
    data = corner_run()
    data["read"]["long"]["7"]["pulse"] = [value / 2 for value in data["read"]["long"]["7"]["pulse"]]
    found = model.figures(model.Blocks.from_dict(data), (7, 32))
    assert found["lane_codes_eye_mv"] == pytest.approx(200, abs=0.5)
    assert found["eye_mv"] == pytest.approx(400, abs=0.5)


def test_model_figures_need_the_12db_run():
    data = corner_run()
    del data["read"]["12db"]
    with pytest.raises(model.ModelError, match="12db"):
        model.figures(model.Blocks.from_dict(data))


def test_the_12db_run_is_the_one_the_figures_read():
    assert blocks.READ_PLAN["12db"] == (model.LOSSY_BOOST,)


def test_bench_prints_the_model_figures_from_its_block_runs(tmp_path, monkeypatch, capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    data = corner_run()
    data["zq"] = {"resistor_ohm": 240, "pu_code": 29, "pd_code": 30}
    strobes = []

    def run(self):
        strobes.append(self.strobes)
        return data

    monkeypatch.setattr(bench, "prepare", lambda leaves, corner, folder: Setup("tt", tmp_path, None, None))
    monkeypatch.setattr(bench.blocks.BlockRun, "run", run)
    monkeypatch.setattr(sys, "argv", ["blocks.py"])
    assert bench.main() == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert list(printed) == BLOCKS_NAMES
    assert strobes == [("long", "short")]
    expected = model.figures(model.Blocks.from_dict(data), bench.LANE_CODES)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-5, abs=1e-9), name


# DQS PATH ON A LONG BOARD

CASE_CHANNEL = ROOT / "tests" / "cases" / "chan_board_5ns.sp"


@pytest.mark.simulation
def test_dqs_block_run_measures_both_swap_states_on_a_5ns_channel(tmp_path):
    from dqslice.benchsetup import prepare
    from dqslice.channel import netlist_delay

    delay = netlist_delay(CASE_CHANNEL)
    assert delay > 5e-9
    setup = prepare(blocks.LEAVES, "tt", tmp_path)
    calibration = SimpleNamespace(resistor_ohm=240, pu_code=32, pd_code=32)
    found = blocks.BlockRun(setup, jobs=1, calibration=calibration).dqs(CASE_CHANNEL)
    plain_e, plain_o = found["clk_e"]["0"], found["clk_o"]["0"]
    assert 2e-9 < plain_e - delay < blocks.DQS_PATH
    assert plain_o - plain_e == pytest.approx(blocks.UI, abs=30e-12)
    assert found["clk_e"]["1"] == pytest.approx(plain_o, abs=10e-12)
    assert found["clk_o"]["1"] == pytest.approx(plain_e, abs=10e-12)


def test_read_windows_follow_the_channel_delay():
    short, board = blocks.read_times(1.0e-9), blocks.read_times(5.3e-9)
    assert short[0] == board[0] == blocks.PULSE_START
    # the small pulse keeps the same tail after its arrival, and the burst its length after its own
    assert board[1] - short[1] == pytest.approx(4.3e-9)
    assert board[2] == pytest.approx(short[2])
    assert board[3] - board[2] == pytest.approx(5.3e-9 + blocks.BURST_BITS * blocks.UI + blocks.BURST_TAIL)
    for delay in (-1e-12, 60e-9, float("nan")):
        with pytest.raises(MeasureError):
            blocks.read_times(delay)


def test_block_run_finds_each_channel_delay_once(setup, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "netlist_delay", lambda path: calls.append(path.name) or 3.3e-9)
    run = blocks.BlockRun(setup, {"long": (7,), "short": (0,)})
    assert run.channel_delay("long") == run.channel_delay("long") == 3.3e-9
    run.channel_delay("short")
    assert calls == ["chan_long.sp", "chan_short.sp"]
