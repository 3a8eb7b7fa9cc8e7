#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import blocks, clockload, corners, measure, model, spice  # noqa: E402
from dqslice.benchsetup import prepare as prepare_bench  # noqa: E402
from dqslice.prbs import prbs7  # noqa: E402
from tb import runner, train  # noqa: E402

UI = 500e-12
START = 2e-9                 # first DRAM bit boundary
EDGE = 80e-12                # DRAM driver edge, 0 to 100 %, about 50 ps 20 to 80 %
DRAM_OHM = 40
CODE_OHM = 1000              # register output impedance seen by a static code
LFEQ_POLE_HZ = 21.7e6        # closed-loop LFEQ pole, lowest over the corners (ss_hot), eq ac run
PREROLL_TAUS = 5
COMPARED_WORDS = 17          # 136 bits, more than one PRBS7 period
STEP = 10e-12                # step bound; 20 ps moves clock edges by up to 14 ps against 5 ps
OPERATING_POINT = "op.raw"
DUMMY_BITS = 7               # the byte's other DQ bits on clk_e and clk_o
DQS_SPLIT = 0.02             # DQS sources at 0.52 and 0.48 VDDQ in the operating point

LEAVES = ["esd", "pu_leg", "pd_leg", "predrv", "vref_dac", "ctle", "afeq", "ncap",
          "slicer", "deser8", "dqs_rx", "dqs_dly"]
EQ_LEAVES = ["ctle", "afeq", "ncap"]
LEVELS = ["circuits/eq.sp", "circuits/dq_drv.sp", "circuits/dq_rx.sp", "circuits/dqs_slice.sp"]
CHANNELS = {"long": "chan_long", "short": "chan_short"}

# deser8 loads its word on the falling edge of clk_div4; the core samples on the rising edge
WORD_EDGE = "rise"
# bit order of a word in time, earliest first
WORD_ORDER = [0, 1, 2, 3, 4, 5, 6, 7]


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


def sequence(preroll_bits):
    """The DRAM's bits: the pre-roll, then the compared words.

    The first compared word edge comes up to a word after the pre-roll and its
    first word, and the transient ends one word after the last one.
    """
    total = preroll_bits + (COMPARED_WORDS + 3) * 8
    return prbs7(total)


def preroll_bits(scale=1.0):
    """Bits ahead of the compared ones.

    The LFEQ state settles with the closed-loop pole of the feedback path, which
    the loop gain lifts above the Rf-Cf zero.
    """
    tau = 1 / (2 * math.pi * LFEQ_POLE_HZ)
    return int(math.ceil(scale * PREROLL_TAUS * tau / UI))


def build_deck(setup, channel, codes, bits, stop, channel_netlist=None, dram_netlist=None,
               nodeset=None):
    """The lane deck: an operating point alone, or the transient from a nodeset of it."""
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
    for level in LEVELS:
        if Path(level).name == "eq.sp" and "eq" in setup.behavioural:
            continue
        lines.append(f".include {ROOT / level}")
    lines += [
        f".include {channel_netlist or ROOT / 'channels' / (channel + '.sp')}",
        f".include {dram_netlist or ROOT / 'benches' / 'dram.sp'}",
        ".param dqs_behavioural_delay=600p",
        "",
        "* SUPPLIES",
        f"vvdd_rx vdd_rx 0 {{{vdd}}}",
        f"vvdd_dqs vdd_dqs 0 {{{vdd}}}",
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
        f"xchan_dq dram_dq pad_dq {channel}",
        f"xchan_dqs_p dram_dqs_p pad_dqs_p {channel}",
        f"xchan_dqs_n dram_dqs_n pad_dqs_n {channel}",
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
    return text.splitlines() + ["xbyte_load clk_e clk_o vdd_rx 0 byte_clock_load"]


# RUN AND MEASURE

COLUMNS = ["time", "v(xdq.eqp)", "v(xdq.eqn)"] + [f"v(q{index})" for index in range(8)] + [
    "v(rx_div4)", "v(xdqs.clk)", "v(clk_e)", "v(clk_o)", "i(vvdd_rx)", "i(vvdd_dqs)",
    "i(vvddq_ref)", "v(pad_dq)", "v(xdq.core)", "v(xdq.vref)"]


@dataclass
class Result:
    errors: int
    bits: int
    gbps: float
    eye: measure.Eye
    energy_pj: float
    sample_offset: float
    clock_spacing: float
    cpu_s: float
    simulated_bits: int


def measure_lane(data, bits, start, preroll, vdd, vddq):
    t = data["time"]
    compare_from = start + (preroll + 8) * UI
    half = float(vdd) / 2

    # deserialiser words
    edges = measure.crossings(t, data["v(rx_div4)"], half, WORD_EDGE)
    edges = edges[edges > compare_from]
    if edges.size < COMPARED_WORDS:
        raise measure.MeasureError(f"{edges.size} deserialiser words after the pre-roll, "
                                   f"{COMPARED_WORDS} needed")
    edges = edges[:COMPARED_WORDS]
    words = np.array([[measure.sample(t, data[f"v(q{bit})"], edges) > half][0]
                      for bit in WORD_ORDER]).T.astype(np.uint8)
    received = measure.words_to_bits(words)
    comparison = measure.compare_bits(received, bits, least_bits=127)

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

    power = -(data["i(vvdd_rx)"] + data["i(vvdd_dqs)"]) * float(vdd) - data["i(vvddq_ref)"] * float(vddq)
    energy = measure.energy_pj_per_bit(t, power, int(round((window_stop - window_start) / UI)),
                                       start=window_start, stop=window_stop)
    return comparison, eye, gbps, energy, sample_offset, clock_spacing


def prepare(args):
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    behavioural = [name for name in args.behavioural.split(",") if name]
    leaves = [leaf for leaf in LEAVES if not (leaf in EQ_LEAVES and "eq" in behavioural)]
    extra = [ROOT / "benches" / "behavioural" / "eq.sp"] if "eq" in behavioural else []
    folder = args.folder or ROOT / "build" / "lane" / f"{args.channel}_{corner}"
    return prepare_bench(leaves, corner, folder, behavioural, args.circuits, extra)


def corner_supplies(name):
    corner = corners.corners()[name]
    return corner["vdd"], corner.get("params", {}).get("vddq", corner["vdd"])


@dataclass
class Training:
    blocks: model.Blocks
    result: dict
    blocks_cpu_s: float
    training_cpu_s: float


def block_plan(channel):
    """Read runs for the model: every boost code on the lane's channel, and on the long one for the VREF gain."""
    return {name: tuple(blocks.BOOSTS) for name in dict.fromkeys([blocks.GAIN_CHANNEL, channel])}


def trained_codes(setup, channel):
    """Block runs at the corner, the model, and rd_train in Icarus around it."""
    run = blocks.BlockRun(setup, block_plan(channel))
    data = run.run()
    path = blocks.write(data, setup.folder / "blocks.json")
    found = train.train(path, channel, setup.folder / f"train_{channel}")
    (setup.folder / "training.json").write_text(json.dumps(found, indent=1))
    flags = [name for name in ("byte_fail", "timeout") if found[name]]
    flags += [name for name in ("bit_fail", "slip_fail") if found["bits"][0][name]]
    if flags:
        raise train.TrainingError(f"training ended with {', '.join(flags)} set (see training.json)")
    codes = Codes(boost=found["boost"], vref=found["vref"], dqs=found["dqs"], swap=found["swap"])
    return codes, Training(model.load(path), found, data["cpu_s"], found["cpu_s"])


def choose_codes(args, setup=None):
    """Trained codes, or the hand-picked ones; a code given on the command line overrides either."""
    training = None
    if args.hand_picked:
        codes = Codes(**vars(HAND_PICKED[args.channel]))
    else:
        codes, training = trained_codes(setup, args.channel)
    for name in ("boost", "vref", "dqs", "swap", "lfeq"):
        if getattr(args, name) is not None:
            setattr(codes, name, getattr(args, name))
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
    }


def run_lane(setup, channel, codes, preroll, stop_ns=None, channel_netlist=None, dram_netlist=None):
    """The whole read lane in transistors: an operating point, then the transient."""
    bits = sequence(preroll)
    stop = stop_ns * 1e-9 if stop_ns else START + len(bits) * UI
    vdd, vddq = corner_supplies(setup.corner)
    before = spice.child_cpu_seconds()

    operating_deck = setup.folder / "lane_op.sp"
    operating_deck.write_text(build_deck(setup, CHANNELS[channel], codes, bits, stop,
                                         channel_netlist, dram_netlist))
    spice.run(operating_deck, setup.folder)
    nodeset = spice.write_nodeset(setup.folder / OPERATING_POINT, setup.folder / "nodeset.spice")

    deck = setup.folder / "lane.sp"
    deck.write_text(build_deck(setup, CHANNELS[channel], codes, bits, stop,
                               channel_netlist, dram_netlist, nodeset))
    spice.run(deck, setup.folder)
    cpu = spice.child_cpu_seconds() - before

    data = spice.read_wrdata(setup.folder / "lane.dat", COLUMNS)
    comparison, eye, gbps, energy, offset, spacing = measure_lane(data, bits, START, preroll, vdd, vddq)
    return Result(comparison.errors, comparison.bits, gbps, eye, energy, offset, spacing, cpu,
                  len(bits)), data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", default="long", choices=sorted(CHANNELS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", default="", help="leaves taken from benches/behavioural")
    parser.add_argument("--circuits", default=str(ROOT / "circuits"), help="folder of the leaf netlists")
    parser.add_argument("--preroll-scale", type=float, default=1.0)
    parser.add_argument("--hand-picked", action="store_true",
                        help="run on the hand-picked codes, without block runs, model or training")
    parser.add_argument("--boost", type=int)
    parser.add_argument("--vref", type=int)
    parser.add_argument("--dqs", type=int)
    parser.add_argument("--swap", type=int)
    parser.add_argument("--lfeq", type=int)
    parser.add_argument("--plot")
    parser.add_argument("--plot-training")
    parser.add_argument("--stop-ns", type=float, help="cut the transient short, for bring-up")
    parser.add_argument("--channel-netlist")
    parser.add_argument("--dram-netlist")
    args = parser.parse_args()
    for name in ("channel_netlist", "dram_netlist"):
        if getattr(args, name):
            setattr(args, name, Path(getattr(args, name)).resolve())

    setup = prepare(args)
    codes, training = choose_codes(args, setup)
    preroll = preroll_bits(args.preroll_scale)
    result, data = run_lane(setup, args.channel, codes, preroll, args.stop_ns,
                            args.channel_netlist, args.dram_netlist)
    figures = {
        "boost_code": codes.boost,
        "vref_code": codes.vref,
        "dqs_code": codes.dqs,
        "swap": codes.swap,
        "errors": result.errors,
        "bits": result.bits,
        "gbps": result.gbps,
        "eye_mv": result.eye.height * 1e3,
        "eye_ui": result.eye.width_ui,
        "energy_pj": result.energy_pj,
        "sample_offset_ps": result.sample_offset * 1e12,
        "clock_spacing_ps": result.clock_spacing * 1e12,
        "preroll_bits": preroll,
        "simulated_bits": result.simulated_bits,
        "lane_cpu_s": result.cpu_s,
        "cpu_s_per_bit": result.cpu_s / result.simulated_bits,
    }
    if training is not None:
        figures.update(model_errors(result, training, args.channel, codes))
        figures["blocks_cpu_s"] = training.blocks_cpu_s
        figures["training_cpu_s"] = training.training_cpu_s
    figures["cpu_s"] = result.cpu_s + (training.blocks_cpu_s + training.training_cpu_s if training else 0)
    print("codes = " + ("hand-picked" if training is None else "trained by rd_train on the model"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        plot_eye(data, result.eye, args.plot,
                 f"{args.channel} channel, {setup.corner}, schematic, {result.bits} bits")
    if args.plot_training:
        if training is None:
            raise train.TrainingError("--plot-training needs trained codes")
        plot_training(training.result, args.plot_training)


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
    except (measure.MeasureError, spice.SimulationError, model.ModelError, train.TrainingError,
            runner.RunError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
