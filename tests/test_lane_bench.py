import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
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
    text = lane.build_deck(setup, "long", lane.Codes(), bits, 100e-9)
    assert re.search(r"^op$", text, re.MULTILINE)
    assert "bypass" not in text
    assert not re.search(r"^tran ", text, re.MULTILINE)


def test_transient_deck_starts_from_the_nodeset(setup, tmp_path):
    bits = lane.sequence(lane.preroll_bits())
    text = lane.build_deck(setup, "long", lane.Codes(), bits, 100e-9, nodeset=tmp_path / "n.spice")
    assert f".include {tmp_path / 'n.spice'}" in text
    assert re.search(r"^\.options .*bypass=1", text, re.MULTILINE)
    assert re.search(r"^tran 1e-11 1\.0000e-07 0 1e-11$", text, re.MULTILINE)
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE).group(1).split()
    assert saved == lane.COLUMNS[1:]


def test_preroll_covers_its_pole_time_constants():
    tau = 1 / (2 * 3.141592653589793 * lane.LFEQ_POLE_HZ)
    assert lane.preroll_bits() * lane.UI >= lane.PREROLL_TAUS * tau
    assert (lane.preroll_bits() - 1) * lane.UI < lane.PREROLL_TAUS * tau
    assert lane.preroll_bits(2.0) >= 2 * lane.preroll_bits() - 1
    assert lane.preroll_bits() == 37


def test_transient_ends_a_word_after_the_latest_compared_word():
    preroll = lane.preroll_bits()
    # the first compared word edge comes at most two words after the pre-roll
    latest_last_edge = preroll + 16 + 8 * (lane.COMPARED_WORDS - 1)
    assert len(lane.sequence(preroll)) - latest_last_edge >= 8


def test_compared_bits_cover_a_prbs7_period():
    assert lane.COMPARED_WORDS * 8 >= 127


# FAILURES

def test_lane_without_ngspice_output_fails(silent_ngspice):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")],
                            cwd=ROOT, env=silent_ngspice, capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors" not in result.stdout


# MODEL AGAINST TRANSISTORS

from types import SimpleNamespace  # noqa: E402

from dqslice import model  # noqa: E402
from test_model import DELAY, block_run, corner_run, square  # noqa: E402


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
    assert taller["eye_mv_model_over_pct"] == pytest.approx(-50)
    assert shorter["eye_mv_model_over_pct"] == pytest.approx(100)
    assert shorter["eye_ui_model_over_pct"] == pytest.approx(100)
    assert taller["eye_ui_model_over_pct"] == pytest.approx(0, abs=1e-6)


def test_model_errors_swap_moves_the_clock():
    training = clean_training()
    predicted = model.eye(training.blocks, "long", 0)
    errors = lane.model_errors(transistor(predicted.height, predicted.width_ui, -150e-12), training, "long",
                               lane.Codes(boost=0, dqs=0, swap=1))
    # clk_e rises 500 ps later in swap 1, one whole UI, so the phase is unchanged
    assert errors["centre_err_ps"] == pytest.approx(0, abs=5)


def test_block_plan_keeps_the_gain_channel_and_the_12db_run():
    plan = lane.block_plan()
    assert set(plan) == {"long", "short", "12db"}
    assert set(plan["long"]) == set(range(8))
    assert set(plan["short"]) == set(range(8))
    assert plan["12db"] == (7,) == lane.blocks.READ_PLAN["12db"]


def test_block_runs_take_the_strobe_on_the_long_and_short_channels(setup, monkeypatch):
    taken = []

    def run(self):
        taken.append((self.strobes, self.plan))
        raise spice.SimulationError("not run")

    monkeypatch.setattr(lane.ReportedBlockRun, "run", run)
    calibration = SimpleNamespace(resistor_ohm=240, pu_code=30, pd_code=31)
    with pytest.raises(spice.SimulationError):
        lane.trained_codes(setup, calibration, lane.channel_files({}))
    assert taken == [(("long", "short"), lane.block_plan())]


def test_hand_picked_lane_without_ngspice_output_fails(silent_ngspice):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--hand-picked"],
                            cwd=ROOT, env=silent_ngspice, capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors" not in result.stdout


# BOTH LANES

def test_both_decks_name_their_own_channel(setup):
    bits = lane.sequence(lane.preroll_bits())
    for channel, other in (("long", "short"), ("short", "long")):
        text = lane.build_deck(setup, channel, lane.Codes(), bits, 100e-9)
        assert re.search(rf"^xchan_dq dram_dq pad_dq chan_{channel}$", text, re.MULTILINE)
        assert re.search(rf"^xchan_dqs_p dram_dqs_p pad_dqs_p chan_{channel}$", text, re.MULTILINE)
        assert f"chan_{other}" not in text


def test_byte_clock_load_has_its_own_supply(setup):
    text = lane.build_deck(setup, "long", lane.Codes(), lane.sequence(lane.preroll_bits()), 100e-9)
    assert re.search(r"^xbyte_load clk_e clk_o vdd_load 0 byte_clock_load$", text, re.MULTILINE)
    assert re.search(r"^vvdd_load vdd_load 0 \{vdd\}$", text, re.MULTILINE)
    assert "i(vvdd_load)" in lane.COLUMNS


def fake_result(errors, cpu):
    measured = lane.Measured(SimpleNamespace(errors=errors, bits=136), SimpleNamespace(height=0.6, width_ui=0.77),
                             2.0, -10e-12, 500e-12, SimpleNamespace(differential=0.1, common_mode=-0.2),
                             10.0, 6.0, 11.0, 10.0, 1.0)
    return lane.Result(measured, cpu, 234)


def test_lanes_run_at_once_in_their_own_folders(setup, monkeypatch):
    started = []
    both = __import__("threading").Barrier(2, timeout=10)

    def run_lane(setup, channel, codes, preroll, *rest):
        started.append((channel, codes.boost))
        both.wait()
        return fake_result(0, 100.0), {}

    monkeypatch.setattr(lane, "run_lane", run_lane)
    codes = {"long": lane.Codes(boost=7), "short": lane.Codes(boost=2)}
    results = lane.run_lanes(setup, codes, 74)
    assert sorted(started) == [("long", 7), ("short", 2)]
    assert set(results) == {"long", "short"}


@pytest.mark.parametrize("failing", ["long", "short"])
def test_a_failing_lane_fails_the_bench(setup, monkeypatch, failing):
    def run_lane(setup, channel, *rest):
        if channel == failing:
            raise spice.SimulationError(f"ngspice exited with 1 on the {channel} lane")
        return fake_result(0, 100.0), {}

    monkeypatch.setattr(lane, "run_lane", run_lane)
    with pytest.raises(spice.SimulationError, match=failing):
        lane.run_lanes(setup, {"long": lane.Codes(), "short": lane.Codes()}, 74)


def corner_training():
    found = {"long": {"bits": [{"height": 64}, {"height": 50}]}, "short": {"bits": [{"height": 52}]}}
    return lane.Training(model.Blocks.from_dict(corner_run()), found, 300.0, 60.0)


def test_figures_name_both_lanes_and_end_with_the_cpu():
    training = corner_training()
    codes = {"long": lane.Codes(boost=0, dqs=0), "short": lane.Codes(boost=1, dqs=0)}
    results = {"long": fake_result(0, 500.0), "short": fake_result(3, 700.0)}
    found = lane.figures(results, codes, training, 74, 2000.0)
    for name in ("errors", "bits", "boost_code", "eye_mv_err_pct", "eye_ui_err_pct", "centre_err_ps",
                 "energy_pj", "energy_byte_pj", "dq_path_mw", "strobe_path_mw", "kickback_diff_mv",
                 "kickback_cm_mv", "clock_spacing_ps", "gbps", "eye_mv", "eye_ui", "vref_code", "dqs_code",
                 "swap"):
        assert name in found and f"short_{name}" in found
    assert found["errors"] == 0 and found["short_errors"] == 3
    assert found["vref_height_codes"] == 64 and found["short_vref_height_codes"] == 52
    assert found["boost_code"] == 0 and found["short_boost_code"] == 1
    assert found["lane_cpu_s"] == 500.0 and found["short_lane_cpu_s"] == 700.0
    assert found["cpu_s_per_bit"] == pytest.approx(500 / 234)
    assert found["short_cpu_s_per_bit"] == pytest.approx(700 / 234)
    assert found["kickback_diff_mv"] == pytest.approx(100)
    assert found["kickback_cm_mv"] == pytest.approx(-200)

    lines = lane.figure_lines(found)
    parsed = [re.fullmatch(r"([a-z_0-9]+) = ([-+0-9.e]+)", line) for line in lines]
    assert all(parsed), [line for line, match in zip(lines, parsed) if not match]
    names = [match.group(1) for match in parsed]
    assert len(names) == len(set(names))
    assert names[-1] == "cpu_s"
    assert float(parsed[-1].group(2)) == 2000.0
    for name in ("lane_cpu_s", "short_lane_cpu_s", "cpu_s_per_bit", "short_cpu_s_per_bit", "blocks_cpu_s",
                 "training_cpu_s"):
        assert name in names


def test_hand_picked_figures_have_no_model_errors():
    codes = {"long": lane.Codes(), "short": lane.Codes()}
    results = {"long": fake_result(0, 500.0), "short": fake_result(0, 600.0)}
    found = lane.figures(results, codes, None, 74, 1200.0)
    assert "eye_mv_err_pct" not in found and "short_eye_mv_err_pct" not in found
    assert "blocks_cpu_s" not in found
    assert list(found)[-1] == "cpu_s"


# THE MODEL'S ROWS

ROWS = ("model_best_eye_mv", "model_best_eye_ui", "short_model_best_eye_mv", "margin_ui", "log10_ber_12db")
COMPANIONS = ("model_best_boost", "model_best_vref", "model_best_dqs", "model_best_swap", "short_model_best_boost",
              "short_model_best_vref", "margin_boost", "margin_vref", "margin_width_ps", "jitter_rms_ps",
              "noise_rms_mv", "ber_12db_boost", "ber_12db_vref", "ber_12db_phase_ps")


def test_trained_figures_carry_the_model_rows():
    training = corner_training()
    codes = {"long": lane.Codes(boost=0, dqs=0), "short": lane.Codes(boost=1, dqs=0)}
    results = {"long": fake_result(0, 500.0), "short": fake_result(0, 700.0)}
    found = lane.figures(results, codes, training, 74, 2000.0)
    for name in ROWS + COMPANIONS:
        assert name in found, name
    assert found["model_best_eye_mv"] == pytest.approx(400, abs=0.5)
    assert found["short_model_best_eye_mv"] == pytest.approx(270, abs=0.5)
    assert found["short_model_best_boost"] == 7 and found["model_best_boost"] == 0
    assert found["model_best_eye_ui"] == pytest.approx(1.0, abs=0.02)
    assert -25 < found["log10_ber_12db"] < -22
    # the transistor lanes keep their own eyes, and the model's eye at the lane's codes its own name
    assert found["eye_mv"] == pytest.approx(600) and found["short_eye_mv"] == pytest.approx(600)
    assert "model_eye_mv" in found and "lane_codes_eye_mv" not in found
    assert list(found)[-1] == "cpu_s"


def test_the_model_rows_are_those_of_the_blocks_bench():
    training = corner_training()
    library = model.figures(training.blocks)
    found = lane.model_figures(training.blocks)
    assert list(found.values()) == list(library.values())
    pairs = dict(zip(library, found))
    assert pairs["eye_mv"] == "model_best_eye_mv" and pairs["eye_ui"] == "model_best_eye_ui"
    assert pairs["short_eye_mv"] == "short_model_best_eye_mv"
    assert pairs["margin_ui"] == "margin_ui" and pairs["log10_ber_12db"] == "log10_ber_12db"


def test_the_model_rows_take_no_name_of_the_lanes():
    training = corner_training()
    codes = {"long": lane.Codes(boost=0, dqs=0), "short": lane.Codes(boost=1, dqs=0)}
    results = {"long": fake_result(0, 500.0), "short": fake_result(0, 700.0)}
    without = lane.figures(results, codes, training, 74, 2000.0)
    without = {name for name in without if name not in lane.model_figures(training.blocks)}
    lanes = set(lane.figures(results, codes, None, 74, 2000.0))
    lanes |= set(lane.model_errors(results["long"].measured, training, "long", codes["long"]))
    lanes |= {f"short_{name}" for name in lanes}
    assert not lanes & set(lane.model_figures(training.blocks))
    assert len(lane.figures(results, codes, training, 74, 2000.0)) == \
        len(without) + len(lane.model_figures(training.blocks))


def test_hand_picked_figures_print_no_model_row():
    codes = {"long": lane.Codes(), "short": lane.Codes()}
    results = {"long": fake_result(0, 500.0), "short": fake_result(0, 600.0)}
    found = lane.figures(results, codes, None, 74, 1200.0)
    for name in ROWS + COMPANIONS + ("vref_height_codes",):
        assert name not in found, name


# EYE PLOT

@pytest.mark.parametrize("extracted, behavioural, view", [
    ("eq.spice", "", "extracted eq"), (None, "", "schematic"), ("eq.spice", "eq", "schematic")])
def test_the_eye_title_names_the_eq_it_ran(extracted, behavioural, view):
    args = argparse.Namespace(extracted_eq=extracted, behavioural=behavioural)
    title = lane.eye_title("long", "tt", args, fake_result(0, 1.0))
    assert title == f"long channel, tt, {view}, 136 bits"


def test_the_reported_block_run_keeps_the_block_run_interface():
    import inspect
    for name in ("simulate", "steps"):
        assert (inspect.signature(getattr(lane.ReportedBlockRun, name))
                == inspect.signature(getattr(lane.blocks.BlockRun, name)))


# A BOARD OF THE USER'S OWN

BOARD = """* a board with a subcircuit of its own name
.subckt my_board dram pad
c1 dram 0 1p
t1 dram 0 mid 0 z0=50 td=1.5n
r1 mid pad 2
c2 pad 0 1p
.ends my_board
"""


def channel_includes(text):
    """Files of the deck's .include lines that define a subcircuit the deck's xchan lines use."""
    used = set(re.findall(r"^xchan\w* \S+ \S+ (\S+)$", text, re.MULTILINE))
    found = []
    for path in re.findall(r"^\.include (\S+)$", text, re.MULTILINE):
        names = re.findall(r"^\.subckt (\S+)", Path(path).read_text(), re.MULTILINE) if Path(path).is_file() else []
        if used & set(names):
            found.append((Path(path), sorted(used)))
    return found


def test_one_channel_option_reaches_the_block_runs_and_the_lane(setup, tmp_path, monkeypatch):
    board = tmp_path / "my_board.sp"
    board.write_text(BOARD)
    channels = lane.channel_files({"long": str(board)})
    assert channels == {"long": board.resolve(), "short": ROOT / "channels" / "chan_short.sp"}

    # block runs: the read and DQS decks, written and not run
    decks = {}

    def simulate(self, name, text, part=None):
        decks[name] = text
        raise spice.SimulationError("not run")

    monkeypatch.setattr(lane.blocks.BlockRun, "simulate", simulate)
    calibration = SimpleNamespace(resistor_ohm=240, pu_code=30, pd_code=31)
    run = lane.ReportedBlockRun(setup, lane.block_plan(), calibration=calibration, channels=channels)
    for channel in lane.CHANNELS:
        with pytest.raises(spice.SimulationError):
            run.reads(channel, (7,))
        with pytest.raises(spice.SimulationError):
            run.dqs(channel)

    # both lanes: the operating point decks, written and not run
    def run_with_cpu(deck, folder):
        decks[f"lane_{Path(folder).name}"] = Path(deck).read_text()
        raise spice.SimulationError("not run")

    monkeypatch.setattr(lane.spice, "run_with_cpu", run_with_cpu)
    with pytest.raises(spice.SimulationError):
        lane.run_lanes(setup, {"long": lane.Codes(), "short": lane.Codes()}, 37, None, channels)
    transient = lane.build_deck(setup, channels["long"], lane.Codes(), lane.sequence(37), 100e-9,
                                nodeset=tmp_path / "n.spice")

    assert sorted(decks) == ["dqs_long", "dqs_short", "lane_long", "lane_short", "read_long_7", "read_short_7"]
    for name in ("read_long_7", "dqs_long", "lane_long"):
        assert channel_includes(decks[name]) == [(board.resolve(), ["my_board"])], name
    assert channel_includes(transient) == [(board.resolve(), ["my_board"])]
    for name in ("read_short_7", "dqs_short", "lane_short"):
        assert channel_includes(decks[name]) == [(ROOT / "channels" / "chan_short.sp", ["chan_short"])], name
    assert not any("chan_long" in text for text in decks.values())


def test_the_block_run_file_names_its_channel_files(setup, tmp_path, monkeypatch):
    board = tmp_path / "my_board.sp"
    board.write_text(BOARD)
    channels = lane.channel_files({"short": board})
    run = lane.ReportedBlockRun(setup, lane.block_plan(), calibration=None, channels=channels)
    assert run.netlist("short") == board.resolve()
    assert run.netlist("long") == ROOT / "channels" / "chan_long.sp"
    assert run.channel_delay("short") == pytest.approx(1.5e-9, rel=0.1)


@pytest.mark.parametrize("text", [
    "* no subcircuit\nr1 a b 1\n",
    ".subckt one a b\nr1 a b 1\n.ends\n.subckt two a b\nr1 a b 1\n.ends\n",
    ".subckt three a b c\nr1 a b 1\nr2 b c 1\n.ends\n",
    ".subckt lossy a b\nw1 a 0 b 0 rlgcmodel=line n=1 l=1\n.ends\n",
])
def test_a_board_netlist_the_block_runs_cannot_use_fails_before_any_run(tmp_path, text):
    board = tmp_path / "board.sp"
    board.write_text(text)
    with pytest.raises(MeasureError):
        lane.channel_files({"long": board})
    with pytest.raises(MeasureError):
        lane.channel_files({"short": tmp_path / "missing.sp"})


def test_lane_with_a_missing_channel_file_fails_before_zq(silent_ngspice, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--long-channel",
                             str(tmp_path / "missing.sp")], cwd=ROOT, env=silent_ngspice, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "missing.sp" in result.stderr and "ZQ" not in result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line] == ["cpu_s"]


def test_make_lane_passes_both_channel_files():
    result = subprocess.run(["make", "-n", "lane", "CORNER=ss_hot", "LONG_CHANNEL=tests/cases/chan_board_5ns.sp",
                             "SHORT_CHANNEL=channels/chan_12db.sp"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    command = " ".join(result.stdout.replace("\\\n", " ").split())
    assert (f"benches/lane.py --corner ss_hot --extracted-eq build/extracted/eq.spice "
            f"--long-channel {ROOT / 'tests/cases/chan_board_5ns.sp'} "
            f"--short-channel {ROOT / 'channels/chan_12db.sp'}") in command
    assert command.index("signoff extract signoff/dqslice.toml eq") < command.index("benches/lane.py")
    plain = subprocess.run(["make", "-n", "lane"], cwd=ROOT, capture_output=True, text=True).stdout
    assert "--long-channel" not in plain and "--short-channel" not in plain


# PRE-ROLL ON A LONG BOARD

def test_the_compared_words_wait_for_the_channel_delay_past_a_word():
    assert [lane.lead_bits(delay) for delay in (0.0, 1.02e-9, 3.34e-9, 4.0e-9, 4.01e-9, 8.27e-9)] == \
        [8, 8, 8, 8, 9, 17]
    assert len(lane.sequence(37, 17)) - len(lane.sequence(37)) == 9
    for lead in (8, 17):
        latest_last_edge = 37 + lead + 8 + 8 * (lane.COMPARED_WORDS - 1)
        assert len(lane.sequence(37, lead)) - latest_last_edge >= 8
    for delay in (-1e-12, 60e-9, float("nan")):
        with pytest.raises(MeasureError):
            lane.lead_bits(delay)


def test_the_project_channels_keep_a_lead_of_one_word():
    from dqslice.channel import netlist_delay
    for name in ("chan_long.sp", "chan_short.sp"):
        assert lane.lead_bits(netlist_delay(ROOT / "channels" / name)) == lane.WORD


def test_word_edges_start_after_the_pre_roll_and_its_lead():
    t = np.arange(0.0, 120e-9, 5e-12)
    divided = np.where(np.mod(t - 0.3e-9, 4e-9) < 2e-9, 1.8, 0.0)   # rises at 0.3 ns and every 4 ns
    # the pre-roll and a word end at 24.5 ns, and with a lead of 17 bits at 29 ns
    first = lane.word_edges(t, divided, lane.START, 37, 1.8)
    assert first[0] == pytest.approx(28.3e-9, abs=5e-12) and first.size == lane.COMPARED_WORDS
    later = lane.word_edges(t, divided, lane.START, 37, 1.8, 17)
    assert later[0] == pytest.approx(32.3e-9, abs=5e-12)
    short = t < 90e-9
    assert lane.word_edges(t[short], divided[short], lane.START, 37, 1.8).size == lane.COMPARED_WORDS
    with pytest.raises(MeasureError, match="15 deserialiser words"):
        lane.word_edges(t[short], divided[short], lane.START, 37, 1.8, 17)


# EXTRACTED EQ BY HAND

def lane_args(tmp_path, extracted):
    return argparse.Namespace(corner="tt", behavioural="", folder=tmp_path / "lane",
                              circuits=str(ROOT / "circuits"), extracted_eq=extracted)


def test_extracted_eq_takes_the_place_of_its_schematic(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    extracted = tmp_path / "eq.spice"
    extracted.write_text(".subckt eq in vref outp outn b0 b1 b2 lfeq_en vdd vss\n* drawn\n.ends eq\n")
    setup = lane.prepare(lane_args(tmp_path, str(extracted)))
    text = setup.netlist.read_text()
    assert "* drawn" in text
    assert ".subckt ctle" not in text.lower()
    schematic = lane.prepare(lane_args(tmp_path, None)).netlist.read_text()
    assert "* drawn" not in schematic
    assert ".subckt ctle" in schematic.lower()


def test_missing_extracted_eq_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(lane.LaneError):
        lane.prepare(lane_args(tmp_path, str(tmp_path / "none.spice")))
