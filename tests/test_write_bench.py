import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice.benchsetup import Setup  # noqa: E402
from dqslice.prbs import prbs7  # noqa: E402

SPEC = importlib.util.spec_from_file_location("write_bench", ROOT / "benches" / "write.py")
write = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(write)


@pytest.fixture
def deck(tmp_path):
    dram = tmp_path / "dram.sp"
    dram.write_text(".subckt dram_odt pad vddq vss\nrodt pad vddq 60\n.ends dram_odt\n")
    setup = Setup("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    bits = prbs7(write.WORDS * 8)
    return write.build_deck(setup, bits, 100e-9, tmp_path / "long.sp", dram, 45, 20), bits


def pwl_level(deck_text, position, time):
    line = re.search(rf"^vd{position} \S+ 0 pwl\((.*)\)$", deck_text, re.MULTILINE).group(1)
    fields = line.split()
    times = [float(value) for value in fields[0::2]]
    levels = [1 if "*1}" in value else 0 for value in fields[1::2]]
    return int(np.interp(time, times, levels) > 0.5)


# INSTANCES

def test_deck_holds_the_write_path(deck):
    text, _ = deck
    for name in ["xser", "xpre", "xesd", "xchan", "xdram"]:
        assert re.search(rf"^{name} ", text, re.MULTILINE), name
    assert len(re.findall(r"^xpu\d .* pu_leg$", text, re.MULTILINE)) == 6
    assert len(re.findall(r"^xpd\d .* pd_leg$", text, re.MULTILINE)) == 6
    assert re.search(r"^xser d0 d1 d2 d3 d4 d5 d6 d7 tclk tclkb ser_out \S+ vdd 0 ser8$", text, re.MULTILINE)
    assert re.search(r"^xpre ser_out oe odt pu_a pu_b pd_en vdd 0 predrv$", text, re.MULTILINE)
    assert re.search(r"^xdram pad_dram vddq_dram 0 dram_odt$", text, re.MULTILINE)
    assert len(re.findall(r"^xpu[0-3] pad pu_a ", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^xpu[45] pad pu_b ", text, re.MULTILINE)) == 2


def test_legs_take_the_given_trim_codes(deck):
    text, _ = deck
    for name, code in (("pu", 45), ("pd", 20)):
        levels = [f"v{name}t{bit} {name}t{bit}_src 0 {{vdd*{code >> bit & 1}}}" for bit in range(6)]
        assert all(level in text for level in levels)


def test_oe_is_high_and_odt_low(deck):
    text, _ = deck
    assert "voe oe_src 0 {vdd}" in text
    assert "vodt odt_src 0 0" in text


# SUPPLIES AND ENERGY

def test_write_energy_counts_the_driver_rails_alone(deck):
    text, _ = deck
    assert re.search(r"^xser .* vdd 0 ser8$", text, re.MULTILINE)
    assert len(re.findall(r"^x(pu|pd)\d .* vddq 0 p[ud]_leg$", text, re.MULTILINE)) == 12
    assert re.search(r"^xtx_div4_load .* vdd_load 0 ser8_inv", text, re.MULTILINE)
    assert "vvddq_dram vddq_dram 0 {vddq}" in text
    assert re.search(r"^wrdata write\.dat .*i\(vvdd\) i\(vvddq\)$", text, re.MULTILINE)


def constant_draw(vdd_ma, vddq_ma, stop=100e-9):
    t = np.linspace(0, stop, 2001)
    return {"time": t, "i(vvdd)": np.full(t.size, -vdd_ma * 1e-3), "i(vvddq)": np.full(t.size, -vddq_ma * 1e-3)}


def test_write_energy_of_a_known_draw():
    # 1 mA at 1.71 V and 2 mA at 1.89 V is 5.49 mW, or 2.745 pJ in a 500 ps UI
    data = constant_draw(1, 2)
    energy = write.write_energy_pj(data, 1.71, 1.89, 10e-9, 80e-9)
    assert energy == pytest.approx(2.745, rel=1e-9)


def test_write_energy_sees_each_supply_and_their_order():
    data = constant_draw(1, 2)
    assert write.write_energy_pj(data, 1.89, 1.71, 10e-9, 80e-9) == pytest.approx(2.655, rel=1e-9)
    assert write.write_energy_pj(constant_draw(1, 0), 1.71, 1.89, 10e-9, 80e-9) == pytest.approx(0.855)
    assert write.write_energy_pj(constant_draw(0, 2), 1.71, 1.89, 10e-9, 80e-9) == pytest.approx(1.89)


def test_write_energy_takes_whole_uis_of_the_window():
    # a ramp from 0 to 2 mA on vdd over 100 ns: whole UIs from 10 ns to 80.3 ns end at 80 ns
    t = np.linspace(0, 100e-9, 2001)
    data = {"time": t, "i(vvdd)": -2e-3 * t / 100e-9, "i(vvddq)": np.zeros(t.size)}
    mean_ma = 2 * (10 + 80) / 2 / 100
    assert write.write_energy_pj(data, 1.8, 1.8, 10e-9, 80.3e-9) == pytest.approx(mean_ma * 1.8 * 0.5, rel=1e-6)


def test_write_energy_without_a_current_fails():
    data = constant_draw(1, 2)
    del data["i(vvddq)"]
    with pytest.raises(KeyError):
        write.write_energy_pj(data, 1.8, 1.8, 10e-9, 80e-9)


# BIT ORDER

def test_words_carry_the_prbs_with_d0_first(deck):
    text, bits = deck
    sent = []
    for word in range(write.WORDS):
        middle = write.FIRST_LAUNCH + (word + 0.5) * write.WORD
        sent += [pwl_level(text, position, middle) for position in range(8)]
    assert sent == list(bits)


def test_a_swapped_order_is_seen():
    bits = prbs7(64)
    inputs = write.word_inputs(bits)
    assert list(inputs[0][:3]) == [bits[0], bits[8], bits[16]]
    assert list(inputs[7][:3]) == [bits[7], bits[15], bits[23]]
    assert list(inputs[0]) != list(inputs[1])


# FAILURES

def test_missing_ngspice_output_fails(tmp_path, silent_ngspice):
    (tmp_path / "long.sp").write_text("")
    (tmp_path / "dram.sp").write_text(".subckt dram_odt pad vddq vss\n.ends dram_odt\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "write.py"),
                             "--channel-netlist", str(tmp_path / "long.sp"),
                             "--dram-netlist", str(tmp_path / "dram.sp")],
                            cwd=ROOT, env=silent_ngspice, capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors" not in result.stdout


def test_dram_model_without_its_subcircuit_fails(tmp_path):
    empty = tmp_path / "dram.sp"
    empty.write_text("* nothing here\n")
    with pytest.raises(write.measure.MeasureError):
        write.dram_instance(empty, "pad_dram")
