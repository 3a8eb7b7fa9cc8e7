#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import measure, spice, zq  # noqa: E402
from dqslice.benchsetup import prepare  # noqa: E402
from tb import runner, zq_cal  # noqa: E402


def figures(calibration):
    check = calibration.check
    lines = [("ron_pd_ohm", value) for value in check.ron_pd_ohm]
    lines += [("rtt_ohm", value) for value in check.rtt_ohm]
    lines += [
        ("pu_code", calibration.pu_code),
        ("pd_code", calibration.pd_code),
        ("threshold_mv", calibration.threshold_mv),
        ("replica_threshold_mv", calibration.replica_threshold_mv),
        ("flip_codes", check.flip_codes),
        ("pu_flip_codes", check.pu_flip_codes),
        ("pd_flip_codes", check.pd_flip_codes),
        ("pu_spare_codes", calibration.pu_spare_codes),
        ("pd_spare_codes", calibration.pd_spare_codes),
        ("loop_cycles", calibration.cycles),
        ("sim_cpu_s", calibration.cpu_s),
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="ZQ calibration at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--resistor", type=float, default=zq.RESISTOR_OHM, help="board resistor, ohm")
    args = parser.parse_args()

    folder = args.folder or ROOT / "build" / "work" / "zq" / args.corner
    setup = prepare(zq.LEAVES, args.corner, folder)
    calibration = zq_cal.calibrate(setup, setup.folder, args.resistor)
    if calibration.fail:
        state = "ran out of cycles" if not calibration.finished else "set its fail flag"
        raise zq.CalibrationError(f"zq_cal {state} at pull-up code {calibration.pu_code}, "
                                  f"pull-down code {calibration.pd_code}")
    for name, value in figures(calibration):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.process_cpu_seconds():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (zq.CalibrationError, measure.MeasureError, spice.SimulationError, runner.RunError,
            OSError) as error:
        print(f"zq: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        sys.exit(1)
