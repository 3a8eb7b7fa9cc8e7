import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dqs_bench as bench  # noqa: E402


# CROSSINGS

def test_crossings_of_a_sine_in_both_directions():
    time = [index * 1e-12 for index in range(3001)]
    signal = [math.sin(2 * math.pi * 1e9 * moment) for moment in time]
    rising = bench.crossings(time, signal, 0.0, True)
    falling = bench.crossings(time, signal, 0.0, False)
    assert rising == pytest.approx([1e-9, 2e-9], abs=0.05e-12)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=0.05e-12)


def test_crossing_is_interpolated_between_samples():
    assert bench.crossings([0.0, 10e-12], [0.0, 1.8], 0.45, True) == pytest.approx([2.5e-12])


# DELAY TRACKING

def edges_for(delays, late=None):
    """DQS edges in every code window and output edges that repeat each period at the code's delay."""
    late = late or {}
    edges = {name: [] for name in ("dqs_rise", "dqs_fall", "e_rise", "o_rise", "e_fall", "o_fall")}
    stop = bench.window_start(len(delays)) + 2 * bench.PERIOD
    moment = bench.START
    while moment < stop:
        index = max(0, min(len(delays) - 1, int((moment - bench.FIRST_WINDOW) // bench.WINDOW)))
        delay = delays[index]
        edges["dqs_rise"].append(moment)
        edges["dqs_fall"].append(moment + bench.PERIOD / 2)
        edges["e_rise"].append(moment + delay)
        edges["o_fall"].append(moment + delay + late.get("o_fall", 0.0))
        edges["o_rise"].append(moment + bench.PERIOD / 2 + delay + late.get("o_rise", 0.0))
        edges["e_fall"].append(moment + bench.PERIOD / 2 + delay + late.get("e_fall", 0.0))
        moment += bench.PERIOD
    for name in edges:
        edges[name].sort()
    return edges


def test_sweep_delays_longer_than_a_period():
    delays = [2.3e-9 + 20e-12 * code for code in range(6)]
    _, _, found = bench.sweep_delays(edges_for(delays), len(delays))
    for name in bench.EDGES:
        assert found[name] == pytest.approx(delays, abs=1e-15)


def test_sweep_delays_keep_each_edge_apart():
    delays = [1.2e-9 + 15e-12 * code for code in range(4)]
    _, _, found = bench.sweep_delays(edges_for(delays, late={"o_rise": 7e-12}), len(delays))
    assert found["e_rise"] == pytest.approx(delays, abs=1e-15)
    assert found["o_rise"] == pytest.approx([delay + 7e-12 for delay in delays], abs=1e-15)


def test_track_fails_without_a_nearby_edge():
    with pytest.raises(ValueError):
        bench.track([1e-9], [1.9e-9], 0.3e-9)


def test_sweep_fails_without_dqs_edges():
    edges = edges_for([1e-9] * 3)
    edges["dqs_rise"] = []
    with pytest.raises(ValueError):
        bench.sweep_delays(edges, 3)


# FIGURES

def series(steps, start=1e-9):
    values = [start]
    for step in steps:
        values.append(values[-1] + step)
    return values


def figure_set(first, second):
    saved = bench.CODES
    bench.CODES = len(first)
    try:
        return bench.figures({"e_rise": first, "o_rise": second, "e_fall": first, "o_fall": first})
    finally:
        bench.CODES = saved


def test_figures_take_the_worst_series_in_either_order():
    small = series([10e-12, 12e-12, 11e-12])
    large = series([10e-12, 24e-12, 11e-12])
    for first, second in ((small, large), (large, small)):
        nonmonotonic, step_max, range_min = figure_set(first, second)
        assert nonmonotonic == 0
        assert step_max == pytest.approx(24e-12)
        assert range_min == pytest.approx(33e-12)


def test_figures_count_a_step_back_on_every_edge():
    # The first series stands for three edges, each with a step back, and the second adds a flat step.
    nonmonotonic, step_max, _ = figure_set(series([10e-12, -3e-12, 11e-12]), series([10e-12, 0.0, 11e-12]))
    assert nonmonotonic == 4
    assert step_max == pytest.approx(11e-12)


def test_figures_fail_on_a_short_series():
    with pytest.raises(ValueError):
        figure_set([1e-9, 2e-9], [1e-9, 2e-9, 3e-9])


def test_phase_error_is_signless_and_takes_the_largest():
    even = [1.00e-9, 1.10e-9]
    for odd in ([1.004e-9, 1.091e-9], [0.991e-9, 1.104e-9]):
        assert bench.phase_error({"e_rise": even, "o_rise": odd}) == pytest.approx(9e-12)


def test_average_current_of_a_known_waveform():
    time = [0.0, 1e-9, 2e-9]
    waves = {"time": time, "supply": [-1e-3, -3e-3, -1e-3]}
    assert bench.average_current(waves, 0.0, 2e-9) == pytest.approx(2e-3)


# FILES

def test_read_waves_rejects_garbled_and_missing_files(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 0.5 0.4\n")
    with pytest.raises(ValueError):
        bench.read_waves(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("no numbers here\n")
    with pytest.raises(ValueError):
        bench.read_waves(empty)
    with pytest.raises(OSError):
        bench.read_waves(tmp_path / "missing.txt")


# RECEIVER

def test_receiver_skew_and_duty_of_known_edges():
    rises, falls = [1e-9, 2e-9], [1.5e-9, 2.5e-9]
    edges = {
        "clk_rise": [rise + 300e-12 for rise in rises],
        "clkb_rise": [fall + 305e-12 for fall in falls],
        "clk_fall": [rise + 300e-12 + 510e-12 for rise in rises],
    }
    skew, duty = bench.receiver_skew(edges, rises, falls)
    assert skew == pytest.approx([5e-12, 5e-12])
    assert duty == pytest.approx([10e-12, 10e-12])


def test_receiver_skew_fails_without_clkb():
    edges = {"clk_rise": [1.3e-9], "clkb_rise": [], "clk_fall": [1.8e-9]}
    with pytest.raises(ValueError):
        bench.receiver_skew(edges, [1e-9], [1.5e-9])


# COMMON MODE WINDOWS

def test_common_mode_windows_follow_the_sweep_in_order():
    plan = bench.windows()
    roles = [role for _, _, role in plan]
    assert roles[:bench.CODES] == ["sweep"] * bench.CODES
    low, high = bench.indices("low"), bench.indices("high")
    assert len(low) == len(high) == bench.CM_CODES
    assert max(low) < min(high)
    for chosen in (low, high):
        assert roles[chosen[0] - 1] == "idle"
        assert [plan[index][0] for index in chosen] == list(range(bench.CM_CODES))


def test_common_modes_span_the_pad_range():
    levels = bench.common_modes(1.71)
    assert levels["low"] == pytest.approx(0.35 * 1.71, abs=5e-3)
    assert levels["high"] + bench.AMPLITUDE == pytest.approx(1.71)


def test_sweep_skips_the_period_after_a_code_change():
    delays = [2.1e-9 + 18e-12 * code for code in range(5)]
    edges = edges_for(delays)
    late = []
    for moment in edges["dqs_rise"]:
        index = int((moment - bench.FIRST_WINDOW) // bench.WINDOW)
        if index >= 0 and moment - bench.window_start(index) < bench.SETTLE:
            late.append(moment + delays[min(index, len(delays) - 1)])
    edges["e_rise"] = sorted(edge + 12e-12 if any(abs(edge - other) < 1e-15 for other in late) else edge
                             for edge in edges["e_rise"])
    _, _, found = bench.sweep_delays(edges, len(delays))
    assert found["e_rise"] == pytest.approx(delays, abs=1e-15)
