#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import corners  # noqa: E402

FREQUENCY = 1e9
PAD_FRACTION = 0.7           # read eye centre
RX_FF = 30                   # eq and sampler inputs behind the ESD resistor
TRIMMED = {"tt": (28, 29), "ss_hot": (49, 53), "ff_cold": (11, 9)}

# Each case drives its own copy of the pad: (name, esd, pull-up legs, pull-down legs, pu_a level)
CASES = [
    ("esd", True, 0, 0, "vss"),
    ("pu_legs", False, 6, 0, "vss"),
    ("pd_legs", False, 0, 6, "vss"),
    ("pin", True, 6, 6, "vss"),
    ("pin_odt", True, 6, 6, "vddq"),
]


def deck(corner, header, codes):
    vddq = corners.every()[corner]["params"]["vddq"]
    pu_code, pd_code = codes
    lines = [f"{corner} pin capacitance at {FREQUENCY / 1e9:g} GHz", f".include {header}"]
    for block in ("esd", "pu_leg", "pd_leg"):
        lines.append(f".include {ROOT / 'circuits' / (block + '.sp')}")
    lines += [".options num_threads=1", "", "* SUPPLIES", "vvddq vddq 0 {vddq}", "vvss vss 0 0", ""]
    pu_trim = " ".join("vddq" if pu_code >> bit & 1 else "vss" for bit in range(6))
    pd_trim = " ".join("vddq" if pd_code >> bit & 1 else "vss" for bit in range(6))
    for name, esd, pull_ups, pull_downs, odt in CASES:
        lines.append(f"* {name.upper().replace('_', ' ')}")
        lines.append(f"v_{name} {name} 0 dc {PAD_FRACTION * vddq:.4g} ac 1")
        if esd:
            lines.append(f"xesd_{name} {name} core_{name} vddq vss esd")
            lines.append(f"crx_{name} core_{name} 0 {RX_FF}f")
        for index in range(pull_ups):
            enable = odt if index < 4 else "vss"
            lines.append(f"xpu{index}_{name} {name} {enable} {pu_trim} vddq vss pu_leg")
        for index in range(pull_downs):
            lines.append(f"xpd{index}_{name} {name} vss {pd_trim} vddq vss pd_leg")
        lines.append("")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name, *_ in CASES:
        lines.append(f"print -imag(i(v_{name})) real(i(v_{name}))")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, folder, codes):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{corner}.spice"
    corners.write_header(corner, header)
    path = folder / f"leg_pincap_{corner}.sp"
    path.write_text(deck(corner, header, codes))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    values = {}
    for name, *_ in CASES:
        match = re.search(rf"^-imag\(i\(v_{name}\)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if result.returncode != 0 or not match:
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            raise SystemExit(f"leg_pincap: no result for {name} at {corner}")
        values[name] = float(match.group(1)) / (2 * math.pi * FREQUENCY) * 1e15
    return values


def main():
    parser = argparse.ArgumentParser(description="pad capacitance of esd with 6+6 legs")
    parser.add_argument("--corner", action="append", choices=sorted(corners.every()))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "work" / "driver2")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("PU", "PD"),
                        help="trim codes, needed at a corner without a TRIMMED entry")
    args = parser.parse_args()

    for corner in args.corner or ["tt", "ss_hot", "ff_cold"]:
        if not args.codes and corner not in TRIMMED:
            parser.error(f"no trim codes for {corner}, give --codes")
        for name, value in run(corner, args.folder, args.codes or TRIMMED[corner]).items():
            print(f"{corner}.pincap.{name}_ff = {value:.4g}")


if __name__ == "__main__":
    main()
