#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # idle BLAS threads spin, and their CPU counts here

from dqslice import model  # noqa: E402
from tb import cases as case_list, made_blocks as made, runner  # noqa: E402

RESET_TOPS = {
    "dqslice_ctrl": {"tx_clk": 2.0, "rx_clk": 2.0},   # half periods in ns beside the 8 ns core clock
    "rd_train": {},
    "zq_cal": {},
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class BenchError(RuntimeError):
    pass


# BLOCKS

def made_blocks(folder):
    """The block-run file made at run time from the read path's equations (tb/made_blocks.py).

    It stands for the long channel at tt and holds no transistor figure. The cases check the
    logic around the model, and every lane bench already trains rd_train on its own corner's
    transistor block runs, so this bench runs no ngspice. The file is checked as the model loads it.
    """
    path = folder / "blocks.json"
    if path.exists():
        path.unlink()
    data = made.write(path)
    model.load(path)
    return data


# CASES

def run_case(name, folder, builds, data):
    """One case from its setup to its verdict: (name, problems, error)."""
    folder = folder / name
    try:
        case = next(case for case in case_list.cases(data["ui"]) if case.name == name)
        if case.toplevel not in builds:
            raise BenchError(f"{case.toplevel} did not build")
        setup = case.setup(folder, data)
        result = runner.run(case.toplevel, case.module, builds[case.toplevel], folder, setup)
        problems = case.check(result, setup)
        return name, list(problems), None
    except Exception as error:  # a case that cannot run is a failure, never a pass
        return name, [f"{type(error).__name__}: {error}"], traceback.format_exc()


def reset_test(folder, builds):
    """Outputs of each reset top left X or Z in or after reset."""
    unknown = {}
    for top, clocks in RESET_TOPS.items():
        if top not in builds:
            raise BenchError(f"{top} did not build")
        ports = runner.ports(top, folder)
        clock_names = ["clk"] + [name for name in clocks if name in ports]
        result = runner.run(top, "tb.reset_check", builds[top], folder / f"reset_{top}",
                            {"ports": ports, "clocks": clock_names, "clock_widths": clocks})
        if not result.get("finished") or not result.get("cocotb_passed"):
            raise BenchError(f"the reset test of {top} did not finish")
        unknown[top] = result["unknown"]
    return unknown


# REPORT

def report(verdicts, unknown, cpu):
    lines = [f"case_{name} = {int(bool(problems))}" for name, problems in verdicts]
    lines += [f"failures = {sum(1 for _, problems in verdicts if problems)}",
              f"cases = {len(verdicts)}"]
    if unknown is not None:
        lines.append(f"reset_unknown_outputs = {sum(len(names) for names in unknown.values())}")
    lines.append(f"cpu_s = {cpu:.1f}")
    return lines


def parse(lines):
    """Figures from the printed lines; every line must be one `name = number`."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed line {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    for name in ("failures", "cases", "reset_unknown_outputs"):
        if name not in figures:
            raise BenchError(f"no {name} line")
    listed = [name for name in figures if name.startswith("case_")]
    if len(listed) != figures["cases"]:
        raise BenchError(f"{len(listed)} case lines against cases = {figures['cases']:g}")
    if sum(figures[name] for name in listed) != figures["failures"]:
        raise BenchError("the case lines do not add up to failures")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR or build/rtl)")
    parser.add_argument("--blocks", help="a block-run file to use in place of the made one, by hand only")
    parser.add_argument("--only", default="", help="comma-separated case names, by hand only")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # BLOCKS AND BUILDS
    if args.blocks:
        data = json.loads(Path(args.blocks).read_text())
        model.Blocks.from_dict(data)
    else:
        data = made_blocks(folder)
    tops = {case.toplevel for case in case_list.cases()} | set(RESET_TOPS)
    builds = {}
    for top in sorted(tops):
        try:
            builds[top] = runner.build(top, folder)
        except runner.RunError as error:
            print(f"rtl: {error}", file=sys.stderr)

    # CASES
    selected = [case for case in case_list.cases(data["ui"])
                if not args.only or case.name in args.only.split(",")]
    if args.only and len(selected) != len(args.only.split(",")):
        raise BenchError(f"unknown case in {args.only!r}")
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_case, case.name, folder, builds, data) for case in selected]
        outcomes = [future.result() for future in futures]
    crashed = [name for name, _, error in outcomes if error]
    about = {case.name: case.about for case in selected}
    summary = {name: {"about": about[name], "problems": problems, "crashed": bool(error)}
               for name, problems, error in outcomes}
    (folder / "cases.json").write_text(json.dumps(summary, indent=1))
    for name, problems, error in outcomes:
        for problem in problems:
            print(f"rtl: miss {name}: {problem}", file=sys.stderr)
        if error:
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / "crash.txt").write_text(error)

    # RESET
    unknown = None
    try:
        unknown = reset_test(folder, builds)
        for top, names in unknown.items():
            for name in names:
                print(f"rtl: {top}.{name} is unknown around reset", file=sys.stderr)
    except (runner.RunError, BenchError) as error:
        print(f"rtl: the reset test could not run: {error}", file=sys.stderr)

    lines = report([(name, problems) for name, problems, _ in outcomes], unknown, runner.cpu_seconds())
    print("\n".join(lines))
    if crashed:
        print(f"rtl: cases that could not run: {', '.join(crashed)}", file=sys.stderr)
    if crashed or unknown is None:
        sys.exit(1)
    parse(lines)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runner.RunError, model.ModelError, made.MadeError, OSError, ValueError) as error:
        print(f"rtl: {error}", file=sys.stderr)
        print(f"cpu_s = {runner.cpu_seconds():.6g}")
        sys.exit(1)
