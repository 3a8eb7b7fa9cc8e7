#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import corners  # noqa: E402

TARGET_OHM = 240.0
TOLERANCE = 0.10
PAD_POINTS = (0.5, 0.8)      # pad voltage as a fraction of VDDQ
CODES = 64
LEGS = ("pu_leg", "pd_leg")
NODES = ("sf", "s0", "s1", "s2", "s3", "s4", "s5")    # poly to switch node of each branch


def deck(corner, header, out):
    vddq = corners.every()[corner]["params"]["vddq"]
    low, high = (fraction * vddq for fraction in PAD_POINTS)
    step = high - low
    lines = [f"{corner} leg impedance over every trim code", f".include {header}"]
    for leg in LEGS:
        lines.append(f".include {ROOT / 'circuits' / (leg + '.sp')}")
    lines += [".options num_threads=1", "",
              "* SUPPLIES, PAD AND CODE", "vvddq vddq 0 {vddq}", "vvss vss 0 0", f"vpad pad 0 {low}"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(6)]
    lines.append("")
    lines.append("* LEGS")
    for leg in LEGS:
        lines.append(f"vm_{leg} pad {leg} 0")
        lines.append(f"x{leg} {leg} vddq t0 t1 t2 t3 t4 t5 vddq vss {leg}")
    currents = " ".join(f"i(vm_{leg})" for leg in LEGS)
    switches = " ".join(f"v(x{leg}.{node})" for leg in LEGS for node in NODES)

    # The code loop alters the trim sources, so the kit is parsed once.
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
              "option numdgt=7", "let code = 0", f"while code < {CODES}",
              "  let rest = code", "  let bit = 0", "  while bit < 6",
              f"    let level = {vddq} * (rest - 2 * floor(rest / 2))",
              "    let rest = floor(rest / 2)", "    alter vt$&bit dc = level",
              "    let bit = bit + 1", "  end",
              f"  dc vpad {low:.6g} {high + step / 2:.6g} {step:.6g}",
              f"  wrdata {out} {currents} {switches}", "  destroy", "  let code = code + 1", "end",
              ".endc", ".end", ""]
    return "\n".join(lines), vddq


def run(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{corner}.spice"
    corners.write_header(corner, header)
    out = folder / f"leg_trim_{corner}.txt"
    text, vddq = deck(corner, header, out)
    path = folder / f"leg_trim_{corner}.sp"
    path.write_text(text)
    if out.exists():
        out.unlink()
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"leg_trim: ngspice failed at {corner}")
    rows = [line.split() for line in out.read_text().splitlines()]
    data = np.array([[float(value) for value in row] for row in rows if row and row[0] != "v-sweep"])
    if data.shape != (CODES * len(PAD_POINTS), 1 + len(LEGS) * (1 + len(NODES))):
        raise SystemExit(f"leg_trim: unexpected result shape {data.shape} at {corner}")
    pad = data[:len(PAD_POINTS), 0]
    ohms, shares = {}, {}
    for index, leg in enumerate(LEGS):
        current = np.abs(data[:, 1 + index]).reshape(CODES, len(PAD_POINTS)).T
        first = 1 + len(LEGS) + index * len(NODES)
        switch = data[:, first:first + len(NODES)].reshape(CODES, len(PAD_POINTS), len(NODES))
        switch = switch.transpose(1, 0, 2)
        if leg == "pu_leg":
            ohms[leg] = (vddq - pad)[:, None] / current
            shares[leg] = (vddq - switch) / (vddq - pad)[:, None, None]
        else:
            ohms[leg] = pad[:, None] / current
            shares[leg] = switch / pad[:, None, None]
    return ohms, shares


def enabled(code):
    """Fixed branch plus the trim branches that a code turns on."""
    return [True] + [bool(code >> bit & 1) for bit in range(6)]


def summary(ohms, shares):
    error = np.abs(ohms / TARGET_OHM - 1).max(axis=0)
    passing = np.flatnonzero(error <= TOLERANCE)
    trimmed = int(np.argmin(error))
    conductance = 1 / ohms
    steps = conductance[:, 1:] / conductance[:, :-1] - 1
    return {
        "code": trimmed,
        "ohm_low": ohms[0, trimmed],
        "ohm_high": ohms[1, trimmed],
        "error_pct": 100 * error[trimmed],
        "first": int(passing[0]) if passing.size else -1,
        "last": int(passing[-1]) if passing.size else -1,
        "spare_low": trimmed,
        "spare_high": CODES - 1 - trimmed,
        "step_max_pct": 100 * steps.max(),
        "nonmonotonic": int((steps <= 0).any(axis=0).sum()),
        "switch_fixed_pct": 100 * shares[:, trimmed, 0].max(),
        "switch_pct": 100 * shares[:, trimmed][:, enabled(trimmed)].max(),
        "code0_ohm": ohms[0, 0],
        "code63_ohm": ohms[0, -1],
    }


def main():
    parser = argparse.ArgumentParser(description="pu_leg and pd_leg resistance at every trim code")
    parser.add_argument("--corner", action="append", choices=sorted(corners.every()))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "work" / "driver2")
    parser.add_argument("--table", action="store_true", help="print every code")
    args = parser.parse_args()

    for corner in args.corner or ["tt", "ss_hot", "ff_cold"]:
        ohms, shares = run(corner, args.folder)
        for leg in LEGS:
            if args.table:
                for code in range(CODES):
                    print(f"{corner} {leg} code {code:2d}: {ohms[leg][0, code]:7.1f} "
                          f"{ohms[leg][1, code]:7.1f} ohm")
            for name, value in summary(ohms[leg], shares[leg]).items():
                print(f"{corner}.{leg}.{name} = {value:.4g}")


if __name__ == "__main__":
    main()
