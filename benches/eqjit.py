#!/usr/bin/env python3
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import blocks, spice  # noqa: E402
from dqslice.benchsetup import prepare  # noqa: E402
from dqslice.channel import netlist_delay  # noqa: E402
from dqslice.jitter import data_jitter  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402
from dqslice.prbs import prbs15  # noqa: E402
from tb import zq_cal  # noqa: E402

LEAVES = ["esd", "pu_leg", "pd_leg", "predrv", "vref_dac", "eq", "slicer", "deser8", "zq_ref"]
LEVELS = ["circuits/dq_drv.sp"]
UI = 500e-12
START = 2e-9                 # first DRAM bit boundary
EDGE = blocks.EDGE           # DRAM driver edge, 0 to 100 %, as in the lane
STEP = 25e-12                # step bound; against 10 ps without bypass, pp moved by 1 ps on 100 bits
CHANNEL = "long"
BOOST = 2                    # trained long-channel codes at tt (lane, CI)
VREF = 31
MEASURED_BITS = 1000
TAIL_BITS = 4                # sent after the measured ones, so that their last edges reach the eq
LFEQ_ZERO_LOWEST = 10e6      # lowest LFEQ zero that the specification allows
PREROLL_TAUS = 5
START_AGREEMENT = 1e-3       # transient start against the operating point, V
PRBS_SEED = 0x1234           # puts the longest runs (15 ones, 14 zeros) among the measured bits


@dataclass
class Run:
    lfeq: int
    pp: float
    rms: float
    crossings: int
    bits: int
    cpu: float


def preroll_bits(zero=LFEQ_ZERO_LOWEST, taus=PREROLL_TAUS):
    """Bits ahead of the measured ones: taus time constants of the slowest LFEQ zero allowed."""
    return int(math.ceil(taus / (2 * math.pi * zero) / UI))


def stream(preroll, measured=MEASURED_BITS):
    return prbs15(preroll + measured + TAIL_BITS, seed=PRBS_SEED)


def lfeq_gain(pp_off, pp_on):
    """Jitter that LFEQ removes: positive when the eq output jitters less with LFEQ enabled."""
    return pp_off - pp_on


def nrz_pwl(bits, start, low, high, first_level):
    """PWL points of an NRZ stream with linear edges centred on the UI boundaries."""
    points = [(0.0, first_level)]
    level = first_level
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            boundary = start + index * UI
            points += [(boundary - EDGE / 2, level), (boundary + EDGE / 2, target)]
            level = target
    return blocks.pwl_text(points)


def window(preroll, channel_delay, measured=MEASURED_BITS):
    """Start and stop of the measured bits at the eq output: from half a UI after the first measured
    boundary reaches the pad through the channel, for as many UIs as there are measured bits."""
    start = START + preroll * UI + channel_delay + UI / 2
    return start, start + measured * UI


def stop_time(bits, channel_delay):
    return START + len(bits) * UI + channel_delay + UI


def jitter_deck(setup, vdd, vddq, bits, lfeq, channel_path, channel_name, stop, output,
                trim, boost=BOOST, vref=VREF, step=STEP):
    """DRAM driver, channel, read pad (termination legs at the trim codes, ESD), eq and both slicers.

    The transient starts from the operating point with the driver at the stream's mean level.
    """
    lines = [f"* eq output jitter, {channel_name}, boost {boost}, vref {vref}, LFEQ {'on' if lfeq else 'off'}"]
    lines += blocks.include_lines(setup)[:2] + [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".include {Path(channel_path).resolve()}", f".include {ROOT / 'benches' / 'dram.sp'}"]
    lines += blocks.read_supplies(vdd, vddq)
    lines += [
        "",
        "* DRAM DRIVER AND CHANNEL",
        f"vdram dram_src 0 pwl({nrz_pwl(bits, START, 0.0, vddq, vddq * np.mean(bits))})",
        f"rdram dram_src dram {blocks.DRAM_OHM}",
        "xdram dram 0 dram_pad",
        f"xchan dram pad {channel_name}",
        "",
        "* REGISTERS",
    ]
    lines += blocks.static_code("put", blocks.bits_of(trim[0], 6))
    lines += blocks.static_code("pdt", blocks.bits_of(trim[1], 6))
    lines += blocks.static_code("vc", blocks.bits_of(vref, 6))
    lines += blocks.static_code("b", blocks.bits_of(boost, 3))
    lines += blocks.static_code("lfeq_en", [lfeq])
    lines += blocks.static_code("ser_out", [0]) + blocks.static_code("oe", [0]) + blocks.static_code("odt", [1])
    lines += [
        "",
        "* READ PAD, EQ AND SLICERS",
        "* The slicers sit at static clocks, one evaluating and one precharging, as clk_e and clk_o",
        "* leave them between edges, so their kickback is left out.",
    ]
    lines += blocks.read_receiver(vdd)
    lines += [
        "",
        ".options klu",
        ".save v(eqp) v(eqn) v(vref)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
    ]
    for name, vector in (("outp", "v(eqp)"), ("outn", "v(eqn)"), ("vref", "v(vref)")):
        lines += [f"let op_{name} = {vector}", f'echo "op_{name} = $&op_{name}"']
    lines += [
        "* Most devices are static codes and legs, and bypass cuts their evaluation in the transient.",
        "* Its operating point is held against the one above, found without bypass.",
        "option bypass=1",
        f"tran {step:.4g} {stop:.5e} 0 {step:.4g}",
        "rusage all",
        f"wrdata {output} v(eqp) v(eqn) v(vref)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_agreement(log, data):
    """Largest gap between the operating point found without bypass and the transient's first point."""
    values = spice.measures(log, ["op_outp", "op_outn", "op_vref"])
    return max(abs(values["op_outp"] - data["v(eqp)"][0]), abs(values["op_outn"] - data["v(eqn)"][0]),
               abs(values["op_vref"] - data["v(vref)"][0]))


def simulate(setup, lfeq, bits, measured, channel, stop, measured_window, trim, step):
    vdd, vddq = blocks.supplies(setup.corner)
    folder = Path(setup.folder) / "eqjit" / f"lfeq{lfeq}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "eqjit.sp"
    deck.write_text(jitter_deck(setup, vdd, vddq, bits, lfeq, *channel, stop, "eqjit.dat", trim, step=step))
    log, cpu = spice.run_with_cpu(deck, folder)
    data = spice.read_wrdata(folder / "eqjit.dat", ["time", "v(eqp)", "v(eqn)", "v(vref)"])
    gap = start_agreement(log, data)
    if gap > START_AGREEMENT:
        raise MeasureError(f"LFEQ {'on' if lfeq else 'off'}: the transient starts {gap * 1e3:.2f} mV away "
                           "from the operating point")
    found = data_jitter(data["time"], data["v(eqp)"] - data["v(eqn)"], *measured_window, UI, least_bits=measured)
    return Run(lfeq, found.pp, found.rms, found.times.size, found.bits, cpu)


def run(setup, trim, channel=CHANNEL, measured=MEASURED_BITS, step=STEP):
    """LFEQ off and on as two ngspice processes at once."""
    netlist = blocks.channel_netlist(channel)
    delay = netlist_delay(netlist[0])
    preroll = preroll_bits()
    bits = stream(preroll, measured)
    stop = stop_time(bits, delay)
    measured_window = window(preroll, delay, measured)
    with ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(simulate, setup, lfeq, bits, measured, netlist, stop, measured_window, trim,
                               step)
                   for lfeq in (0, 1)]
        off, on = [future.result() for future in futures]
    return off, on, preroll, len(bits), delay


def main():
    parser = argparse.ArgumentParser(description="Peak-to-peak data jitter at the eq output, LFEQ off and on")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--bits", type=int, default=MEASURED_BITS, help="measured bits")
    parser.add_argument("--trim", type=int, nargs=2, metavar=("PU", "PD"),
                        help="leg trim codes in place of ZQ calibration")
    parser.add_argument("--step", type=float, default=STEP, help="step bound, s")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    setup = prepare(LEAVES, corner, args.folder or ROOT / "build" / "eqjit" / corner)
    try:
        trim, zq_cpu = zq_cal.trim_codes(setup, Path(setup.folder) / "zq", given=args.trim)
        off, on, preroll, simulated, delay = run(setup, trim, CHANNEL, args.bits, args.step)
    except (MeasureError, spice.SimulationError, RuntimeError, OSError, ValueError) as error:
        print(f"eqjit: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        return 1
    found = {
        "pp_off_ps": off.pp * 1e12,
        "pp_on_ps": on.pp * 1e12,
        "lfeq_gain_ps": lfeq_gain(off.pp, on.pp) * 1e12,
        "rms_off_ps": off.rms * 1e12,
        "rms_on_ps": on.rms * 1e12,
        "crossings_off": off.crossings,
        "crossings_on": on.crossings,
        "measured_bits": off.bits,
        "preroll_bits": preroll,
        "simulated_bits": simulated,
        "boost_code": BOOST,
        "vref_code": VREF,
        "pu_trim": trim[0],
        "pd_trim": trim[1],
        "zq_cpu_s": zq_cpu,
        "channel_delay_ns": delay * 1e9,
        "step_ps": args.step * 1e12,
        "off_cpu_s": off.cpu,
        "on_cpu_s": on.cpu,
        "cpu_s": spice.process_cpu_seconds(),
    }
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
