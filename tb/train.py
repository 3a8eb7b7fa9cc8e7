#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import model  # noqa: E402
from tb import cases, runner  # noqa: E402

FORMAT = "dqslice-training-1"


class TrainingError(RuntimeError):
    pass


def windows_of_bit(blocks, channel, entry, vref):
    """Model windows of one bit at every boost code and one VREF code, both swap states."""
    return {str(boost): {str(swap): [list(run) for run in found]
                         for swap, found in cases.bit_windows(blocks, channel, entry, boost, vref).items()}
            for boost in range(8)}


def train(blocks_path, channel="long", folder=None):
    """rd_train in Icarus around the model of blocks_path, for a byte on one channel.

    Every bit sees the same blocks and channel with its own small skew, slicer offsets and word
    boundary (tb.cases.byte). Bit 0 has none of them, since the lane simulates it in transistors.
    """
    start = runner.cpu_seconds()
    blocks_path = Path(blocks_path).resolve()
    blocks = model.load(blocks_path)
    blocks.response(channel, 0)
    folder = Path(folder or blocks_path.parent / f"train_{channel}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    build = runner.build("read_player", folder)
    case = {"blocks": str(blocks_path), "channel": channel, "dq": cases.byte(),
            "cycles": cases.TRAINING_CYCLES}
    result = runner.run("read_player", "tb.read_training", build, folder / "run", case)
    if not result.get("finished") or not result.get("cocotb_passed"):
        raise TrainingError(f"the training did not finish (see {folder / 'run' / 'sim.log'})")

    bits = [{"boost": result["boost"][index], "vref": result["vref"][index],
             "width": result["width"][index], "height": result["height"][index],
             "clipped": result["clipped"][index], "bit_fail": result["bit_fail"][index],
             "slip_fail": result["slip_fail"][index], "skew": entry["skew"], "offset": entry["offset"]}
            for index, entry in enumerate(case["dq"])]
    first = case["dq"][0]
    return {
        "format": FORMAT,
        "generator": "tb/train.py",
        "blocks": str(blocks_path),
        "corner": blocks.corner,
        "channel": channel,
        "boost": bits[0]["boost"],
        "vref": bits[0]["vref"],
        "dqs": result["dqs"],
        "swap": result["swap"],
        "byte_width": result["byte_width"],
        "byte_fail": result["byte_fail"],
        "timeout": result["timeout"],
        "bits": bits,
        "windows": {
            "about": "model windows of bit 0 in delay codes, per boost code and swap state",
            "vref_32": windows_of_bit(blocks, channel, first, 32),
            "vref_trained": dict(windows_of_bit(blocks, channel, first, bits[0]["vref"]),
                                 vref=bits[0]["vref"]),
        },
        "cycles": result["cycles"],
        "cpu_s": runner.cpu_seconds() - start,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", required=True, help="block-run file")
    parser.add_argument("--channel", default="long")
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder", help="work folder for Icarus")
    args = parser.parse_args()
    codes = train(args.blocks, args.channel, args.folder)
    Path(args.out).write_text(json.dumps(codes, indent=1))
    flagged = codes["byte_fail"] or codes["bits"][0]["bit_fail"] or codes["bits"][0]["slip_fail"]
    print(f"boost = {codes['boost']}\nvref = {codes['vref']}\ndqs = {codes['dqs']}\nswap = {codes['swap']}\n"
          f"cpu_s = {codes['cpu_s']:.1f}")
    if flagged:
        print("train: bit 0 or the byte is flagged, so these codes are not trained", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (TrainingError, runner.RunError, model.ModelError, OSError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
