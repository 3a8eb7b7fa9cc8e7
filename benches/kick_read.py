#!/usr/bin/env python3
"""The slicers' kick on the eq outputs: the read path with its slicers held still and clocked.

Two periods of PRBS7 come from the DRAM through the channel at the ZQ codes. One run holds
the slicers still, as the block runs do; the others clock them at 1 GHz, clk_e and clk_o in
antiphase from their own two-stage buffers, with the clock pin placed at several phases
against the still run's eye centre. Each run prints the eye of the second period at the eq
outputs, and each clocked run the share of the level that the kick takes after the clock
rises (measure.kick_share).
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dqslice import blocks, measure, spice, zq  # noqa: E402
from dqslice.benchsetup import prepare  # noqa: E402
from dqslice.model import PATTERN  # noqa: E402
from tb import zq_cal  # noqa: E402
from lane import nrz_pwl  # noqa: E402

UI = blocks.UI
START = 2e-9                  # first DRAM bit boundary
STEP = 10e-12                 # as the lane
PERIOD = 2 * UI               # slicer clock
BUFFER_DELAY = 40e-12         # source to pin of the two-stage buffer, about, at ss_hot
SOURCE_EDGE = 30e-12
DELAYS = np.arange(-50e-12, 300e-12, 25e-12)
COLUMNS = ["time", "v(eqp)", "v(eqn)", "v(clk_e)", "v(clk_o)"]


def stimulus():
    pattern = np.asarray(PATTERN)
    return pattern, np.concatenate([pattern, pattern, pattern[:8]])


def deck(setup, corner, channel, boost, vref, trim, phase=None, centre=None):
    """The read deck on PRBS7 with the slicers still (phase None) or clocked with the clk_e pin
    phase after the still run's eye centre."""
    vdd, vddq = blocks.supplies(corner)
    text = blocks.read_deck(setup, channel, boost, vdd, vddq, "read.dat", trim, gain=False)
    _, bits = stimulus()
    stop = START + bits.size * UI + 4e-9
    replaced = [0, 0, 0, 0]
    text, replaced[0] = re.subn(r"^vdram dram_src 0 pwl\([^)]*\)",
                                f"vdram dram_src 0 pwl({nrz_pwl(bits, START, 0.0, vddq, vddq / 2)})", text,
                                flags=re.M)
    text, replaced[1] = re.subn(r"^tran \S+ \S+ 0 \S+$", f"tran {STEP:g} {stop:.5e} 0 {STEP:g}", text, flags=re.M)
    levels = [vdd * bit for bit in blocks.bits_of(vref, 6)]
    text, replaced[2] = re.subn(r"^alter vvc(\d) = \S+$", lambda m: f"alter vvc{m.group(1)} = {levels[int(m.group(1))]:g}",
                                text, flags=re.M)
    if phase is not None:
        first = np.mod(centre + phase - BUFFER_DELAY - SOURCE_EDGE / 2, PERIOD) + PERIOD
        clocks = [f"vclock clock 0 pulse(0 {vdd} {first:.5e} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
                  f"{PERIOD / 2 - SOURCE_EDGE:.4e} {PERIOD:.4e})",
                  f"vclockb clockb 0 pulse(0 {vdd} {first + PERIOD / 2:.5e} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
                  f"{PERIOD / 2 - SOURCE_EDGE:.4e} {PERIOD:.4e})"]
        for name, source in (("e", "clock"), ("o", "clockb")):
            clocks += [
                f"xbufn_{name} clkb_{name} {source} 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
                f"xbufp_{name} clkb_{name} {source} vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58",
                f"xdrvn_{name} clk_{name} clkb_{name} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
                f"xdrvp_{name} clk_{name} clkb_{name} vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58"]
        still = f"vclk_high clk_high 0 {vdd}\nvclk_low clk_low 0 0"
        if still not in text:
            raise measure.MeasureError("the read deck has no still slicer clocks to replace")
        text = text.replace(still, "\n".join(clocks))
        for held, pin in (("clk_high de den", "clk_e de den"), ("clk_low do don", "clk_o do don")):
            if text.count(f"eqp eqn {held}") != 1:
                raise measure.MeasureError(f"the read deck has no slicer on {held.split()[0]} to clock")
            text = text.replace(f"eqp eqn {held}", f"eqp eqn {pin}")
    else:
        text = text.replace(f"vclk_high clk_high 0 {vdd}", f"vclk_high clk_high 0 {vdd}\nvclk_e clk_e 0 0\nvclk_o clk_o 0 0")
    text, replaced[3] = re.subn(r"^\.save .*$", ".save v(eqp) v(eqn) v(vref) v(clk_e) v(clk_o)", text, flags=re.M)
    text, count = re.subn(r"^wrdata (\S+) .*$", r"wrdata \1 v(eqp) v(eqn) v(clk_e) v(clk_o)", text, flags=re.M)
    if replaced != [1, 1, 6, 1] or count != 1:
        raise measure.MeasureError("the read deck no longer has the lines this run replaces")
    return text


def run(setup, folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "read.sp").write_text(text)
    _, cpu = spice.run_with_cpu(folder / "read.sp", folder)
    data = spice.read_wrdata(folder / "read.dat", COLUMNS)
    pattern, bits = stimulus()
    second = START + pattern.size * UI
    t = data["time"]
    differential = data["v(eqp)"] - data["v(eqn)"]
    eye = measure.eye(t, differential, UI, bits, start=second, stop=second + pattern.size * UI)
    return data, eye, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--channel", default="long")
    parser.add_argument("--boost", type=int, default=6)
    parser.add_argument("--vref", type=int, default=31)
    parser.add_argument("--phases", type=float, nargs="+", default=[-25.0, 0.0, 25.0],
                        help="clk_e pin after the still run's eye centre, ps")
    parser.add_argument("--folder", default="build/kick_read")
    args = parser.parse_args()

    folder = Path(args.folder) / args.corner
    setup = prepare(blocks.LEAVES, args.corner, folder)
    trim, zq_cpu = zq_cal.trim_codes(setup, folder / "zq", zq.RESISTOR_OHM)
    vdd, _ = blocks.supplies(args.corner)
    print(f"corner = {args.corner}\nchannel = {args.channel}\nboost = {args.boost}\nvref = {args.vref}")
    print(f"pu_trim = {trim[0]}\npd_trim = {trim[1]}")

    still, still_eye, cpu = run(setup, folder / "still",
                                deck(setup, args.corner, args.channel, args.boost, args.vref, trim))
    total = zq_cpu + cpu
    print(f"still_eye_mv = {still_eye.height * 1e3:.1f}\nstill_eye_ui = {still_eye.width_ui:.3f}")
    pattern, _ = stimulus()
    second = START + pattern.size * UI
    calm = still["v(eqp)"] - still["v(eqn)"]

    def clocked(phase):
        text = deck(setup, args.corner, args.channel, args.boost, args.vref, trim, phase * 1e-12,
                    still_eye.centre)
        return run(setup, folder / f"clocked_{phase:+.0f}ps", text)

    with ThreadPoolExecutor(max_workers=len(args.phases)) as pool:
        results = list(pool.map(clocked, args.phases))
    for phase, (data, eye, cpu) in zip(args.phases, results):
        total += cpu
        t = data["time"]
        rises = measure.crossings(t, data["v(clk_e)"], vdd / 2, "rise")
        rises = rises[(rises > second) & (rises < second + (pattern.size - 2) * UI)]
        if rises.size == 0:
            raise measure.MeasureError(f"clk_e does not rise in the second period at {phase:+.0f} ps")
        clock_vs_centre = np.median(np.mod(rises - still_eye.centre + UI / 2, UI) - UI / 2)
        odd = measure.crossings(t, data["v(clk_o)"], vdd / 2, "rise")
        both = np.sort(np.concatenate([rises, odd[(odd > rises[0]) & (odd < rises[-1])]]))
        kicked = data["v(eqp)"] - data["v(eqn)"]
        shares = measure.kick_share(t, kicked, np.interp(t, still["time"], calm), both, DELAYS)
        tag = f"clocked_{'m' if phase < 0 else 'p'}{abs(phase):.0f}ps"
        print(f"{tag}_clock_vs_still_centre_ps = {clock_vs_centre * 1e12:.1f}")
        print(f"{tag}_eye_mv = {eye.height * 1e3:.1f}\n{tag}_eye_ui = {eye.width_ui:.3f}")
        print(f"{tag}_share = " + " ".join(f"{delay * 1e12:.0f}:{share:+.3f}" for delay, share in zip(DELAYS, shares)))
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
