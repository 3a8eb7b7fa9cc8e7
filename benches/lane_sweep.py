#!/usr/bin/env python3
import argparse
import dataclasses
import hashlib
import importlib.util
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import measure, model, spice, zq  # noqa: E402
from dqslice.benchsetup import extraction_problem, prepare as prepare_bench  # noqa: E402
from tb import runner, train  # noqa: E402

SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

CHANNEL = "long"
EXTRACTED = ROOT / "build" / "extracted" / "eq.spice"
LAYOUT = ROOT / "build" / "gds" / "eq.gds"
SWEEPS = ("vref", "dqs")
CODE_COUNT = {"vref": 64, "dqs": 128}
VREF_CODES = (0, 8, 16, 24, 40, 48, 56, 63)                # with the trained code
DQS_OFFSETS = (-13, -11, -9, -7, -4, 4, 7, 9, 11, 13, 15)   # from the trained code
BASE_FORMAT = "dqslice-sweep-base-1"
POINT_FORMAT = "dqslice-sweep-point-1"
KEYED_FILES = ("benches/lane.py", "benches/lane_sweep.py", "channels/chan_long.sp", "channels/chan_short.sp")


class SweepError(ValueError):
    pass


# ERROR-FREE RANGE

@dataclass
class Side:
    clean: int          # the last code outwards from the trained one that read without error
    first: int | None   # the next code swept, which read errors or was not counted; None if none was swept
    counted: bool       # whether the lane's checker counted the bits at first


def _count(value, code):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SweepError(f"code {code}: {value!r} is not a count of bit errors")
    return value


def margins(errors, trained):
    """The error-free codes on either side of the trained code, and where errors start.

    errors maps every code swept to its bit errors, or to None where the lane's checker
    counted nothing (a failed run). A code that was not counted ends its side as an error would.
    """
    if not isinstance(errors, dict) or not errors:
        raise SweepError("no codes swept")
    for code in errors:
        if isinstance(code, bool) or not isinstance(code, int):
            raise SweepError(f"{code!r} is not a code")
    counts = {code: _count(value, code) for code, value in errors.items()}
    if trained not in counts:
        raise SweepError(f"the trained code {trained} was not swept")
    if counts[trained] != 0:
        raise SweepError(f"the trained code {trained} read {counts[trained]} errors")

    def walk(codes):
        clean = trained
        for code in codes:
            if counts[code] is None or counts[code] > 0:
                return Side(clean, code, counts[code] is not None)
            clean = code
        return Side(clean, None, True)

    codes = sorted(counts)
    index = codes.index(trained)
    return walk(reversed(codes[:index])), walk(codes[index + 1:])


# SET-UP AND BASE

def progress(message):
    print(f"lane_sweep: {message}", file=sys.stderr, flush=True)


def digest(*texts):
    found = hashlib.sha256()
    for text in texts:
        found.update(text.encode())
        found.update(b"\0")
    return found.hexdigest()


def commit():
    """The checked-out commit, and whether the files that the runs read differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "benches", "dqslice", "tb", "rtl", "circuits",
                            "channels", "layout", "signoff"], cwd=ROOT, capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def prepare(corner, folder):
    """The lane's leaves from circuits/, with the eq as the netlist that Magic extracted from its layout.

    signoff simulates the eq's extraction in every bench, because the configuration gives the cell a
    layout. By hand the extraction comes from `signoff extract`, and it is refused when older than
    the GDS.
    """
    if "SIGNOFF_DIR" in os.environ:
        raise SweepError("the sweeps run by hand, not as a signoff bench")
    problem = extraction_problem(EXTRACTED, LAYOUT)
    if problem:
        raise SweepError(problem)
    return prepare_bench(lane.LEAVES, corner, folder, drawn={"eq": EXTRACTED})


def base_key(setup):
    texts = [setup.corner, setup.header.read_text(), setup.netlist.read_text()]
    return digest(*texts, *[(ROOT / name).read_text() for name in KEYED_FILES])


def run_base(setup, key, run):
    """ZQ calibration, one set of block runs for both channels and rd_train on each, as the lane bench runs them."""
    channels = lane.channel_files({})
    calibration = lane.calibrate(setup, zq.RESISTOR_OHM)
    codes, training = lane.trained_codes(setup, calibration, channels)
    return {
        "format": BASE_FORMAT,
        "key": key,
        "run": run,
        "corner": setup.corner,
        "codes": dataclasses.asdict(codes[CHANNEL]),
        "zq_cpu_s": calibration.cpu_s,
        "blocks_cpu_s": training.blocks_cpu_s,
        "training_cpu_s": training.training_cpu_s,
        "blocks": str(setup.folder / "blocks.json"),
        "training": str(setup.folder / f"training_{CHANNEL}.json"),
    }


def load_base(setup, fresh, run):
    """The base of an earlier sweep in the same folder while its netlists, channels and lane code hold, else a new one."""
    path = setup.folder / "base.json"
    key = base_key(setup)
    if not fresh and path.is_file():
        try:
            found = json.loads(path.read_text())
        except json.JSONDecodeError:
            found = {}
        if found.get("format") == BASE_FORMAT and found.get("key") == key:
            progress(f"reusing ZQ, block runs and training of {path}")
            found["reused"] = True
            return found
    found = run_base(setup, key, run)
    path.write_text(json.dumps(found, indent=1))
    found["reused"] = False
    return found


# POINTS

def point_name(codes):
    return f"b{codes.boost}_v{codes.vref}_d{codes.dqs}_s{codes.swap}"


def sweep_codes(sweep, trained, given=None):
    """Codes of one sweep in rising order, the trained one among them."""
    if given is not None:
        codes = set(given)
    elif sweep == "vref":
        codes = set(VREF_CODES)
    else:
        codes = {trained.dqs + offset for offset in DQS_OFFSETS}
        codes = {code for code in codes if 0 <= code < CODE_COUNT["dqs"]}
    codes.add(getattr(trained, sweep))
    for code in codes:
        if not 0 <= code < CODE_COUNT[sweep]:
            raise SweepError(f"{sweep} code {code} is outside 0 to {CODE_COUNT[sweep] - 1}")
    return sorted(codes)


def measure_point(data, bits, lead, preroll, corner):
    """Bit errors from the lane's own checker, then the lane's eye; a failed eye leaves the count."""
    vdd, vddq = lane.corner_supplies(corner)
    found = {"simulated_bits": len(bits)}
    _, comparison = lane.read_back(data, bits, lane.START, preroll, vdd, lead)
    found.update(errors=comparison.errors, bits=comparison.bits)
    try:
        measured = lane.measure_lane(data, bits, lane.START, preroll, vdd, vddq, lead)
    except (measure.MeasureError, ValueError) as error:
        found["eye_failure"] = str(error)
        return found
    found.update(eye_mv=measured.eye.height * 1e3, eye_ui=measured.eye.width_ui,
                 sample_offset_ps=measured.sample_offset * 1e12)
    return found


def run_point(setup, codes, preroll, folder, key, run):
    """The long lane alone at codes; a point measured earlier on the same base is read back."""
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "point.json"
    if record.is_file():
        try:
            found = json.loads(record.read_text())
        except json.JSONDecodeError:
            found = {}
        if found.get("format") == POINT_FORMAT and found.get("key") == key and found.get("codes") == dataclasses.asdict(codes):
            progress(f"{folder.name}: measured earlier, read back")
            return found
    found = {"format": POINT_FORMAT, "key": key, "run": run, "codes": dataclasses.asdict(codes)}
    point_setup = dataclasses.replace(setup, folder=folder)
    try:
        data, bits, lead, cpu = lane.simulate_lane(point_setup, CHANNEL, codes, preroll)
        found["cpu_s"] = cpu
        found.update(measure_point(data, bits, lead, preroll, setup.corner))
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        found["failure"] = str(error)
        found.setdefault("errors", None)
    progress(f"{folder.name}: " + (f"{found['errors']} errors of {found['bits']}" if found.get("errors") is not None
                                   else f"failed, {found['failure']}"))
    record.write_text(json.dumps(found, indent=1))
    return found


def schedule(plan, trained):
    """Points in the order they are started: the trained one, then each sweep in turn from its outermost codes in."""
    order, seen = [trained], {point_name(trained)}
    for sweep, points in plan.items():
        for codes in sorted(points, key=lambda codes: -abs(getattr(codes, sweep) - getattr(trained, sweep))):
            if point_name(codes) not in seen:
                order.append(codes)
                seen.add(point_name(codes))
    return order


# RECORD

def fmt(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def axis_value(sweep, blocks, code):
    """The VREF DAC output in mV, or the added clk_e delay over code 0 in ps, from the corner's block runs."""
    if sweep == "vref":
        return float(blocks.vref[code]) * 1e3
    return float(blocks.dqs.delay_e[code]) * 1e12


def model_window(training, trained):
    """Bit 0's passing DQS codes in the model around the trained code, from rd_train's own sweep."""
    windows = training["windows"]["vref_trained"][str(trained.boost)][str(trained.swap)]
    for first, last in windows:
        if first <= trained.dqs <= last:
            return first, last
    return None


def summary(sweep, codes, trained, points):
    """The sides of the error-free range and the sentence that states them."""
    errors = {code: points[code].get("errors") for code in codes}
    try:
        low, high = margins(errors, getattr(trained, sweep))
    except SweepError as error:
        return None, f"No error-free range is given: {error}."
    parts = []
    for side, name, end in ((low, "below", "down"), (high, "above", "up")):
        if side.first is None:
            parts.append(f"none of the codes swept {name} it read errors ({end} to {side.clean})")
        elif side.counted:
            parts.append(f"errors start at code {side.first} {name} it "
                         f"({errors[side.first]} of {points[side.first]['bits']})")
        else:
            parts.append(f"the run at code {side.first} {name} it counted no bits, so the error-free range "
                         f"ends at {side.clean}")
    return (low, high), f"From the trained code {getattr(trained, sweep)}, " + ", and ".join(parts) + "."


def write_record(path, sweep, base, blocks, training, codes, points, preroll, plot, jobs, command):
    trained = lane.Codes(**base["codes"])
    held = {"vref": f"boost {trained.boost}, DQS code {trained.dqs} and swap {trained.swap}",
            "dqs": f"boost {trained.boost}, VREF code {trained.vref} and swap {trained.swap}"}[sweep]
    unit = {"vref": "VREF (mV)", "dqs": "added clk_e delay (ps)"}[sweep]
    runs = sorted({points[code]["run"] for code in codes})
    simulated = sorted({points[code].get("simulated_bits") for code in codes} - {None})
    sides, sentence = summary(sweep, codes, trained, points)
    title = {"vref": "VREF", "dqs": "DQS delay"}[sweep]

    text = [
        f"# Read lane {title} sweep at {base['corner']}",
        "",
        f"The long-channel read lane was run in transistors at {base['corner']} at {len(codes)} {title} codes "
        f"from {codes[0]} to {codes[-1]}, with {held} held at the values that rd_train found on the model "
        f"of the corner's block runs. The eq is the netlist that Magic extracted from build/gds/eq.gds "
        f"(`signoff extract signoff/dqslice.toml eq`), as signoff simulates it in the lane bench, and the other "
        f"leaves are schematic. ZQ calibration, one set of block runs for both channels and rd_train on each "
        f"ran once, and each code then ran the long lane alone, up to {jobs} lanes at a time, each with one "
        f"ngspice thread. A lane simulates {', '.join(str(bits) for bits in simulated) or 'no'} bits "
        f"({preroll} of pre-roll) and the lane's own checker compares 128 of them. The short channel was not run.",
        "",
        f"The runs were made by `{command}` on commit {', '.join(runs)}.",
        "",
        "## Result",
        "",
        f"ZQ stopped at pull-up code {trained.pu_trim} and pull-down code {trained.pd_trim}, and rd_train chose "
        f"boost {trained.boost}, VREF code {trained.vref}, DQS code {trained.dqs} and swap {trained.swap} on the "
        f"long channel. {sentence}",
        "",
    ]
    if sides is not None:
        low, high = sides
        span = axis_value(sweep, blocks, high.clean) - axis_value(sweep, blocks, low.clean)
        bounded = low.first is not None and high.first is not None
        quantity = "of VREF at the DAC output" if sweep == "vref" else "of clk_e delay in the block runs' DQS table"
        line = (f"Codes {low.clean} to {high.clean} read without error, {'' if bounded else 'at least '}"
                f"{abs(span):.0f} {'mV' if sweep == 'vref' else 'ps'} {quantity}")
        if sweep == "vref":
            line += f" or {abs(span * blocks.vref_gain[trained.boost]):.0f} mV at the slicer input"
        if bounded:
            outer = axis_value(sweep, blocks, high.first) - axis_value(sweep, blocks, low.first)
            line += f", and the first codes with errors lie {abs(outer):.0f} {'mV' if sweep == 'vref' else 'ps'} apart"
        text += [line + ".", ""]
    text += [
        f"| code | {unit} | errors | bits compared | bits simulated | eye (mV) | eye (UI) | "
        "clk_e from eye centre (ps) | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for code in codes:
        point = points[code]
        errors = "not counted" if point.get("errors") is None else str(point["errors"])
        mark = " (trained)" if code == getattr(trained, sweep) else ""
        text.append(f"| {code}{mark} | {axis_value(sweep, blocks, code):.1f} | {errors} | "
                    f"{point.get('bits', '')} | {point.get('simulated_bits', '')} | {fmt(point.get('eye_mv'), 1)} | "
                    f"{fmt(point.get('eye_ui'), 3)} | {fmt(point.get('sample_offset_ps'), 1)} | "
                    f"{fmt(point.get('cpu_s'), 0)} |")
    failures = [(code, points[code]) for code in codes if points[code].get("failure") or points[code].get("eye_failure")]
    if failures:
        text += ["", "Runs that failed or gave no eye:", ""]
        for code, point in failures:
            text.append(f"- code {code}: {point.get('failure') or point.get('eye_failure')}")

    text += [
        "",
        "The eye is the lane's own measurement at the slicer input (eqp against eqn) over the compared bits. "
        "Its height is the widest vertical opening over the UI, and its width is taken at zero differential, "
        "where the slicers decide.",
        "",
    ]
    if sweep == "vref":
        gain = blocks.vref_gain[trained.boost]
        text += [
            "VREF enters the eq against the pad, so a code away from the eye's middle moves the differential "
            "off zero and narrows the width before it takes any height. "
            f"The VREF column is the DAC output of the corner's block runs. One code moves it by "
            f"{(blocks.vref[-1] - blocks.vref[0]) / (len(blocks.vref) - 1) * 1e3:.2f} mV on average, and at boost "
            f"{trained.boost} the block runs give {gain:.3f} V/V from VREF to the slicer input, so the whole DAC "
            f"shifts the differential by about {abs(gain) * (blocks.vref[-1] - blocks.vref[0]) * 1e3:.0f} mV. "
            f"In the model rd_train found bit 0 passing over {training['bits'][0]['height']} VREF codes at "
            f"its trained delay.",
            "",
        ]
    else:
        window = model_window(training, trained)
        model_text = (f"codes {window[0]} to {window[1]}" if window else "no window around the trained code")
        text += [
            "The delay column is the added clk_e delay over code 0 from the corner's block runs (the code-stepping "
            "run of the delay line). The clk_e column is the lane's own clk_e rise against the transistor eye "
            f"centre, negative ahead of it. At the trained boost and VREF the model passes bit 0 over {model_text} "
            "in rd_train's own delay sweep. Past an edge the error count need not grow with the code, because the "
            "checker compares at the shift of the sent bits that fits best, and a clock late by most of a UI "
            "reads the next bit.",
            "",
        ]
    lanes = sum(points[code].get("cpu_s", 0.0) for code in codes)
    reused = " (reused from an earlier sweep in the same folder)" if base["reused"] else ""
    text += [
        f"The lanes took {lanes:.0f} CPU s in all ({lanes / len(codes):.0f} a code). ZQ took "
        f"{base['zq_cpu_s']:.0f} CPU s, the block runs {base['blocks_cpu_s']:.0f} and training "
        f"{base['training_cpu_s']:.0f}{reused}.",
        "",
        f"{plot.relative_to(ROOT) if plot.is_relative_to(ROOT) else plot} shows the errors and the eye against the code for this sweep and the other one, "
        "drawn from the same runs.",
        "",
        "This file up to its Notes is written by benches/lane_sweep.py, which keeps the Notes when it runs again.",
        "",
    ]
    path.write_text("\n".join(text) + notes(path))


def notes(path):
    """The record's own Notes section, from its heading on, or nothing."""
    if not path.is_file():
        return ""
    text = path.read_text()
    start = text.find("\n## Notes\n")
    return text[start:] if start >= 0 else ""


# PLOT

def unwrapped(offsets, anchor):
    """clk_e offsets along the codes without the lane's wrap at half a UI, the anchor's kept within it."""
    period = lane.UI * 1e12
    offsets = np.array(offsets, dtype=float)
    known = ~np.isnan(offsets)
    if known.sum() > 1:
        offsets[known] = np.unwrap(offsets[known], period=period)
    if known[anchor]:
        offsets -= period * np.round(offsets[anchor] / period)
    return offsets


def plot_sweeps(path, results, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    runs, simulated = set(), set()
    for axes, sweep in zip(panels, SWEEPS):
        axes.set_xlabel({"vref": "VREF code", "dqs": "DQS delay code"}[sweep])
        axes.grid(alpha=0.3)
        if sweep not in results:
            axes.text(0.5, 0.5, "not run", ha="center", va="center", transform=axes.transAxes)
            continue
        found = results[sweep]
        codes = found["codes"]
        points = [found["points"][str(code)] for code in codes]
        runs.update(point["run"] for point in points)
        simulated.update(point["simulated_bits"] for point in points if "simulated_bits" in point)
        width = [point.get("eye_ui", math.nan) for point in points]
        if sweep == "vref":
            axes.plot(codes, width, "o-", color="tab:blue", markersize=4)
            axes.set_ylabel("eye width at the slicers (UI)", color="tab:blue")
            axes.set_ylim(0, 1)
        else:
            # the eye's edges about its centre, and where clk_e rises against it
            half = [value * lane.UI / 2 * 1e12 for value in width]
            offset = unwrapped([point.get("sample_offset_ps", math.nan) for point in points],
                               codes.index(found["trained"]))
            axes.fill_between(codes, [-value for value in half], half, color="tab:blue", alpha=0.15)
            axes.plot(codes, offset, "o-", color="tab:blue", markersize=4)
            axes.set_ylabel("clk_e from eye centre (ps), eye shaded", color="tab:blue")
            axes.set_ylim(-lane.UI / 2 * 1e12, lane.UI / 2 * 1e12)
        errors = axes.twinx()
        counts = [math.nan if point.get("errors") is None else point["errors"] for point in points]
        errors.bar(codes, counts, width=0.8 if sweep == "dqs" else 1.6, color="tab:red", alpha=0.7)
        failed = [code for code, point in zip(codes, points) if point.get("errors") is None]
        if failed:
            errors.plot(failed, [0] * len(failed), "x", color="black", clip_on=False)
        errors.set_ylabel("bit errors of 128 (x: not counted)", color="tab:red")
        errors.set_ylim(0, max([1, *[count for count in counts if not math.isnan(count)]]) * 1.1)
        axes.set_zorder(errors.get_zorder() + 1)
        axes.patch.set_visible(False)
        axes.axvline(found["trained"], color="grey", linestyle="--", linewidth=0.8)
        axes.set_title(f"trained code {found['trained']}", fontsize=8)
    bits = ", ".join(str(count) for count in sorted(simulated)) or "no"
    figure.suptitle(f"Read lane margin scan, long channel, {corner}, transistors with the extracted eq, "
                    f"{bits} bits simulated a code, commit {', '.join(sorted(runs))}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN

def record_path(folder, sweep, corner):
    return folder / (f"sweep_{sweep}.md" if corner == "ss_hot" else f"sweep_{sweep}_{corner}.md")


def parse_codes(text):
    try:
        return [int(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--sweep", action="append", choices=SWEEPS, required=True)
    parser.add_argument("--folder")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--vref-codes", type=parse_codes, help="VREF codes in place of the default set")
    parser.add_argument("--dqs-codes", type=parse_codes, help="DQS codes in place of the trained code's offsets")
    parser.add_argument("--fresh", action="store_true", help="run ZQ, the block runs and training again")
    parser.add_argument("--records", default=str(ROOT / "doc" / "review_runs"))
    parser.add_argument("--plot", help="margin-scan plot, by default doc/plots/margin_scan_CORNER.png")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    start = runner.cpu_seconds()
    run = commit()
    command = " ".join(["python3", "benches/lane_sweep.py", *sys.argv[1:]])

    folder = Path(args.folder or ROOT / "build" / "sweep" / args.corner).resolve()
    setup = prepare(args.corner, folder)
    base = load_base(setup, args.fresh, run)
    trained = lane.Codes(**base["codes"])
    blocks = model.load(base["blocks"])
    training = json.loads(Path(base["training"]).read_text())
    preroll = lane.preroll_bits()
    progress(f"trained codes: boost {trained.boost}, VREF {trained.vref}, DQS {trained.dqs}, swap {trained.swap}")

    given = {"vref": args.vref_codes, "dqs": args.dqs_codes}
    sweeps = list(dict.fromkeys(args.sweep))
    codes = {sweep: sweep_codes(sweep, trained, given[sweep]) for sweep in sweeps}
    plan = {sweep: [dataclasses.replace(trained, **{sweep: code}) for code in codes[sweep]] for sweep in sweeps}
    order = schedule(plan, trained)
    progress(f"{len(order)} lanes, {args.jobs} at a time")
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {point_name(point): pool.submit(run_point, setup, point, preroll,
                                                  folder / "points" / point_name(point), base["key"], run)
                   for point in order}
        measured = {name: future.result() for name, future in futures.items()}

    records = Path(args.records)
    plot = Path(args.plot or ROOT / "doc" / "plots" / f"margin_scan_{args.corner}.png").resolve()
    results = {}
    for sweep in SWEEPS:
        saved = folder / f"sweep_{sweep}.json"
        if sweep in sweeps:
            points = {code: measured[point_name(dataclasses.replace(trained, **{sweep: code}))] for code in codes[sweep]}
            results[sweep] = {"trained": getattr(trained, sweep), "codes": codes[sweep],
                              "points": {str(code): point for code, point in points.items()}, "key": base["key"]}
            saved.write_text(json.dumps(results[sweep], indent=1))
        elif saved.is_file():
            found = json.loads(saved.read_text())
            if found.get("key") == base["key"]:
                results[sweep] = found
    plot.parent.mkdir(parents=True, exist_ok=True)
    plot_sweeps(plot, results, args.corner)
    for sweep in sweeps:
        points = {code: measured[point_name(dataclasses.replace(trained, **{sweep: code}))] for code in codes[sweep]}
        write_record(record_path(records, sweep, args.corner), sweep, base, blocks, training, codes[sweep], points,
                     preroll, plot, args.jobs, command)
        sides, sentence = summary(sweep, codes[sweep], trained, points)
        print(f"{sweep}_trained = {getattr(trained, sweep)}")
        if sides is not None:
            for side, name in zip(sides, ("low", "high")):
                print(f"{sweep}_{name}_clean = {side.clean}")
                print(f"{sweep}_{name}_first_error = {'none' if side.first is None else side.first}")
        for code in codes[sweep]:
            point = points[code]
            errors = "none counted" if point.get("errors") is None else point["errors"]
            print(f"{sweep}_{code}_errors = {errors}")
    print(f"cpu_s = {runner.cpu_seconds() - start:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, measure.MeasureError, spice.SimulationError, model.ModelError, train.TrainingError,
            runner.RunError, zq.CalibrationError, OSError) as error:
        print(f"lane_sweep: {error}", file=sys.stderr)
        sys.exit(1)
