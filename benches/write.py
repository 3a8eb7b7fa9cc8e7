#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import corners, measure, spice  # noqa: E402
from dqslice.benchsetup import prepare as prepare_bench  # noqa: E402
from dqslice.prbs import prbs7  # noqa: E402
from tb import zq_cal  # noqa: E402

UI = 500e-12
WORD = 8 * UI
TCLK_EDGE = 30e-12
DATA_EDGE = 50e-12
DATA_OHM = 300               # 2:1 RTL stage output seen by ser8
CODE_OHM = 1000              # register output impedance seen by a static code
WORDS = 21
PREROLL_WORDS = 4            # divider start, pipeline fill and channel delay
TAIL = 1e-9

# clk_div4 rises about 0.63 ns after the third falling tclk edge (at 2.5 ns) and every 4 ns after.
# The RTL stage launches a word 0.4 ns after that edge, and ser8 captures it on the next falling edge.
FIRST_LAUNCH = 3.5e-9

LEAVES = ["ser8", "predrv", "pu_leg", "pd_leg", "esd", "zq_ref", "slicer", "deser8"]
COLUMNS = ["time", "v(pad_dram)", "v(ser_out)", "v(pad)", "i(vvdd)", "i(vvddq)"]


# DECK

def data_pwl(levels, supply):
    """PWL of one serialiser input, a level a word, each launched in step with clk_div4."""
    points = [f"0 {{{supply}*{levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        launch = FIRST_LAUNCH + index * WORD
        points.append(f"{launch:.4e} {{{supply}*{levels[index - 1]}}}")
        points.append(f"{launch + DATA_EDGE:.4e} {{{supply}*{levels[index]}}}")
    return " ".join(points)


def word_inputs(bits):
    """Levels of d0..d7 for each word, d0 carrying the first bit in time."""
    words = np.asarray(bits, dtype=int).reshape(-1, 8)
    return [words[:, position] for position in range(8)]


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise measure.MeasureError(f"{path} holds no subcircuit {name}")


def dram_instance(path, pad):
    nodes = []
    for port in subckt_ports(path, "dram_odt"):
        if "vddq" in port:
            nodes.append("vddq_dram")
        elif port in ("0", "gnd", "vss"):
            nodes.append("0")
        else:
            nodes.append(pad)
    return f"xdram {' '.join(nodes)} dram_odt"


def build_deck(setup, bits, stop, channel_netlist, dram_netlist, pu_trim, pd_trim):
    lines = [
        "* arldqslice write path",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {channel_netlist}",
        f".include {dram_netlist}",
        "",
        "* SUPPLIES",
        "* vdd feeds ser8 and predrv, vddq the legs and the pad's ESD. The div4 load and the DRAM's",
        "* termination sit on rails of their own, so the write energy leaves them out.",
        "vvdd vdd 0 {vdd}",
        "vvddq vddq 0 {vddq}",
        "vvdd_load vdd_load 0 {vdd}",
        "vvddq_dram vddq_dram 0 {vddq}",
        "",
        "* CLOCK THROUGH 50 OHM",
        f"vtclk tclk_src 0 pulse({{vdd}} 0 0.5n {TCLK_EDGE:.3g} {TCLK_EDGE:.3g} {0.5e-9 - TCLK_EDGE:.4g} 1n)",
        f"vtclkb tclkb_src 0 pulse(0 {{vdd}} 0.5n {TCLK_EDGE:.3g} {TCLK_EDGE:.3g} {0.5e-9 - TCLK_EDGE:.4g} 1n)",
        "rtclk tclk_src tclk 50",
        "rtclkb tclkb_src tclkb 50",
        "",
        "* PRBS7 WORDS",
    ]
    for position, levels in enumerate(word_inputs(bits)):
        lines.append(f"vd{position} d{position}_src 0 pwl({data_pwl(levels, 'vdd')})")
        lines.append(f"rd{position} d{position}_src d{position} {DATA_OHM}")
    lines += ["", "* CODES AND MODES"]
    for name, value in (("pu", pu_trim), ("pd", pd_trim)):
        for bit in range(6):
            level = (value >> bit) & 1
            lines.append(f"v{name}t{bit} {name}t{bit}_src 0 {{vdd*{level}}}")
            lines.append(f"r{name}t{bit} {name}t{bit}_src {name}t{bit} {CODE_OHM}")
    lines += [
        "voe oe_src 0 {vdd}",
        f"roe oe_src oe {CODE_OHM}",
        "vodt odt_src 0 0",
        f"rodt odt_src odt {CODE_OHM}",
        "",
        "* WRITE PATH",
        "xser d0 d1 d2 d3 d4 d5 d6 d7 tclk tclkb ser_out tx_div4 vdd 0 ser8",
        "xpre ser_out oe odt pu_a pu_b pd_en vdd 0 predrv",
    ]
    for leg in range(6):
        enable = "pu_a" if leg < 4 else "pu_b"
        lines.append(f"xpu{leg} pad {enable} put0 put1 put2 put3 put4 put5 vddq 0 pu_leg")
    for leg in range(6):
        lines.append(f"xpd{leg} pad pd_en pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vddq 0 pd_leg")
    lines += [
        "xesd pad core vddq 0 esd",
        "ccore core 0 30f",
        "xtx_div4_load tx_div4 tx_div4_load vdd_load 0 ser8_inv wn=1 wp=2",
        "",
        "* CHANNEL AND DRAM",
        "xchan pad_dram pad chan_long",
        dram_instance(dram_netlist, "pad_dram"),
        "",
        "* DIVIDER START",
        "* tclk is high at time zero, so both dividers start at 1 with their masters transparent.",
        ".ic v(xser.div2)={vdd} v(xser.xdiv2.s)=0 v(xser.xdiv2.m)=0 v(xser.xdiv2.mb)={vdd}",
        ".ic v(xser.div4)={vdd} v(xser.xdiv4.s)=0 v(xser.xdiv4.m)=0 v(xser.xdiv4.mb)={vdd}",
        "",
        ".options reltol=1e-3 method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 20p {stop:.4e} 0 20p",
        "wrdata write.dat v(pad_dram) v(ser_out) v(pad) i(vvdd) i(vvddq)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASURE

@dataclass
class Result:
    comparison: measure.Comparison
    eye: measure.Eye
    threshold: float
    gbps: float
    energy_pj: float


def write_energy_pj(data, vdd, vddq, start, stop):
    """Energy per bit from VDD (ser8, predrv) and VDDQ (legs, ESD) over the whole UIs from start."""
    t = data["time"]
    power = -data["i(vvdd)"] * float(vdd) - data["i(vvddq)"] * float(vddq)
    bits = int(np.floor((stop - start) / UI + 1e-9))
    end = start + bits * UI
    if bits < 1 or start < t[0] or end > t[-1]:
        raise measure.MeasureError(f"no whole UI of the run between {start:.4g} s and {stop:.4g} s")

    # the window's ends interpolated, so that it spans exactly its UIs
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    return measure.energy_pj_per_bit(times, np.interp(times, t, power), bits)


def measure_write(data, bits, vdd, vddq, start, stop):
    t = data["time"]
    pad = data["v(pad_dram)"]

    # threshold at the centre of the settled DRAM levels
    _, window_v = measure.window(t, pad, start, stop)
    low, high = np.percentile(window_v, [2, 98])
    if high - low < 0.05:
        raise measure.MeasureError(f"the DRAM pad moves only {1e3 * (high - low):.1f} mV")
    threshold = (low + high) / 2

    eye = measure.eye(t, pad, UI, bits, threshold=threshold, start=start, stop=stop)
    first = eye.centre
    count = int(np.floor((stop - UI / 2 - first) / UI)) + 1
    centres = first + UI * np.arange(count)
    received = (measure.sample(t, pad, centres) > threshold).astype(np.uint8)
    comparison = measure.compare_bits(received, bits, least_bits=127)

    transitions = measure.crossings(*measure.window(t, data["v(ser_out)"], start, stop), float(vdd) / 2)
    gbps = measure.data_rate_gbps(transitions, UI)
    return Result(comparison, eye, threshold, gbps, write_energy_pj(data, vdd, vddq, start, stop))


# RUN

def prepare(args):
    behavioural = [name for name in args.behavioural.split(",") if name]
    folder = args.folder or ROOT / "build" / "work" / "write" / args.corner
    return prepare_bench(LEAVES, args.corner, folder, behavioural)




def plot_eye(data, result, start, stop, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = measure.window(data["time"], data["v(pad_dram)"], start, stop)
    phase = np.mod(t - result.eye.centre + UI, 2 * UI) - UI
    jumps = np.nonzero(np.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for piece_t, piece_v in zip(np.split(phase, jumps), np.split(v, jumps)):
        axes.plot(piece_t * 1e12, piece_v, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(result.threshold, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("DRAM pad (V)")
    axes.set_title(f"Write eye at the DRAM pad, {title}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", default="", help="leaves taken from benches/behavioural")
    parser.add_argument("--channel-netlist", default=str(ROOT / "channels" / "chan_long.sp"))
    parser.add_argument("--dram-netlist", default=str(ROOT / "benches" / "dram.sp"))
    parser.add_argument("--trim", type=int, nargs=2, metavar=("PU", "PD"),
                        help="leg trim codes in place of ZQ calibration")
    parser.add_argument("--plot")
    args = parser.parse_args()
    channel_netlist = Path(args.channel_netlist).resolve()
    dram_netlist = Path(args.dram_netlist).resolve()

    setup = prepare(args)
    trim, zq_cpu = zq_cal.trim_codes(setup, Path(setup.folder) / "zq", given=args.trim)
    bits = prbs7(WORDS * 8)
    start = FIRST_LAUNCH + PREROLL_WORDS * WORD
    stop = FIRST_LAUNCH + WORDS * WORD + TAIL
    deck = setup.folder / "write.sp"
    deck.write_text(build_deck(setup, bits, stop, channel_netlist, dram_netlist,
                               *trim))
    _, ngspice_cpu = spice.run_with_cpu(deck, setup.folder)
    data = spice.read_wrdata(setup.folder / "write.dat", COLUMNS)

    result = measure_write(data, bits, *corners.supplies(setup.corner), start, stop - TAIL / 2)
    figures = {
        "errors": result.comparison.errors,
        "bits": result.comparison.bits,
        "gbps": result.gbps,
        "eye_mv": result.eye.height_centre * 1e3,
        "eye_ui": result.eye.width_ui,
        "threshold_v": result.threshold,
        "energy_pj": result.energy_pj,
        "latency_bits": result.comparison.shift,
        "simulated_bits": len(bits),
        "pu_trim": trim[0],
        "pd_trim": trim[1],
        "zq_cpu_s": zq_cpu,
        "ngspice_cpu_s": ngspice_cpu,
        "cpu_s": spice.process_cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        plot_eye(data, result, start, stop - TAIL / 2, args.plot,
                 f"{setup.corner}, schematic, {result.comparison.bits} bits")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, RuntimeError, OSError) as error:
        print(f"write: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        sys.exit(1)
