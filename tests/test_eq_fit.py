import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import eq_ac  # noqa: E402
import eq_common  # noqa: E402
import eq_range  # noqa: E402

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
