#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import blocks, clockload, corners, measure, model, spice, zq  # noqa: E402
from dqslice.benchsetup import extraction_problem, prepare as prepare_bench  # noqa: E402
from dqslice.channel import netlist_delay  # noqa: E402
from dqslice.prbs import prbs7  # noqa: E402
from dqslice.registers import CODE_OHM  # noqa: E402
from tb import runner, train, zq_cal  # noqa: E402

UI = 500e-12
START = 2e-9                 # first DRAM bit boundary
EDGE = 80e-12                # DRAM driver edge, 0 to 100 %, about 50 ps 20 to 80 %
DRAM_OHM = 40
LFEQ_POLE_HZ = 21.7e6        # closed-loop LFEQ pole, lowest over the corners (ss_hot), eq ac run
PREROLL_TAUS = 2.5           # twice this moves the eye by 0.0 % at ss_hot and tt (lane_cost.md)
COMPARED_WORDS = 16          # 128 bits, one PRBS7 period and one bit
WORD = 8
SPARE_WORDS = 2              # the word after the pre-roll, and the word edge's phase
STEP = 10e-12                # step bound; 20 ps moves clock edges by up to 14 ps against 5 ps
OPERATING_POINT = "op.raw"
DUMMY_BITS = 7               # the byte's other DQ bits on clk_e and clk_o
DQS_SPLIT = 0.02             # DQS sources at 0.52 and 0.48 VDDQ in the operating point
KICK_SPAN = 150e-12          # the slicers' kick on the eq outputs settles within this
PROGRESS_SECONDS = 180       # between reports of a running transient

LEAVES = ["esd", "pu_leg", "pd_leg", "predrv", "vref_dac", "eq",
          "slicer", "deser8", "dqs_rx", "dqs_dly", "zq_ref"]
LEVELS = ["circuits/dq_drv.sp", "circuits/dq_rx.sp", "circuits/dqs_slice.sp"]
CHANNELS = ("long", "short")

# deser8 loads its word on the falling edge of clk_div4; the core samples on the rising edge
WORD_EDGE = "rise"
# bit order of a word in time, earliest first
WORD_ORDER = [0, 1, 2, 3, 4, 5, 6, 7]


class LaneError(RuntimeError):
    pass


@dataclass
class Codes:
    boost: int = 7
    vref: int = 32
    dqs: int = 42
    swap: int = 0
    lfeq: int = 1
    pu_trim: int = 32
    pd_trim: int = 32


# Codes picked by hand from block runs at tt, for bring-up (--hand-picked)
HAND_PICKED = {"long": Codes(dqs=47), "short": Codes(boost=2, dqs=47)}


# DECK

def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def code_sources(name, bits, supply):
    lines = []
    for index, bit in enumerate(bits):
        node = f"{name}{index}"
        lines.append(f"vcode_{node} {node}_src 0 {{{supply}*{bit}}}")
        lines.append(f"rcode_{node} {node}_src {node} {CODE_OHM}")
    return lines


def level_source(node, level):
    return [f"vcode_{node} {node}_src 0 {{{level}}}", f"rcode_{node} {node}_src {node} {CODE_OHM}"]


def nrz_pwl(bits, start, low, high, first_level=None):
    """PWL points of an NRZ stream with linear edges centred on the UI boundaries."""
    points = [(0.0, first_level if first_level is not None else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        target = high if bit else low
        boundary = start + index * UI
        if target != level:
            points.append((boundary - EDGE / 2, level))
            points.append((boundary + EDGE / 2, target))
            level = target
    return " ".join(f"{time:.4e} {value}" for time, value in points)


def sequence(preroll_bits, lead=WORD):
    """The DRAM's bits: the pre-roll, then the compared words.

    The first compared word edge comes up to a word after the pre-roll and its
    lead (lead_bits), so the last one comes at least a word before the transient ends.
    """
    total = preroll_bits + lead - WORD + (COMPARED_WORDS + SPARE_WORDS) * WORD
    return prbs7(total)


def lead_bits(channel_delay):
    """Bits between the pre-roll and the earliest compared word edge.

    The pre-roll counts at the DRAM, and the receiver sees it a channel delay later, so the
    compared words wait a word or the channel's delay, whichever is longer. A word covers every
    channel up to 4 ns.
    """
    if not 0 <= channel_delay < 50e-9:
        raise measure.MeasureError(f"a channel delay of {channel_delay:.4g} s")
    return max(WORD, int(math.ceil(channel_delay / UI)))


def preroll_bits(scale=1.0):
    """Bits ahead of the compared ones.

    The LFEQ state settles with the closed-loop pole of the feedback path, which
    the loop gain lifts above the Rf-Cf zero.
    """
    tau = 1 / (2 * math.pi * LFEQ_POLE_HZ)
    return int(math.ceil(scale * PREROLL_TAUS * tau / UI))


def build_deck(setup, channel, codes, bits, stop, dram_netlist=None, nodeset=None):
    """The lane deck: an operating point alone, or the transient from a nodeset of it.

    channel is a channel's name (long, short) or the path of a board's netlist.
    """
    channel_file, channel_name = blocks.channel_netlist(channel)
    vdd = "vdd"
    dq_pwl = nrz_pwl(bits, START, 0, "{vddq}", first_level="{vddq/2}")
    clock = np.arange(len(bits)) % 2 == 0
    # DQS starts at its running mean as well, split a little towards its first level so that the
    # receiver leaves its balance point. From a parked level, the channel's slowest skin branch
    # (about 160 ns) carried the change of DC current into the DQS duty cycle for the whole run.
    dqs_p = nrz_pwl(clock.astype(int), START, 0, "{vddq}", first_level=f"{{vddq*{0.5 + DQS_SPLIT}}}")
    dqs_n = nrz_pwl((~clock).astype(int), START, 0, "{vddq}", first_level=f"{{vddq*{0.5 - DQS_SPLIT}}}")
    lines = [
        "* arldqslice read lane",
        f".include {setup.header}",
        f".include {setup.netlist}",
    ]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [
        f".include {channel_file.resolve()}",
        f".include {dram_netlist or ROOT / 'benches' / 'dram.sp'}",
        ".param dqs_behavioural_delay=600p",
        "",
        "* SUPPLIES",
        f"vvdd_rx vdd_rx 0 {{{vdd}}}",
        f"vvdd_dqs vdd_dqs 0 {{{vdd}}}",
        f"vvdd_load vdd_load 0 {{{vdd}}}",
        f"vvdd_tx vdd_tx 0 {{{vdd}}}",
        "vvddq vddq 0 {vddq}",
        "vvddq_ref vddq_ref 0 {vddq}",
        "",
        "* DRAM DRIVERS",
        f"vdram_dq dram_dq_src 0 pwl({dq_pwl})",
        f"rdram_dq dram_dq_src dram_dq {DRAM_OHM}",
        "xdram_dq dram_dq 0 dram_pad",
        f"vdram_dqs_p dram_dqs_p_src 0 pwl({dqs_p})",
        f"rdram_dqs_p dram_dqs_p_src dram_dqs_p {DRAM_OHM}",
        "xdram_dqs_p dram_dqs_p 0 dram_pad",
        f"vdram_dqs_n dram_dqs_n_src 0 pwl({dqs_n})",
        f"rdram_dqs_n dram_dqs_n_src dram_dqs_n {DRAM_OHM}",
        "xdram_dqs_n dram_dqs_n 0 dram_pad",
        "",
        "* CHANNELS",
        f"xchan_dq dram_dq pad_dq {channel_name}",
        f"xchan_dqs_p dram_dqs_p pad_dqs_p {channel_name}",
        f"xchan_dqs_n dram_dqs_n pad_dqs_n {channel_name}",
        "",
        "* REGISTERS",
    ]
    lines += code_sources("put", bits_of(codes.pu_trim, 6), vdd)
    lines += code_sources("pdt", bits_of(codes.pd_trim, 6), vdd)
    lines += code_sources("vc", bits_of(codes.vref, 6), vdd)
    lines += code_sources("b", bits_of(codes.boost, 3), vdd)
    lines += code_sources("dc", bits_of(codes.dqs, 7), vdd)
    lines += level_source("swap", f"{vdd}*{codes.swap}")
    lines += level_source("lfeq_en", f"{vdd}*{codes.lfeq}")
    lines += level_source("oe", "0")
    lines += level_source("odt", vdd)
    lines += level_source("ser_out", "0")
    lines += [
        "",
        "* SLICE UNDER TEST",
        "* The serialiser idles during a read and holds the pre-driver's data input low.",
        "xdrv pad_dq ser_out oe odt put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5",
        "+ vdd_tx vddq 0 dq_drv",
        "xdq pad_dq vc0 vc1 vc2 vc3 vc4 vc5 b0 b1 b2 lfeq_en clk_e clk_o",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 rx_div4 vdd_rx vddq vddq_ref 0 dq_rx",
        "xdqs pad_dqs_p pad_dqs_n odt put0 put1 put2 put3 put4 put5",
        "+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 swap clk_e clk_o vdd_dqs vddq 0 dqs_slice",
        "",
        "* BYTE CLOCK LOAD",
    ]
    lines += clock_load(setup.netlist)
    lines += [
        "",
        "* The slicer outputs hold their state on a keeper, and an operating point found by gmin",
        "* stepping can leave them at its balance point, where the transient then crawls.",
        ".nodeset v(xdq.de)=0 v(xdq.den)={vdd} v(xdq.do)=0 v(xdq.don)={vdd}",
    ]
    if nodeset is None:
        lines += [
            ".options klu",
            ".control",
            "set num_threads=1",
            "op",
            "set filetype=ascii",
            f"write {OPERATING_POINT}",
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    # Many of the lane's devices are static in a read, and bypass cuts the transient's device
    # evaluation by about a fifth. It finds a false operating point on its own, hence the nodeset.
    probes = " ".join(COLUMNS[1:])
    lines += [
        f".include {nodeset}",
        ".options klu bypass=1",
        f".save {probes}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {STEP:.0e} {stop:.4e} 0 {STEP:.0e}",
        "rusage all",
        f"wrdata lane.dat {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_load(netlist):
    """The clock pins of the byte's other DQ bits and the byte's clock wire, from the slicer and deser8 leaves."""
    text = clockload.subcircuit(netlist, DUMMY_BITS)
    return text.splitlines() + ["xbyte_load clk_e clk_o vdd_load 0 byte_clock_load"]


# RUN AND MEASURE

COLUMNS = ["time", "v(xdq.eqp)", "v(xdq.eqn)"] + [f"v(q{index})" for index in range(8)] + [
    "v(rx_div4)", "v(xdqs.clk)", "v(clk_e)", "v(clk_o)", "i(vvdd_rx)", "i(vvdd_dqs)",
    "i(vvdd_load)", "i(vvddq_ref)", "v(pad_dq)", "v(xdq.core)", "v(xdq.vref)"]


@dataclass
class Measured:
    comparison: measure.Comparison
    eye: measure.Eye
    gbps: float
    sample_offset: float
    clock_spacing: float
    kickback: measure.Kickback
    energy_pj: float
    energy_byte_pj: float
    dq_path_mw: float
    strobe_path_mw: float
    clock_load_mw: float


@dataclass
class Result:
    measured: Measured
    cpu_s: float
    simulated_bits: int


def average_mw(t, power, start, stop):
    bits = int(round((stop - start) / UI))
    return measure.energy_pj_per_bit(t, power, bits, start=start, stop=stop) * bits / (stop - start) * 1e-9


def word_edges(t, divided, start, preroll, vdd, lead=WORD):
    """The compared words' edges of the divided clock, from the pre-roll and its lead on."""
    edges = measure.crossings(t, divided, float(vdd) / 2, WORD_EDGE)
    edges = edges[edges > start + (preroll + lead) * UI]
    if edges.size < COMPARED_WORDS:
        raise measure.MeasureError(f"{edges.size} deserialiser words after the pre-roll, "
                                   f"{COMPARED_WORDS} needed")
    return edges[:COMPARED_WORDS]


def read_back(data, bits, start, preroll, vdd, lead=WORD):
    """The compared words' edges and the bit errors of the deserialiser's words against the sent bits."""
    t = data["time"]
    half = float(vdd) / 2
    edges = word_edges(t, data["v(rx_div4)"], start, preroll, vdd, lead)
    words = np.array([[measure.sample(t, data[f"v(q{bit})"], edges) > half][0]
                      for bit in WORD_ORDER]).T.astype(np.uint8)
    received = measure.words_to_bits(words)
    return edges, measure.compare_bits(received, bits, least_bits=127)


def measure_lane(data, bits, start, preroll, vdd, vddq, lead=WORD):
    t = data["time"]
    half = float(vdd) / 2

    # deserialiser words
    edges, comparison = read_back(data, bits, start, preroll, vdd, lead)

    # window of the compared bits at the slicer input
    window_start = edges[0] - 12 * UI
    window_stop = edges[-1]
    differential = data["v(xdq.eqp)"] - data["v(xdq.eqn)"]
    eye = measure.eye(t, differential, UI, bits, start=window_start, stop=window_stop)

    clock_edges = measure.crossings(t, data["v(xdqs.clk)"], half, "rise")
    clock_edges = clock_edges[(clock_edges > window_start) & (clock_edges < window_stop)]
    gbps = measure.clock_rate_gbps(clock_edges)

    sample_edges = measure.crossings(t, data["v(clk_e)"], half, "rise")
    sample_edges = sample_edges[(sample_edges > window_start) & (sample_edges < window_stop)]
    if sample_edges.size == 0:
        raise measure.MeasureError("clk_e does not rise in the compared window")
    offsets = np.mod(sample_edges - eye.centre + UI / 2, UI) - UI / 2
    sample_offset = float(np.median(offsets))
    odd_edges = measure.crossings(t, data["v(clk_o)"], half, "rise")
    clock_spacing = measure.spacing(sample_edges, odd_edges[odd_edges > window_start])

    # kickback: each clk_e rise samples the bit whose eye centre is nearest
    kicked = sample_edges[sample_edges + KICK_SPAN < window_stop]
    sampled = eye.shift + np.rint((kicked - eye.centre) / UI).astype(int)
    if sampled.size == 0 or sampled.min() < 1 or sampled.max() + 1 >= len(bits):
        raise measure.MeasureError("a clk_e rise samples a bit outside the sent stream")
    sent = np.asarray(bits)
    kickback = measure.kickback(t, data["v(xdq.eqp)"], data["v(xdq.eqn)"], kicked, sent[sampled - 1],
                                sent[sampled], sent[sampled + 1], span=KICK_SPAN)

    # POWER
    # dq path: this bit's receiver (eq, slicers and deser8 on vdd_rx) and its VREF ladder (vddq_ref)
    # strobe path: dqs_rx, the delay line and the clock drivers, which charge the byte's clock pins
    # clock load: what the clocked devices of the other seven bits draw from their own rail (vdd_load);
    # the charge of their gates comes through the clock drivers, in the strobe path
    # The termination on vddq is left out. energy_pj charges all three to the bit, as the limit
    # reads it; the byte figure shares the strobe path among eight bits and leaves the other
    # bits' own draw to them.
    dq_path = -data["i(vvdd_rx)"] * float(vdd) - data["i(vvddq_ref)"] * float(vddq)
    strobe_path = -data["i(vvdd_dqs)"] * float(vdd)
    clock_load = -data["i(vvdd_load)"] * float(vdd)
    compared = int(round((window_stop - window_start) / UI))
    energy = measure.energy_pj_per_bit(t, dq_path + strobe_path + clock_load, compared,
                                       start=window_start, stop=window_stop)
    energy_byte = measure.energy_pj_per_bit(t, dq_path + strobe_path / 8, compared,
                                            start=window_start, stop=window_stop)
    return Measured(comparison, eye, gbps, sample_offset, clock_spacing, kickback, energy, energy_byte,
                    average_mw(t, dq_path, window_start, window_stop),
                    average_mw(t, strobe_path, window_start, window_stop),
                    average_mw(t, clock_load, window_start, window_stop))


def progress(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def behavioural_leaves(args):
    return [name for name in args.behavioural.split(",") if name]


def extracted_eq(args):
    return bool(args.extracted_eq) and "eq" not in behavioural_leaves(args)


def prepare(args):
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    behavioural = behavioural_leaves(args)
    folder = args.folder or ROOT / "build" / "lane" / corner
    drawn = {}
    if extracted_eq(args):
        problem = extraction_problem(args.extracted_eq)
        if problem:
            raise LaneError(problem)
        drawn["eq"] = Path(args.extracted_eq)
    return prepare_bench(LEAVES, corner, folder, behavioural, args.circuits, drawn=drawn)


def corner_supplies(name):
    return corners.supplies(name)


@dataclass
class Training:
    blocks: model.Blocks
    result: dict           # what rd_train found, by channel
    blocks_cpu_s: float
    training_cpu_s: float


class ReportedBlockRun(blocks.BlockRun):
    """The corner's block runs, each reported as it ends."""

    def simulate(self, name, text, part=None):
        log = super().simulate(name, text, part)
        progress(f"block run {name} done")
        return log

    def steps(self):
        found = super().steps()
        progress("block run code_step done")
        return found


def block_plan():
    """Read runs for the model: every boost code on each lane's channel, the long one also giving the VREF
    gain, and the 12 dB board's run for its estimate."""
    plan = {name: tuple(blocks.BOOSTS) for name in dict.fromkeys([blocks.GAIN_CHANNEL, *CHANNELS])}
    plan[model.LOSSY] = blocks.READ_PLAN[model.LOSSY]
    return plan


def channel_files(given):
    """The netlist of each lane's channel: the one given, or the project's own under channels/.

    Each is read before any run starts, so a netlist that the block runs cannot use fails at once.
    """
    files = {}
    for channel in CHANNELS:
        path, name = blocks.channel_netlist(given.get(channel) or channel)
        delay = netlist_delay(path)
        progress(f"{channel} channel: subcircuit {name} of {path}, {delay * 1e9:.2f} ns")
        files[channel] = path.resolve()
    return files


def calibrate(setup, zq_ohm):
    """ZQ calibration at the corner, whose codes every run of the bench uses."""
    progress(f"ZQ calibration against {zq_ohm:g} ohm")
    found = zq_cal.calibrate(setup, setup.folder / "zq", zq_ohm)
    if found.fail:
        raise train.TrainingError(f"ZQ calibration against {zq_ohm:g} ohm failed (see {setup.folder / 'zq'})")
    progress(f"ZQ codes: pull-up {found.pu_code}, pull-down {found.pd_code}")
    return found


def trained_codes(setup, calibration, channels):
    """One set of block runs at the corner, the model, and rd_train in Icarus around it on each channel.

    channels maps long and short to the netlists that the block runs include.
    """
    progress(f"block runs at {setup.corner}")
    # the 12 dB estimate is taken at its channel's own best phase, so that board needs no DQS run
    data = ReportedBlockRun(setup, block_plan(), strobes=CHANNELS, calibration=calibration,
                            channels=channels).run()
    path = blocks.write(data, setup.folder / "blocks.json")
    codes, found, cpu = {}, {}, 0.0
    for channel in CHANNELS:
        progress(f"training on the {channel} channel")
        found[channel] = train.train(path, channel, setup.folder / f"train_{channel}")
        (setup.folder / f"training_{channel}.json").write_text(json.dumps(found[channel], indent=1))
        flags = [name for name in ("byte_fail", "timeout") if found[channel][name]]
        flags += [name for name in ("bit_fail", "slip_fail") if found[channel]["bits"][0][name]]
        if flags:
            raise train.TrainingError(f"training on the {channel} channel ended with {', '.join(flags)} set "
                                      f"(see training_{channel}.json)")
        codes[channel] = Codes(boost=found[channel]["boost"], vref=found[channel]["vref"],
                               dqs=found[channel]["dqs"], swap=found[channel]["swap"],
                               pu_trim=calibration.pu_code, pd_trim=calibration.pd_code)
        cpu += found[channel]["cpu_s"]
    return codes, Training(model.load(path), found, data["cpu_s"], cpu)


def choose_codes(args, setup, calibration, channels):
    """Trained codes, or the hand-picked ones, on the ZQ codes; a code given on the command line overrides
    either on both lanes."""
    training = None
    if args.hand_picked:
        codes = {channel: Codes(**dict(vars(HAND_PICKED[channel]), pu_trim=calibration.pu_code,
                                       pd_trim=calibration.pd_code))
                 for channel in CHANNELS}
    else:
        codes, training = trained_codes(setup, calibration, channels)
    for lane_codes in codes.values():
        for name in ("boost", "vref", "dqs", "swap", "lfeq"):
            if getattr(args, name) is not None:
                setattr(lane_codes, name, getattr(args, name))
    return codes, training


def model_errors(result, training, channel, codes):
    """The model's eye at the lane's codes against the transistor eye.

    Heights and widths are compared as shares of the transistor figure. The phase is
    that of the clk_e pin edge against the eye centre, in both.
    """
    predicted = model.eye(training.blocks, channel, codes.boost, codes.vref)
    clock_e, _ = model.sample_times(training.blocks, channel, codes.dqs, codes.swap)
    predicted_offset = float(np.mod(clock_e - predicted.delay + UI / 2, UI) - UI / 2)
    phase = float(np.mod(predicted_offset - result.sample_offset + UI / 2, UI) - UI / 2)
    return {
        "model_eye_mv": predicted.height * 1e3,
        "model_eye_ui": predicted.width_ui,
        "model_sample_offset_ps": predicted_offset * 1e12,
        "eye_mv_err_pct": 100 * abs(predicted.height - result.eye.height) / result.eye.height,
        "eye_ui_err_pct": 100 * abs(predicted.width_ui - result.eye.width_ui) / result.eye.width_ui,
        "centre_err_ps": abs(phase) * 1e12,
        "eye_mv_model_over_pct": 100 * (predicted.height - result.eye.height) / result.eye.height,
        "eye_ui_model_over_pct": 100 * (predicted.width_ui - result.eye.width_ui) / result.eye.width_ui,
    }


def watch(log, channel, stop, done):
    """Report a running transient's simulated time until done is set."""
    while not done.wait(PROGRESS_SECONDS):
        now = spice.simulated_time(log)
        if now is None:
            progress(f"{channel} lane: transient not started yet")
        else:
            progress(f"{channel} lane: transient at {now * 1e9:.1f} of {stop * 1e9:.1f} ns")


def run_lane(setup, channel, codes, preroll, stop_ns=None, netlist=None, dram_netlist=None):
    """One read lane in transistors, in its own folder: an operating point, then the transient.

    netlist is the channel's netlist, by default the one under channels/.

    The CPU is that of the lane's own two ngspice processes, so a lane that runs beside
    another is charged for itself alone.
    """
    vdd, vddq = corner_supplies(setup.corner)
    data, bits, lead, cpu = simulate_lane(setup, channel, codes, preroll, stop_ns, netlist, dram_netlist)
    return Result(measure_lane(data, bits, START, preroll, vdd, vddq, lead), cpu, len(bits)), data


def simulate_lane(setup, channel, codes, preroll, stop_ns=None, netlist=None, dram_netlist=None):
    """The lane's two ngspice runs in setup.folder/channel; the probes, the sent bits, the lead and the CPU."""
    lead = lead_bits(netlist_delay(blocks.channel_netlist(netlist or channel)[0]))
    bits = sequence(preroll, lead)
    stop = stop_ns * 1e-9 if stop_ns else START + len(bits) * UI
    folder = Path(setup.folder) / channel
    folder.mkdir(parents=True, exist_ok=True)

    progress(f"{channel} lane: operating point")
    operating_deck = folder / "lane_op.sp"
    operating_deck.write_text(build_deck(setup, netlist or channel, codes, bits, stop, dram_netlist))
    _, cpu = spice.run_with_cpu(operating_deck, folder)
    nodeset = spice.write_nodeset(folder / OPERATING_POINT, folder / "nodeset.spice")

    progress(f"{channel} lane: transient of {len(bits)} bits, {stop * 1e9:.1f} ns")
    deck = folder / "lane.sp"
    deck.write_text(build_deck(setup, netlist or channel, codes, bits, stop, dram_netlist, nodeset))
    done = threading.Event()
    watcher = threading.Thread(target=watch, args=(folder / "lane.log", channel, stop, done), daemon=True)
    watcher.start()
    try:
        _, transient_cpu = spice.run_with_cpu(deck, folder)
    finally:
        done.set()
    cpu += transient_cpu
    progress(f"{channel} lane: transient done, {cpu:.0f} CPU s")

    return spice.read_wrdata(folder / "lane.dat", COLUMNS), bits, lead, cpu


def run_lanes(setup, codes, preroll, stop_ns=None, netlists=None, dram_netlist=None):
    """Both lanes at once, as two ngspice processes each; a lane that fails fails the bench."""
    netlists = netlists or {}
    with ThreadPoolExecutor(len(CHANNELS)) as pool:
        futures = {channel: pool.submit(run_lane, setup, channel, codes[channel], preroll, stop_ns,
                                        netlists.get(channel), dram_netlist)
                   for channel in CHANNELS}
        finished, running = wait(futures.values(), return_when=FIRST_EXCEPTION)
        for channel, future in futures.items():
            if future in finished and future.exception() is not None:
                if running:
                    progress(f"{channel} lane failed; waiting for the other lane to end")
                raise future.exception()
        return {channel: future.result() for channel, future in futures.items()}


# the model's figures apart from the transistor lanes' own
MODEL_NAMES = {
    "eye_mv": "model_best_eye_mv",
    "eye_ui": "model_best_eye_ui",
    "eye_boost": "model_best_boost",
    "eye_vref": "model_best_vref",
    "eye_dqs": "model_best_dqs",
    "eye_swap": "model_best_swap",
    "eye_sample_offset_ps": "model_best_sample_offset_ps",
    "short_eye_mv": "short_model_best_eye_mv",
    "short_eye_ui": "short_model_best_eye_ui",
    "short_boost": "short_model_best_boost",
    "short_vref": "short_model_best_vref",
}


def model_figures(found):
    """The model's rows at the corner, from the bench's own block runs, with their codes, jitter and noise."""
    return {MODEL_NAMES.get(name, name): value for name, value in model.figures(found).items()}


def lane_figures(result, codes, training, channel):
    measured = result.measured
    figures = {
        "boost_code": codes.boost,
        "vref_code": codes.vref,
        "dqs_code": codes.dqs,
        "swap": codes.swap,
        "errors": measured.comparison.errors,
        "bits": measured.comparison.bits,
        "gbps": measured.gbps,
        "eye_mv": measured.eye.height * 1e3,
        "eye_ui": measured.eye.width_ui,
        "energy_pj": measured.energy_pj,
        "energy_byte_pj": measured.energy_byte_pj,
        "dq_path_mw": measured.dq_path_mw,
        "strobe_path_mw": measured.strobe_path_mw,
        "clock_load_mw": measured.clock_load_mw,
        "kickback_diff_mv": measured.kickback.differential * 1e3,
        "kickback_cm_mv": measured.kickback.common_mode * 1e3,
        "sample_offset_ps": measured.sample_offset * 1e12,
        "clock_spacing_ps": measured.clock_spacing * 1e12,
    }
    if training is not None:
        figures.update(model_errors(measured, training, channel, codes))
        # bit 0's VREF window at its trained delay; all 64 codes means that training found no edge
        figures["vref_height_codes"] = training.result[channel]["bits"][0]["height"]
    return figures


def figures(results, codes, training, preroll, cpu_s, calibration=None):
    """Every figure in print order: the long lane's under their own names, the short lane's as short_*, CPU last."""
    found = {}
    if calibration is not None:
        found.update(zq_ohm=calibration.resistor_ohm, pu_trim=calibration.pu_code, pd_trim=calibration.pd_code)
    found.update(lane_figures(results["long"], codes["long"], training, "long"))
    found.update({f"short_{name}": value
                  for name, value in lane_figures(results["short"], codes["short"], training, "short").items()})
    if training is not None:
        found.update(model_figures(training.blocks))
    found["preroll_bits"] = preroll
    found["simulated_bits"] = results["long"].simulated_bits
    found["lane_cpu_s"] = results["long"].cpu_s
    found["short_lane_cpu_s"] = results["short"].cpu_s
    found["cpu_s_per_bit"] = results["long"].cpu_s / results["long"].simulated_bits
    found["short_cpu_s_per_bit"] = results["short"].cpu_s / results["short"].simulated_bits
    if calibration is not None:
        found["zq_cpu_s"] = calibration.cpu_s
    if training is not None:
        found["blocks_cpu_s"] = training.blocks_cpu_s
        found["training_cpu_s"] = training.training_cpu_s
    found["cpu_s"] = cpu_s
    return found


def figure_lines(found):
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in found.items()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", default="", help="leaves taken from benches/behavioural")
    parser.add_argument("--circuits", default=str(ROOT / "circuits"), help="folder of the leaf netlists")
    parser.add_argument("--extracted-eq", help="the eq's extracted netlist in place of its schematic, by hand "
                        "(signoff's own runs always take the extraction)")
    parser.add_argument("--preroll-scale", type=float, default=1.0)
    parser.add_argument("--hand-picked", action="store_true",
                        help="run on the hand-picked codes, without block runs, model or training")
    parser.add_argument("--boost", type=int)
    parser.add_argument("--vref", type=int)
    parser.add_argument("--dqs", type=int)
    parser.add_argument("--swap", type=int)
    parser.add_argument("--lfeq", type=int)
    parser.add_argument("--plot", help="eye of the long lane")
    parser.add_argument("--plot-short", help="eye of the short lane")
    parser.add_argument("--plot-training", help="training windows on the long channel")
    parser.add_argument("--stop-ns", type=float, help="cut the transients short, for bring-up")
    parser.add_argument("--long-channel", help="netlist of the board in place of the long channel, for the "
                        "block runs, the model, the training and the lane (one subcircuit, DRAM port first)")
    parser.add_argument("--short-channel", help="the same in place of the short channel")
    parser.add_argument("--dram-netlist")
    parser.add_argument("--zq-ohm", type=float, default=blocks.ZQ_OHM,
                        help="ZQ resistor; 264 ohm trims the termination to 66 ohm")
    args = parser.parse_args()
    for name in ("long_channel", "short_channel", "dram_netlist"):
        if getattr(args, name):
            setattr(args, name, Path(getattr(args, name)).resolve())

    channels = channel_files({"long": args.long_channel, "short": args.short_channel})
    setup = prepare(args)
    calibration = calibrate(setup, args.zq_ohm)
    codes, training = choose_codes(args, setup, calibration, channels)
    preroll = preroll_bits(args.preroll_scale)
    lanes = run_lanes(setup, codes, preroll, args.stop_ns, channels, args.dram_netlist)
    results = {channel: result for channel, (result, _) in lanes.items()}

    # the whole command: this process and every child it has reaped
    found = figures(results, codes, training, preroll, runner.cpu_seconds(), calibration)
    print("codes = " + ("hand-picked" if training is None else "trained by rd_train on the model"))
    print("\n".join(figure_lines(found)), flush=True)

    for channel, path in (("long", args.plot), ("short", args.plot_short)):
        if path:
            result, data = lanes[channel]
            plot_eye(data, result.measured.eye, path, eye_title(channel, setup.corner, args, result))
    if args.plot_training:
        if training is None:
            raise train.TrainingError("--plot-training needs trained codes")
        plot_training(training.result["long"], args.plot_training)


def eye_title(channel, corner, args, result):
    view = "extracted eq" if extracted_eq(args) else "schematic"
    return f"{channel} channel, {corner}, {view}, {result.measured.comparison.bits} bits"


def plot_eye(data, eye, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"]
    differential = (data["v(xdq.eqp)"] - data["v(xdq.eqn)"]) * 1e3
    start = eye.centre - UI
    stop = eye.centre + eye.uis * UI
    keep = (t > start) & (t < stop)
    phase = np.mod(t[keep] - eye.centre + UI, 2 * UI) - UI
    order = np.argsort(t[keep])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    jumps = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase[order], jumps), np.split(differential[keep][order], jumps)):
        axes.plot(piece_t * 1e12, piece_v, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"Read eye at the slicer input, {title}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_training(found, path):
    """Delay-sweep windows of bit 0 per boost code at its trained VREF, and the byte's codes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    windows = found["windows"]["vref_trained"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for boost in range(8):
        for swap in (0, 1):
            for first, last in windows[str(boost)][str(swap)]:
                axes.plot([swap * 128 + first, swap * 128 + last], [boost, boost], color="tab:blue",
                          linewidth=5, solid_capstyle="butt")
    axes.plot(found["swap"] * 128 + found["dqs"], found["boost"], "o", color="tab:red",
              label=f"trained: boost {found['boost']}, VREF {found['vref']}, swap {found['swap']}, "
                    f"DQS {found['dqs']}")
    axes.axvline(127.5, color="grey", linewidth=0.8)
    axes.set_xlim(0, 256)
    axes.set_xticks([0, 32, 64, 96, 128, 160, 192, 224, 256], ["0", "32", "64", "96", "0", "32", "64", "96", "128"])
    axes.set_xlabel("DQS delay code (swap 0, then swap 1)")
    axes.set_ylabel("boost code")
    axes.set_title(f"Read training, {found['channel']} channel, {found['corner']}, "
                   f"model windows of bit 0 at VREF {windows['vref']}", fontsize=9)
    axes.set_ylim(-0.6, 8.2)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.22), frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, spice.SimulationError, model.ModelError, train.TrainingError,
            runner.RunError, zq.CalibrationError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        sys.exit(1)
