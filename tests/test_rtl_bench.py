import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import model  # noqa: E402
from dqslice.prbs import prbs7  # noqa: E402
from tb import cases, made_blocks, runner, synthetic  # noqa: E402
from tb.read_training import Bit  # noqa: E402
from tb.stream import (DqStream, StreamError, noise, pack, prbs7_clean, prbs7_clean_rows, unpack,  # noqa: E402
                       word_table, word_tables)

SPEC = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rtl)


# WORDS

def test_bit_zero_of_a_word_is_the_earliest_bit():
    bits = np.zeros(16, dtype=np.uint8)
    bits[0] = 1
    assert pack(bits) == 1
    bits[15] = 1
    assert pack(bits) == 0x8001
    assert list(unpack(0x0F35)) == [1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0]


def test_word_table_starts_each_word_one_bit_later():
    stream = np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1], dtype=np.uint8)
    table = word_table(stream)
    assert table.size == 18
    assert table[0] == 1                 # the first bit lands in bit 0
    assert table[1] == 0                 # bits 1 to 16
    assert table[2] == 1 << 15           # bit 17 arrives as bit 15 once the start moves by 2
    assert table[17] == 0b11             # bit 17, then bit 0 of the next period


def test_garbled_words_and_streams_fail():
    with pytest.raises(StreamError):
        pack(np.ones(15))
    with pytest.raises(StreamError):
        pack(np.full(16, 2))
    with pytest.raises(StreamError):
        unpack(1 << 16)
    with pytest.raises(StreamError):
        word_table([])
    with pytest.raises(StreamError):
        word_table([0, 1, 3])


# STREAM DRIVER

def counting_stream(size=64):
    """A stream whose word at each start is easy to predict: bit k is bit 0 of k // 3."""
    return (np.arange(size) // 3 % 2).astype(np.uint8)


def test_words_follow_the_bit_pointer_and_its_phase():
    decisions = counting_stream()
    table = word_table(decisions)
    stream = DqStream(phase=5)
    stream.set_stream(table, edge=0, latency=4)
    for edge in range(6):
        start = (16 * edge + 5) % decisions.size
        expected = pack(decisions[(start + np.arange(16)) % decisions.size])
        assert stream.word(edge) == expected


def test_a_slip_moves_the_boundary_one_bit_later_after_the_latency():
    decisions = counting_stream()
    table = word_table(decisions)
    stream = DqStream(phase=0)
    stream.set_stream(table, edge=0, latency=0)
    before = stream.word(3)
    stream.slip(edge=4, latency=2)
    noise = [stream.word(edge) for edge in (4, 5)]
    after = stream.word(6)
    assert after == int(table[(16 * 6 + 1) % decisions.size])
    assert after != int(table[(16 * 6) % decisions.size])
    assert before == int(table[48 % decisions.size])
    assert all(word != int(table[(16 * edge + 1) % decisions.size]) for word, edge in zip(noise, (4, 5)))


def test_a_new_stream_takes_over_exactly_at_its_due_edge():
    first = word_table(np.zeros(64, dtype=np.uint8) | (np.arange(64) % 2).astype(np.uint8))
    second = word_table(np.ones(64, dtype=np.uint8))
    stream = DqStream(phase=0, seed=2)
    stream.set_stream(first, edge=0, latency=0)
    words = [stream.word(9)]
    stream.set_stream(second, edge=10, latency=3)
    words += [stream.word(edge) for edge in range(10, 14)]
    assert words[0] == 0xAAAA                       # edge 9, old stream from bit 144 = 16 mod 64
    assert 0xFFFF not in words[1:4]                 # edges 10 to 12, settling
    assert words[4] == 0xFFFF                       # edge 13 = 10 + 3


def test_a_held_dq_reads_its_level_and_a_bad_level_fails():
    stream = DqStream()
    stream.set_stream(word_table(counting_stream()), edge=0, latency=0)
    stream.hold(0)
    assert stream.word(1) == 0
    stream.hold(1)
    assert stream.word(2) == 0xFFFF
    with pytest.raises(StreamError):
        stream.hold(2)
    with pytest.raises(StreamError):
        DqStream().word(0)


# PRBS7 JUDGE

def test_prbs7_at_any_alignment_is_clean_and_any_error_is_not():
    pattern = np.tile(prbs7(127), 2)
    assert prbs7_clean(pattern)
    assert prbs7_clean(np.roll(pattern, 37))
    flipped = pattern.copy()
    flipped[200] ^= 1
    assert not prbs7_clean(flipped)
    assert not prbs7_clean(pattern ^ 1)
    assert not prbs7_clean(np.zeros(254))
    with pytest.raises(StreamError):
        prbs7_clean(pattern[:250])


# WINDOWS

def test_runs_and_clipping_at_both_ends():
    passing = [True, True, False, False, True, True, True, False] + [False] * 117 + [True] * 3
    found = cases.runs(passing)
    assert found == [(0, 1), (4, 6), (125, 127)]
    assert [cases.clipped(run) for run in found] == [True, False, True]


def test_widest_whole_window_ignores_clipped_ones_in_either_order():
    narrow, wide, clipped_wide = (40, 49), (60, 89), (90, 127)
    assert cases.widest_whole({0: [narrow, wide], 1: [clipped_wide]}) == 30
    assert cases.widest_whole({0: [wide, narrow], 1: [clipped_wide]}) == 30
    assert cases.widest_whole({0: [clipped_wide], 1: [narrow]}) == 10
    assert cases.widest_whole({0: [(0, 127)], 1: []}) == 0


def passing(*spans):
    codes = np.zeros(128, dtype=bool)
    for first, last in spans:
        codes[first:last + 1] = True
    return codes


def test_byte_centre_is_the_middle_of_the_widest_whole_common_window_in_either_order():
    wide, narrow = passing((60, 99)), passing((10, 29))
    assert cases.byte_centres({0: wide, 1: narrow}) == [(0, 79.5, 40)]
    assert cases.byte_centres({0: narrow, 1: wide}) == [(1, 79.5, 40)]


def test_byte_centre_prefers_a_whole_window_to_a_wider_clipped_one():
    assert cases.byte_centres({0: passing((70, 127)), 1: passing((20, 49))}) == [(1, 34.5, 30)]
    assert cases.byte_centres({0: passing((0, 20)), 1: passing((100, 127))}) == [(1, 113.5, 28)]
    assert cases.byte_centres({0: passing(), 1: passing()}) == []


def test_byte_centre_keeps_near_ties_within_the_tolerance():
    found = cases.byte_centres({0: passing((10, 49)), 1: passing((60, 97))})
    assert found == [(0, 29.5, 40), (1, 78.5, 38)]


# MADE BLOCKS

def test_a_pulse_through_one_pole_rises_and_decays_with_its_time_constant():
    tau = 100e-12
    frequency = made_blocks.frequencies()
    found = made_blocks.response(1 / (1 + 2j * np.pi * frequency * tau), 1.0, edge=0.0)
    t = np.arange(found.size) * made_blocks.STEP
    ui = made_blocks.UI
    expected = np.where(t <= ui, 1 - np.exp(-t / tau), (1 - np.exp(-ui / tau)) * np.exp(-(t - ui) / tau))
    assert np.abs(found - expected).max() < 0.01
    slow = made_blocks.response(1 / (1 + 2j * np.pi * frequency * 2 * tau), 1.0, edge=0.0)
    assert slow[int(ui / made_blocks.STEP) // 4] == pytest.approx(1 - np.exp(-ui / 8 / tau), abs=0.01)


def test_a_delay_moves_the_pulse_by_exactly_that_delay():
    frequency = made_blocks.frequencies()
    plain = made_blocks.response(np.ones(frequency.size), 1.0)
    later = made_blocks.response(np.exp(-2j * np.pi * frequency * 1e-9), 1.0)
    shift = int(round(1e-9 / made_blocks.STEP))
    assert np.abs(later[shift:] - plain[:-shift]).max() < 1e-6
    assert plain.max() == pytest.approx(1.0, abs=1e-3)


def test_the_long_channel_divides_at_dc_and_delays_by_its_line():
    line = made_blocks.channels.CHANNELS["chan_long"]
    frequency = made_blocks.frequencies()
    transfer = made_blocks.pad_transfer("long", frequency)
    assert transfer[0].real == pytest.approx(60 / (60 + 40 + line.r_dc), rel=1e-5)
    assert abs(transfer[0].imag) < 1e-9
    pulse = made_blocks.response(transfer, 1.0)
    half = np.flatnonzero(pulse > pulse.max() / 2)[0] * made_blocks.STEP
    assert line.delay < half < line.delay + made_blocks.UI / 2
    assert 3.0e-9 < line.delay < 3.5e-9
    assert made_blocks.pad_mean("long") == pytest.approx(0.9 + 0.9 * (40 + line.r_dc) / (100 + line.r_dc))


def test_the_eq_has_its_gain_at_dc_and_its_pairs_above():
    boost = 5
    gain, zero, pole = made_blocks.CTLE[boost]
    lfeq_zero, lfeq_pole = made_blocks.lfeq_pair(boost)
    found = made_blocks.eq_transfer(boost, np.array([0.0, 1e13]))
    assert found[0].real == pytest.approx(10 ** (gain / 20))
    assert abs(found[1]) == pytest.approx(10 ** (gain / 20) * pole / zero * lfeq_pole / lfeq_zero, rel=1e-3)
    assert made_blocks.lfeq_pair(0) == made_blocks.LFEQ[0]
    assert made_blocks.lfeq_pair(7) == pytest.approx(made_blocks.LFEQ[7])


def test_the_output_limit_is_linear_when_small_and_bounded_when_large():
    assert made_blocks.swing(1e-3) == pytest.approx(1e-3, rel=1e-4)
    assert made_blocks.swing(-10.0) == pytest.approx(-made_blocks.OUTPUT_LIMIT)


def test_a_pulse_that_has_not_settled_fails():
    per_ui = int(round(made_blocks.UI / made_blocks.STEP))
    t = np.arange(20 * per_ui)
    assert made_blocks.settled(np.exp(-t / per_ui))
    assert not made_blocks.settled(np.exp(-t / (5 * per_ui)))
    with pytest.raises(made_blocks.MadeError):
        made_blocks.settled(np.zeros(20 * per_ui))


def test_a_slow_pole_stops_the_record(monkeypatch):
    monkeypatch.setattr(made_blocks, "CTLE", {boost: (0.0, 1e12, 5e6) for boost in range(8)})
    with pytest.raises(made_blocks.MadeError, match="settled"):
        made_blocks.record()


def test_the_record_loads_and_opens_an_eye_like_the_tt_blocks(tmp_path):
    made_blocks.write(tmp_path / "blocks.json")
    blocks = model.load(tmp_path / "blocks.json")
    assert blocks.vref[0] == pytest.approx(0.55 * 1.8) and blocks.vref[63] == pytest.approx(0.85 * 1.8)
    assert blocks.vref[32] == pytest.approx(0.70 * 1.8, abs=0.005)
    assert all(blocks.vref_gain[boost] < 0 for boost in range(8))
    assert blocks.vref_gain[0] < blocks.vref_gain[7]
    strobe = blocks.dqs.strobe("long")
    assert strobe.clk_e[0] == pytest.approx(made_blocks.channels.CHANNELS["chan_long"].delay
                                            + made_blocks.STROBE_PATH)
    assert strobe.clk_o[1] == strobe.clk_e[0] and strobe.clk_e[1] == strobe.clk_o[0]
    assert blocks.dqs.delay_e[127] == pytest.approx(1.808e-9)
    best = model.best_codes(blocks, "long")
    assert best.boost == 2
    assert 0.8 < best.eye.height < 0.95
    assert 0.88 < best.eye.width_ui < 0.97


def test_the_record_refuses_an_unknown_channel():
    with pytest.raises(made_blocks.MadeError):
        made_blocks.record(("short",))


# DECISIONS A SWEEP AT A TIME

def test_a_sweep_decides_each_code_as_decide_does():
    blocks = model.Blocks.from_dict(synthetic.record())
    codes = np.array([0, 40, 77, 127])
    for swap in (0, 1):
        rows = model.sweep_decisions(blocks, "long", 3, 30, codes, swap, prbs7(127), skew=7e-12,
                                     offset=(0.02, -0.03))
        for code, row in zip(codes, rows):
            single = model.decide(blocks, "long", 3, 30, int(code), swap, prbs7(127), skew=7e-12,
                                  offset=(0.02, -0.03))
            assert np.array_equal(row, single)
            assert model.sweep_errors(row, prbs7(127))[0] == model.bit_errors(
                blocks, "long", 3, 30, int(code), swap, prbs7(127), skew=7e-12, offset=(0.02, -0.03))
    with pytest.raises(model.ModelError):
        model.sweep_decisions(blocks, "long", 3, 30, [0, 128], 0, prbs7(127))


def test_row_helpers_agree_with_their_single_forms():
    generator = np.random.default_rng(4)
    rows = generator.integers(0, 2, (6, 254)).astype(np.uint8)
    rows[0] = np.tile(prbs7(127), 2)
    rows[1] = np.roll(rows[0], 9)
    assert np.array_equal(word_tables(rows), np.array([word_table(row) for row in rows]))
    assert list(prbs7_clean_rows(rows)) == [prbs7_clean(row) for row in rows]
    assert list(prbs7_clean_rows(rows)[:2]) == [True, True]
    assert word_table(np.array([1] + [0] * 15 + [1] * 2))[2] == 1 << 14 | 1 << 15


def test_noise_words_are_fixed_by_seed_and_edge():
    assert noise(1003, [0, 1, 40, 123456]).tolist() == [36966, 23860, 31907, 28058]


def test_a_bit_logs_only_the_settings_driven_and_matches_decide():
    blocks = model.Blocks.from_dict(synthetic.record())
    marker = np.array([1, 0] * 8, dtype=np.uint8)
    bit = Bit(blocks, "long", 5e-12, (0.01, 0.0), marker)
    asked = [(3, 32, 10, 0, "prbs"), (3, 32, 11, 0, "prbs"), (3, 32, 12, 0, "prbs"), (3, 40, 12, 0, "prbs"),
             (3, 32, 11, 0, "prbs"), (3, 40, 12, 1, "marker")]
    for setting in asked:
        boost, vref, code, swap, pattern = setting
        bits = prbs7(127) if pattern == "prbs" else marker
        expected = model.decide(blocks, "long", boost, vref, code, swap, bits, skew=5e-12, offset=(0.01, 0.0))
        assert np.array_equal(bit.table(setting), word_table(expected))
    assert [entry[:4] for entry in bit.log] == [[3, 32, 0, 10], [3, 32, 0, 11], [3, 32, 0, 12], [3, 40, 0, 12]]
    assert (3, 32, 100, 0, "prbs") in bit.decided and (3, 40, 100, 0, "prbs") not in bit.decided


# BLOCK-RUN TRANSFORMS

def test_pad_centre_of_both_terminations():
    assert cases.pad_centre(1.8, 60.0) == pytest.approx(1.26)
    assert cases.pad_centre(1.8, 66.0) == pytest.approx(0.9 * (1 + 40 / 106))


def test_a_lower_pad_centre_lowers_the_slicer_input():
    data = synthetic.record(gain=-0.8)
    shifted = cases.shift_mean(data, -0.02)
    for boost, run in shifted["read"]["long"].items():
        assert run["mean"] == pytest.approx(data["read"]["long"][boost]["mean"] - 0.016)
    assert data["read"]["long"]["0"]["mean"] == 0.0


def test_the_r2_record_has_a_90_mv_eye_and_a_lower_mean():
    data = cases.r2_termination(synthetic.record())
    blocks = model.Blocks.from_dict(data)
    heights = [model.eye(blocks, "long", boost).height for boost in range(8)]
    assert max(heights) == pytest.approx(0.090, abs=0.5e-3)
    centre_shift = cases.pad_centre(1.8, 66.0) - cases.pad_centre(1.8, 60.0)
    assert data["read"]["long"]["3"]["mean"] == pytest.approx(0.8 * centre_shift)


def test_the_offset_record_moves_every_boost_below_vref_32():
    data = synthetic.record()
    before = model.Blocks.from_dict(data)
    top = max(found.level + found.height_centre / 2
              for found in (model.eye(before, "long", boost) for boost in range(8)))
    assert 0.05 < top < 0.2
    shifted = cases.offset_eye(data)
    blocks = model.Blocks.from_dict(shifted)
    for boost in (0, 7):
        # at least the centre's top edge and two margins, and whole margins beyond it
        moved = -shifted["read"]["long"][str(boost)]["mean"] - top
        assert moved >= 0.030 - 1e-9
        assert moved / 0.015 == pytest.approx(round(moved / 0.015))
        assert not any(model.passes(blocks, "long", boost, 32, code, swap, prbs7(127))
                       for code in range(128) for swap in (0, 1))


def test_the_offset_record_fails_when_no_shift_closes_the_eye(monkeypatch):
    monkeypatch.setattr(cases, "OFFSET_ROUNDS", 0)
    with pytest.raises(ValueError):
        cases.offset_eye(synthetic.record())


def test_the_ff_cold_line_steps_evenly():
    data = cases.ff_cold_line(synthetic.record(code_step=5e-12), step=10e-12)
    assert data["dqs"]["code_delay"]["clk_e"][127] == pytest.approx(1.27e-9)
    assert data["dqs"]["code_delay"]["clk_o"][1] == pytest.approx(10e-12)
    model.Blocks.from_dict(data)


def test_the_byte_is_fixed_by_its_seed_and_bit_zero_is_ideal():
    first, second = cases.byte(), cases.byte()
    assert first == second
    assert first[0]["skew"] == 0.0 and first[0]["offset"] == [0.0, 0.0]
    skews = [entry["skew"] for entry in first[1:]]
    assert max(abs(value) for value in skews) <= cases.SKEW_MAX
    assert len(set(skews)) == 7


# CHECKS

def zq_case(resistor):
    return cases.zq_case(None, None, resistor)


def test_zq_codes_of_the_leg_model():
    # 3 mV of offset puts the threshold at 238.4 ohm; the pull-up is 240.1 ohm at code 26 and
    # 237.9 at 27, and the pull-down against 237.9 ohm is 241.0 at code 20 and 238.6 at 21.
    assert cases.zq_expected(zq_case(240.0)) == (27, 21)


def zq_result(**values):
    result = {"finished": True, "cocotb_passed": True, "done": 1, "fail": 0, "pu_code": 27,
              "pd_code": 21, "cycles": 1900, "settle": 32}
    result.update(values)
    return result


def test_zq_check_takes_the_right_codes_and_refuses_a_neighbour_or_a_flag():
    assert cases.check_zq(zq_result(), zq_case(240.0)) == []
    assert cases.check_zq(zq_result(pu_code=28), zq_case(240.0))
    assert cases.check_zq(zq_result(pd_code=20), zq_case(240.0))
    assert cases.check_zq(zq_result(fail=1), zq_case(240.0))
    assert cases.check_zq(zq_result(finished=False), zq_case(240.0))


def test_missing_resistor_must_flag_end_in_time_and_park_the_codes():
    missing = zq_case(None)
    assert cases.check_zq_missing(zq_result(fail=1, pu_code=32, pd_code=32, cycles=200), missing) == []
    assert cases.check_zq_missing(zq_result(fail=0, pu_code=32, pd_code=32), missing)
    assert cases.check_zq_missing(zq_result(fail=1, pu_code=32, pd_code=32, cycles=9000), missing)
    assert cases.check_zq_missing(zq_result(fail=1, pu_code=0, pd_code=32), missing)


def test_a_stopped_strobe_must_fail_every_bit_and_the_byte():
    good = {"finished": True, "cocotb_passed": True, "bit_fail": [1] * 8, "byte_fail": 1, "timeout": 1}
    assert cases.check_dqs_stopped(good, {}) == []
    assert cases.check_dqs_stopped(dict(good, bit_fail=[1] * 7 + [0]), {})
    assert cases.check_dqs_stopped(dict(good, byte_fail=0), {})
    assert cases.check_dqs_stopped(dict(good, cocotb_passed=False), {})


def training_result(case, blocks):
    """What a correct training gives on the synthetic record: from the model itself."""
    found = cases.bit_windows(blocks, "long", case["dq"][0], 7, 32)
    run = max((run for run in found[0] if not cases.clipped(run)), key=lambda run: run[1] - run[0])
    return {"finished": True, "cocotb_passed": True, "byte_fail": 0, "timeout": 0,
            "bit_fail": [0] * 8, "slip_fail": [0] * 8, "clipped": [0] * 8, "aligned": [True] * 8,
            "boost": [7] * 8, "vref": [32] * 8, "dqs": (run[0] + run[1]) // 2, "swap": 0,
            "width": [run[1] - run[0] + 1] * 8, "byte_width": run[1] - run[0] + 1, "log": [],
            "phase": [0] * 8}


@pytest.fixture(scope="module")
def trained_case(tmp_path_factory):
    data = synthetic.record(amplitudes=(0.3,) * 8)
    folder = tmp_path_factory.mktemp("case")
    case = cases.training(data, folder)
    case["dq"] = [dict(entry, skew=0.0, offset=[0.0, 0.0]) for entry in case["dq"]]
    return case, training_result(case, model.load(case["blocks"]))


def test_a_correct_training_passes_and_each_kind_of_slip_is_caught(trained_case):
    case, result = trained_case
    assert cases.check_clean(result, case) == []
    assert cases.check_clean(dict(result, dqs=result["dqs"] + 80), case)          # outside the eye
    assert cases.check_clean(dict(result, bit_fail=[0, 1] + [0] * 6), case)
    assert cases.check_clean(dict(result, clipped=[1] + [0] * 7), case)
    assert cases.check_clean(dict(result, aligned=[True] * 7 + [False]), case)
    assert cases.check_clean(dict(result, width=[result["width"][0] // 2] * 8), case)
    assert cases.check_clean(dict(result, byte_fail=1), case)
    assert cases.check_clean(dict(result, dqs=result["dqs"] - 6), case)           # inside, off centre
    assert cases.check_clean(dict(result, dqs=result["dqs"] + 2), case) == []
    assert cases.check_clean(dict(result, byte_width=result["byte_width"] - 10), case)


def test_a_stuck_bit_must_carry_its_flag(trained_case):
    case, result = trained_case
    flagged = dict(result, bit_fail=[0, 0, 0, 1, 0, 0, 0, 0])
    assert cases.check_flagged(3)(flagged, case) == []
    assert cases.check_flagged(3)(result, case)
    assert cases.check_flagged(5)(flagged, case)


def test_a_missing_result_field_fails(trained_case):
    case, result = trained_case
    broken = dict(result)
    del broken["dqs"]
    with pytest.raises(KeyError):
        cases.check_clean(broken, case)


# COCOTB RESULTS

def write_xml(path, body):
    path.write_text(f'<?xml version="1.0"?><testsuites><testsuite name="t">{body}</testsuite></testsuites>')
    return path


def test_cocotb_outcome_reads_pass_and_fail(tmp_path):
    assert runner.test_outcome(write_xml(tmp_path / "a.xml", '<testcase name="x"/>'))
    assert not runner.test_outcome(write_xml(tmp_path / "b.xml", '<testcase name="x"><failure/></testcase>'))
    assert not runner.test_outcome(write_xml(tmp_path / "c.xml", '<testcase name="x"><skipped/></testcase>'))


def test_cocotb_outcome_refuses_a_missing_garbled_or_ambiguous_file(tmp_path):
    with pytest.raises(runner.RunError):
        runner.test_outcome(tmp_path / "missing.xml")
    (tmp_path / "cut.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(runner.RunError):
        runner.test_outcome(tmp_path / "cut.xml")
    with pytest.raises(runner.RunError):
        runner.test_outcome(write_xml(tmp_path / "two.xml", '<testcase name="x"/><testcase name="y"/>'))
    with pytest.raises(runner.RunError):
        runner.test_outcome(write_xml(tmp_path / "none.xml", ""))


# BENCH OUTPUT

def test_report_counts_misses_and_parses_back():
    lines = rtl.report([("a", []), ("b", ["DQ3 flagged"]), ("c", [])], {"top": ["x"], "zq": []}, 12.0)
    figures = rtl.parse(lines)
    assert figures["failures"] == 1
    assert figures["cases"] == 3
    assert figures["case_b"] == 1 and figures["case_a"] == 0
    assert figures["reset_unknown_outputs"] == 1


def test_parse_refuses_garbled_missing_or_inconsistent_lines():
    good = rtl.report([("a", []), ("b", ["x"])], {"top": []}, 1.0)
    with pytest.raises(rtl.BenchError):
        rtl.parse(good + ["training finished"])
    with pytest.raises(rtl.BenchError):
        rtl.parse([line for line in good if not line.startswith("failures")])
    with pytest.raises(rtl.BenchError):
        rtl.parse(rtl.report([("a", [])], None, 1.0))
    with pytest.raises(rtl.BenchError):
        rtl.parse([line.replace("case_b = 1", "case_b = 0") for line in good])
    with pytest.raises(rtl.BenchError):
        rtl.parse(good + ["case_c = 0"])
    with pytest.raises(rtl.BenchError):
        rtl.parse(good + [good[0]])


def test_a_case_that_cannot_run_is_a_failure(tmp_path):
    name, problems, error = rtl.run_case("no_such_case", tmp_path, {}, synthetic.record())
    assert name == "no_such_case"
    assert problems and error


def test_the_bench_writes_the_made_blocks_and_stops_on_a_bad_one(tmp_path, monkeypatch):
    data = rtl.made_blocks(tmp_path)
    assert model.load(tmp_path / "blocks.json").read["long"][2].pulse.size == len(data["read"]["long"]["2"]["pulse"])
    monkeypatch.setattr(made_blocks, "CTLE", {boost: (0.0, 1e12, 5e6) for boost in range(8)})
    with pytest.raises(made_blocks.MadeError):
        rtl.made_blocks(tmp_path)
    assert not (tmp_path / "blocks.json").exists()


def test_the_bench_has_no_block_run_entry_left():
    assert not hasattr(rtl, "block_runs") and not hasattr(rtl, "logic_block_runs")


def test_every_case_has_a_unique_name_and_enough_cases_run():
    names = [case.name for case in cases.cases()]
    assert len(names) == len(set(names))
    assert len(names) >= 5
    assert any(name.startswith("zq_no_resistor") for name in names)
    json.dumps(names)


# TRAINING ENTRY

def test_training_refuses_a_missing_or_garbled_block_run_file(tmp_path):
    from tb import train
    with pytest.raises(model.ModelError):
        train.train(tmp_path / "missing.json", folder=tmp_path)
    (tmp_path / "cut.json").write_text('{"format": "dqslice-blocks-2", "corner": "tt"')
    with pytest.raises(model.ModelError):
        train.train(tmp_path / "cut.json", folder=tmp_path)
    (tmp_path / "short.json").write_text(json.dumps(synthetic.record(channels=("short",))))
    with pytest.raises(model.ModelError):
        train.train(tmp_path / "short.json", channel="long", folder=tmp_path)
