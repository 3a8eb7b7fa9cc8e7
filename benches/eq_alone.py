#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dqslice import blocks, spice  # noqa: E402
from dqslice.benchsetup import prepare  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402
from eq_ac import LOW, NYQUIST, level  # noqa: E402

LEAVES = ["ctle", "afeq", "ncap"]
SLICER = ROOT / "circuits" / "slicer.sp"
LEVEL = 0.70                 # pad and vref in a read, as a share of VDDQ
PAD_OHM = 24                 # 60 ohm termination against the 40 ohm DRAM driver
PAD_LOAD = "1p"              # pad, ESD and bond
VREF_OHM = 70e3              # middle of the VREF DAC's 50 to 90 kohm
CODES = {"lowest": 0, "highest": 7}
SWEEP = "dec 40 1e5 1e10"


# DECK

def curve_file(code):
    return f"gain_{code}.dat"


def deck(setup, vdd, vddq, schematic_levels=()):
    """The eq on its own between a read pad source, the VREF DAC's output and both slicers.

    LFEQ is bypassed (lfeq_en low). The gain is taken from the eq's own input, so the pad
    model sets the operating point and the drive but not the measured ratio.
    """
    lines = [f"* eq alone: gain at boost codes {', '.join(str(code) for code in CODES.values())}, LFEQ bypassed",
             f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {path}" for path in schematic_levels]
    lines += [f".include {SLICER}",
              "",
              "* SUPPLY",
              f"vvdd vdd 0 {vdd}",
              "",
              "* READ PAD",
              f"vpad pad_src 0 dc {LEVEL * vddq:.5g} ac 1",
              f"rpad pad_src core {PAD_OHM}",
              f"cpad core 0 {PAD_LOAD}",
              "",
              "* VREF DAC OUTPUT: its ladder and mux resistance, and its four 25 um MIMs",
              f"vvref vref_src 0 {LEVEL * vddq:.5g}",
              f"rvref vref_src vref {VREF_OHM:g}"]
    lines += [f"xdecap{index} vref 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25" for index in range(4)]
    lines += ["", "* REGISTERS AND CLOCKS, static behind their drivers' resistance"]
    for name in ("b0", "b1", "b2", "lfeq_en"):
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} {blocks.CODE_OHM}"]
    lines += [f"vclk_e clk_e_src 0 {vdd}", f"rclk_e clk_e_src clk_e {blocks.CODE_OHM}",
              "vclk_o clk_o_src 0 0", f"rclk_o clk_o_src clk_o {blocks.CODE_OHM}",
              "",
              "* EQ AND BOTH SLICERS, one evaluating and one precharging",
              "xeq core vref outp outn b0 b1 b2 lfeq_en vdd 0 eq",
              "xslice_e outp outn clk_e de den vdd 0 slicer",
              "xslice_o outp outn clk_o do don vdd 0 slicer",
              "",
              ".options klu",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "op",
              "let op_outp = v(outp)",
              "let op_outn = v(outn)",
              "let op_core = v(core)",
              'echo "op_outp = $&op_outp"',
              'echo "op_outn = $&op_outn"',
              'echo "op_core = $&op_core"']
    for code in CODES.values():
        lines += [f"alter vb{bit} = {vdd * value:g}" for bit, value in enumerate(blocks.bits_of(code, 3))]
        lines += [f"ac {SWEEP}",
                  "let gain_re = real((v(outp) - v(outn)) / v(core))",
                  "let gain_im = imag((v(outp) - v(outn)) / v(core))",
                  f"wrdata {curve_file(code)} gain_re gain_im",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASURE

def boost(frequency, gain):
    """Gain at NYQUIST over gain at LOW, in dB, from a complex response."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("a response needs at least two points and one gain a frequency")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("the frequencies of a response must rise")
    if frequency[0] > LOW or frequency[-1] < NYQUIST:
        raise MeasureError(f"a response spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                           f"short of {LOW:.0e} to {NYQUIST:.0e}")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("a response holds a gain that is zero or not finite")
    return level(frequency, gain, NYQUIST) - level(frequency, gain, LOW)


def read_boosts(folder):
    found = {}
    for name, code in CODES.items():
        data = spice.read_wrdata(Path(folder) / curve_file(code), ["frequency", "gain_re", "gain_im"])
        found[name] = boost(data["frequency"], data["gain_re"] + 1j * data["gain_im"])
    return found


def supplies(corner):
    if "SIGNOFF_VDD" in os.environ:
        vdd = float(os.environ["SIGNOFF_VDD"])
        return vdd, float(os.environ.get("SIGNOFF_VDDQ", vdd))
    return blocks.supplies(corner)


def main():
    parser = argparse.ArgumentParser(description="Eq boost at codes 0 and 7 on the eq alone, one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    setup = prepare(LEAVES, corner, args.folder or ROOT / "build" / "eq_alone" / corner)
    levels = [] if "SIGNOFF_DIR" in os.environ else [ROOT / "circuits" / "eq.sp"]
    try:
        vdd, vddq = supplies(corner)
        path = Path(setup.folder) / "eq_alone.sp"
        path.write_text(deck(setup, vdd, vddq, levels))
        log, cpu = spice.run_with_cpu(path, setup.folder)
        operating = spice.measures(log, ["op_outp", "op_outn", "op_core"])
        found = read_boosts(setup.folder)
    except (MeasureError, spice.SimulationError, RuntimeError, OSError, ValueError) as error:
        print(f"eq_alone: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        return 1
    print(f"{corner}: eq input {operating['op_core']:.4f} V, output common mode "
          f"{(operating['op_outp'] + operating['op_outn']) / 2:.3f} V, offset "
          f"{(operating['op_outp'] - operating['op_outn']) * 1e3:.1f} mV", file=sys.stderr)
    for name, value in found.items():
        print(f"boost_{name}_db = {value:.6g}")
    print(f"ngspice_cpu_s = {cpu:.6g}")
    print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
