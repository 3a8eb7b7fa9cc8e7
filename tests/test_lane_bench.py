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
    # the byte clock load is read from the slicer and deser8 leaves of the cells file
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "circuits" / "slicer.sp").read_text() + (ROOT / "circuits" / "deser8.sp").read_text())
    return Setup("tt", tmp_path, tmp_path / "header.spice", cells)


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


# MODEL AGAINST TRANSISTORS

from types import SimpleNamespace  # noqa: E402

from dqslice import model  # noqa: E402
from test_model import DELAY, block_run, square  # noqa: E402


def clean_training():
    """A whole-UI eye of 0.4 V whose centre is 1.35 ns after the DRAM boundary; clk_e at 1.2 ns."""
    return lane.Training(model.Blocks.from_dict(block_run(pulses=square(0.4))), {}, 0.0, 0.0)


def transistor(height, width_ui, offset):
    return SimpleNamespace(eye=SimpleNamespace(height=height, width_ui=width_ui), sample_offset=offset)


def test_model_errors_known_answer():
    training = clean_training()
    predicted = model.eye(training.blocks, "long", 0)
    assert predicted.delay == pytest.approx(DELAY + lane.UI / 2, abs=5e-12)
    errors = lane.model_errors(transistor(predicted.height, predicted.width_ui, -150e-12), training, "long",
                               lane.Codes(boost=0, dqs=0))
    assert errors["model_sample_offset_ps"] == pytest.approx(-150, abs=5)
    assert errors["centre_err_ps"] == pytest.approx(0, abs=5)
    assert errors["eye_mv_err_pct"] == pytest.approx(0, abs=1e-6)
    assert errors["eye_ui_err_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("offset, expected", [(-100e-12, 50), (-200e-12, 50), (150e-12, 200)])
def test_model_phase_error_sign(offset, expected):
    training = clean_training()
    predicted = model.eye(training.blocks, "long", 0)
    errors = lane.model_errors(transistor(predicted.height, predicted.width_ui, offset), training, "long",
                               lane.Codes(boost=0, dqs=0))
    assert errors["centre_err_ps"] == pytest.approx(expected, abs=5)


def test_model_height_error_both_orders():
    training = clean_training()
    predicted = model.eye(training.blocks, "long", 0)
    taller = lane.model_errors(transistor(2 * predicted.height, predicted.width_ui, -150e-12), training,
                               "long", lane.Codes(boost=0, dqs=0))
    shorter = lane.model_errors(transistor(predicted.height / 2, predicted.width_ui / 2, -150e-12), training,
                                "long", lane.Codes(boost=0, dqs=0))
    assert taller["eye_mv_err_pct"] == pytest.approx(50)
    assert shorter["eye_mv_err_pct"] == pytest.approx(100)
    assert shorter["eye_ui_err_pct"] == pytest.approx(100)


def test_model_errors_swap_moves_the_clock():
    training = clean_training()
    predicted = model.eye(training.blocks, "long", 0)
    errors = lane.model_errors(transistor(predicted.height, predicted.width_ui, -150e-12), training, "long",
                               lane.Codes(boost=0, dqs=0, swap=1))
    # clk_e rises 500 ps later in swap 1, one whole UI, so the phase is unchanged
    assert errors["centre_err_ps"] == pytest.approx(0, abs=5)


def test_block_plan_keeps_the_gain_channel():
    assert set(lane.block_plan("short")) == {"long", "short"}
    assert set(lane.block_plan("long")) == {"long"}


def test_hand_picked_lane_without_ngspice_output_fails(silent_ngspice):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--channel", "long",
                             "--hand-picked"], cwd=ROOT, env=silent_ngspice, capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors" not in result.stdout
