#!/usr/bin/env python3
import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

SCALES = (1.0, 2.0)
LIMIT_PCT = 2.0
CPU_FIGURES = ("lane_cpu_s", "short_lane_cpu_s", "simulated_bits")


def run(corner, folder):
    """Both lanes once, on the hand-picked codes, with twice the pre-roll."""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--corner", corner,
                             "--preroll-scale", str(max(SCALES)), "--folder", str(folder), "--hand-picked"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"preroll_check: the lane failed: {result.stderr.strip()}")
    values = {}
    for name in CPU_FIGURES:
        found = re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        if not found:
            raise SystemExit(f"preroll_check: lane printed no {name}")
        values[name] = float(found.group(1))
    return values


def windows(folder, channel, corner):
    """The lane's figures after each pre-roll, from one transient.

    Up to the end of a shorter run the sources are the same, since every stream is the
    start of one PRBS7 sequence, so a later window of the long run is the run with the
    longer pre-roll.
    """
    data = spice.read_wrdata(folder / channel / "lane.dat", lane.COLUMNS)
    bits = lane.sequence(lane.preroll_bits(max(SCALES)))
    vdd, vddq = lane.corner_supplies(corner)
    found = {}
    for scale in SCALES:
        preroll = lane.preroll_bits(scale)
        found[preroll] = lane.measure_lane(data, bits, lane.START, preroll, vdd, vddq)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--record", default=str(ROOT / "doc" / "review_runs" / "lane_r9.md"))
    args = parser.parse_args()

    folder = ROOT / "build" / "lane" / f"preroll_{args.corner}"
    cpu = run(args.corner, folder)
    rows = ["| channel | pre-roll | bits compared | errors | eye (mV) | eye (UI) |", "|---|---|---|---|---|---|"]
    changes = {}
    for channel in lane.CHANNELS:
        found = windows(folder, channel, args.corner)
        single, double = (found[lane.preroll_bits(scale)] for scale in SCALES)
        changes[channel] = max(100 * abs(double.eye.height - single.eye.height) / single.eye.height,
                               100 * abs(double.eye.width_ui - single.eye.width_ui) / single.eye.width_ui)
        for preroll, measured in found.items():
            rows.append(f"| {channel} | {preroll} bits | {measured.comparison.bits} | "
                        f"{measured.comparison.errors} | {measured.eye.height * 1e3:.1f} | "
                        f"{measured.eye.width_ui:.3f} |")
    verdict = "within" if max(changes.values()) < LIMIT_PCT else "outside"

    text = [
        "# Lane pre-roll run (R9)",
        "",
        f"Both read lanes were run at {args.corner} in transistors (schematic) on the hand-picked codes, "
        f"with twice the pre-roll of {lane.PREROLL_TAUS:g} time constants of the closed-loop LFEQ pole "
        f"({lane.preroll_bits()} bits), by `make review-r9` "
        f"({cpu['simulated_bits']:.0f} bits simulated, {cpu['lane_cpu_s']:.0f} and "
        f"{cpu['short_lane_cpu_s']:.0f} CPU s). Each eye was measured after the single and after the double "
        f"pre-roll in that one transient. Twice the pre-roll moved the eye by at most "
        f"{changes['long']:.2f} % on the long channel and {changes['short']:.2f} % on the short one, "
        f"{verdict} the 2 % that the review asks.",
        "",
        *rows,
        "",
        "This file is written by benches/preroll_check.py.",
    ]
    Path(args.record).write_text("\n".join(text) + "\n")
    for channel, change in changes.items():
        print(f"{'' if channel == 'long' else channel + '_'}eye_change_pct = {change:.3f}")
    if verdict != "within":
        sys.exit(1)


if __name__ == "__main__":
    main()
