#!/usr/bin/env python3
import argparse
import re

import numpy as np

import eq_common as common

UI = 500e-12
EDGE = 50e-12                # 0 to 100 %
AMPLITUDE = 0.1              # pad pulse around 0.7 VDDQ, small enough to stay linear
START = 5e-9
STOP = 100e-9
STEP = 5e-12
POST_CURSORS = 8


def pulse(vddq):
    base = 0.7 * vddq - AMPLITUDE / 2
    top = base + AMPLITUDE
    return (f"vpad padsrc 0 pwl(0 {base:.4f} {START:.4e} {base:.4f} {START + EDGE:.4e} {top:.4f} "
            f"{START + UI:.4e} {top:.4f} {START + UI + EDGE:.4e} {base:.4f})\n"
            f"rpad padsrc in {common.PAD_OHM}")


def transient_seconds(stdout):
    found = re.search(r"^Transient analysis time\s*=\s*(\S+)", stdout, re.M)
    if not found:
        raise ValueError("transient time missing from ngspice output")
    return float(found.group(1))


def run(corner, code, lfeq, slicers=True):
    vdd, vddq = common.supply(corner)
    name = f"pulse_{corner}_{code}_{lfeq}" + ("" if slicers else "_plain")
    control = "\n".join([
        common.set_codes(code, lfeq, vdd),
        f"tran {STEP} {STOP}",
        "rusage trantime",
        f"wrdata {name}.txt v(outp)-v(outn) v(vref)",
    ])
    stdout, cpu = common.run(name, common.deck(corner, name, pulse(vddq), control, vref="source",
                                              slicers=slicers))
    time, difference, vref = common.table(common.WORK / f"{name}.txt", 2)
    response = difference - difference[time < START].mean()
    peak = int(np.argmax(response))
    cursors = [float(np.interp(time[peak] + k * UI, time, response)) for k in range(-1, POST_CURSORS + 1)]
    vref_step = float(np.abs(vref - vref[time < START].mean()).max())
    return time[peak] - START, cursors, vref_step, transient_seconds(stdout), cpu


def main():
    parser = argparse.ArgumentParser(description="Eq pulse response and transient cost")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--code", type=int, default=7)
    args = parser.parse_args()
    for corner in args.corner:
        print(f"## {corner}, code {args.code}, {AMPLITUDE * 1e3:.0f} mV pulse of 1 UI at the pad")
        print()
        print("| LFEQ | peak after edge (ps) | pre-cursor (mV) | main (mV) | "
              + " | ".join(f"post {k} (mV)" for k in range(1, POST_CURSORS + 1))
              + " | vref disturbance (mV) | transient CPU (s) |")
        print("|" + "---|" * (POST_CURSORS + 6))
        for lfeq in (0, 1):
            delay, cursors, vref_step, transient, _ = run(corner, args.code, lfeq)
            print(f"| {'on' if lfeq else 'off'} | {delay * 1e12:.0f} | "
                  + " | ".join(f"{value * 1e3:.1f}" for value in cursors)
                  + f" | {vref_step * 1e3:.2f} | {transient:.1f} |")
        print()

    # The eq alone, with plain capacitors for the slicers, gives its own share of a lane step.
    _, _, _, transient, cpu = run("tt", args.code, 1, slicers=False)
    print(f"The eq alone ({common.PLAIN_LOAD * 1e15:.0f} fF loads) takes {transient:.1f} s of "
          f"transient CPU for {STOP * 1e9:.0f} ns at a {STEP * 1e12:.0f} ps step, {cpu:.1f} s with the kit load.")
    print(f"Waveforms are in {common.WORK}/pulse_<corner>_<code>_<lfeq>.txt (time, outp - outn, vref).")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
