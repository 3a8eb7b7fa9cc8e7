import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dqslice import channel
from dqslice.channel import Line, Series, Shunt
from dqslice.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "channel.py"
FREQUENCY = np.array([0.0, 1e8, 1e9, 3.3e9])


def load_bench():
    spec = importlib.util.spec_from_file_location("channel_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def s_parameters(ladder, frequency=FREQUENCY):
    return channel.abcd_to_s(*channel.cascade(ladder, frequency))


# ABCD CASCADE

def test_matched_lossless_line_passes_everything_with_its_delay():
    delay = 137e-12
    s = s_parameters([Line(50.0, delay)])
    assert np.allclose(np.abs(s[:, 1, 0]), 1.0, atol=1e-12)
    assert np.allclose(s[:, 1, 0], np.exp(-2j * np.pi * FREQUENCY * delay), atol=1e-12)
    assert np.allclose(s[:, 0, 0], 0.0, atol=1e-12)


def test_two_halves_of_a_line_equal_the_whole():
    whole = s_parameters([Line(65.0, 80e-12)])
    halves = s_parameters([Line(65.0, 40e-12), Line(65.0, 40e-12)])
    assert np.allclose(whole, halves, atol=1e-12)
    assert abs(whole[2, 1, 0]) < 1.0


def test_series_resistor_gives_the_textbook_s21():
    resistance = 30.0
    s = s_parameters([Series(resistance)])
    assert np.allclose(s[:, 1, 0], 2 * 50.0 / (2 * 50.0 + resistance), atol=1e-12)
    assert np.allclose(s[:, 0, 0], resistance / (2 * 50.0 + resistance), atol=1e-12)
    assert np.allclose(s[:, 0, 1], s[:, 1, 0], atol=1e-12)


def test_shunt_capacitor_gives_the_textbook_s21():
    capacitance = 1e-12
    s = s_parameters([Shunt(capacitance)])
    expected = 2 / (2 + 2j * np.pi * FREQUENCY * capacitance * 50.0)
    assert np.allclose(s[:, 1, 0], expected, atol=1e-12)


def test_cascade_survives_a_ladder_far_above_cut_off():
    ladder = [Series(1.0, ((10.0, 1e-9),)), Shunt(1e-12)] * 400
    s = s_parameters(ladder, np.array([1e6, 50e9]))
    assert np.all(np.isfinite(s))
    assert abs(s[1, 1, 0]) < 1e-20


# LADDER

@pytest.mark.parametrize("name", sorted(channel.CHANNELS))
def test_ladder_dc_resistance_is_the_sum_of_the_segments(name):
    described = channel.CHANNELS[name]
    matrix, log_scale = channel.cascade(channel.stages(described), [0.0])
    resistance = matrix[0, 0, 1].real * math.exp(log_scale[0])
    assert resistance == pytest.approx(described.r_dc, rel=1e-5)


def test_netlist_dc_resistance_in_ngspice(tmp_path):
    described = channel.CHANNELS["chan_long"]
    deck = tmp_path / "dc.sp"
    deck.write_text("\n".join([
        "ladder dc resistance",
        f".include {channel.channel_path('chan_long')}",
        "i_force 0 a dc 1",
        "x_ladder a 0 chan_long",
        ".control", "set num_threads=1", "op", "print v(a)", ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("v(a)")]
    assert values, log
    assert float(values[0]) == pytest.approx(described.r_dc, rel=1e-4)


def test_channel_files_are_current_and_small():
    for name, described in channel.CHANNELS.items():
        path = channel.channel_path(name)
        text = path.read_text()
        assert channel.same_text(text, channel.channel_file(described))
        assert "python3 -m dqslice.channel" in text.splitlines()[1]
        assert path.stat().st_size < 100_000


def test_loss_sections_are_no_further_apart_than_the_pitch():
    for described in channel.CHANNELS.values():
        ladder = channel.stages(described)
        lines = [stage.delay for stage in ladder if isinstance(stage, Line)]
        assert min(lines) > 0
        assert max(lines) <= channel.LOSS_PITCH
        assert sum(lines) == pytest.approx(described.delay, rel=0.05)


def test_twelve_db_channel_loss():
    assert channel.loss_db(channel.CHANNELS["chan_12db"]) == pytest.approx(12.0, abs=0.2)


def test_skin_and_dielectric_branches_follow_their_laws():
    segment = channel.Segment("trace", 0.1, **channel.BOARD)
    series, shunt = channel._loss_section(segment, segment.length)
    frequency = np.array([1e7, 1e8, 1e9, 4e9])
    omega = 2 * np.pi * frequency
    resistance = series.impedance(omega).real
    expected = segment.length * (segment.r_dc + segment.skin * np.sqrt(frequency / 1e9))
    assert np.allclose(resistance, expected, rtol=0.06)
    conductance = shunt.admittance(omega).real
    expected = omega * segment.capacitance * segment.length * segment.loss_tangent
    assert np.allclose(conductance[1:], expected[1:], rtol=0.08)


def test_dram_model_termination_and_pad(tmp_path):
    deck = tmp_path / "dram.sp"
    deck.write_text("\n".join([
        "dram bench model",
        f".include {ROOT / 'benches' / 'dram.sp'}",
        "v_rail vddq 0 1.8",
        "x_odt odt vddq 0 dram_odt",
        "r_load odt 0 60",
        "v_probe probe 0 dc 0 ac 1",
        "r_probe probe pad 1k",
        "x_pad pad 0 dram_pad",
        ".control", "set num_threads=1", "op", "print v(odt)",
        "ac lin 1 1e9 1e9", "print vm(pad)", ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    values = {line.split("=")[0].strip(): float(line.split("=")[1])
              for line in log.splitlines() if line.strip().startswith(("v(odt)", "vm(pad)"))}
    assert values["v(odt)"] == pytest.approx(0.9, rel=1e-6)
    reactance = 1e3 * values["vm(pad)"] / math.sqrt(1 - values["vm(pad)"] ** 2)
    assert 1 / (2 * np.pi * 1e9 * reactance) == pytest.approx(250e-15, rel=1e-4)


# PULSE COMPARISON

@pytest.fixture(scope="module")
def long_pulse(tmp_path_factory):
    bench = load_bench()
    folder = tmp_path_factory.mktemp("pulse")
    time, simulated = bench.run_pulse(folder, "chan_long")
    return bench, time, simulated


def test_pulse_matches_its_own_network(long_pulse):
    bench, time, simulated = long_pulse
    error = channel.pulse_error_pct(time, simulated, bench.reference_pulse("chan_long"),
                                    bench.TRAN_STEP)
    assert error < 5


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_pulse_comparison_catches_a_scaled_s21(long_pulse, scale):
    bench, time, simulated = long_pulse
    reference = bench.reference_pulse("chan_long", scale=scale)
    assert channel.pulse_error_pct(time, simulated, reference, bench.TRAN_STEP) > 5


def test_pulse_comparison_catches_a_late_pulse(long_pulse):
    bench, time, simulated = long_pulse
    reference = bench.reference_pulse("chan_long")
    late = np.roll(reference, int(round(100e-12 / bench.TRAN_STEP)))
    assert channel.pulse_error_pct(time, simulated, late, bench.TRAN_STEP) > 5


def test_pulse_comparison_refuses_a_cut_simulation(long_pulse):
    bench, time, simulated = long_pulse
    keep = time < 3.5e-9
    with pytest.raises(MeasureError, match="died away"):
        channel.pulse_error_pct(time[keep], simulated[keep], bench.reference_pulse("chan_long"),
                                bench.TRAN_STEP)


def test_pulse_comparison_refuses_bad_samples(long_pulse):
    bench, time, simulated = long_pulse
    reference = bench.reference_pulse("chan_long")
    broken = simulated.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        channel.pulse_error_pct(time, broken, reference, bench.TRAN_STEP)
    with pytest.raises(MeasureError):
        channel.pulse_error_pct(time[:1], simulated[:1], reference, bench.TRAN_STEP)


# BENCH FAILURES

FAKE_WRITER = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
for name in re.findall(r"^wrdata (\\S+)", deck, re.MULTILINE):
    with open(name, "w") as handle:
        handle.write({content!r})
"""


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text(script)
    path.chmod(0o755)
    return folder


@pytest.mark.parametrize("case", ["silent", "garbled", "one_row", "error"])
def test_bench_fails_when_ngspice_output_is_missing_or_garbled(tmp_path, case):
    fakes = tmp_path / "bin"
    fakes.mkdir()
    if case == "silent":
        fake_ngspice(fakes, "#!/bin/sh\nexit 0\n")
    elif case == "garbled":
        garbage = "frequency re im\n1e8 0.5 x0.1\n2e8 0.4 0.2\n"
        fake_ngspice(fakes, FAKE_WRITER.format(python=sys.executable, content=garbage))
    elif case == "one_row":
        fake_ngspice(fakes, FAKE_WRITER.format(python=sys.executable, content="time v(b)\n0 0\n"))
    else:
        fake_ngspice(fakes, "#!/bin/sh\necho 'Error: unknown subckt: x_chan_long'\nexit 0\n")
    environment = dict(os.environ, PATH=f"{fakes}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.startswith("channel:")


def test_bench_fails_on_a_stale_channel_file(tmp_path, monkeypatch):
    bench = load_bench()
    stale = tmp_path / "chan_long.sp"
    stale.write_text(channel.channel_path("chan_long").read_text().replace("rel=10", "rel=1", 1))
    monkeypatch.setattr(channel, "channel_path", lambda name: stale)
    with pytest.raises(bench.BenchError, match="remake"):
        bench.check_channel_files(["chan_long"])


def test_channel_file_check_allows_the_last_digit_only():
    expected = channel.channel_file(channel.CHANNELS["chan_short"])
    first = next(line for line in expected.splitlines() if line.startswith("r1 "))
    value = first.split()[-1]
    nudged = f"{float(value) * (1 + 2e-6):.6g}"
    assert channel.same_text(expected.replace(first, first.replace(value, nudged)), expected)
    doubled = f"{float(value) * 2:.6g}"
    assert not channel.same_text(expected.replace(first, first.replace(value, doubled)), expected)
    assert "t1 a 0" in expected
    assert not channel.same_text(expected.replace("t1 a 0", "t1 b 0", 1), expected)


@pytest.mark.parametrize("content", [None, "time v(b)\n0 0\n1e-12 0.1\n",
                                     "time v(b)\n0 0\n1e-12 abc\n"])
def test_pulse_run_fails_on_a_missing_or_short_waveform(tmp_path, monkeypatch, content):
    bench = load_bench()

    def fake_run(deck, folder, log_name=None):
        if content is not None:
            (Path(folder) / "tran.dat").write_text(content)
        return ""

    monkeypatch.setattr(bench.spice, "run", fake_run)
    with pytest.raises(MeasureError):
        bench.run_pulse(tmp_path, "chan_long")


# DELAY OF A NETLIST

def test_case_channels_are_current_and_name_their_generator():
    for name, described in channel.CASES.items():
        text = (channel.CASE_FOLDER / f"{name}.sp").read_text()
        assert text.splitlines()[0].startswith("* Generated by dqslice/channel.py")
        assert channel.same_text(text, channel.case_file(described))


def test_netlist_delay_of_a_lossless_line_between_matched_ports(tmp_path):
    path = tmp_path / "line.sp"
    path.write_text("* line\n.subckt line a b\nt1 a 0 b 0 z0=50 td=2.5n\n.ends line\n")
    assert channel.netlist_delay(path) == pytest.approx(2.5e-9, rel=1e-6)
    path.write_text("* two lines\n.subckt two a b\nt1 a 0 m 0 z0=50 td=1.5e-9 rel=10\n"
                    "t2 m 0 b 0 z0=50 td=2e-9\n.ends two\n")
    assert channel.netlist_delay(path) == pytest.approx(3.5e-9, rel=1e-6)


def test_netlist_delay_of_an_rc_low_pass(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text("* rc\n.subckt rc a b\nr1 a b 100\nc1 b 0 1p\n.ends rc\n")
    # 50 ohm source, 100 ohm series, 1 pF against 50 ohm: tau = (150 || 50) * 1 pF
    tau = 150 * 50 / 200 * 1e-12
    frequency = np.linspace(*channel.DELAY_BAND, 46)
    phase = -np.arctan(2 * np.pi * frequency * tau)
    expected = -(phase[-1] - phase[0]) / (2 * np.pi * (frequency[-1] - frequency[0]))
    assert channel.netlist_delay(path) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", ["chan_short", "chan_long", "chan_12db"])
def test_netlist_delay_of_each_channel_is_near_its_line_delay(name):
    found = channel.netlist_delay(channel.channel_path(name))
    assert found == pytest.approx(channel.CHANNELS[name].delay, rel=0.06)


@pytest.mark.parametrize("text", [
    "* nothing\n",
    "* bad element\n.subckt x a b\nq1 a b 0 npn\n.ends x\n",
    "* bad value\n.subckt x a b\nr1 a b ten\n.ends x\n",
    "* open port\n.subckt x a b\nr1 a 0 50\n.ends x\n",
])
def test_netlist_delay_refuses_what_it_cannot_read(tmp_path, text):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(MeasureError):
        channel.netlist_delay(path)
