import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dqslice import clockload  # noqa: E402

LEAVES = """
.subckt slicer inp inn clk outp outn vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail
xinp pairp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpre setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* xghost setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15
cw_setb setb vss 1.5f
.ends slicer

.subckt deser8_buffer a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends deser8_buffer

.subckt deser8 de do clk_e clk_o q0 clk_div4 vdd vss
xeven clk_e evenckb vdd vss deser8_buffer
xoddn oddckb clk_o vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xflop de evenckb q0 vdd vss flop
.ends deser8
"""


def devices(text):
    """(name, drain, gate, source, body, width) of every FET line."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            found.append((fields[0], *fields[1:5], width))
    return found


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LEAVES)
    return path


def test_load_takes_every_clock_device_of_each_bit(netlist):
    text = clockload.subcircuit(netlist, 3)
    assert text.startswith(".subckt byte_clock_load clk_e clk_o vdd vss")
    found = devices(text)
    # per bit: tail and precharge of two slicers, two buffer devices and one nfet of deser8
    assert len(found) == 3 * (2 + 2 + 3)
    on_e = sorted(width for _, _, gate, _, _, width in found if gate == "clk_e")
    on_o = sorted(width for _, _, gate, _, _, width in found if gate == "clk_o")
    assert on_e == sorted([32.0, 3.0, 1.0, 2.0] * 3)
    assert on_o == sorted([32.0, 3.0, 1.5] * 3)
    assert not any(width == 40.0 or width == 50.0 for *_, width in found)


def test_load_keeps_junction_areas_and_ties_nodes_to_their_reset_rails(netlist):
    text = clockload.subcircuit(netlist, 1)
    tail = next(line for line in text.splitlines() if "xtail" in line)
    assert "ad=9.28" in tail and "ps=64.58" in tail
    rows = {name.split("_", 1)[1].rsplit("_", 1)[0]: (drain, source) for name, drain, _, source, _, _ in
            devices(text)}
    assert rows["xtail"] == ("vss", "vss")
    assert rows["xpre"] == ("vdd", "vdd")
    # the buffer output is a node of its own, shared by its two devices, never a rail
    assert rows["xeven_xn"] == ("n2_xeven_y_0", "vss")
    assert rows["xeven_xp"] == ("n2_xeven_y_0", "vdd")
    # a lone clock nmos has its drain at the low rail, so it carries no current
    assert rows["xoddn"] == ("vss", "vss")


def test_no_clock_device_sits_across_the_supply(tmp_path):
    root = Path(__file__).resolve().parent.parent / "circuits"
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((root / name).read_text() for name in ("slicer.sp", "deser8.sp")))
    for name, drain, _, source, _, _ in devices(clockload.subcircuit(path, 2)):
        assert {drain, source} != {"vdd", "vss"}, name


def test_wire_covers_the_byte_whatever_the_count(netlist):
    for count in (1, 7):
        text = clockload.subcircuit(netlist, count)
        farad = clockload.WIRE_FARAD_PER_BIT * clockload.BYTE_BITS * 1e15
        assert f"cwire_clk_e clk_e vss {farad:g}f" in text
        assert f"cwire_clk_o clk_o vss {farad:g}f" in text


def test_real_leaves_give_the_slicer_pin_widths(tmp_path):
    root = Path(__file__).resolve().parent.parent / "circuits"
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((root / name).read_text() for name in ("slicer.sp", "deser8.sp")))
    found = devices(clockload.subcircuit(path, 1))
    tail = sum(width for name, *_, width in found if name.startswith("x0_") and "tail" in name)
    precharge = sum(width for name, *_, width in found if name.startswith("x0_") and "pre" in name)
    assert tail == pytest.approx(32)
    assert precharge == pytest.approx(18)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LEAVES.split(".subckt deser8_buffer")[0])
    with pytest.raises(clockload.ClockLoadError, match="deser8"):
        clockload.subcircuit(path, 8)


def test_missing_file_and_bad_count_fail(tmp_path, netlist):
    with pytest.raises(clockload.ClockLoadError):
        clockload.subcircuit(tmp_path / "absent.spice", 8)
    for count in (0, 9, 2.0):
        with pytest.raises(clockload.ClockLoadError):
            clockload.subcircuit(netlist, count)


def test_expression_in_a_clock_device_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LEAVES.replace("w=32 l=0.15", "w={wtail} l=0.15"))
    with pytest.raises(clockload.ClockLoadError, match="not a number"):
        clockload.subcircuit(path, 1)


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LEAVES.replace(".ends deser8\n", ""))
    with pytest.raises(clockload.ClockLoadError, match="not closed"):
        clockload.subcircuit(path, 1)
