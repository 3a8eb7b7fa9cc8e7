#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "dqslice_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^worst slack (max|min) (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class FlowError(RuntimeError):
    pass


# REPORTS

def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "reports" / tail, work / "logs" / tail


def corner_slacks(path):
    """Setup and hold worst slack of each corner from flow/corner_report.tcl's report."""
    if not path.exists():
        raise FlowError(f"no corner report {path}")
    slacks = {}
    corner = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("corner "):
            corner = line.split()[1]
            if corner not in CORNERS or any(key[0] == corner for key in slacks):
                raise FlowError(f"{path.name}:{number}: unexpected {line!r}")
            continue
        match = SLACK.match(line)
        if not match or corner is None:
            raise FlowError(f"{path.name}:{number}: unparsed line {line!r}")
        check = "setup" if match.group(1) == "max" else "hold"
        if (corner, check) in slacks:
            raise FlowError(f"{path.name}:{number}: {check} slack of {corner} given twice")
        slacks[(corner, check)] = float(match.group(2))
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path.name} has no slack for {', '.join(missing)}")
    return slacks


def metric(path, key):
    if not path.exists():
        raise FlowError(f"no metrics file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name}: {error}") from error
    if key not in data:
        raise FlowError(f"{path.name} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path.name}: {key} is {value!r}, not a number")
    return float(value)


def figures(work):
    reports, logs = folders(work)
    slacks = corner_slacks(reports / "6_finish_corners.rpt")
    finish = logs / "6_report.json"
    result = {
        "route_violations": metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
        "antenna_violations": metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets"),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[(corner, "setup")]
        result[f"hold_slack_{corner}_ns"] = slacks[(corner, "hold")]
    result["cells"] = metric(finish, "finish__design__instance__count__stdcell")
    result["cell_area_um2"] = metric(finish, "finish__design__instance__area__stdcell")
    result["core_area_um2"] = metric(finish, "finish__design__core__area")
    return result


# RUN

def run(work, cores):
    env = dict(os.environ)
    env["FLOW_CORES"] = str(cores)
    log = work / "flow.log"
    with open(log, "w") as out:
        code = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=out,
                              stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if code:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"the flow stopped with {code}; the end of {log}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="only tt: the flow times its own Liberty corners")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="OpenROAD threads")
    parser.add_argument("--reports-only", action="store_true", help="read a finished flow's reports")
    args = parser.parse_args()
    if args.corner != "tt":
        raise FlowError(f"corner {args.corner}: the flow runs at tt only")
    work = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    if not args.reports_only:
        run(work, args.cores)
    result = figures(work)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def cpu_seconds():
    """This process and the flow it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        sys.exit(1)
