import importlib.util
from pathlib import Path

import pytest

from dqslice import corners

ROOT = Path(__file__).resolve().parent.parent


def load_crossed():
    spec = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossed = load_crossed()


# CORNER HEADERS

def test_locked_corners_come_from_the_limits_alone():
    assert set(corners.corners()) == {"tt", "ss_hot", "ff_cold"}
    assert set(corners.every()) == set(corners.corners()) | set(corners.crossed())
    assert not set(corners.corners()) & set(corners.crossed())


def test_crossed_header_takes_each_corner_file_apart():
    text = corners.header("ff_rc_high")
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text and ".param vddq=1.89" in text

    text = corners.header("ss_rc_low")
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vddq=1.71" in text


def test_every_crossed_corner_keeps_vddq_at_vdd():
    for corner in corners.crossed().values():
        assert corner["params"]["vddq"] == corner["vdd"]
        assert 1.71 <= corner["vdd"] <= 1.89 and -40 <= corner["temp"] <= 125


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.header("ss_warm")


# BENCH OUTPUT

def test_echoed_figures_skip_other_lines():
    text = "dcd_ps = 16.14\nsetup_s             =  1.79e-09 targ=1.3e-08\nss_cold.pu_leg.code = 42\nnote = text\n"
    assert crossed.echoed(text) == {"dcd_ps": 16.14, "ss_cold.pu_leg.code": 42.0}


def test_missing_figure_fails_the_record():
    record = crossed.Record("ser8", "ss_cold")
    assert not crossed.need({"dcd_ps": 5.0}, record, "dcd_ps", "gbps")
    assert record.error == "no value for gbps"
    assert record.rows[-1]["verdict"] == "miss"


def test_not_a_number_is_missing():
    record = crossed.Record("slicer", "ss_cold")
    assert not crossed.need({"tcq_low_ps": float("nan")}, record, "tcq_low_ps")


def test_deck_copy_swaps_the_header_and_fails_on_a_missing_include(tmp_path):
    source = tmp_path / "benches" / "deck.sp"
    source.parent.mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "block.sp").write_text("* block\n")
    source.write_text("title\n.include ../build/hdr/tt.spice\n.include ../circuits/block.sp\n.end\n")
    copy = crossed.copy_deck(source, Path("/run/header.spice"), tmp_path / "copy.sp").read_text()
    assert ".include /run/header.spice" in copy
    assert f".include {(tmp_path / 'circuits' / 'block.sp').resolve()}" in copy

    source.write_text("title\n.include ../circuits/absent.sp\n.end\n")
    with pytest.raises(FileNotFoundError):
        crossed.copy_deck(source, Path("/run/header.spice"), tmp_path / "copy.sp")


def test_gain_table_rows_need_every_column():
    text = "| code | LFEQ | a |\n|---|---|---|\n| 0 | off | 1.0 |\n| 1 | on |\n| x | off | 2 |\n"
    assert crossed.table_rows(text, 3) == [["0", "off", "1.0"]]
