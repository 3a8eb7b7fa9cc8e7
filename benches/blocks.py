#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import blocks, clockload, model, spice, zq  # noqa: E402
from dqslice.benchsetup import prepare  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402
from tb import zq_cal  # noqa: E402

LONG, SHORT = model.LONG, model.SHORT
LANE_CODES = (7, 32)         # boost and VREF of the transistor lane's hand-picked codes


def strobe(setup, path):
    """ZQ calibration and the DQS path run alone through the channel netlist at path."""
    run = blocks.BlockRun(setup, calibrator=zq_cal.calibrate, channels={LONG: path})
    run.calibration = run.calibrate()
    found = run.dqs(LONG)
    delay = run.channel_delay(LONG)
    pad = blocks.DQS_START + delay
    period = 2 * blocks.UI
    out = dict(pu_trim=run.calibration.pu_code, pd_trim=run.calibration.pd_code, channel_delay_ps=delay * 1e12)
    out.update({f"{clock}_first_rise_after_pad_ps": (time - pad) * 1e12
                for clock, time in run.first_rises[LONG].items()})
    for state in ("0", "1"):
        suffix = "" if state == "0" else "_swapped"
        out[f"clk_e{suffix}_ps"] = found["clk_e"][state] * 1e12
        out[f"clk_o{suffix}_ps"] = found["clk_o"][state] * 1e12
        out[f"spacing{suffix}_ps"] = ((found["clk_o"][state] - found["clk_e"][state]) % period) * 1e12
    out["dqs_runs"] = sum(1 for name in run.cpu if name.startswith("dqs_"))
    out.update(dqs_cpu_s=sum(cpu for name, cpu in run.cpu.items() if name.startswith("dqs_")),
               cpu_s=spice.process_cpu_seconds())
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--dqs-channel", help="run only ZQ and the DQS path, through this channel netlist")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    setup = prepare(blocks.LEAVES, corner, args.folder or ROOT / "build" / "blocks" / corner)
    if args.dqs_channel:
        for name, value in strobe(setup, Path(args.dqs_channel).resolve()).items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
        return 0

    # The 12 dB row is the statistical eye at that channel's own best phase, which takes no strobe.
    data = blocks.BlockRun(setup, jobs=args.jobs, strobes=(LONG, SHORT), calibrator=zq_cal.calibrate).run()
    path = blocks.write(data, Path(setup.folder) / "blocks.json")
    out = dict(pu_trim=data["zq"]["pu_code"], pd_trim=data["zq"]["pd_code"])
    out.update(model.figures(model.Blocks.from_dict(data), LANE_CODES))
    out.update(blocks_cpu_s=data["cpu_s"], cpu_s=spice.process_cpu_seconds())
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"block-run file: {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, model.ModelError, spice.SimulationError, clockload.ClockLoadError,
            zq.CalibrationError, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        sys.exit(1)
