#!/usr/bin/env python3
import argparse

import numpy as np

import eq_common as common
from dqslice import spice

POINTS = (1e6, 1e9)
INSTANCE = "xeq in vref outp outn b0 b1 b2 lfeq_en vddeq 0 eq"

# The eq without its ncap cell, for the share of the 1 GHz gain that the cell gives
BARE = """.subckt eq_bare in vref outp outn b0 b1 b2 lfeq_en vdd vss
xctle in vref midp midn bias b0 b1 b2 vdd vss ctle
xafeq midp midn outp outn bias lfeq_en vdd vss afeq
.ends eq_bare
"""
OPERATING = {
    "ncap gm (mS)": ("ncap.xcrossp", "gm", 1e3),
    "afeq pair gm (mS)": ("afeq.xpairp", "gm", 1e3),
    "afeq pair current (uA)": ("afeq.xpairp", "id", 1e6),
    "ctle pair gm (mS)": ("ctle.xpairp", "gm", 1e3),
}


def operating_vectors():
    """{label: ([vectors], scale)}, one vector a finger on the extraction, summed."""
    found = common.mosfets()
    return {label: ([f"@{instance}[{value}]" for instance in found[device]], scale)
            for label, (device, value, scale) in OPERATING.items()}


def gains(corner, code, bare):
    vdd, vddq = common.supply(corner)
    body = f"vpad padsrc 0 dc {0.7 * vddq:.4f} ac 1\nrpad padsrc in {common.PAD_OHM}"
    name = f"stages_{corner}_{code}_{'bare' if bare else 'whole'}"
    vectors = operating_vectors()
    probes = "" if bare else " ".join(vector for listed, _ in vectors.values() for vector in listed)
    control = "\n".join([
        common.set_codes(code, 0, vdd),
        "op",
        f"print {probes}" if probes else "",
        "ac dec 40 1e5 1e10",
        "let first = (v(xeq.midp) - v(xeq.midn)) / v(in)",
        "let second = (v(outp) - v(outn)) / (v(xeq.midp) - v(xeq.midn))",
        f"wrdata {name}.txt mag(first) mag(second)",
    ])
    text = common.deck(corner, name, body, control)
    if bare:
        text = text.replace(INSTANCE, BARE + INSTANCE.replace(" eq", " eq_bare").replace("xeq_bare", "xeq"))
    stdout, _ = common.run(name, text)
    frequency, first, second = common.table(common.WORK / f"{name}.txt", 2)
    at = {point: [float(np.interp(np.log10(point), np.log10(frequency), 20 * np.log10(curve)))
                  for curve in (first, second)] for point in POINTS}
    operating = {} if bare else {label: sum(common.printed(stdout, vector) for vector in listed) * scale
                                 for label, (listed, scale) in vectors.items()}
    return at, operating


def main():
    parser = argparse.ArgumentParser(description="ctle and afeq gain at 1 MHz and 1 GHz, with and without ncap")
    parser.add_argument("--corner", nargs="+", default=["ss_hot", "ss_cold"])
    parser.add_argument("--code", type=int, nargs="+", default=[0, 7])
    parser.add_argument("--extracted-eq", help="the eq's extracted netlist in place of its schematic; the run "
                        "without ncap needs the schematic and is left out")
    args = parser.parse_args()
    if args.extracted_eq:
        common.use_extraction(args.extracted_eq)
    variants = (False,) if common.EXTRACTED else (False, True)
    print("| corner | code | ncap | ctle 1 MHz (dB) | ctle 1 GHz (dB) | afeq 1 MHz (dB) | afeq 1 GHz (dB) | "
          "boost (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    points = {}
    for corner in args.corner:
        for code in args.code:
            for bare in variants:
                at, operating = gains(corner, code, bare)
                points.setdefault(corner, operating or points.get(corner))
                boost = sum(at[POINTS[1]]) - sum(at[POINTS[0]])
                print(f"| {corner} | {code} | {'off' if bare else 'on'} | {at[POINTS[0]][0]:.2f} | "
                      f"{at[POINTS[1]][0]:.2f} | {at[POINTS[0]][1]:.2f} | {at[POINTS[1]][1]:.2f} | {boost:.2f} |")
    print()
    labels = list(OPERATING)
    print("| corner | " + " | ".join(labels) + " |")
    print("|---|" + "---|" * len(labels))
    for corner, operating in points.items():
        print(f"| {corner} | " + " | ".join(f"{operating[label]:.3g}" for label in labels) + " |")
    print(f"cpu_s = {spice.process_cpu_seconds():.6g}")


if __name__ == "__main__":
    main()
