import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dqs_bench as bench  # noqa: E402

RECEIVER = 0.3e-9
BOUND = (2.1e-9, 21e-12)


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


# SYNTHETIC RUNS

def synthetic(delays, late=None, extra=None, changes=None):
    """Pad and output edges of a sweep whose window k has line delay delays[k] (clk to clk_e).

    Each launched edge takes the delay of the window in which it reaches the line input. late adds a
    fixed time to one kind of output edge, and extra(time) adds a time that depends on the launch.
    """
    late = late or {}
    plan = [(code, 0, "sweep") for code in range(len(delays))]
    changes = changes or bench.change_times(plan, BOUND, None)
    edges = {name: [] for name in ("rise", "fall", "clk_rise", "clk_fall", "clkb_rise") + bench.EDGES}

    def delay_at(moment):
        index = max(0, min(len(delays) - 1, sum(1 for change in changes[1:] if change <= moment)))
        return delays[index]

    moment = bench.START
    while moment < changes[-1] + 3 * bench.PERIOD:
        for launch, shift in (("rise", 0.0), ("fall", bench.PERIOD / 2)):
            pad = moment + shift
            line_input = pad + RECEIVER
            delay = RECEIVER + delay_at(line_input) + (extra(line_input) if extra else 0.0)
            edges[launch].append(pad)
            for name in bench.EDGES:
                if bench.LAUNCH[name] == launch:
                    edges[name].append(pad + delay + late.get(name, 0.0))
        edges["clk_rise"].append(moment + RECEIVER)
        edges["clk_fall"].append(moment + RECEIVER + bench.PERIOD / 2)
        edges["clkb_rise"].append(moment + RECEIVER + bench.PERIOD / 2)
        moment += bench.PERIOD
    return edges, changes


def test_change_times_leave_room_for_the_slowest_code():
    plan = [(code, 0, "sweep") for code in range(bench.CODES)]
    times = bench.change_times(plan, BOUND, "long")
    lengths = [after - before for before, after in zip(times, times[1:])]
    assert all(later >= earlier for earlier, later in zip(lengths, lengths[1:]))
    for code, length in ((0, lengths[0]), (127, lengths[-1])):
        assert length >= bench.SETTLE + bench.PERIOD / 2 + BOUND[0] + code * BOUND[1]
        assert length / bench.PERIOD == pytest.approx(round(length / bench.PERIOD))


def test_sweep_finds_delays_longer_than_a_period():
    delays = [2.0e-9 + 20e-12 * code for code in range(6)]
    edges, changes = synthetic(delays)
    _, _, found = bench.sweep_delays(edges, changes, range(6))
    for name in bench.EDGES:
        assert found[name] == pytest.approx([RECEIVER + delay for delay in delays], abs=1e-15)


def test_sweep_keeps_each_edge_apart():
    delays = [1.2e-9 + 15e-12 * code for code in range(4)]
    edges, changes = synthetic(delays, late={"o_rise": 7e-12})
    _, _, found = bench.sweep_delays(edges, changes, range(4))
    assert found["e_rise"] == pytest.approx([RECEIVER + delay for delay in delays], abs=1e-15)
    assert found["o_rise"] == pytest.approx([RECEIVER + delay + 7e-12 for delay in delays], abs=1e-15)


def test_sweep_skips_edges_that_meet_a_settling_code():
    delays = [2.1e-9 + 18e-12 * code for code in range(5)]
    plan = [(code, 0, "sweep") for code in range(5)]
    changes = bench.change_times(plan, BOUND, None)

    def settling(line_input):
        return 12e-12 if any(0 <= line_input - change < bench.SETTLE for change in changes[1:]) else 0.0

    edges, _ = synthetic(delays, extra=settling, changes=changes)
    _, _, found = bench.sweep_delays(edges, changes, range(5))
    assert found["e_rise"] == pytest.approx([RECEIVER + delay for delay in delays], abs=1e-15)


def test_sweep_fails_when_a_window_is_too_short():
    delays = [2.0e-9 + 20e-12 * code for code in range(4)]
    delays[2] += 0.3e-9
    edges, changes = synthetic(delays)
    with pytest.raises(ValueError, match="leaves the line"):
        bench.sweep_delays(edges, changes, range(4))


def test_sweep_fails_without_pad_edges():
    edges, changes = synthetic([2e-9] * 3)
    edges["rise"] = []
    with pytest.raises(ValueError):
        bench.sweep_delays(edges, changes, range(3))


def test_track_fails_without_a_nearby_edge():
    with pytest.raises(ValueError):
        bench.track([1e-9], [1.9e-9], 0.3e-9)


def test_swapped_windows_follow_the_other_line():
    delays = {"e_rise": [2.0e-9], "o_rise": [2.01e-9], "e_fall": [2.02e-9], "o_fall": [2.03e-9]}
    expected = bench.swap_expected(delays, [0])
    assert expected["e_rise"] == pytest.approx([2.01e-9 + 0.5e-9])
    assert expected["o_rise"] == pytest.approx([2.0e-9 - 0.5e-9])
    assert expected["e_fall"] == pytest.approx([2.03e-9 - 0.5e-9])
    assert expected["o_fall"] == pytest.approx([2.02e-9 + 0.5e-9])


# FIGURES

def series(steps, start=1e-9):
    values = [start]
    for step in steps:
        values.append(values[-1] + step)
    return values


def figure_set(first, second, monkeypatch):
    monkeypatch.setattr(bench, "CODES", len(first))
    return bench.figures({"e_rise": first, "o_rise": second, "e_fall": first, "o_fall": first})


def test_figures_take_the_worst_series_in_either_order(monkeypatch):
    small = series([10e-12, 12e-12, 11e-12])
    large = series([10e-12, 24e-12, 11e-12])
    for first, second in ((small, large), (large, small)):
        nonmonotonic, step_max, range_min = figure_set(first, second, monkeypatch)
        assert nonmonotonic == 0
        assert step_max == pytest.approx(24e-12)
        assert range_min == pytest.approx(33e-12)


def test_figures_count_a_step_back_on_every_edge(monkeypatch):
    # the first series stands for three edges, each with a step back, and the second adds a flat step
    nonmonotonic, step_max, _ = figure_set(series([10e-12, -3e-12, 11e-12]), series([10e-12, 0.0, 11e-12]),
                                           monkeypatch)
    assert nonmonotonic == 4
    assert step_max == pytest.approx(11e-12)


def test_figures_fail_on_a_short_series(monkeypatch):
    monkeypatch.setattr(bench, "CODES", 3)
    with pytest.raises(ValueError):
        bench.figures({"e_rise": [1e-9, 2e-9], "o_rise": [1e-9, 2e-9, 3e-9]})


def test_spacing_of_known_edges():
    rises, falls = [10e-9, 20e-9], [10.5e-9, 20.504e-9]
    delays = {"e_rise": [2.0e-9, 2.1e-9], "o_rise": [2.02e-9, 2.08e-9]}
    assert bench.spacings(delays, rises, falls) == pytest.approx([520e-12, 484e-12])


def test_spacing_error_is_signless_and_takes_the_largest_in_either_order():
    for values in ([520e-12, 484e-12], [484e-12, 520e-12]):
        assert bench.spacing_error(values) == pytest.approx(20e-12)
    for values in ([490e-12, 507e-12], [507e-12, 490e-12]):
        assert bench.spacing_error(values) == pytest.approx(10e-12)


def test_spacing_fails_on_missing_or_uneven_input():
    with pytest.raises(ValueError):
        bench.spacing_error([])
    with pytest.raises(ValueError):
        bench.spacings({"e_rise": [2e-9], "o_rise": []}, [1e-9], [1.5e-9])
    with pytest.raises(ValueError):
        bench.spacings({"e_rise": [], "o_rise": []}, [], [])


def test_phase_error_is_signless_and_takes_the_largest():
    even = [1.00e-9, 1.10e-9]
    for odd in ([1.004e-9, 1.091e-9], [0.991e-9, 1.104e-9]):
        assert bench.phase_error({"e_rise": even, "o_rise": odd}) == pytest.approx(9e-12)


def ramp(rising, length):
    """A 0 to 1.8 V edge of the given 0 to 100 % length, centred at 1 ns, on a 1 ps grid."""
    time = [index * 1e-12 for index in range(2001)]
    signal = []
    for moment in time:
        part = min(1.0, max(0.0, (moment - 1e-9) / length + 0.5))
        signal.append(1.8 * (part if rising else 1 - part))
    return time, signal


def test_transition_time_of_known_edges():
    for rising in (True, False):
        for length in (100e-12, 200e-12):
            time, signal = ramp(rising, length)
            assert bench.transition_time(time, signal, 1e-9, 1.8, rising) == pytest.approx(0.6 * length,
                                                                                            abs=0.1e-12)


def test_transition_time_fails_on_the_wrong_edge():
    time, signal = ramp(True, 100e-12)
    with pytest.raises(ValueError):
        bench.transition_time(time, signal, 1e-9, 1.8, False)


def test_average_current_of_a_known_waveform():
    waves = {"time": [0.0, 1e-9, 2e-9], "supply": [-1e-3, -3e-3, -1e-3]}
    assert bench.average_current(waves, 0.0, 2e-9) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        bench.average_current(waves, 1e-9, 3e-9)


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


# DECK

def test_deck_drives_the_pads_through_the_channel_with_the_byte_load(tmp_path):
    plan = bench.windows()
    times = bench.change_times(plan, BOUND, "long")
    text = bench.deck("header.spice", "cells.spice", "load.spice", 1.8, 1.8, plan, times, "long", 45)
    assert "xchan_p dram_p pad_dqs_p chan_long" in text
    assert re.search(r"^rdram_p dram_p_src dram_p 40$", text, re.MULTILINE)
    assert "xload clk_e clk_o vdd_load 0 byte_clock_load" in text
    assert all(f"vput{bit} put{bit}_src 0 {1.8 * (45 >> bit & 1):g}" in text for bit in range(6))
    assert "+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 swap clk_e clk_o" in text
    assert len(re.findall(r"^vcode\d ", text, re.MULTILINE)) == 7
    first = re.search(r"^vdram_p \S+ 0 pwl\(0\.00000e\+00 (\S+) ", text, re.MULTILINE)
    assert float(first.group(1)) == pytest.approx(1.8 * 0.52)
    code6 = re.search(r"^vcode6 \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert float(code6[1]) == 0.0 and float(code6[-1]) == 0.0 and max(map(float, code6[1::2])) == 1.8


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        bench.supplies("nowhere")


def test_bench_without_a_netlist_fails(silent_ngspice):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "dqs_bench.py")], cwd=ROOT,
                            env=silent_ngspice, capture_output=True, text=True)
    assert result.returncode != 0
    assert "step_max_ps" not in result.stdout
