#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("errors", "bits", "eye_mv", "eye_ui", "preroll_bits", "simulated_bits", "cpu_s")
LIMIT_PCT = 2.0


def lane(corner, scale):
    folder = ROOT / "build" / "lane" / f"preroll_{scale:g}_{corner}"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--corner", corner,
                             "--preroll-scale", str(scale), "--folder", str(folder), "--hand-picked"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"preroll_check: lane at scale {scale} failed: {result.stderr.strip()}")
    values = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        if not found:
            raise SystemExit(f"preroll_check: lane printed no {name}")
        values[name] = float(found.group(1))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", default=str(ROOT / "doc" / "review_runs" / "lane_r9.md"))
    args = parser.parse_args()

    with ThreadPoolExecutor(max_workers=2) as pool:
        single, double = pool.map(lambda scale: lane(args.corner, scale), (1.0, 2.0))
    height = 100 * abs(double["eye_mv"] - single["eye_mv"]) / single["eye_mv"]
    width = 100 * abs(double["eye_ui"] - single["eye_ui"]) / single["eye_ui"]
    verdict = "within" if max(height, width) < LIMIT_PCT else "outside"

    rows = ["| pre-roll | bits compared | errors | eye (mV) | eye (UI) | CPU (s) |",
            "|---|---|---|---|---|---|"]
    for values in (single, double):
        rows.append(f"| {values['preroll_bits']:.0f} bits | {values['bits']:.0f} | "
                    f"{values['errors']:.0f} | {values['eye_mv']:.1f} | {values['eye_ui']:.3f} | "
                    f"{values['cpu_s']:.0f} |")
    text = [
        "# Lane pre-roll run (R9)",
        "",
        f"The read lane on the long channel was run twice at {args.corner} in transistors (schematic), "
        f"with its pre-roll of five time constants of the closed-loop LFEQ pole and with twice that, "
        f"by `make review-r9`. The eye moved by "
        f"{height:.2f} % in height and {width:.2f} % in width, {verdict} the 2 % that the review asks.",
        "",
        *rows,
        "",
        "This file is written by benches/preroll_check.py.",
    ]
    Path(args.record).write_text("\n".join(text) + "\n")
    print(f"eye_height_change_pct = {height:.3f}")
    print(f"eye_width_change_pct = {width:.3f}")
    if verdict != "within":
        sys.exit(1)


if __name__ == "__main__":
    main()
