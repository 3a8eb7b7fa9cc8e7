import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import eq_alone  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(5, 10, 201)


def shelf(zero, pole, gain=0.5):
    return gain * (1 + 1j * FREQUENCY / zero) / (1 + 1j * FREQUENCY / pole)


def test_boost_of_a_shelf_is_its_known_lift():
    # a zero at 100 MHz and a pole at 10 GHz lift 1 GHz by 10/1.005 over 1 MHz
    expected = 20 * np.log10(abs(1 + 10j) / abs(1 + 0.1j)) - 20 * np.log10(abs(1 + 0.01j))
    assert eq_alone.boost(FREQUENCY, shelf(100e6, 10e9)) == pytest.approx(expected, abs=0.02)


def test_boost_keeps_its_sign_and_scale():
    lift = eq_alone.boost(FREQUENCY, shelf(100e6, 200e6))
    droop = eq_alone.boost(FREQUENCY, shelf(200e6, 100e6))
    assert lift == pytest.approx(20 * np.log10(abs(1 + 10j) / abs(1 + 5j)), abs=0.01)
    assert droop == pytest.approx(-lift, abs=0.02)
    assert eq_alone.boost(FREQUENCY, 3 * shelf(100e6, 200e6)) == pytest.approx(lift, abs=1e-9)


def test_boost_reads_the_ratio_at_its_own_two_points():
    # the gain doubles between 1 MHz and 1 GHz and nowhere else
    gain = np.where(FREQUENCY < 3e7, 1.0, 2.0).astype(complex)
    assert eq_alone.boost(FREQUENCY, gain) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[FREQUENCY > 2e6], shelf(100e6, 10e9)[FREQUENCY > 2e6]),
    (FREQUENCY[FREQUENCY < 5e8], shelf(100e6, 10e9)[FREQUENCY < 5e8]),
    (FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, 1.0)),
    (FREQUENCY, np.zeros_like(FREQUENCY)),
    (FREQUENCY[::-1], shelf(100e6, 10e9)),
    (FREQUENCY[:1], shelf(100e6, 10e9)[:1]),
])
def test_boost_refuses_a_short_or_broken_response(frequency, gain):
    with pytest.raises(MeasureError):
        eq_alone.boost(frequency, gain)


def test_read_boosts_refuses_a_missing_or_garbled_file(tmp_path):
    for code in eq_alone.CODES.values():
        rows = "\n".join(f"{f:.6e} {g.real:.6e} {g.imag:.6e}" for f, g in zip(FREQUENCY, shelf(1e8, 1e10)))
        (tmp_path / eq_alone.curve_file(code)).write_text("frequency gain_re gain_im\n" + rows + "\n")
    found = eq_alone.read_boosts(tmp_path)
    assert found["lowest"] == pytest.approx(found["highest"])
    (tmp_path / eq_alone.curve_file(7)).write_text("frequency gain_re gain_im\n1e5 oops 0\n")
    with pytest.raises(MeasureError):
        eq_alone.read_boosts(tmp_path)
    (tmp_path / eq_alone.curve_file(7)).unlink()
    with pytest.raises(MeasureError):
        eq_alone.read_boosts(tmp_path)


def test_bench_without_ngspice_output_prints_no_figure(silent_ngspice):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "eq_alone.py")], env=silent_ngspice,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    figures = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["cpu_s"]
