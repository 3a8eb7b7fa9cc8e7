import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import spice  # noqa: E402
from dqslice.benchsetup import Setup  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

RAW = """Title: * lane
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vref)\tvoltage
\t1\tv(xdq.xeq.bias)\tvoltage
\t2\tv(xdq.m1#dbody)\tvoltage
\t3\ti(vvdd)\tcurrent
Values:
 0\t1.264000000000000e+00
\t7.640000000000000e-01
\t1.000000000000000e-03
\t-2.100000000000000e-03
"""


@pytest.fixture
def setup(tmp_path):
    return Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# NODESET

def test_nodeset_holds_every_node_voltage_and_nothing_else(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    text = spice.write_nodeset(tmp_path / "op.raw", tmp_path / "nodeset.spice").read_text()
    settings = re.findall(r"(\S+)=(\S+)", text)
    assert settings == [("v(vref)", "1.264"), ("v(xdq.xeq.bias)", "0.764")]


def test_nodeset_refuses_a_missing_or_cut_raw_file(tmp_path):
    with pytest.raises(MeasureError):
        spice.write_nodeset(tmp_path / "op.raw", tmp_path / "nodeset.spice")
    (tmp_path / "op.raw").write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        spice.write_nodeset(tmp_path / "op.raw", tmp_path / "nodeset.spice")
    (tmp_path / "op.raw").write_text(RAW.replace("7.640000000000000e-01", "nan?"))
    with pytest.raises(MeasureError):
        spice.write_nodeset(tmp_path / "op.raw", tmp_path / "nodeset.spice")


# DECKS

def test_operating_point_deck_runs_without_bypass(setup):
    bits = lane.sequence(lane.preroll_bits())
    text = lane.build_deck(setup, "chan_long", lane.Codes(), bits, 100e-9)
    assert re.search(r"^op$", text, re.MULTILINE)
    assert "bypass" not in text
    assert not re.search(r"^tran ", text, re.MULTILINE)


def test_transient_deck_starts_from_the_nodeset(setup, tmp_path):
    bits = lane.sequence(lane.preroll_bits())
    text = lane.build_deck(setup, "chan_long", lane.Codes(), bits, 100e-9, nodeset=tmp_path / "n.spice")
    assert f".include {tmp_path / 'n.spice'}" in text
    assert re.search(r"^\.options .*bypass=1", text, re.MULTILINE)
    assert re.search(r"^tran 1e-11 1\.0000e-07 0 1e-11$", text, re.MULTILINE)
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE).group(1).split()
    assert saved == lane.COLUMNS[1:]


def test_preroll_covers_five_pole_time_constants():
    tau = 1 / (2 * 3.141592653589793 * lane.LFEQ_POLE_HZ)
    assert lane.preroll_bits() * lane.UI >= 5 * tau
    assert (lane.preroll_bits() - 1) * lane.UI < 5 * tau
    assert lane.preroll_bits(2.0) >= 2 * lane.preroll_bits() - 1


def test_compared_bits_cover_a_prbs7_period():
    assert lane.COMPARED_WORDS * 8 >= 127


# FAILURES

def test_lane_without_ngspice_output_fails(silent_ngspice):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--channel", "long"],
                            cwd=ROOT, env=silent_ngspice, capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors" not in result.stdout
