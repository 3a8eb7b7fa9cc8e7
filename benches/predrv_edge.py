#!/usr/bin/env python3
import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import corners  # noqa: E402

UI = 500e-12
DATA_EDGE = 30e-12
LEAD_BITS = 4
PATTERN_BITS = 20
TERM_OHM = 50
LOAD_PF = 1.0
RX_FF = 30                   # eq and sampler inputs behind the ESD resistor
CODE_OHM = 1000

# Switch gates of the first leg of each kind: the fixed branch, then the two largest trim branches
PU_GATES = ("v(xpu0.gf)", "v(xpu0.g4)", "v(xpu0.g5)")
PD_GATES = ("v(pd)", "v(xpd0.g4)", "v(xpd0.g5)")
PROBES = PU_GATES + PD_GATES

# Trim codes nearest 240 ohm from benches/leg_trim.py (pull-up, pull-down)
TRIMMED = {"tt": (28, 29), "ss_hot": (49, 53), "ff_cold": (11, 9)}


def prbs7(count):
    state = 0x5A
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def threshold(device, corner, folder=None):
    path = ROOT / "sizing" / "tables" / f"gmid_{device}_{corner}.csv"
    if not path.exists() and corner not in corners.corners():
        return measured_threshold(device, corner, folder or ROOT / "build" / "work" / "driver2")
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    values = [float(row[6]) for row in rows[1:] if float(row[0]) == 0.15]
    if not values:
        raise SystemExit(f"predrv_edge: no threshold in {path}")
    return values[-1]


def measured_threshold(device, corner, folder):
    """Threshold at a crossed corner, which has no sizing table, at the table's bias point.

    The tables hold the last row of a W = 5 um, L = 0.15 um sweep, at Vgs = VDD and Vds = VDD/2.
    """
    vdd = corners.every()[corner]["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.write_header(corner, folder / f"{corner}.spice")
    pmos = device.startswith("p")
    source, drain, gate = (vdd, vdd / 2, 0) if pmos else (0, vdd / 2, vdd)
    area, perimeter = 5 * 0.29, 2 * (5 + 0.29)
    text = "\n".join([
        f"{device} threshold at {corner}", f".include {header}", ".options num_threads=1",
        f"vs s 0 {source}", f"vd d 0 {drain}", f"vg g 0 {gate}",
        f"xdut d g s s sky130_fd_pr__{device} w=5 l=0.15 nf=1 ad={area:.4g} as={area:.4g} "
        f"pd={perimeter:.4g} ps={perimeter:.4g}",
        ".control", "op", f"print @m.xdut.msky130_fd_pr__{device}[vth]", ".endc", ".end", ""])
    path = folder / f"vth_{device}_{corner}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    found = [line.split("=")[-1] for line in result.stdout.splitlines() if "[vth]" in line and "=" in line]
    if result.returncode != 0 or not found:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"predrv_edge: no threshold for {device} at {corner}")
    return abs(float(found[-1]))


def pwl(bits, high):
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * UI
            points.append((start, high * bits[index - 1]))
            points.append((start + DATA_EDGE, high * bits[index]))
    return " ".join(f"{time:.4e} {level:.4g}" for time, level in points)


def inverter(name, a, y, wn, wp):
    lines = []
    for kind, width, rail in (("nfet_01v8", wn, "vss"), ("pfet_01v8", wp, "vdd")):
        area = width * 0.29
        perimeter = 2 * (width + 0.29)
        lines.append(f"x{name}_{kind[0]} {y} {a} {rail} {rail} sky130_fd_pr__{kind} w={width} l=0.15 "
                     f"nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def deck(corner, header, bits, codes, out, load):
    vdd = corners.every()[corner]["vdd"]
    pu_code, pd_code = codes
    lines = [f"{corner} pre-driver and legs into {load}", f".include {header}"]
    for block in ("esd", "pu_leg", "pd_leg", "predrv"):
        lines.append(f".include {ROOT / 'circuits' / (block + '.sp')}")
    lines += [".options num_threads=1 method=gear", "", "* SUPPLIES", "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
              "vvss vss 0 0", "vtt tt 0 {vddq/2}", ""]

    # Two inverters of mux strength stand in for the serialiser output stage.
    lines += ["* DATA", f"vdata data_src 0 pwl({pwl(bits, vdd)})"]
    lines += inverter("ser_a", "data_src", "data_b", 0.84, 1.68)
    lines += inverter("ser_b", "data_b", "d", 2, 5.6)
    lines += ["", "* MODE AND CODES", f"voe oe_src 0 {vdd}", f"roe oe_src oe {CODE_OHM}",
              "vodt odt_src 0 0", f"rodt odt_src odt {CODE_OHM}"]
    for bit in range(6):
        for prefix, code in (("put", pu_code), ("pdt", pd_code)):
            level = "{vddq}" if code >> bit & 1 else "0"
            lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {level}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {CODE_OHM}")
    pu_trim = " ".join(f"put{bit}" for bit in range(6))
    pd_trim = " ".join(f"pdt{bit}" for bit in range(6))
    lines += ["", "* DRIVER", "xpre d oe odt pu_a pu_b pd vdd vss predrv"]
    for index in range(6):
        enable = "pu_a" if index < 4 else "pu_b"
        lines.append(f"xpu{index} pad {enable} {pu_trim} vddq vss pu_leg")
    for index in range(6):
        lines.append(f"xpd{index} pad pd {pd_trim} vddq vss pd_leg")
    lines += ["xesd pad core vddq vss esd", f"crx core 0 {RX_FF}f", ""]
    if load == "channel":
        lines += [f".include {ROOT / 'channels' / 'chan_long.sp'}", f".include {ROOT / 'benches' / 'dram.sp'}",
                  "* LONG CHANNEL AND DRAM TERMINATION", "xchan pad far chan_long", "xdram far vddq vss dram_odt", ""]
    else:
        lines += ["* CHANNEL STAND-IN", f"rterm pad tt {TERM_OHM}", f"cload pad 0 {LOAD_PF}p", ""]
    stop = (len(bits) + 2) * UI
    lines += [".control", f"tran 2p {stop:.4e} 0 5p", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7",
              f"wrdata {out} v(pad) v(d) v(pu_a) v(pd) i(vvddq) {' '.join(PROBES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(time, wave, level, rising):
    above = wave > level
    marks = np.flatnonzero(above[1:] != above[:-1])
    result = []
    for mark in marks:
        if bool(above[mark + 1]) != rising:
            continue
        share = (level - wave[mark]) / (wave[mark + 1] - wave[mark])
        result.append(time[mark] + share * (time[mark + 1] - time[mark]))
    return np.array(result)


def measure(time, pad, data_in, pu_gates, pd_gates, bits, vdd, vddq, vth_n, vth_p):
    # levels are sampled late in each bit, one latency after d
    rough = (pad.max() + pad.min()) / 2
    lags = []
    for index in range(LEAD_BITS, len(bits)):
        if bits[index] != bits[index - 1]:
            rising = bool(bits[index])
            launch = crossings(time, data_in, vdd / 2, rising)
            launch = launch[np.abs(launch - index * UI) < UI / 2]
            arrival = crossings(time, pad, rough, rising)
            if launch.size and (arrival > launch[0]).any():
                lags.append(arrival[arrival > launch[0]][0] - index * UI)
    if not lags:
        raise SystemExit("predrv_edge: the pad never follows d")
    centres = np.arange(len(bits)) * UI + np.median(lags) + 0.6 * UI
    settled = [index for index in range(2, len(bits)) if bits[index] == bits[index - 1]]
    sample = np.interp(centres, time, pad)
    high = np.median([sample[index] for index in settled if bits[index]])
    low = np.median([sample[index] for index in settled if not bits[index]])
    swing = high - low
    edges = {"rise": [], "fall": []}
    delays = {"rise": [], "fall": []}
    for index in range(LEAD_BITS, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        rising = bool(bits[index])
        start = index * UI
        first = low + 0.2 * swing if rising else high - 0.2 * swing
        last = low + 0.8 * swing if rising else high - 0.8 * swing
        times = [crossings(time, pad, level, rising) for level in (first, last)]
        times = [mark[(mark > start) & (mark < start + 2 * UI)] for mark in times]
        if not all(len(mark) for mark in times):
            raise SystemExit(f"predrv_edge: pad edge at bit {index} never crosses 20 and 80 %")
        edges["rise" if rising else "fall"].append(times[1][0] - times[0][0])

        # d into the pre-driver to the middle of the pad swing
        launch = crossings(time, data_in, vdd / 2, rising)
        launch = launch[(launch > start - UI / 2) & (launch < start + UI / 2)]
        arrival = crossings(time, pad, low + swing / 2, rising)
        if not launch.size:
            raise SystemExit(f"predrv_edge: d never crosses mid-rail at bit {index}")
        arrival = arrival[arrival > launch[0]]
        delays["rise" if rising else "fall"].append(arrival[0] - launch[0])

    # a switch conducts once its gate is past the threshold from the sizing tables
    pu_on = (pu_gates < vddq - vth_p).any(axis=1)
    pd_on = (pd_gates > vth_n).any(axis=1)
    both = pu_on & pd_on
    step = np.diff(time, append=time[-1])
    overlap = float(np.sum(step[both]))
    pu_marks = np.flatnonzero(pu_on[1:] != pu_on[:-1])
    pd_marks = np.flatnonzero(pd_on[1:] != pd_on[:-1])
    gaps = []
    for mark in pu_marks:
        if pu_on[mark + 1]:
            earlier = pd_marks[(pd_marks < mark) & ~pd_on[np.minimum(pd_marks + 1, len(pd_on) - 1)]]
            if earlier.size and time[mark] - time[earlier[-1]] < UI:
                gaps.append(time[mark] - time[earlier[-1]])
    for mark in pd_marks:
        if pd_on[mark + 1]:
            earlier = pu_marks[(pu_marks < mark) & ~pu_on[np.minimum(pu_marks + 1, len(pu_on) - 1)]]
            if earlier.size and time[mark] - time[earlier[-1]] < UI:
                gaps.append(time[mark] - time[earlier[-1]])
    return {
        "high_v": high,
        "low_v": low,
        "rise_ps": 1e12 * np.mean(edges["rise"]),
        "fall_ps": 1e12 * np.mean(edges["fall"]),
        "edge_min_ps": 1e12 * min(edges["rise"] + edges["fall"]),
        "edge_max_ps": 1e12 * max(edges["rise"] + edges["fall"]),
        "edges": len(edges["rise"]) + len(edges["fall"]),
        "delay_rise_ps": 1e12 * np.median(delays["rise"]),
        "delay_fall_ps": 1e12 * np.median(delays["fall"]),
        "skew_ps": 1e12 * (np.median(delays["fall"]) - np.median(delays["rise"])),
        "overlap_ps": 1e12 * overlap,
        "gap_min_ps": 1e12 * min(gaps) if gaps else float("nan"),
        "gap_max_ps": 1e12 * max(gaps) if gaps else float("nan"),
    }


def run(corner, folder, codes, load):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{corner}.spice"
    corners.write_header(corner, header)
    bits = [0] * LEAD_BITS + prbs7(PATTERN_BITS)
    out = folder / f"predrv_edge_{load}_{corner}.txt"
    path = folder / f"predrv_edge_{load}_{corner}.sp"
    path.write_text(deck(corner, header, bits, codes, out, load))
    if out.exists():
        out.unlink()
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"predrv_edge: ngspice failed at {corner}")
    data = np.loadtxt(out, skiprows=1)
    vddq = corners.every()[corner]["params"]["vddq"]
    gates = len(PU_GATES)
    figures = measure(data[:, 0], data[:, 1], data[:, 2], data[:, 6:6 + gates], data[:, 6 + gates:],
                      bits, corners.every()[corner]["vdd"], vddq,
                      threshold("nfet_01v8", corner, folder), threshold("pfet_01v8", corner, folder))
    figures["vddq_ma"] = -1e3 * np.mean(data[:, 5])
    return figures


def main():
    parser = argparse.ArgumentParser(description="pad edges and PU/PD overlap of predrv with 6+6 legs")
    parser.add_argument("--corner", action="append", choices=sorted(corners.every()))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "work" / "driver2")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("PU", "PD"))
    parser.add_argument("--load", choices=("standin", "channel"), default="channel",
                        help="chan_long into dram_odt, or 50 ohm to VDDQ/2 with 1 pF")
    args = parser.parse_args()

    for corner in args.corner or ["tt", "ss_hot", "ff_cold"]:
        if not args.codes and corner not in TRIMMED:
            parser.error(f"no trim codes for {corner}, give --codes from leg_trim.py")
        figures = run(corner, args.folder, args.codes or TRIMMED[corner], args.load)
        for name, value in figures.items():
            print(f"{corner}.predrv_{args.load}.{name} = {value:.4g}")


if __name__ == "__main__":
    main()
