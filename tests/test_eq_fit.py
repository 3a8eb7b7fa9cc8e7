import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import eq_ac  # noqa: E402
import eq_common  # noqa: E402
import eq_range  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(5, 10, 201)


def pair(zero, pole, gain=0.4):
    return gain * (1 + 1j * FREQUENCY / zero) / (1 + 1j * FREQUENCY / pole)


@pytest.mark.parametrize("zero, pole", [(200e6, 600e6), (600e6, 200e6), (15e6, 25e6)])
def test_fit_pair_returns_the_known_pair_in_order(zero, pole):
    found_zero, found_pole = eq_ac.fit_pair(FREQUENCY, pair(zero, pole), 1e5, 3e9)
    assert found_zero == pytest.approx(zero, rel=0.01)
    assert found_pole == pytest.approx(pole, rel=0.01)


def test_level_reads_db_at_a_point():
    assert eq_ac.level(FREQUENCY, pair(1e12, 1e12, gain=2.0), 1e9) == pytest.approx(6.02, abs=0.01)


def test_printed_takes_the_last_value_and_refuses_a_missing_one():
    stdout = "v(outp) = 1.0\nv(outp) = 1.25\nv(outn) = 0.9\n"
    assert eq_common.printed(stdout, "v(outp)") == 1.25
    with pytest.raises(ValueError):
        eq_common.printed(stdout, "v(vref)")


def test_table_splits_wrdata_columns_and_refuses_a_short_row(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2 1 3\n2 4 2 5\n")
    scale, first, second = eq_common.table(good, 2)
    assert list(scale) == [1, 2] and list(first) == [2, 4] and list(second) == [3, 5]
    with pytest.raises(ValueError):
        eq_common.table(good, 3)
    with pytest.raises(OSError):
        eq_common.table(tmp_path / "missing.txt", 1)


def test_devices_flag_only_switches():
    found = {label: switch for label, _, switch in eq_range.devices()}
    assert found["ctle.xpairp"] is False
    assert found["ncap.xtailn"] is False
    assert found["ctle.xrsshort0"] is True
    assert found["afeq.xbypassp"] is True
    assert all(instance.startswith("m.xeq.x") for _, instance, _ in eq_range.devices())


# EQ_AC FIGURES

def rows_with(zeros, poles, boosts):
    rows = {}
    for code, (zero, pole, boost) in enumerate(zip(zeros, poles, boosts)):
        rows[code, 0] = {"low": 1.0, "high": 1.0 + boost, "zero": zero, "pole": pole}
        rows[code, 1] = {"low": 1.0, "high": 9.0, "zero": 1e6, "pole": 9e9}
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_lowest_zero_highest_pole_in_either_order(order):
    zeros = [300e6, 160e6, 220e6, 250e6][::order]
    poles = [500e6, 420e6, 910e6, 600e6][::order]
    found = eq_ac.figures(rows_with(zeros, poles, [-0.3, 2.0, 5.0, 8.8]))
    assert found["ctle_zero_ghz"] == pytest.approx(0.16)
    assert found["ctle_pole_ghz"] == pytest.approx(0.91)


def test_figures_read_boost_at_the_end_codes_with_lfeq_off():
    found = eq_ac.figures(rows_with([2e8] * 8, [6e8] * 8, [-0.3, 1.7, 3.3, 4.6, 6.4, 7.3, 8.2, 8.8]))
    assert found["boost_lowest_db"] == pytest.approx(-0.3)
    assert found["boost_highest_db"] == pytest.approx(8.8)


def test_figures_refuse_rows_without_lfeq_off():
    with pytest.raises(MeasureError):
        eq_ac.figures({(0, 1): {"low": 1.0, "high": 2.0, "zero": 1e8, "pole": 1e9}})


def write_curve(path, frequency, values):
    lines = ["frequency gain_re gain_im source_re source_im"]
    lines += [" ".join(f"{number:.6e}" for number in (f, *row)) for f, row in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")


def test_read_curves_refuses_a_missing_or_garbled_file(tmp_path):
    frequency = np.logspace(5, 10, 41)
    good = np.tile([0.5, 0.0, 0.2, 0.0], (frequency.size, 1))
    for code in eq_ac.BOOSTS:
        for lfeq in (0, 1):
            write_curve(tmp_path / eq_ac.curve_file(code, lfeq), frequency, good)
    assert len(eq_ac.read_curves(tmp_path)) == 16

    garbled = good.copy()
    garbled[20, 0] = np.nan
    write_curve(tmp_path / eq_ac.curve_file(3, 0), frequency, garbled)
    with pytest.raises(MeasureError):
        eq_ac.read_curves(tmp_path)

    write_curve(tmp_path / eq_ac.curve_file(3, 0), frequency[frequency < 5e8], good[frequency < 5e8])
    with pytest.raises(MeasureError):
        eq_ac.read_curves(tmp_path)

    (tmp_path / eq_ac.curve_file(3, 0)).unlink()
    with pytest.raises(MeasureError):
        eq_ac.read_curves(tmp_path)
