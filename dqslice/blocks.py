"""Block runs at one corner for the read model: read pulses, VREF DAC, slicer and DQS path."""
import json
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import clockload, codestep, corners, spice
from .channel import netlist_delay, subcircuit
from .measure import MeasureError, _waveform, crossings
from .prbs import prbs7
from .registers import CODE_OHM

ROOT = Path(__file__).resolve().parent.parent
FORMAT = "dqslice-blocks-2"

UI = 500e-12
STEP = 5e-12                 # spacing of every waveform in the file
EDGE = 80e-12                # DRAM driver edge, 0 to 100 %, as in the lane
DRAM_OHM = 40
ZQ_OHM = 240                 # bench ZQ resistor
VREF_CODE = 32
VREF_CODES = 64
BOOSTS = range(8)
CHANNELS = {"long": "chan_long", "short": "chan_short", "12db": "chan_12db"}

LEAVES = ["esd", "pu_leg", "pd_leg", "predrv", "vref_dac", "eq",
          "slicer", "deser8", "dqs_rx", "dqs_dly", "zq_ref"]
LEVELS = ["circuits/dq_drv.sp", "circuits/dqs_slice.sp"]


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def supplies(corner):
    table = corners.every()[corner]
    return float(table["vdd"]), float(table.get("params", {}).get("vddq", table["vdd"]))


# DECK PIECES

def include_lines(setup):
    lines = [f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return lines


def read_supplies(vdd, vddq):
    """Supplies of the read path and the code levels that its registers drive."""
    return ["",
            "* SUPPLIES",
            f"vvdd_rx vdd_rx 0 {vdd}",
            f"vvdd_tx vdd_tx 0 {vdd}",
            f"vvddq vddq 0 {vddq}",
            f"vvddq_ref vddq_ref 0 {vddq}",
            f"vcode_high code_high 0 {vdd}",
            "vcode_low code_low 0 0"]


def read_receiver(vdd, lfeq="lfeq_en0"):
    """The idle driver with its termination, the pad, the VREF DAC, the eq and both slicers at static clocks.

    lfeq names the net of the eq's LFEQ enable.
    """
    return ["xdrv pad ser_out0 oe0 odt0 put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5",
            "+ vdd_tx vddq 0 dq_drv",
            "xesd pad core vddq 0 esd",
            "xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vddq_ref 0 vref_dac",
            f"xeq core vref eqp eqn b0 b1 b2 {lfeq} vdd_rx 0 eq",
            f"vclk_high clk_high 0 {vdd}",
            "vclk_low clk_low 0 0",
            "xslice_e eqp eqn clk_high de den vdd_rx 0 slicer",
            "xslice_o eqp eqn clk_low do don vdd_rx 0 slicer"]


def static_code(name, bits):
    """Register outputs behind their output resistance."""
    return [f"rcode_{name}{index} {'code_high' if bit else 'code_low'} {name}{index} {CODE_OHM}"
            for index, bit in enumerate(bits)]


def pwl_text(points):
    return " ".join(f"{time:.5e} {value:.6g}" for time, value in points)


# READ PULSES

# The small pulse waits 3 ns and is read against the output's level in the UI before it. Under a
# starved eq bias the operating point sat 0.13 mV off the level the transient settles to, inside
# ngspice's tolerances, and against the operating point that step read as 2 % of the pulse unsettled.
PULSE_START = 3.2e-9         # leading UI boundary of the small pulse at the DRAM source
PULSE_TAIL = 26.7e-9         # after the channel delay; 30 ns on the long channel moves the eye under 0.1 % against 40
PULSE_SHARE = 0.1            # small pulse, as a share of the swing from the mean to the high level
BURST_OPENING = 114          # PRBS7 bit that opens the burst: alternate bits, both longest runs, a lone one
BURST_BITS = 24
BURST_GUARD = 0.5e-9         # between the small pulse's window and the burst's arrival, for its precursor
BURST_TAIL = 0.5e-9          # after the last bit's arrival, for its main cursor
SAMPLE_REACH = 50e-12        # transfer points lie this close to a main cursor; at 75 ps the short channel's edges enter
TRANSFER_RESOLUTION = 1e-6   # V
TRANSFER_SPREAD = 0.35       # largest distance of a point from the rising fit, as a share of its span
READ_STEP = 30e-12           # step bound; the eye moves by 0.3 % against 20 ps, and 20 ps by under 0.5 % against 5 ps
VREF_PROBE = (31, 33)        # codes either side of 32 for the vref gain
START_AGREEMENT = 1e-3       # transient start against the operating point at code 32
REST_SPREAD = 0.01           # largest move of the output in the UI before the small pulse, as a share of its peak


def read_times(channel_delay):
    """Leading UI boundary of the small pulse, end of its window at the eq, leading UI boundary of the
    full-swing burst and end of the transient.

    The small pulse's window runs a channel delay and then a fixed time, so a longer channel keeps
    its whole LFEQ tail. The burst leaves the source while that window is still open and reaches
    the eq just after it closes.
    """
    if not 0 <= channel_delay < 50e-9:
        raise MeasureError(f"a channel delay of {channel_delay:.4g} s")
    window = PULSE_START + channel_delay + PULSE_TAIL
    burst = window - channel_delay + BURST_GUARD
    return PULSE_START, window, burst, burst + channel_delay + BURST_BITS * UI + BURST_TAIL


def burst_bits():
    return np.roll(prbs7(127), -BURST_OPENING)[:BURST_BITS]


def dram_source(mean, high, low, channel_delay):
    small, _, burst, _ = read_times(channel_delay)
    level = mean + PULSE_SHARE * (high - mean)
    points = [(0.0, mean), (small - EDGE / 2, mean), (small + EDGE / 2, level),
              (small + UI - EDGE / 2, level), (small + UI + EDGE / 2, mean)]
    levels = [mean] + [high if bit else low for bit in burst_bits()] + [mean]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = burst + (index - 1) * UI
            points += [(boundary - EDGE / 2, levels[index - 1]), (boundary + EDGE / 2, levels[index])]
    return pwl_text(points)


def read_deck(setup, channel, boost, vdd, vddq, output, trim, step=READ_STEP, gain=True, channel_delay=None):
    """The read path on one channel, a small pulse and then a high and a low one, at one boost code or
    at each of several.

    With several codes (boost a sequence), one process runs them in turn, so the netlist is
    expanded once; output is then a pattern with {boost}, and each printed value carries the
    code's tag (read_tag). At each code, operating points at VREF code 32 (and, with gain, at
    the codes either side) come first. The transient starts from the mean level of the DRAM
    driver. trim holds the pull-up and pull-down codes that ZQ calibration found.
    """
    boosts = (boost,) if isinstance(boost, int) else tuple(boost)
    if not boosts:
        raise MeasureError("a read deck needs a boost code")
    path, name = channel_netlist(channel)
    if channel_delay is None:
        channel_delay = netlist_delay(path)
    stop = read_times(channel_delay)[3]
    lines = [f"* read path pulses, {path.stem} channel, boost {' '.join(map(str, boosts))}"] + include_lines(setup)
    lines += [f".include {path.resolve()}", f".include {ROOT / 'benches' / 'dram.sp'}"]
    lines += read_supplies(vdd, vddq)
    lines += [
        "",
        "* DRAM DRIVER AND CHANNEL",
        f"vdram dram_src 0 pwl({dram_source(vddq / 2, vddq, 0.0, channel_delay)})",
        f"rdram dram_src dram {DRAM_OHM}",
        "xdram dram 0 dram_pad",
        f"xchan dram pad {name}",
        "",
        "* REGISTERS",
    ]
    lines += static_code("put", bits_of(trim[0], 6))
    lines += static_code("pdt", bits_of(trim[1], 6))
    if isinstance(boost, int):
        lines += static_code("b", bits_of(boost, 3))
    else:
        for index, bit in enumerate(bits_of(boosts[0], 3)):
            lines += [f"vvb{index} vb{index}_src 0 {vdd * bit:g}", f"rcode_b{index} vb{index}_src b{index} {CODE_OHM}"]
    lines += static_code("ser_out", [0]) + static_code("oe", [0]) + static_code("odt", [1])
    lines += static_code("lfeq_en", [1])
    for index, bit in enumerate(bits_of(VREF_CODE, 6)):
        lines += [f"vvc{index} vc{index}_src 0 {vdd * bit:g}", f"rcode_vc{index} vc{index}_src vc{index} {CODE_OHM}"]
    lines += [
        "",
        "* SLICE UNDER TEST",
        "* The driver idles with its termination on. The receiver is the read path of dq_rx without",
        "* deser8: the slicers sit at static clocks, one evaluating and one precharging as clk_e and",
        "* clk_o leave them between edges, so deser8 would load only their outputs. It doubled the",
        "* cost of a pulse.",
    ]
    lines += read_receiver(vdd)
    lines += [
        "",
        "* Bypass is left off: with it the operating point at ff_cold put vref at vddq.",
        ".options klu",
        ".save v(eqp) v(eqn) v(vref)",
        ".control",
        "set num_threads=1",
    ]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for code in boosts:
        tag = read_tag(boost, code)
        if not isinstance(boost, int):
            lines += [f"alter vvb{index} = {vdd * bit:g}" for index, bit in enumerate(bits_of(code, 3))]
        for vref_code in (VREF_PROBE if gain else ()) + (VREF_CODE,):
            lines += [f"alter vvc{index} = {vdd * bit:g}" for index, bit in enumerate(bits_of(vref_code, 6))]
            lines += ["op",
                      f"let out_{vref_code}{tag} = v(eqp) - v(eqn)",
                      f"let vref_{vref_code}{tag} = v(vref)",
                      f"let cm_{vref_code}{tag} = (v(eqp) + v(eqn)) / 2",
                      f'echo "out_{vref_code}{tag} = $&out_{vref_code}{tag}"',
                      f'echo "vref_{vref_code}{tag} = $&vref_{vref_code}{tag}"',
                      f'echo "cm_{vref_code}{tag} = $&cm_{vref_code}{tag}"']
        lines += [f"tran {step:.4g} {stop:.5e} 0 {step:.4g}",
                  "rusage all",
                  f"wrdata {output.format(boost=code)} v(eqp) v(eqn)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tag(boost, code):
    """Suffix of the values printed for one code: none for a single-code deck."""
    return "" if isinstance(boost, int) else f"_b{code}"


def pulse_samples(t, difference, mean, channel_delay):
    """The small pulse on the file's grid, scaled to a full swing (high level minus low level)."""
    small, window, _, stop = read_times(channel_delay)
    grid = np.arange(int(round((window - small) / STEP))) * STEP
    t, difference = _waveform(t, difference)
    if t[0] > small or t[-1] < stop - STEP:
        raise MeasureError(f"the pulse waveform spans {t[0]:.4g} to {t[-1]:.4g} s, "
                           f"short of {small:.4g} to {stop:.4g} s")
    return 2 * (np.interp(small + grid, t, difference) - mean) / PULSE_SHARE


def rest_level(t, difference):
    """Level and peak-to-peak move of the output over the UI before the small pulse leaves the source."""
    t, difference = _waveform(t, difference)
    end = PULSE_START - EDGE / 2
    if t[0] > end - UI or t[-1] < end:
        raise MeasureError(f"the waveform spans {t[0]:.4g} to {t[-1]:.4g} s, short of the UI before the small pulse")
    inside = (t > end - UI) & (t < end)
    times = np.concatenate(([end - UI], t[inside], [end]))
    values = np.interp(times, t, difference)
    level = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / UI
    return level, np.ptp(values)


def small_pulse(t, difference, channel_delay):
    """The small pulse against the output's level just before it, scaled to a full swing."""
    level, spread = rest_level(t, difference)
    pulse = pulse_samples(t, difference, level, channel_delay)
    peak = np.abs(pulse).max() * PULSE_SHARE / 2
    if spread > REST_SPREAD * peak:
        raise MeasureError(f"the eq's output moves by {spread * 1e3:.3g} mV in the UI before the small pulse, "
                           f"which peaks at {peak * 1e3:.3g} mV")
    return pulse


def monotone_fit(values):
    """Least-squares non-decreasing fit of values in their order (pool adjacent violators)."""
    pools = []
    for value in np.asarray(values, dtype=float):
        pools.append([value, 1])
        while len(pools) > 1 and pools[-2][0] * pools[-1][1] > pools[-1][0] * pools[-2][1]:
            total, count = pools.pop()
            pools[-1][0] += total
            pools[-1][1] += count
    return np.concatenate([np.full(count, total / count) for total, count in pools])


def main_cursors(pulse):
    """Offsets on the file's grid from the burst's leading UI boundary at which the transfer is
    taken: the main cursor of every bit, within SAMPLE_REACH either side."""
    peak = int(np.argmax(pulse))
    if peak == 0 or pulse[peak] <= 0:
        raise MeasureError("the small pulse has no positive peak")
    per_ui, reach = int(round(UI / STEP)), int(round(SAMPLE_REACH / STEP))
    if peak < reach:
        raise MeasureError("the small pulse peaks at its first sample")
    return (peak + per_ui * np.arange(BURST_BITS)[:, None] + np.arange(-reach, reach + 1)).reshape(-1)


def burst_superposition(pulse, offsets):
    """The small-signal superposition of the burst at offsets on the file's grid from its leading UI
    boundary, from the mean."""
    per_ui = int(round(UI / STEP))
    bits = burst_bits()
    train = np.zeros((bits.size - 1) * per_ui + 1)
    train[::per_ui] = bits - 0.5
    if pulse.size <= offsets.max():
        raise MeasureError(f"the small pulse spans {pulse.size} samples, short of the burst's {offsets.max() + 1}")
    return np.convolve(train, pulse)[offsets]


def rising_transfer(linear, actual):
    """The least-squares rising curve through the points (linear, actual), from the lowest level.

    Each run of points that the fit pools into one level becomes one point at their mean input,
    and a step of under 1 uV in either, which the file's rounding would flatten, is dropped.
    A point far from the curve fails the fit.
    """
    order = np.argsort(linear, kind="stable")
    linear, actual = linear[order], actual[order]
    fitted = monotone_fit(actual)
    span = fitted[-1] - fitted[0]
    if not span > 0:
        raise MeasureError("the eq's output falls while the small-signal superposition rises")

    # Levels of a healthy eq lie within 11 % of the curve (boost 0, long channel, ff_cold). Under the
    # eq bias fault the starved eq's levels scatter by up to 30 % on the short channel, and that run
    # must still give the model its small eye.
    distance = np.abs(actual - fitted).max() / span
    if distance > TRANSFER_SPREAD:
        raise MeasureError(f"the eq's output lies {distance:.0%} of its span from the rising curve through it, "
                           f"more than {TRANSFER_SPREAD:.0%}")

    levels = np.split(np.arange(linear.size), np.flatnonzero(np.diff(fitted) > TRANSFER_RESOLUTION) + 1)
    inputs = np.array([linear[level].mean() for level in levels])
    outputs = np.array([fitted[level[0]] for level in levels])
    keep = [0]
    for index in range(1, inputs.size):
        if inputs[index] > inputs[keep[-1]] + TRANSFER_RESOLUTION:
            keep.append(index)
    return inputs[keep], outputs[keep]


def transfer_points(t, difference, mean, pulse, channel_delay):
    """The eq's output against the small-signal superposition at the burst's main cursors.

    Both are in eqp - eqn. The eq's output lags the superposition on a full-swing edge, so
    points on the edges would pull the curve under the levels that the eye is made of.
    """
    burst = read_times(channel_delay)[2]
    t, difference = _waveform(t, difference)
    offsets = main_cursors(pulse)
    times = burst + STEP * offsets
    if times[-1] > t[-1]:
        raise MeasureError(f"the burst waveform ends at {t[-1]:.4g} s, before its last main cursor at {times[-1]:.4g} s")
    linear, actual = rising_transfer(burst_superposition(pulse, offsets), np.interp(times, t, difference) - mean)
    return mean + linear, mean + actual


def read_result(log, data_path, channel_delay, gain=True, tag=""):
    """Mean level, operating points, small-signal pulse and output transfer of one read run, or of
    one code of a batch (tag)."""
    names = [f"out_{VREF_CODE}", f"cm_{VREF_CODE}", f"vref_{VREF_CODE}"]
    if gain:
        names += [f"{kind}_{code}" for code in VREF_PROBE for kind in ("out", "vref")]
    values = {name: value for name, value in zip(names, spice.measures(log, [name + tag for name in names]).values())}
    data = spice.read_wrdata(data_path, ["time", "v(eqp)", "v(eqn)"])
    difference = data["v(eqp)"] - data["v(eqn)"]
    start = difference[0] - values[f"out_{VREF_CODE}"]
    if abs(start) > START_AGREEMENT:
        raise MeasureError(f"the transient starts {start * 1e3:.1f} mV away from the operating point")
    mean = values[f"out_{VREF_CODE}"]
    pulse = small_pulse(data["time"], difference, channel_delay)
    linear, actual = transfer_points(data["time"], difference, mean, pulse, channel_delay)
    result = {"mean": mean, "cm": values[f"cm_{VREF_CODE}"], "pulse": pulse,
              "transfer": {"in": linear, "out": actual}}
    if gain:
        low, high = VREF_PROBE
        moved = values[f"vref_{high}"] - values[f"vref_{low}"]
        if abs(moved) < 1e-4:
            raise MeasureError(f"vref moved by {moved * 1e3:.3g} mV between codes {low} and {high}")
        result["vref_gain"] = (values[f"out_{high}"] - values[f"out_{low}"]) / moved
    return result


# VREF DAC

def vref_deck(setup, vdd, vddq):
    """The DAC alone at every code, one operating point each. Its load, the eq's follower, draws no DC."""
    lines = ["* vref_dac levels", f".include {setup.header}", f".include {setup.netlist}", "",
             f"vvddq vddq 0 {vddq}"]
    for index in range(6):
        lines += [f"vvc{index} vc{index}_src 0 0", f"rcode_vc{index} vc{index}_src vc{index} {CODE_OHM}"]
    lines += ["xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vddq 0 vref_dac", "", ".control", "set num_threads=1"]
    for code in range(VREF_CODES):
        lines += [f"alter vvc{index} = {vdd * bit:g}" for index, bit in enumerate(bits_of(code, 6))]
        lines += ["op", f"let vref_{code} = v(vref)", f'echo "vref_{code} = $&vref_{code}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vref_levels(log):
    values = spice.measures(log, [f"vref_{code}" for code in range(VREF_CODES)])
    levels = np.array([values[f"vref_{code}"] for code in range(VREF_CODES)])
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the VREF DAC levels do not rise with the code")
    return levels


# SLICER

CLOCK_PERIOD = 1e-9
SLICER_START = 1e-9          # first clock rise at the source
SLICER_CYCLES = 49
INPUT_OHM = 300              # about the eq's output resistance
INPUT_EDGE = 10e-12
STEP_FIRST = -60e-12         # input step against the clock source rise, first cycle
STEP_PITCH = 5e-12           # and its advance per cycle
APERTURE_STEPS = {"a10": (0.045, 0.005), "a50": (0.025, 0.025), "a90": (0.005, 0.045)}   # (from, to) in V
SENSITIVITY_LEVELS = (0.001, 0.002, 0.003, 0.005, 0.008, 0.02, 0.05)   # differential, V; 20 and 50 mV for a common mode where 8 are missed
SENSITIVITY_PATTERN = (1, -1, 1, -1, "low", 1, 1, -1, "high", -1)  # a large bit of each sign, then one against it
LARGE_BIT = 0.2
TCQ_LEVEL = 0.005            # clock to output at the smallest input the slicer must resolve
RAMP = 0.0072                # offset ramp from -RAMP to +RAMP over the run
SLICER_STEP = 10e-12


def clock_rise(cycle):
    return SLICER_START + cycle * CLOCK_PERIOD


def aperture_inputs(low, high):
    """From -low to +high at a later point in each cycle, back at the clock's falling edge."""
    points = [(0.0, -low)]
    for cycle in range(SLICER_CYCLES):
        rise = clock_rise(cycle)
        step = rise + STEP_FIRST + cycle * STEP_PITCH
        back = rise + CLOCK_PERIOD / 2
        points += [(step - INPUT_EDGE / 2, -low), (step + INPUT_EDGE / 2, high),
                   (back - INPUT_EDGE / 2, high), (back + INPUT_EDGE / 2, -low)]
    return points


def sensitivity_values(level):
    values = []
    for cycle in range(SLICER_CYCLES):
        entry = SENSITIVITY_PATTERN[cycle % len(SENSITIVITY_PATTERN)]
        values.append(-LARGE_BIT if entry == "low" else LARGE_BIT if entry == "high" else entry * level)
    return values


def held_inputs(values):
    """One value a cycle, changed at the clock's falling edge ahead of the cycle's rise."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        change = clock_rise(cycle) - CLOCK_PERIOD / 2
        points += [(change - INPUT_EDGE / 2, values[cycle - 1]), (change + INPUT_EDGE / 2, values[cycle])]
    return points


def ramp_inputs():
    return [(0.0, -RAMP), (clock_rise(0) - CLOCK_PERIOD / 2, -RAMP),
            (clock_rise(SLICER_CYCLES - 1) + CLOCK_PERIOD / 2, RAMP)]


def slicer_instances():
    instances = {name: aperture_inputs(*levels) for name, levels in APERTURE_STEPS.items()}
    for index, level in enumerate(SENSITIVITY_LEVELS):
        instances[f"s{index}"] = held_inputs(sensitivity_values(level))
    instances["ramp"] = ramp_inputs()
    return instances


def slicer_columns(name):
    return [f"v(clk_{name})", f"v(inp_{name})", f"v(inn_{name})", f"v(outp_{name})", f"v(outn_{name})"]


def slicer_deck(setup, vdd, cm, output, step=SLICER_STEP):
    """Slicers at the eq's output common mode, each with its own two-stage clock buffer.

    The inputs step through the eq's output resistance, and each output carries a
    deser8 input flop.
    """
    stop = clock_rise(SLICER_CYCLES - 1) + 0.9 * CLOCK_PERIOD
    lines = ["* slicer offset, sensitivity and aperture", f".include {setup.header}",
             f".include {setup.netlist}", "", f"vvdd vdd 0 {vdd}",
             f"vclock clock 0 pulse(0 {vdd} {SLICER_START:.4e} 30p 30p 470p {CLOCK_PERIOD:.4e})", ""]
    columns = []
    for name, points in slicer_instances().items():
        positive = [(time, cm + value / 2) for time, value in points]
        negative = [(time, cm - value / 2) for time, value in points]
        lines += [
            f"* {name.upper()}",
            f"vinp_{name} inp_{name}_src 0 pwl({pwl_text(positive)})",
            f"vinn_{name} inn_{name}_src 0 pwl({pwl_text(negative)})",
            f"rinp_{name} inp_{name}_src inp_{name} {INPUT_OHM}",
            f"rinn_{name} inn_{name}_src inn_{name} {INPUT_OHM}",
            f"xbufn_{name} clkb_{name} clock 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"xbufp_{name} clkb_{name} clock vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58",
            f"xdrvn_{name} clk_{name} clkb_{name} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            f"xdrvp_{name} clk_{name} clkb_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58",
            f"xslicer_{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} vdd 0 slicer",
            f"xloadp_{name} outp_{name} clkb_{name} latchp_{name} vdd 0 deser8_flop",
            f"xloadn_{name} outn_{name} clkb_{name} latchn_{name} vdd 0 deser8_flop",
            "",
        ]
        columns += slicer_columns(name)
    lines += [
        ".options klu",
        f".save {' '.join(columns)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {step:.4g} {stop:.5e} 0 {step:.4g}",
        "rusage all",
        f"wrdata {output} {' '.join(columns)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def best_split(positions, decisions):
    """Point between the decisions that are mostly high on one side and low on the other.

    Decisions high at the low positions and low at the high ones give a falling split, the
    opposite a rising one. The split with the fewest decisions on the wrong side is taken,
    and more than two on the wrong side fails.
    """
    positions = np.asarray(positions, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if positions.ndim != 1 or positions.shape != decisions.shape or positions.size < 2:
        raise MeasureError("a split needs two or more positions with one decision each")
    if np.any(np.diff(positions) <= 0):
        raise MeasureError("split positions must increase")
    best = None
    for rising in (False, True):
        wanted = decisions if rising else ~decisions
        for index in range(1, positions.size):
            wrong = int(np.count_nonzero(wanted[:index]) + np.count_nonzero(~wanted[index:]))
            if best is None or wrong < best[0]:
                best = (wrong, index, rising)
    wrong, index, rising = best
    if wrong > 2:
        raise MeasureError(f"the decisions do not change once along the sweep ({wrong} out of place)")
    return (positions[index - 1] + positions[index]) / 2, rising


def cycle_decisions(t, clock, outp, vdd, cycles):
    """Clock crossings at the slicer pin and the decision each leaves half a period later."""
    rises = crossings(t, clock, vdd / 2, "rise")
    if rises.size != cycles:
        raise MeasureError(f"{rises.size} clock rises at the slicer, {cycles} expected")
    decided = np.interp(rises + CLOCK_PERIOD / 2, t, outp) > vdd / 2
    return rises, decided


def step_times():
    return np.array([clock_rise(cycle) + STEP_FIRST + cycle * STEP_PITCH for cycle in range(SLICER_CYCLES)])


def aperture_point(data, name, vdd):
    """Step time at the source against the clock at the slicer pin, where the slicer stops taking the new value.

    The source times are used because the slicer's kickback through the input resistance
    crosses any level at the pin more than once.
    """
    t = data["time"]
    rises, decided = cycle_decisions(t, data[f"v(clk_{name})"], data[f"v(outp_{name})"], vdd, SLICER_CYCLES)
    point, rising = best_split(step_times() - rises, decided)
    if rising:
        raise MeasureError(f"{name}: the slicer takes the new value only when it comes late")
    return point


def slicer_figures(data, vdd):
    """Offset, sensitivity, aperture, clock to output and sampling delay from one slicer run."""
    t = data["time"]

    # aperture
    # A step from -a to +b flips the decision where the slicer's sampling weight ahead of the
    # step is b / (a + b), so the steps of 45 to 5 mV and 5 to 45 mV give its 10 % and 90 % points.
    t10, t50, t90 = (aperture_point(data, name, vdd) for name in ("a10", "a50", "a90"))
    aperture = t90 - t10
    if aperture < -STEP_PITCH:
        raise MeasureError(f"the aperture comes out negative ({aperture * 1e12:.1f} ps)")

    # sensitivity, the least level from which every larger one decides every cycle right
    passing = []
    clock_to_q = None
    for index, level in enumerate(SENSITIVITY_LEVELS):
        name = f"s{index}"
        rises, decided = cycle_decisions(t, data[f"v(clk_{name})"], data[f"v(outp_{name})"], vdd,
                                         SLICER_CYCLES)
        expected = np.array(sensitivity_values(level)) > 0
        passing.append(bool(np.all(decided == expected)))
        if level == TCQ_LEVEL:
            clock_to_q = output_delay(t, data[f"v(outp_{name})"], data[f"v(outn_{name})"], rises, decided, vdd)
    if not passing[-1]:
        raise MeasureError(f"the slicer misses {SENSITIVITY_LEVELS[-1] * 1e3:g} mV, the largest level run")
    first = len(passing)
    while first > 0 and passing[first - 1]:
        first -= 1
    sensitivity = SENSITIVITY_LEVELS[first]

    # offset from the slow ramp, read at the source as the steps are
    rises, decided = cycle_decisions(t, data["v(clk_ramp)"], data["v(outp_ramp)"], vdd, SLICER_CYCLES)
    times, values = np.array(ramp_inputs()).T
    ramp = np.interp(rises, times, values)
    offset, rising = best_split(ramp, decided)
    if not rising:
        raise MeasureError("the slicer decides low on a rising input")
    return {"offset": float(offset), "sensitivity": float(sensitivity), "aperture": float(max(aperture, 0.0)),
            "clock_to_q": float(clock_to_q), "sample_delay": float(t50)}


def output_delay(t, outp, outn, rises, decided, vdd):
    """Worst clock to output over the cycles whose decision differs from the last one."""
    worst = None
    for cycle in range(1, rises.size):
        if decided[cycle] == decided[cycle - 1]:
            continue
        output = outp if decided[cycle] else outn
        edges = crossings(t, output, vdd / 2, "rise")
        edges = edges[(edges > rises[cycle]) & (edges < rises[cycle] + CLOCK_PERIOD / 2)]
        if edges.size == 0:
            raise MeasureError(f"the slicer output does not rise within half a period of {rises[cycle]:.4g} s")
        delay = edges[0] - rises[cycle]
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("no decision changed, so no clock to output was measured")
    return worst


# DQS PATH

DQS_START = 0.2e-9           # first rising DQS boundary at the DRAM
DQS_PATH = 4.2e-9            # pad arrival to the later clock's first rise at code 0; 3.97 ns at ss_hot
DQS_SETTLE = 0.8e-9          # least time from the first clock rise, and from the swap, to the rises that count
DQS_RISES = 2                # rises counted in each swap state
DQS_MARGIN = 0.2e-9
DQS_SPLIT = 0.02             # DQS sources at 0.48 and 0.52 VDDQ in the operating point
DQS_STEP = 10e-12
DQS_LOAD_BITS = 8            # no real DQ receiver here, so the whole byte is load


def channel_netlist(channel):
    """Netlist file and subcircuit name of a channel, given by its name here or as a netlist path.

    A netlist of a board holds exactly one subcircuit, of any name, with two ports: the DRAM's
    side first and the controller's pad second, ground being the reference of both.
    """
    path = ROOT / "channels" / (CHANNELS[channel] + ".sp") if channel in CHANNELS else Path(channel)
    if not path.is_file():
        raise MeasureError(f"no channel netlist {path}")
    try:
        name, ports, _ = subcircuit(path.read_text())
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(ports) != 2:
        raise MeasureError(f"{path}: subcircuit {name} has {len(ports)} ports, 2 needed")
    return path, name


def dqs_times(channel_delay, first_rise=None):
    """Settling time after the first clock rise, swap time and stop time of the DQS run on a channel.

    The later clock's first rise is taken to come at most DQS_PATH after the first edge reaches
    the pad, or at first_rise, the time that a run of the path measured, where that is later.
    The mean level at the pad settles over about one channel delay (the long channel's clk_e came
    8.5 ps early at its second rise), so the rises counted before the swap start that long after
    the first rise, and DQS_RISES whole periods follow. After the swap each state holds DQS_RISES
    whole periods past DQS_SETTLE.
    """
    if not 0 <= channel_delay < 50e-9:
        raise MeasureError(f"a channel delay of {channel_delay:.4g} s")
    period = 2 * UI
    settle = max(DQS_SETTLE, channel_delay)
    later_first = DQS_START + channel_delay + DQS_PATH
    if first_rise is not None:
        if not DQS_START < first_rise < DQS_START + channel_delay + 50e-9:
            raise MeasureError(f"a first clock rise at {first_rise:.4g} s")
        later_first = max(later_first, first_rise)
    swap = later_first + settle + DQS_RISES * period + DQS_MARGIN
    return settle, swap, swap + DQS_SETTLE + DQS_RISES * period + DQS_MARGIN


def code_pins(netlist_text, name):
    """Delay-code pins (c0, c1, ...) of a subcircuit, in order."""
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            index = netlist_text.splitlines().index(line) + 1
            for more in netlist_text.splitlines()[index:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            pins = [port for port in ports if re.fullmatch(r"c\d+", port)]
            if [int(pin[1:]) for pin in pins] != list(range(len(pins))) or not pins:
                raise MeasureError(f"{name} has code pins {pins}, not c0 upwards")
            return pins
    raise MeasureError(f"no subcircuit {name} in the netlist")


def dqs_pwl(first_level, rising_first, vddq, stop):
    """A DQS pad source from its split mean level, toggling every UI from DQS_START."""
    points = [(0.0, first_level)]
    level, high = first_level, rising_first
    boundary = DQS_START
    while boundary < stop:
        target = vddq if high else 0.0
        points += [(boundary - EDGE / 2, level), (boundary + EDGE / 2, target)]
        level, high = target, not high
        boundary += UI
    return pwl_text(points)


def dqs_deck(setup, vdd, vddq, load, output, trim, channel="long", channel_delay=None, first_rise=None):
    """The DQS path from the DRAM through the channel to the slicer clock pins at code 0.

    Both sources start at the mean level split against the first edge, so the first DRAM
    boundary, a rising one, is the receiver's first crossing. Swap is set part way through,
    so one run gives both states; the swap and the end follow the channel's group delay, and
    the later clock's first rise where an earlier run gives it (dqs_times).
    """
    path, name = channel_netlist(channel)
    if channel_delay is None:
        channel_delay = netlist_delay(path)
    _, swap_time, stop = dqs_times(channel_delay, first_rise)
    pins = code_pins((ROOT / "circuits" / "dqs_slice.sp").read_text(), "dqs_slice")
    lines = [f"* dqs path, code 0, both swap states, {path.name}", f".include {setup.header}",
             f".include {setup.netlist}", f".include {ROOT / 'circuits' / 'dqs_slice.sp'}", f".include {load}",
             f".include {path.resolve()}",
             f".include {ROOT / 'benches' / 'dram.sp'}",
             "",
             "* SUPPLIES",
             f"vvdd_dqs vdd_dqs 0 {vdd}",
             f"vvdd_load vdd_load 0 {vdd}",
             f"vvddq vddq 0 {vddq}",
             f"vcode_high code_high 0 {vdd}",
             "vcode_low code_low 0 0",
             "",
             "* DRAM DRIVERS AND CHANNELS"]
    for side, first, rising in (("p", 0.5 - DQS_SPLIT, True), ("n", 0.5 + DQS_SPLIT, False)):
        lines += [f"vdram_{side} dram_{side}_src 0 pwl({dqs_pwl(vddq * first, rising, vddq, stop)})",
                  f"rdram_{side} dram_{side}_src dram_{side} {DRAM_OHM}",
                  f"xdram_{side} dram_{side} 0 dram_pad",
                  f"xchan_{side} dram_{side} pad_{side} {name}"]
    lines += ["", "* REGISTERS"]
    lines += static_code("put", bits_of(trim[0], 6))
    lines += static_code("dc", [0] * len(pins))
    lines += static_code("odt", [1])
    swap = [(0.0, 0.0), (swap_time, 0.0), (swap_time + EDGE, vdd)]
    lines += [f"vswap swap_src 0 pwl({pwl_text(swap)})", f"rcode_swap swap_src swap {CODE_OHM}"]
    codes = " ".join(f"dc{index}" for index in range(len(pins)))
    lines += [
        "",
        "* SLICE AND BYTE CLOCK LOAD",
        "xdqs pad_p pad_n odt0 put0 put1 put2 put3 put4 put5",
        f"+ {codes} swap clk_e clk_o vdd_dqs vddq 0 dqs_slice",
        "xload clk_e clk_o vdd_load 0 byte_clock_load",
        "",
        ".options klu bypass=1",
        ".save v(clk_e) v(clk_o)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {DQS_STEP:.0e} {stop:.5e} 0 {DQS_STEP:.0e}",
        "rusage all",
        f"wrdata {output} v(clk_e) v(clk_o)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_rise(t, clock, vdd):
    rises = crossings(t, clock, vdd / 2, "rise")
    rises = rises[rises > DQS_START]
    if rises.size == 0:
        raise MeasureError("the clock does not rise after the first DQS edge")
    return float(rises[0])


def clock_delay(t, clock, vdd, start, stop, reference):
    """Time of the clock's rise after a rising DRAM boundary (DQS_START + 2k UI), from its rises
    between start and stop, folded into the period nearest reference.

    The folded rises must agree within a quarter UI.
    """
    period = 2 * UI
    rises = crossings(t, clock, vdd / 2, "rise")
    chosen = rises[(rises > start) & (rises < stop)]
    if chosen.size < DQS_RISES:
        raise MeasureError(f"{chosen.size} clock rises between {start:.3g} and {stop:.3g} s, {DQS_RISES} needed")
    folded = np.mod(chosen - DQS_START - reference + period / 2, period) - period / 2 + reference
    if np.ptp(folded) > UI / 4:
        raise MeasureError(f"the clock rises spread over {np.ptp(folded) * 1e12:.0f} ps")
    return float(np.median(folded))


def dqs_delays(t, clk_e, clk_o, vdd, settle, swap, stop):
    """clk_e and clk_o rises after the rising DRAM boundary, per swap state, with swap set at swap.

    The first DQS edge, a rising one, launches clk_e's first rise, which fixes its whole number
    of periods. That rise comes early from the split start, so the value is taken from the rises
    from settle after it. clk_o follows the falling boundary half a period later and takes the
    period nearest clk_e's value plus a UI. Its own first rise does not fix it, because through a
    lossy channel the first edge can hold the receiver high over the next two, and clk_o then
    first rises a period late. With swap set the clocks change places, so each takes the other's
    value as its reference.
    """
    plain = {}
    for name, wave in (("clk_e", clk_e), ("clk_o", clk_o)):
        first = first_rise(t, wave, vdd)
        if first + settle >= swap:
            raise MeasureError(f"{name} first rises at {first:.4g} s, too late for a swap at {swap:.4g} s")
        reference = first - DQS_START if name == "clk_e" else plain["clk_e"] + UI
        plain[name] = clock_delay(t, wave, vdd, first + settle, swap, reference)
    after = swap + DQS_SETTLE
    swapped = {"clk_e": clock_delay(t, clk_e, vdd, after, stop, plain["clk_o"]),
               "clk_o": clock_delay(t, clk_o, vdd, after, stop, plain["clk_e"])}
    return {name: {"0": plain[name], "1": swapped[name]} for name in ("clk_e", "clk_o")}


def code_step_delays(setup, folder, pu_trim):
    """Added delay of every code and the run's CPU seconds, from an eight-window code-stepping run of the
    slice without a channel, probed at every node of both lines (dqslice/codestep.py)."""
    return codestep.measure(setup, folder, pu_trim)


# WHOLE BLOCK RUN

READ_PLAN = {"long": tuple(BOOSTS), "short": tuple(BOOSTS), "12db": (7,)}
GAIN_CHANNEL = "long"        # vref gain from this channel's runs
READ_BATCH = 8               # read runs of one channel in one process
SLICER_COMMON_MODE = ("long", 7)


def rounded(values, digits=7):
    return [round(float(value), digits) for value in values]


class BlockRun:
    """The block runs of one corner, each ngspice run in its own process, up to jobs at once.

    The read runs of a channel share a process, READ_BATCH codes at a time. strobes names the
    channels that get a DQS path run (every channel of the plan by default). channels maps a
    channel of the plan to the netlist that its read and DQS runs include, in place of the
    one under channels/. ZQ calibration comes first, by calibrator (the loop in tb/zq_cal.py),
    so the termination and the idle driver sit at their trimmed codes, unless a calibration
    made at the same corner is given.
    """

    def __init__(self, setup, plan=None, jobs=3, strobes=None, calibration=None, zq_ohm=ZQ_OHM,
                 calibrator=None, channels=None):
        self.setup = setup
        self.calibration = calibration
        self.calibrator = calibrator
        self.zq_ohm = zq_ohm
        self.channels = dict(channels or {})
        self.plan = dict(plan or READ_PLAN)
        self.strobes = tuple(self.plan if strobes is None else strobes)
        self.jobs = jobs
        self.vdd, self.vddq = supplies(setup.corner)
        self.folder = Path(setup.folder) / "blocks"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.delays = {}
        self.first_rises = {}     # channel -> clock -> first rise in its DQS run
        self.lock = threading.Lock()

    def simulate(self, name, text, part=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log, cpu = spice.run_with_cpu(deck, self.folder)
        self.count(part or name, cpu)
        return log

    def netlist(self, channel):
        """The netlist file that a channel of the plan stands for."""
        return channel_netlist(self.channels.get(channel, channel))[0]

    def channel_delay(self, channel):
        """The channel's group delay, found once for its read and DQS runs."""
        with self.lock:
            if channel not in self.delays:
                self.delays[channel] = netlist_delay(self.netlist(channel))
            return self.delays[channel]

    def count(self, part, cpu):
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + cpu

    @property
    def trim(self):
        if self.calibration is None:
            raise MeasureError("the block runs need ZQ calibration first")
        return (self.calibration.pu_code, self.calibration.pd_code)

    def calibrate(self):
        if self.calibrator is None:
            raise MeasureError("the block runs need ZQ calibration first")
        found = self.calibrator(self.setup, self.folder / "zq", self.zq_ohm, verify=False)
        self.count("zq", found.cpu_s)
        if found.fail:
            raise MeasureError(f"ZQ calibration against {self.zq_ohm} ohm failed (see {self.folder / 'zq'})")
        return found

    def read(self, channel, boost):
        return self.reads(channel, (boost,))[boost]

    def reads(self, channel, boosts):
        boosts = tuple(boosts)
        name = f"read_{channel}_{''.join(map(str, boosts))}"
        gain = channel == GAIN_CHANNEL
        output = f"read_{channel}_{{boost}}.dat"
        delay = self.channel_delay(channel)
        log = self.simulate(name, read_deck(self.setup, self.netlist(channel), boosts, self.vdd, self.vddq, output,
                                            self.trim, gain=gain, channel_delay=delay), "reads")
        return {boost: read_result(log, self.folder / output.format(boost=boost), delay, gain,
                                   read_tag(boosts, boost))
                for boost in boosts}

    def vref(self):
        return vref_levels(self.simulate("vref", vref_deck(self.setup, self.vdd, self.vddq)))

    def slicer(self, common_mode):
        self.simulate("slicer", slicer_deck(self.setup, self.vdd, common_mode, "slicer.dat"))
        names = ["time"] + [column for name in slicer_instances() for column in slicer_columns(name)]
        return slicer_figures(spice.read_wrdata(self.folder / "slicer.dat", names), self.vdd)

    def dqs(self, channel):
        """The DQS path at code 0 through a channel, in both swap states.

        Through a lossy channel the first edges from the split start are small and slow, and the
        clocks can first rise later than DQS_PATH allows for. The run is then repeated with the
        swap placed after the later clock's first rise as the first run measured it.
        """
        name = f"dqs_{Path(str(channel)).stem}"
        load = self.folder / f"{name}_clock_load.spice"
        load.write_text(f"* written by dqslice/clockload.py from {Path(self.setup.netlist).name}\n"
                        + clockload.subcircuit(self.setup.netlist, DQS_LOAD_BITS))
        delay = self.channel_delay(channel)
        times = dqs_times(delay)
        data = self.dqs_run(name, load, channel, delay)
        firsts = {clock: first_rise(data["time"], data[f"v({clock})"], self.vdd) for clock in ("clk_e", "clk_o")}
        with self.lock:
            self.first_rises[channel] = firsts
        later = max(firsts.values())
        if dqs_times(delay, later)[1] > times[1]:
            times = dqs_times(delay, later)
            data = self.dqs_run(f"{name}_late", load, channel, delay, later)
        return dqs_delays(data["time"], data["v(clk_e)"], data["v(clk_o)"], self.vdd, *times)

    def dqs_run(self, name, load, channel, delay, first=None):
        self.simulate(name, dqs_deck(self.setup, self.vdd, self.vddq, load, f"{name}.dat", self.trim,
                                     self.netlist(channel), delay, first))
        return spice.read_wrdata(self.folder / f"{name}.dat", ["time", "v(clk_e)", "v(clk_o)"])

    def steps(self):
        delays, cpu = code_step_delays(self.setup, self.folder / "code_step", self.trim[0])
        self.count("code_step", cpu)
        return delays

    def batches(self):
        """Read batches in launch order, the one that sets the slicer's common mode first."""
        found = []
        for channel, boosts in self.plan.items():
            boosts = sorted(boosts, key=lambda boost: (channel, boost) != SLICER_COMMON_MODE)
            found += [(channel, tuple(boosts[first:first + READ_BATCH]))
                      for first in range(0, len(boosts), READ_BATCH)]
        return sorted(found, key=lambda batch: (batch[0], batch[1][0]) != SLICER_COMMON_MODE)

    def run(self):
        if SLICER_COMMON_MODE[1] not in self.plan.get(SLICER_COMMON_MODE[0], ()):
            raise MeasureError("the read plan lacks the run that sets the slicer's common mode")
        if set(self.plan.get(GAIN_CHANNEL, ())) != set(BOOSTS):
            raise MeasureError(f"the read plan must hold every boost code on the {GAIN_CHANNEL} channel")
        if not self.strobes:
            raise MeasureError("no channel gets a DQS path run")
        self.cpu = {}
        if self.calibration is None:
            self.calibration = self.calibrate()
        batches = self.batches()
        pool = ThreadPoolExecutor(self.jobs)
        try:
            steps = pool.submit(self.steps)
            reads = {batch: pool.submit(self.reads, *batch) for batch in batches[:1]}
            strobes = {channel: pool.submit(self.dqs, channel) for channel in self.strobes}
            reads.update({batch: pool.submit(self.reads, *batch) for batch in batches[1:]})
            first = reads[batches[0]]
            slicer = pool.submit(lambda: self.slicer(first.result()[SLICER_COMMON_MODE[1]]["cm"]))
            vref = pool.submit(self.vref)
            results = {(channel, boost): result for (channel, _), future in reads.items()
                       for boost, result in future.result().items()}
            paths = {channel: future.result() for channel, future in strobes.items()}
            code_delay = steps.result()
            levels = vref.result()
            slicer_data = slicer.result()
        finally:
            # runs already started finish; the rest are dropped
            pool.shutdown(wait=True, cancel_futures=True)
        cpu = sum(self.cpu.values())

        read = {}
        for (channel, boost), result in results.items():
            read.setdefault(channel, {})[str(boost)] = {
                "mean": round(result["mean"], 7), "pulse": rounded(result["pulse"]),
                "transfer": {name: rounded(values) for name, values in result["transfer"].items()}}
        return {
            "format": FORMAT,
            "corner": self.setup.corner,
            "vdd": self.vdd,
            "vddq": self.vddq,
            "ui": UI,
            "step": STEP,
            "channels": {channel: str(self.netlist(channel)) for channel in dict.fromkeys([*self.plan, *self.strobes])},
            "read": read,
            "vref": rounded(levels),
            "zq": {"resistor_ohm": self.calibration.resistor_ohm, "pu_code": self.calibration.pu_code,
                   "pd_code": self.calibration.pd_code},
            "vref_gain": {str(boost): round(results[(GAIN_CHANNEL, boost)]["vref_gain"], 6) for boost in BOOSTS},
            "slicer": slicer_data,
            "dqs": {"path": paths,
                    "code_delay": {name: rounded(values, 15) for name, values in code_delay.items()}},
            "cpu_s": round(cpu, 1),
        }


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, separators=(",", ":")) + "\n")
    return path
