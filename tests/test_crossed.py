import importlib.util
import sys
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


# EXTRACTED EQ

sys.path.insert(0, str(ROOT / "benches"))
import eq_common  # noqa: E402

STAGE = """.subckt stage inp outp bias vss
xpair outp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 $ pair
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xres outp vss vss sky130_fd_pr__res_high_po_0p35 l=3
.ends stage
"""


def small_eq(folder):
    folder.mkdir()
    (folder / "eq.sp").write_text(".subckt eq in out bias vss\nxfirst in out bias vss stage\n.ends eq\n")
    (folder / "stage.sp").write_text(STAGE)
    return folder


def extraction(folder, *devices):
    path = folder / "eq.spice"
    path.write_text("* eq, extracted\n.subckt eq in out bias vss\n" + "\n".join(devices) + "\n.ends eq\n")
    return path


FINGERS = ["X0 out in xfirst_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
           "X1 xfirst_tail in out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
           "X2 xfirst_tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5",
           "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5",
           "X4 out vss sky130_fd_pr__res_high_po_0p35 l=3"]


def test_schematic_devices_take_the_flat_net_names(tmp_path):
    found = eq_common.schematic_mosfets(small_eq(tmp_path / "circuits"))
    assert found == [
        ("stage.xpair", "sky130_fd_pr__nfet_01v8", "out", "in", "xfirst_tail",
         "m.xeq.xfirst.xpair.msky130_fd_pr__nfet_01v8"),
        ("stage.xtail", "sky130_fd_pr__nfet_01v8", "xfirst_tail", "bias", "vss",
         "m.xeq.xfirst.xtail.msky130_fd_pr__nfet_01v8"),
    ]
    assert eq_common.mosfets(tmp_path / "circuits") == {
        "stage.xpair": ["m.xeq.xfirst.xpair.msky130_fd_pr__nfet_01v8"],
        "stage.xtail": ["m.xeq.xfirst.xtail.msky130_fd_pr__nfet_01v8"]}


def test_extraction_gives_every_finger_and_drops_shorted_dummies(tmp_path):
    circuits = small_eq(tmp_path / "circuits")
    found = eq_common.mosfets(circuits, extraction(tmp_path, *FINGERS))
    assert found == {"stage.xpair": ["m.xeq.x0.msky130_fd_pr__nfet_01v8", "m.xeq.x1.msky130_fd_pr__nfet_01v8"],
                     "stage.xtail": ["m.xeq.x2.msky130_fd_pr__nfet_01v8"]}


def test_extraction_device_unknown_to_the_schematic_fails(tmp_path):
    circuits = small_eq(tmp_path / "circuits")
    swapped = FINGERS + ["X5 out xfirst_tail in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15"]
    with pytest.raises(ValueError, match="X5|x5"):
        eq_common.mosfets(circuits, extraction(tmp_path, *swapped))
    other_model = FINGERS + ["X5 out in xfirst_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15"]
    with pytest.raises(ValueError):
        eq_common.mosfets(circuits, extraction(tmp_path, *other_model))


def test_schematic_device_missing_from_the_extraction_fails(tmp_path):
    circuits = small_eq(tmp_path / "circuits")
    with pytest.raises(ValueError, match="stage.xtail"):
        eq_common.mosfets(circuits, extraction(tmp_path, FINGERS[0], FINGERS[1], FINGERS[3]))


def test_missing_extraction_is_refused(tmp_path):
    with pytest.raises(RuntimeError, match="no extracted eq"):
        eq_common.use_extraction(tmp_path / "absent.spice")
    assert eq_common.EXTRACTED is None


def test_eq_benches_get_the_extraction_and_the_others_do_not(tmp_path, monkeypatch):
    calls = []

    def bench(record, script, arguments, folder):
        calls.append((script, arguments))
        return ""

    monkeypatch.setattr(crossed, "python_bench", bench)
    path = tmp_path / "eq.spice"
    for check in crossed.EQ_CHECKS:
        records = crossed.CHECKS[check]("ss_cold", tmp_path, extracted=path)
        assert records[0].error
        records = crossed.CHECKS[check]("ss_cold", tmp_path)
        assert records[0].error
    assert [arguments for _, arguments in calls[0::2]] == [
        ["--corner", "ss_cold", "--extracted-eq", str(path)] + (["--folder", str(tmp_path / "eq_ac")]
                                                               if check == "eq_ac" else [])
        for check in crossed.EQ_CHECKS]
    assert all("--extracted-eq" not in arguments for _, arguments in calls[1::2])
    assert set(crossed.EQ_CHECKS) <= set(crossed.CHECKS)


def test_crossed_refuses_a_missing_extraction_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["crossed.py", "--check", "eq_ac", "--folder", str(tmp_path / "runs"),
                                      "--extracted-eq", str(tmp_path / "absent.spice")])
    assert crossed.main() == 2
    assert "no extracted eq" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
