#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import offset, spice  # noqa: E402
from dqslice.benchsetup import prepare  # noqa: E402
from dqslice.blocks import bits_of, pwl_text, supplies  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402

LEAVES = ["vref_dac", "eq", "slicer", "deser8"]
SLICERS = ("e", "o")
PAIR = {"inp": "nfet_01v8_lvt", "inn": "nfet_01v8_lvt", "latchnp": "nfet_01v8", "latchnn": "nfet_01v8"}

# EQ OPERATING POINT
PAD_SHARE = 0.7              # mean read level at the pad, of VDDQ
PAD_OHM = 24                 # 40 ohm driver against 60 ohm termination
CODE_OHM = 1000              # register output driving a static code
BOOST = 7                    # the code whose run sets the slicer's common mode in the block runs
VREF_CODE = offset.REFERENCE_CODE
VREF_PROBE = (31, 33)

# THRESHOLD SEARCH
# Each step is a transient of two clock cycles from the operating point: the first decision on a
# large input sets the last decision, and the second is on the input under test. A slow ramp
# instead reads the threshold after a run of low decisions, which the slicer's hysteresis
# (2 to 6 mV over the corners) moves up by half.
PERIOD = 1e-9
FIRST_RISE = 0.2e-9          # clk_e at its source; clk_o half a period later
READ_DELAY = 0.45e-9         # after the source rise, before the falling edge
PRECONDITION = 0.05          # differential, either sign
RANGE = 0.05                 # the search starts on -RANGE to +RANGE
STEPS = 10                   # 0.1 mV left
INPUT_OHM = 300              # about the eq's output resistance
STEP = 20e-12


def operating_deck(setup, vdd, vddq):
    """The eq at the mean read level with the DAC at the codes around 32, operating points only."""
    lines = ["* offset bench: eq output common mode and VREF step", f".include {setup.header}",
             f".include {setup.netlist}", f".include {ROOT / 'circuits' / 'eq.sp'}", "",
             "* SUPPLIES AND PAD",
             f"vvdd vdd 0 {vdd}", f"vvddq vddq 0 {vddq}",
             f"vpad pad_src 0 {PAD_SHARE * vddq:.5g}", f"rpad pad_src pad {PAD_OHM}", "",
             "* CODES"]
    for index, bit in enumerate(bits_of(BOOST, 3)):
        lines += [f"vb{index} b{index}_src 0 {vdd * bit:g}", f"rb{index} b{index}_src b{index} {CODE_OHM}"]
    lines += [f"vlfeq lfeq_src 0 {vdd:g}", f"rlfeq lfeq_src lfeq_en {CODE_OHM}"]
    for index in range(6):
        lines += [f"vc{index} c{index}_src 0 0", f"rc{index} c{index}_src c{index} {CODE_OHM}"]
    lines += ["", "* VREF AND EQ",
              "xvref c0 c1 c2 c3 c4 c5 vref vddq 0 vref_dac",
              "xeq pad vref eqp eqn b0 b1 b2 lfeq_en vdd 0 eq", "",
              ".control", "set num_threads=1"]
    for code in VREF_PROBE + (VREF_CODE,):
        lines += [f"alter vc{index} = {vdd * bit:g}" for index, bit in enumerate(bits_of(code, 6))]
        lines += ["op",
                  f"let vref_{code} = v(vref)", f'echo "vref_{code} = $&vref_{code}"',
                  f"let out_{code} = v(eqp) - v(eqn)", f'echo "out_{code} = $&out_{code}"']
    lines += ["let cm = (v(eqp) + v(eqn)) / 2", 'echo "cm = $&cm"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device(slicer, name):
    return f"@m.xslice_{slicer}.x{name}.msky130_fd_pr__{PAIR[name]}[delvto]"


def rise(slicer):
    return FIRST_RISE + SLICERS.index(slicer) * PERIOD / 2


def search_deck(setup, vdd, cm):
    """Both slicers, each on its own input pair through the eq's output resistance, clocked through
    a two-stage driver and loaded by the deser8 flop that takes its output.

    clk_o rises half a period after clk_e, as the DQS delay line leaves them. deser8 first
    catches the even slicer's output on clk_o and the odd one's on clk_e, and outn goes nowhere.
    The slicers share one input pair in the lane. Here each has its own, because on a shared
    pair the precharge kick of one lands on the other's sampling instant and follows its last
    decision, which nearly doubled the hysteresis on slow ramps (2.5 to 4.6 mV at tt).
    """
    level = vdd / 2
    lines = ["* offset bench: threshold search of both slicers", f".include {setup.header}",
             f".include {setup.netlist}", "", "* SUPPLY AND PRECONDITIONING", f"vvdd vdd 0 {vdd}",
             f"vprevious previous 0 {-PRECONDITION}", ""]
    for name in SLICERS:
        switch = rise(name) + PERIOD / 2
        lines += [
            f"* SLICER {name.upper()}",
            f"vfirst_{name} first_{name} 0 pwl(0 0.5 {switch:.4e} 0.5 {switch + 10e-12:.4e} 0)",
            f"bfirstp_{name} inp_{name}_first 0 v = v(previous) * v(first_{name})",
            f"bfirstn_{name} inn_{name}_first 0 v = -v(previous) * v(first_{name})",
            f"vinp_{name} inp_{name}_src inp_{name}_first {cm:.6g}",
            f"vinn_{name} inn_{name}_src inn_{name}_first {cm:.6g}",
            f"rinp_{name} inp_{name}_src inp_{name} {INPUT_OHM}",
            f"rinn_{name} inn_{name}_src inn_{name} {INPUT_OHM}",
            f"vclock_{name} clock_{name} 0 pulse(0 {vdd} {rise(name):.4e} 30p 30p 470p {PERIOD:.4e})",
            f"xbufn_{name} clkb_{name} clock_{name} 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"xbufp_{name} clkb_{name} clock_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58",
            f"xdrvn_{name} clk_{name} clkb_{name} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            f"xdrvp_{name} clk_{name} clkb_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58",
            f"xslice_{name} inp_{name} inn_{name} clk_{name} d{name} d{name}n vdd 0 slicer",
            ""]
    lines += ["* DESER8 INPUT FLOPS",
              "xretime de clk_o even0 vdd 0 deser8_flop",
              "xodd1 do clk_e odd1 vdd 0 deser8_flop", "",
              ".options klu", ".save v(de) v(do)", ".control", "set num_threads=1", "op"]
    for slicer in SLICERS:
        for name in PAIR:
            lines += [f"let delvto_{name}_{slicer} = {device(slicer, name)}",
                      f'echo "delvto_{name}_{slicer} = $&delvto_{name}_{slicer}"']

    # Vectors made after the operating point's plot is gone live in the const plot, which every
    # transient's plot can read. Each transient's plot is destroyed once its decisions are copied.
    lines.append("destroy all")
    stop = max(rise(name) for name in SLICERS) + PERIOD + READ_DELAY + 0.05e-9
    for previous in (-PRECONDITION, PRECONDITION):
        lines.append(f"alter vprevious = {previous}")
        for name in SLICERS:
            lines += [f"let below_{name} = {-RANGE}", f"let above_{name} = {RANGE}"]
        lines.append(f"repeat {STEPS}")
        for name in SLICERS:
            lines += [f"let middle_{name} = (below_{name} + above_{name}) / 2",
                      f"let plus_{name} = {cm:.6g} + middle_{name} / 2",
                      f"let minus_{name} = {cm:.6g} - middle_{name} / 2",
                      f"alter vinp_{name} = $&plus_{name}",
                      f"alter vinn_{name} = $&minus_{name}"]
        lines.append(f"tran {STEP:.4g} {stop:.4e}")
        # A measure that fails leaves a set variable as it was, so each is cleared first.
        for name in SLICERS:
            read = rise(name) + READ_DELAY
            lines += [f"unset first_{name} second_{name}",
                      f"meas tran first_{name} find v(d{name}) at={read:.4e}",
                      f"meas tran second_{name} find v(d{name}) at={read + PERIOD:.4e}",
                      f"set first_{name} = $&first_{name}",
                      f"set second_{name} = $&second_{name}"]
        lines.append("destroy all")
        for name in SLICERS:
            lines += [f'echo "step_{name} = {previous} $&middle_{name} $first_{name} $second_{name}"',
                      f"if $second_{name} > {level:.6g}", f"let above_{name} = middle_{name}",
                      "else", f"let below_{name} = middle_{name}", "end"]
        lines.append("end")
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DRAWS = [f"delvto_{name}_{slicer}" for slicer in SLICERS for name in PAIR]


def run(setup):
    vdd, vddq = supplies(setup.corner)
    folder = Path(setup.folder)
    out = {}

    # EQ COMMON MODE AND VREF STEP
    deck = folder / "offset_op.sp"
    deck.write_text(operating_deck(setup, vdd, vddq))
    log, _ = spice.run_with_cpu(deck, folder)
    names = ["cm"] + [f"{kind}_{code}" for code in VREF_PROBE + (VREF_CODE,) for kind in ("vref", "out")]
    points = spice.measures(log, names)
    low, high = VREF_PROBE
    dac_step = (points[f"vref_{high}"] - points[f"vref_{low}"]) / (high - low)
    slicer_step = (points[f"out_{low}"] - points[f"out_{high}"]) / (high - low)
    if not dac_step > 0 or not slicer_step > 0:
        raise MeasureError(f"one VREF code moves the DAC by {dac_step * 1e3:.3g} mV and the eq output by "
                           f"{slicer_step * 1e3:.3g} mV")
    cm = points["cm"]

    # THRESHOLDS
    deck = folder / "offset_search.sp"
    deck.write_text(search_deck(setup, vdd, cm))
    log, _ = spice.run_with_cpu(deck, folder)
    draws = spice.measures(log, DRAWS)
    found, hysteresis = {}, {}
    for name in SLICERS:
        steps = offset.search_steps(log, name)
        after_low, after_high = (
            offset.threshold([step for step in steps if math.isclose(step[0], previous)], previous,
                             -RANGE, RANGE, vdd / 2)
            for previous in (-PRECONDITION, PRECONDITION))
        found[name], hysteresis[name] = offset.centre(after_low, after_high)
    offsets = [found[name] for name in SLICERS]

    for name in SLICERS:
        out[f"offset_{name}_mv"] = found[name] * 1e3
        out[f"hysteresis_{name}_mv"] = hysteresis[name] * 1e3
    out["before_mv"] = offset.worst_offset(offsets) * 1e3
    out["after_mv"] = offset.trained_residual(offsets, slicer_step) * 1e3
    out["vref_step_mv"] = slicer_step * 1e3
    out["dac_step_mv"] = dac_step * 1e3
    out["cm_v"] = cm
    for slicer in SLICERS:
        for name in PAIR:
            out[f"draw_{name}_{slicer}_mv"] = draws[f"delvto_{name}_{slicer}"] * 1e3
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    setup = prepare(LEAVES, corner, args.folder or ROOT / "build" / "offset" / corner)
    out = run(setup)
    out["seed"] = int(os.environ.get("SIGNOFF_SEED") or 0)
    out["cpu_s"] = spice.process_cpu_seconds()
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        sys.exit(1)
