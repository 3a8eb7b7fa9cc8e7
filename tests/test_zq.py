import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dqslice import zq
from dqslice.benchsetup import Setup, prepare
from dqslice.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import zq_cal  # noqa: E402


# HEADER AND CODES

def test_header_supplies_reads_both_rails(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.71\n.param vddq=1.805\n")
    assert zq.header_supplies(header) == (1.71, 1.805)


def test_header_supplies_takes_vdd_for_a_missing_vddq(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=1.89 corner_factor=1\n")
    assert zq.header_supplies(header) == (1.89, 1.89)


@pytest.mark.parametrize("text", ["* no parameters\n", ".param vdd=fast\n", ".param vdd=18\n"])
def test_header_supplies_refuses_a_bad_header(tmp_path, text):
    header = tmp_path / "h.spice"
    header.write_text(text)
    with pytest.raises(zq.CalibrationError):
        zq.header_supplies(header)


def test_code_bits_are_lsb_first():
    assert zq.code_bits(0) == [0] * 6
    assert zq.code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert zq.code_bits(63) == [1] * 6


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_code_bits_refuse_codes_outside_the_trim(code):
    with pytest.raises(ValueError):
        zq.code_bits(code)


# TABLES

def echo(label, values):
    return "\n".join(f"{label} {code} {value:.6e}" for code, value in enumerate(values))


def test_read_table_puts_each_value_at_its_code():
    values = np.linspace(0.7, 1.1, zq.CODES)
    text = "Note: model effect disabled\n" + "\n".join(reversed(echo("zq_pin", values).splitlines()))
    text += "\nzq_replica 0 5.0\n"
    assert np.allclose(zq.read_table(text, "zq_pin"), values)


def test_read_table_takes_ngspice_float_codes():
    assert np.allclose(zq.read_table("legs_low 0.000000e+00 -2.25e-02\nlegs_low 1.0 1.5e-2\n",
                                     "legs_low", 2), [-0.0225, 0.015])


def test_read_table_refuses_a_missing_code():
    lines = echo("zq_pin", np.ones(zq.CODES)).splitlines()
    del lines[17]
    with pytest.raises(MeasureError, match="code 17"):
        zq.read_table("\n".join(lines), "zq_pin")


def test_read_table_refuses_a_repeated_code():
    text = echo("zq_pin", np.ones(zq.CODES)) + "\nzq_pin 5 0.9"
    with pytest.raises(MeasureError, match="twice"):
        zq.read_table(text, "zq_pin")


@pytest.mark.parametrize("bad", ["zq_pin 3 nan", "zq_pin 3 v(zq)", "zq_pin 64 0.9", "zq_pin 2.5 0.9"])
def test_read_table_refuses_a_garbled_line(bad):
    lines = echo("zq_pin", np.ones(zq.CODES)).splitlines()
    lines[3] = bad
    with pytest.raises(MeasureError):
        zq.read_table("\n".join(lines), "zq_pin")


def test_read_table_refuses_an_empty_log():
    with pytest.raises(MeasureError, match="code 0"):
        zq.read_table("Error: RHS \"v(zq)\" invalid\nzq_pin 0 \n", "zq_pin")


# CODE PICKS

def rising_table():
    return 0.80 + 0.004 * np.arange(zq.CODES)      # 0.800 to 1.052 V


def test_pull_up_stops_at_the_first_code_above():
    table = rising_table()
    assert zq.pick_pull_up(table, 0.9) == 26       # 0.904 > 0.9, 0.900 is not above
    assert zq.pick_pull_up(table, 0.9001) == 26
    assert zq.pick_pull_up(table, 0.8999) == 25


def test_pull_down_stops_at_the_first_code_not_above():
    table = rising_table()[::-1]
    assert zq.pick_pull_down(table, 0.9) == 38     # 0.900 is not above
    assert zq.pick_pull_down(table, 0.9001) == 38
    assert zq.pick_pull_down(table, 0.8999) == 39


def test_picks_fail_where_zq_cal_fails():
    table = rising_table()
    assert zq.pick_pull_up(table, 0.5) is None     # above at code 0
    assert zq.pick_pull_up(table, 1.2) is None     # never above
    assert zq.pick_pull_down(table[::-1], 1.2) is None
    assert zq.pick_pull_down(table[::-1], 0.5) is None
    assert zq.pick_pull_up(table[:10], 0.9) is None


def test_spare_codes_count_from_the_nearer_end():
    assert zq.spare_codes(2) == 2
    assert zq.spare_codes(61) == 2
    assert zq.spare_codes(30) == 30
    assert zq.spare_codes(33) == 30


# LEG RESISTANCE

def test_pull_down_resistance_from_the_pad_current():
    assert zq.leg_ohm(0.9, -0.0225, 1.8, to_supply=False) == pytest.approx(40.0)
    assert zq.leg_ohm(1.44, -0.036, 1.8, to_supply=False) == pytest.approx(40.0)


def test_termination_resistance_counts_from_vddq():
    assert zq.leg_ohm(0.9, 0.015, 1.8, to_supply=True) == pytest.approx(60.0)
    assert zq.leg_ohm(1.44, 0.006, 1.8, to_supply=True) == pytest.approx(60.0)


@pytest.mark.parametrize("current, to_supply", [(0.0225, False), (-0.015, True), (0.0, False),
                                                (float("nan"), True)])
def test_leg_resistance_refuses_a_current_of_the_wrong_sign(current, to_supply):
    with pytest.raises(MeasureError):
        zq.leg_ohm(0.9, current, 1.8, to_supply)


# COMPARATOR DECISIONS

def clocked(decisions, vdd=1.8, period=zq.CLOCK_PERIOD, start=zq.CLOCK_START):
    """A clock and outputs that take each decision 100 ps after its rise and hold it."""
    t = np.arange(0, start + (len(decisions) - 0.05) * period, 5e-12)
    phase = (t - start) % period
    rising = np.clip(phase / 20e-12, 0, 1)
    falling = 1 - np.clip((phase - period / 2) / 20e-12, 0, 1)
    clock = np.where(t >= start, vdd * np.where(phase < period / 2, rising, falling), 0.0)
    cycle = np.floor((t - start - 100e-12) / period).astype(int)
    positive = np.zeros_like(t)
    for index, value in enumerate(decisions):
        positive[cycle == index] = vdd if value else 0.0
    return t, clock, positive, vdd - positive


def test_decisions_follow_the_outputs_after_each_rise():
    wanted = [False, True, True, False, True]
    t, clock, positive, negative = clocked(wanted)
    rises, decided = zq.decisions_at(t, clock, positive, negative, 1.8, len(wanted))
    assert decided.tolist() == wanted
    assert np.allclose(rises, zq.CLOCK_START + np.arange(5) * zq.CLOCK_PERIOD + 10e-12, atol=3e-12)


def test_decisions_refuse_too_few_rises():
    t, clock, positive, negative = clocked([True, False])
    with pytest.raises(MeasureError, match="2 comparator clock rises"):
        zq.decisions_at(t, clock, positive, negative, 1.8, 3)


def test_decisions_refuse_an_undecided_comparator():
    t, clock, positive, negative = clocked([True, False, True])
    positive = np.full_like(t, 0.9)
    with pytest.raises(MeasureError, match="not decided"):
        zq.decisions_at(t, clock, positive, 1.8 - positive + 0.1, 1.8, 3)


def test_cycle_means_average_the_period_before_each_rise():
    t = np.linspace(0, 10e-9, 10001)
    wave = 0.9 + np.where((t % 1e-9) < 0.25e-9, -0.008, 0.0)   # a kick for a quarter period
    means = zq.cycle_means(t, wave, [3e-9, 7e-9])
    assert means == pytest.approx([0.898, 0.898], abs=2e-5)
    with pytest.raises(MeasureError):
        zq.cycle_means(t, wave, [0.5e-9])


def test_ramp_threshold_lies_between_the_last_low_and_the_first_high():
    inputs = np.arange(10) * 1e-3
    decisions = np.arange(10) >= 6
    assert zq.ramp_threshold(inputs, decisions) == pytest.approx(5.5e-3)


def test_ramp_threshold_takes_the_middle_of_a_band_of_chatter():
    inputs = np.arange(10) * 1e-3
    decisions = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert zq.ramp_threshold(inputs, decisions) == pytest.approx(3.5e-3)
    decisions = np.array([0, 0, 0, 1, 1, 0, 1, 1, 1, 1], dtype=bool)
    assert zq.ramp_threshold(inputs, decisions) == pytest.approx(4.0e-3)


@pytest.mark.parametrize("decisions", [np.ones(10, bool), np.zeros(10, bool), np.arange(10) < 5])
def test_ramp_threshold_refuses_a_ramp_without_a_rising_flip(decisions):
    with pytest.raises(MeasureError):
        zq.ramp_threshold(np.arange(10) * 1e-3, decisions)


def test_ramp_threshold_refuses_a_falling_input():
    with pytest.raises(MeasureError):
        zq.ramp_threshold(-np.arange(10) * 1e-3, np.arange(10) >= 5)


def test_votes_take_the_majority_of_the_last_cycles_of_each_hold():
    decisions = [1, 1, 0, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1, 0]
    assert zq.votes(decisions, hold=4, vote=3).tolist() == [False, True, True, True]
    with pytest.raises(MeasureError):
        zq.votes(decisions[:-1], hold=4, vote=3)


# FLIP

def test_flip_at_the_loop_code_is_zero():
    codes = [28, 29, 30, 31, 32]
    assert zq.flip_distance(codes, [0, 0, 1, 1, 1], 30, stop_above=True) == 0
    assert zq.flip_distance(codes, [1, 1, 0, 0, 0], 30, stop_above=False) == 0


def test_flip_distance_has_the_sign_of_the_code_step():
    codes = [28, 29, 30, 31, 32]
    assert zq.flip_distance(codes, [0, 1, 1, 1, 1], 30, stop_above=True) == -1
    assert zq.flip_distance(codes, [0, 0, 0, 1, 1], 30, stop_above=True) == 1
    assert zq.flip_distance(codes, [1, 1, 1, 0, 0], 30, stop_above=False) == 1
    assert zq.flip_distance(codes, [1, 0, 0, 0, 0], 30, stop_above=False) == -1


def test_flip_beyond_the_run_is_one_past_its_reach():
    codes = [28, 29, 30, 31, 32]
    assert zq.flip_distance(codes, [1, 1, 1, 1, 1], 30, stop_above=True) == -3
    assert zq.flip_distance(codes, [0, 0, 0, 0, 0], 30, stop_above=True) == 3
    assert zq.flip_distance([0, 1, 2, 3], [1, 1, 1, 1], 1, stop_above=True) == -1


def test_flip_takes_the_last_change_of_a_chattering_run():
    assert zq.flip_distance([28, 29, 30, 31, 32], [0, 1, 0, 1, 1], 30, stop_above=True) == 1


@pytest.mark.parametrize("codes, above, found", [([28, 29, 31], [0, 1, 1], 29), ([28, 29, 30], [0, 1], 29),
                                                 ([28, 29, 30], [0, 1, 1], 31), ([], [], 0)])
def test_flip_refuses_a_broken_run(codes, above, found):
    with pytest.raises(MeasureError):
        zq.flip_distance(codes, above, found, stop_above=True)


def test_flip_codes_stay_inside_the_trim():
    assert zq.flip_codes_around(30) == [28, 29, 30, 31, 32]
    assert zq.flip_codes_around(1) == [0, 1, 2, 3]
    assert zq.flip_codes_around(63) == [61, 62, 63]


@pytest.mark.parametrize("pu, pd, worst", [(0, -1, 1), (-1, 0, 1), (2, -1, 2), (-1, 2, 2), (-3, 1, 3)])
def test_check_reports_the_farther_flip(pu, pd, worst):
    check = zq.Check([40, 40], [60, 60], pu, pd, {}, {})
    assert check.flip_codes == worst


# DECKS

def test_stepping_code_moves_each_bit_with_a_register_edge():
    lines = zq.pwl_code("spu", [1, 2, 3], [10e-9, 20e-9], 1.8)
    bit0 = next(line for line in lines if line.startswith("vspu0 "))
    bit1 = next(line for line in lines if line.startswith("vspu1 "))
    half = zq.CODE_EDGE / 2
    assert f"{10e-9 - half:.5e} 1.8 {10e-9 + half:.5e} 0" in bit0
    assert f"{20e-9 - half:.5e} 0 {20e-9 + half:.5e} 1.8" in bit0
    assert bit1.startswith("vspu1 spu_src1 0 pwl(0.00000e+00 0 ") and f"{10e-9 + half:.5e} 1.8" in bit1
    assert "20e-09" not in bit1 and f"{20e-9 - half:.5e}" not in bit1
    assert f"rcode_spu5 spu_src5 spu5 {zq.CODE_OHM}" in lines


def test_static_code_drives_each_bit_through_the_register_resistance():
    lines = zq.static_code("tpu", zq.code_bits(5))
    assert lines[0] == f"rcode_tpu0 code_high tpu0 {zq.CODE_OHM}"
    assert lines[1] == f"rcode_tpu1 0 tpu1 {zq.CODE_OHM}"
    assert lines[2] == f"rcode_tpu2 code_high tpu2 {zq.CODE_OHM}"


def test_calibrate_needs_a_bench_setup(tmp_path):
    with pytest.raises(TypeError):
        zq_cal.calibrate({"corner": "tt"}, tmp_path)


# BENCH

def test_bench_fails_when_ngspice_writes_nothing(silent_ngspice, tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.param vddq=1.8\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "zq.py")], env=silent_ngspice,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    figures = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["cpu_s"]


@pytest.mark.simulation
def test_replica_node_falls_as_the_pull_down_code_rises(tmp_path):
    setup = prepare(zq.LEAVES, "tt", tmp_path)
    table, cpu = zq.replica_table(setup, tmp_path, 30)
    assert np.all(np.diff(table) < 0)
    assert 0.80 < table[30] < 1.0 and cpu > 0


# CALIBRATION AROUND THE LOOP

def fake_runs(monkeypatch, tmp_path, loop_result):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vddq=1.8\n")
    pin = rising_table()
    replica = rising_table()[::-1]
    thresholds = {"pin": 0.9001, "rep": 0.9001}
    kicks = {"pin": -0.008, "rep": -0.008}
    monkeypatch.setattr(zq, "pin_run", lambda *args: (pin, 0.9, thresholds, kicks, 2.0))
    result = {"replica_table": replica.tolist(), "replica_cpu_s": 0.5, "logic_cpu_s": 1.5,
              "finished": True, "cocotb_passed": True, "cycles": 100}
    result.update(loop_result)
    monkeypatch.setattr(zq_cal, "loop_run", lambda *args: result)
    return Setup("tt", tmp_path, header, tmp_path / "cells.spice")


def test_calibration_takes_the_loop_codes_where_the_tables_cross(monkeypatch, tmp_path):
    setup = fake_runs(monkeypatch, tmp_path, {"pu_code": 26, "pd_code": 38, "fail": 0, "replica_pu_code": 26})
    calibration = zq_cal.calibrate(setup, tmp_path, verify=False)
    assert (calibration.pu_code, calibration.pd_code, calibration.fail) == (26, 38, False)
    assert calibration.threshold_mv == pytest.approx(0.1)
    assert calibration.cpu_s == pytest.approx(4.0)


@pytest.mark.parametrize("codes", [(27, 38), (26, 37), (38, 26)])
def test_calibration_refuses_a_loop_that_disagrees_with_its_tables(monkeypatch, tmp_path, codes):
    setup = fake_runs(monkeypatch, tmp_path, {"pu_code": codes[0], "pd_code": codes[1], "fail": 0,
                                              "replica_pu_code": codes[0]})
    with pytest.raises(zq.CalibrationError, match="tables cross at 26 and 38"):
        zq_cal.calibrate(setup, tmp_path, verify=False)


def test_calibration_refuses_a_replica_table_of_another_pull_up_code(monkeypatch, tmp_path):
    setup = fake_runs(monkeypatch, tmp_path, {"pu_code": 26, "pd_code": 38, "fail": 0, "replica_pu_code": 25})
    with pytest.raises(zq.CalibrationError, match="pull-up code 25"):
        zq_cal.calibrate(setup, tmp_path, verify=False)


@pytest.mark.parametrize("loop", [{"fail": 1, "pu_code": 32, "pd_code": 32},
                                  {"fail": 0, "pu_code": 26, "pd_code": 38, "finished": False}])
def test_calibration_reports_a_failed_or_unfinished_loop(monkeypatch, tmp_path, loop):
    setup = fake_runs(monkeypatch, tmp_path, loop)
    calibration = zq_cal.calibrate(setup, tmp_path)
    assert calibration.fail and calibration.check is None


def test_calibration_raises_on_a_replica_run_that_failed(monkeypatch, tmp_path):
    setup = fake_runs(monkeypatch, tmp_path, {"error": "replica run at pull-up code 26: ngspice exited with 1"})
    with pytest.raises(zq.CalibrationError, match="ngspice exited"):
        zq_cal.calibrate(setup, tmp_path)
