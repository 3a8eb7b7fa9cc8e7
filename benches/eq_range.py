#!/usr/bin/env python3
import argparse
import re
import sys

import numpy as np

import eq_common as common
from dqslice import spice

# Switches and code inverters sit in triode or cut-off by design and carry no bias current.
SWITCHES = re.compile(r"^x(rsshort|csswitch|cslowswitch|bypass|inv)")
STEP = 0.01
ROWS = 8
SPANS = {"pad": (0.35, 1.0), "vref": (0.55, 0.85)}   # of VDDQ; vref only ever comes from the DAC


def devices():
    """Every MOSFET of the eq as (label, BSIM instance, is a switch), one row a finger on the extraction."""
    return [(label, instance, bool(SWITCHES.match(label.split(".", 1)[1])))
            for label, instances in common.mosfets().items() for instance in instances]


def sweep(corner, side, code):
    vdd, vddq = common.supply(corner)
    listed = devices()
    body = f"vpad padsrc 0 {0.7 * vddq:.4f}\nrpad padsrc in {common.PAD_OHM}"
    source = "vpad" if side == "pad" else "vladder"
    vectors = " ".join(f"@{instance}[vds] @{instance}[vdsat]" for _, instance, _ in listed)
    name = f"range_{corner}_{side}_{code}"
    control = "\n".join([
        common.set_codes(code, 0, vdd),
        f"save v(outp) v(outn) {vectors}",
        f"dc {source} {SPANS[side][0] * vddq:.4f} {SPANS[side][1] * vddq:.4f} {STEP}",
        f"wrdata {name}.txt v(outp) v(outn) {vectors}",
    ])
    vref = "dac" if side == "pad" else "source"
    common.run(name, common.deck(corner, name, body, control, vref=vref))
    columns = common.table(common.WORK / f"{name}.txt", 2 + 2 * len(listed))
    margins = {}
    for index, (label, _, switch) in enumerate(listed):
        if not switch:
            vds, vdsat = columns[3 + 2 * index], columns[4 + 2 * index]
            margin = np.abs(vds) - np.abs(vdsat)
            margins[label] = np.minimum(margins[label], margin) if label in margins else margin
    return columns[0], columns[1], columns[2], margins


def report(corner, side, code):
    level, outp, outn, margins = sweep(corner, side, code)
    labels = list(margins)
    stack = np.array([margins[label] for label in labels])
    worst = stack.min(axis=0)
    weakest = [labels[index] for index in stack.argmin(axis=0)]
    at = int(worst.argmin())
    low, high = SPANS[side]
    print(f"## {corner}, {side} swept from {low:.2f} to {high:.2f} VDDQ, code {code}")
    print()
    print(f"Lowest margin {worst[at] * 1e3:.0f} mV at {level[at]:.3f} V, in {weakest[at]}.")
    print()
    print("| input (V) | outp (V) | outn (V) | smallest Vds - Vdsat (mV) | device |")
    print("|---|---|---|---|---|")
    for target in np.linspace(level[0], level[-1], ROWS):
        index = int(np.argmin(np.abs(level - target)))
        print(f"| {level[index]:.3f} | {outp[index]:.3f} | {outn[index]:.3f} | "
              f"{worst[index] * 1e3:.0f} | {weakest[index]} |")
    print()
    return worst.min()


def main():
    parser = argparse.ArgumentParser(description="Eq input range with every device saturated")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--side", choices=["pad", "vref"], nargs="+", default=["pad", "vref"])
    parser.add_argument("--code", type=int, nargs="+", default=[0, 7])
    parser.add_argument("--extracted-eq", help="the eq's extracted netlist in place of its schematic")
    args = parser.parse_args()
    try:
        if args.extracted_eq:
            common.use_extraction(args.extracted_eq)
        lowest = min(report(args.corner, side, code) for side in args.side for code in args.code)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"eq_range: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        return 2
    print(f"RESULT eq_range {args.corner} lowest margin {lowest * 1e3:.0f} mV "
          f"{'PASS' if lowest > 0 else 'FAIL'} ({'extracted' if common.EXTRACTED else 'schematic'} eq)")
    print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
    return 0 if lowest > 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
