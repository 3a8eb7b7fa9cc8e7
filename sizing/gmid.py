#!/usr/bin/env python3
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import corners as kit_corners  # noqa: E402

TABLES = ROOT / "sizing" / "tables"
WORK = ROOT / "build" / "work" / "slicer" / "sizing"
HEADERS = ROOT / "build" / "hdr"

CORNERS = ("tt", "ss_hot", "ff_cold")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
WIDTH = 5.0
STEP = 0.025
QUANTITIES = ("id", "gm", "gds", "cgg", "vth")
COLUMNS = ("l_um", "vgs", "id_per_w_ua_um", "gm_id", "gds_id", "ft_ghz", "vth")


def header_path(corner):
    path = HEADERS / f"{corner}.spice"
    if not path.exists():
        HEADERS.mkdir(parents=True, exist_ok=True)
        kit_corners.write_header(corner, path)
    return path


def supply(corner):
    return float(kit_corners.corners()[corner]["vdd"])


def inner(device, index):
    return f"@m.xl{index}.msky130_fd_pr__{device}"


def deck(device, corner):
    vdd = supply(corner)
    pmos = device.startswith("p")
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"gm/ID sweep {device} {corner}", f".include {header_path(corner)}"]

    # DEVICES UNDER TEST
    for index, length in enumerate(LENGTHS):
        source = "s" if pmos else "0"
        lines.append(
            f"xl{index} d g {source} {source} sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} nf=1")

    # BIAS
    # The pfet source sits at vdd and the gate sweeps down from it, so vgs
    # runs 0 to -vdd while the sweep variable runs 0 to vdd.
    if pmos:
        lines += [f"vs s 0 {vdd}", f"vd d 0 {vdd / 2}", f"vsg s g 0"]
        sweep = f"vsg 0 {vdd} {STEP}"
    else:
        lines += [f"vd d 0 {vdd / 2}", "vg g 0 0"]
        sweep = f"vg 0 {vdd} {STEP}"

    vectors = []
    for index in range(len(LENGTHS)):
        for quantity in QUANTITIES:
            vectors.append(f"{inner(device, index)}[{quantity}]")
    lines.append(".save " + " ".join(vectors))

    table = WORK / f"gmid_{device}_{corner}.dat"
    lines += [
        ".control",
        "set num_threads=1",
        f"dc {sweep}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", table


def run(device, corner):
    text, table = deck(device, corner)
    path = WORK / f"gmid_{device}_{corner}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed on {path}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return write_table(device, corner, table)


def write_table(device, corner, table):
    rows = table.read_text().split("\n")
    names = rows[0].split()
    data = [[float(value) for value in row.split()] for row in rows[1:] if row.strip()]
    output = TABLES / f"gmid_{device}_{corner}.csv"
    lines = [
        f"# Made by sizing/gmid.py at {corner}, W = {WIDTH:g} um, VDS = VDD/2. "
        f"Remake with python3 sizing/gmid.py {corner}. pfet values are magnitudes.",
        ",".join(COLUMNS),
    ]
    for index, length in enumerate(LENGTHS):
        column = {q: names.index(f"{inner(device, index)}[{q}]") for q in QUANTITIES}
        for row in data:
            vgs = row[0]
            current = abs(row[column["id"]])
            gm = abs(row[column["gm"]])
            gds = abs(row[column["gds"]])
            cgg = abs(row[column["cgg"]])
            vth = abs(row[column["vth"]])
            if current <= 0:
                continue
            ft = gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else 0.0
            lines.append(
                f"{length:g},{vgs:.3f},{current / WIDTH * 1e6:.5g},{gm / current:.4g},"
                f"{gds / current:.4g},{ft:.4g},{vth:.4f}")
    output.write_text("\n".join(lines) + "\n")
    return output


def main(selected):
    WORK.mkdir(parents=True, exist_ok=True)
    TABLES.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for corner in selected for device in DEVICES]

    # Two simulators at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        for output in pool.map(lambda job: run(*job), jobs):
            print(output.relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv[1:] or CORNERS)
