import sys
from pathlib import Path

import numpy as np
import pytest

from dqslice import codestep, dqs
from dqslice.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dqs_bench as bench  # noqa: E402


def test_every_unit_sits_once_on_each_line_a_quarter_apart_on_its_node():
    pairs = codestep.pair_units()
    for line in "tc":
        seen = []
        for pair in range(codestep.PAIRS):
            for node in pairs[(line, pair)][:2]:
                seen += node
                first = min(node)
                assert node == [first + 32 * k for k in range(len(node))]
        assert sorted(seen) == list(range(1, 128))


def test_every_window_at_32k_puts_k_units_on_every_node():
    stages = codestep.line_stages("t")
    for code, count in codestep.FULL_CODES.items():
        owns = [own for own, _ in codestep.stage_counts(stages, code) if own is not None]
        assert len(owns) == 32
        # the dummy slot of pair 7 never turns on
        assert owns.count(count) == (31 if count == 4 else 32)


def test_a_renamed_slot_fails():
    text = codestep.CELL.read_text().replace("xpairt3 tapt3 tapt4 enb7", "xpairt3 tapt3 tapt4 enx7")
    with pytest.raises(MeasureError):
        codestep.pair_units(text)


def test_a_missing_pair_fails():
    text = "\n".join(line for line in codestep.CELL.read_text().splitlines() if not line.startswith("xpairc9 "))
    with pytest.raises(MeasureError):
        codestep.line_stages("c", text)


def synthetic(stages, split, step):
    """Stage delays of a line whose stages follow the fitted form exactly, with unequal splits."""
    def delay(code):
        values = []
        for stage, (own, driving) in enumerate(codestep.stage_counts(stages, code)):
            base = 50e-12 + stage * 1e-13
            a = step[stage] * (own or 0) * (1 + 0.05 * (own or 0))
            b = step[stage] * (driving or 0) * (1 + 0.05 * (driving or 0))
            r = split[stage] if own is not None and driving is not None else (1.0 if own is not None else 0.0)
            values.append(base + r * a + (1 - r) * b)
        return np.asarray(values)
    return delay


def test_the_fit_recovers_a_known_line_at_every_code():
    stages = codestep.line_stages("t")
    rng = np.random.default_rng(7)
    split = rng.uniform(0.5, 0.8, len(stages))
    step = rng.uniform(4e-12, 8e-12, len(stages))
    delay = synthetic(stages, split, step)
    windows = np.array([delay(code) for code in codestep.WINDOW_CODES])
    added, fitted = codestep.fit(windows, stages)
    predicted = codestep.predict(added, fitted, stages)
    truth = np.array([delay(code).sum() - delay(0).sum() for code in range(codestep.CODES)])
    assert np.max(np.abs(predicted - truth)) < 1e-15
    assert predicted[0] == 0.0
    # the steps alternate between the nodes, so a fit that ignored the split would miss single steps
    steps = np.diff(truth)
    assert steps.min() > 0 and steps.max() > 1.3 * steps.min()


def test_a_split_taken_the_wrong_way_round_moves_single_steps():
    stages = codestep.line_stages("t")
    split = np.full(len(stages), 0.75)
    step = np.full(len(stages), 6e-12)
    delay = synthetic(stages, split, step)
    windows = np.array([delay(code) for code in codestep.WINDOW_CODES])
    added, fitted = codestep.fit(windows, stages)
    both = [(own, driving) for own, driving in codestep.stage_counts(stages, 0)
            if own is not None and driving is not None]
    assert np.allclose([value for value, (own, driving) in zip(fitted, codestep.stage_counts(stages, 0))
                        if own is not None and driving is not None], 0.75)
    assert len(both) > 20
    swapped = np.where((fitted > 0) & (fitted < 1), 1 - fitted, fitted)
    right = codestep.predict(added, fitted, stages)
    wrong = codestep.predict(added, swapped, stages)
    assert np.max(np.abs(wrong - right)) > 2e-12


def test_fit_refuses_windows_without_a_split_code():
    stages = codestep.line_stages("t")
    windows = np.zeros((5, len(stages)))
    with pytest.raises(MeasureError):
        codestep.fit(windows, stages, window_codes=(0, 32, 64, 96, 127))


def test_fit_refuses_a_missing_or_garbled_stage():
    stages = codestep.line_stages("t")
    windows = np.full((len(codestep.WINDOW_CODES), len(stages)), 50e-12)
    with pytest.raises(MeasureError):
        codestep.fit(windows[:, :-1], stages)
    windows[3, 7] = np.nan
    with pytest.raises(MeasureError):
        codestep.fit(windows, stages)


def ramp_waves(names, times, vdd=1.8, span=200e-12):
    """Each node crosses vdd/2 once at its time, alternately rising and falling."""
    t = np.linspace(0, 3e-9, 3001)
    waves = {}
    for index, (name, moment) in enumerate(zip(names, times)):
        rising = index % 2 == 0
        level = np.clip((t - moment) / span + 0.5, 0, 1) * vdd
        waves[name] = level if rising else vdd - level
    return t, waves


def test_trace_gives_the_stage_delays_of_known_crossings():
    names = ["a", "b", "c"]
    times = [1.05e-9, 1.12e-9, 1.2e-9]
    t, waves = ramp_waves(names, times)
    delays = codestep.trace(t, waves, names, [1.0e-9], 1.8)[0]
    assert delays == pytest.approx([50e-12, 70e-12, 80e-12], abs=1e-14)


def test_trace_fails_on_a_node_that_never_moves_or_moves_too_late():
    names = ["a", "b"]
    t, waves = ramp_waves(names, [1.05e-9, 1.12e-9])
    waves["b"] = np.full_like(t, 1.8)
    with pytest.raises(MeasureError):
        codestep.trace(t, waves, names, [1.0e-9], 1.8)
    t, waves = ramp_waves(names, [1.05e-9, 1.9e-9])
    with pytest.raises(MeasureError):
        codestep.trace(t, waves, names, [1.0e-9], 1.8)


def pulse_line(invert=()):
    """Both lines, every window the same: each node pulses high 50 ps after the node before it."""
    t = np.linspace(0, 80e-9, 160001)
    launches = {"t": [], "c": []}
    waves = {}
    for line in "tc":
        names = [name for name, _ in codestep.line_stages(line)]
        for window in range(len(codestep.WINDOW_CODES)):
            launches[line].append(2e-9 + window * 8e-9)
        for index, name in enumerate(names):
            wave = np.zeros_like(t)
            for start in launches[line]:
                moment = start + (index + 1) * 50e-12
                wave += np.clip((t - moment) / 20e-12 + 0.5, 0, 1) - np.clip((t - moment - 3e-9) / 20e-12 + 0.5, 0, 1)
            waves[name] = (1 - wave if name in invert else wave) * 1.8
    deadlines = [2e-9 + (window + 1) * 8e-9 for window in range(len(codestep.WINDOW_CODES))]
    return t, waves, launches, deadlines


def test_code_delays_of_a_line_that_does_not_move_are_zero():
    t, waves, launches, deadlines = pulse_line()
    delays = codestep.code_delays(t, waves, launches, 1.8, deadlines)
    for name in ("clk_e", "clk_o"):
        assert delays[name].shape == (codestep.CODES,)
        assert np.max(np.abs(delays[name])) < 1e-14


def test_code_delays_fail_when_the_clock_falls_or_comes_after_the_next_change():
    t, waves, launches, deadlines = pulse_line(invert=("clk_o",))
    with pytest.raises(MeasureError):
        codestep.code_delays(t, waves, launches, 1.8, deadlines)
    t, waves, launches, deadlines = pulse_line()
    deadlines[2] = launches["t"][2] + 1e-9
    with pytest.raises(MeasureError):
        codestep.code_delays(t, waves, launches, 1.8, deadlines)
    del waves["xpairt4.inner"]
    with pytest.raises(MeasureError):
        codestep.code_delays(t, waves, launches, 1.8, [2e-9 + (w + 1) * 8e-9 for w in range(8)])


# SCHEDULE

def test_a_21ns_preroll_gives_the_dqs_bench_probe_schedule():
    plan = [(code, 0, "probe") for code in codestep.WINDOW_CODES]
    for corner, bound in dqs.LINE_BOUND.items():
        expected = bench.change_times(plan, bound, None)
        found = codestep.change_times(bound, dqs.START + dqs.RECEIVER_DELAY, 21e-9, 1.25e-9)
        assert found == pytest.approx(expected, abs=1e-15)


def test_each_change_comes_lead_ahead_of_a_line_input_rise_and_after_the_last_edge():
    bound = (2.55e-9, 15e-12)
    arrival = 2.3e-9
    for preroll, lead in ((21e-9, 1.25e-9), (4e-9, 0.75e-9)):
        times = np.array(codestep.change_times(bound, arrival, preroll, lead))
        phase = np.mod(times + lead - arrival, codestep.PERIOD)
        assert np.all((phase < 1e-15) | (phase > codestep.PERIOD - 1e-15))
        for code, start, end in zip(codestep.WINDOW_CODES, times[:-1], times[1:]):
            complement_edge = start + lead + codestep.PERIOD / 2 + bound[0] + bound[1] * code
            assert complement_edge < end
            assert end - start <= codestep.window_length(code, bound, lead) + 1e-15
    lean = codestep.change_times(bound, arrival, 4e-9, 0.75e-9)
    assert lean[-1] - lean[0] < codestep.change_times(bound, arrival)[-1] - codestep.change_times(bound, arrival)[0]
