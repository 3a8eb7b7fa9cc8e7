#!/usr/bin/env python3
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing.gmid import CORNERS, header_path, supply  # noqa: E402

TABLES = ROOT / "sizing" / "tables"
WORK = ROOT / "build" / "work" / "slicer" / "sizing"

WIDTHS = (0.42, 1.0, 2.0, 4.0)
FANOUTS = (1, 2, 4, 8)
LENGTH = 0.15
PERIOD = 2e-9
EDGE = 30e-12
COLUMNS = ("wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "slew_ps")


def device(name, kind, drain, gate, source, width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__{kind} w={width:g} l={LENGTH} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} nf=1")


def inverter(name, output, node, wn):
    return [device(f"{name}n", "nfet_01v8", output, node, "0", wn),
            device(f"{name}p", "pfet_01v8", output, node, "vdd", 2 * wn)]


def deck(corner):
    vdd = supply(corner)
    lines = [f"inverter delay {corner}", f".include {header_path(corner)}",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"]
    measures = []

    # CHAINS
    # Each case is source, shaping inverter, like driver, the inverter under
    # test and its fanout of like inverters.
    for wn in WIDTHS:
        for fanout in FANOUTS:
            case = f"w{int(wn * 100)}f{fanout}"
            lines += inverter(f"{case}s", f"{case}a", "in", wn)
            lines += inverter(f"{case}d", f"{case}b", f"{case}a", wn)
            lines += inverter(f"{case}t", f"{case}y", f"{case}b", wn)
            for load in range(fanout):
                lines += inverter(f"{case}l{load}", f"{case}z{load}", f"{case}y", wn)
            half = vdd / 2
            low = 0.2 * vdd
            high = 0.8 * vdd
            measures += [
                f"meas tran {case}_hl trig v({case}b) val={half} rise=2 targ v({case}y) val={half} fall=2",
                f"meas tran {case}_lh trig v({case}b) val={half} fall=2 targ v({case}y) val={half} rise=2",
                f"meas tran {case}_fall trig v({case}y) val={high} fall=2 targ v({case}y) val={low} fall=2",
                f"meas tran {case}_rise trig v({case}y) val={low} rise=2 targ v({case}y) val={high} rise=2",
            ]

    lines += [".control", "set num_threads=1", f"tran 1p {2.2 * PERIOD + 0.2e-9}"]
    lines += measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner):
    path = WORK / f"inv_delay_{corner}.sp"
    path.write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=WORK, capture_output=True, text=True)
    values = {}
    for name, value in re.findall(r"^(w\d+f\d+_\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[name] = float(value)

    output = TABLES / f"inv_delay_{corner}.csv"
    lines = [f"# Made by sizing/delay.py at {corner}, L = {LENGTH} um, slew is the mean 20 to 80 % "
             f"edge at the output. Remake with python3 sizing/delay.py {corner}.",
             ",".join(COLUMNS)]
    for wn in WIDTHS:
        for fanout in FANOUTS:
            case = f"w{int(wn * 100)}f{fanout}"
            needed = [f"{case}_{key}" for key in ("hl", "lh", "fall", "rise")]
            missing = [name for name in needed if name not in values]
            if missing:
                raise RuntimeError(f"{path}: no result for {', '.join(missing)}")
            hl, lh, fall, rise = (values[name] * 1e12 for name in needed)
            lines.append(f"{wn:g},{2 * wn:g},{fanout},{hl:.1f},{lh:.1f},{(fall + rise) / 2:.1f}")
    output.write_text("\n".join(lines) + "\n")
    return output


def main(selected):
    WORK.mkdir(parents=True, exist_ok=True)
    TABLES.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for output in pool.map(run, selected):
            print(output.relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv[1:] or CORNERS)
