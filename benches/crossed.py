#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import corners  # noqa: E402
from dqslice.benchsetup import extraction_problem  # noqa: E402

FOLDER = ROOT / "build" / "crossed"
JOBS = 3                     # the machine's cores are shared
# A failed meas is part of some decks (a word bit that does not toggle), so it is left to the figures.
FAILED_LOG = re.compile(r"^(error|fatal)\b(?!:\s+measure)|aborted|timestep too small|singular matrix"
                        r"|unknown subckt|could not find a valid modelname", re.IGNORECASE | re.MULTILINE)
SPICEINIT = "set num_threads=1\n"

# Decks that run by hand with the typical header; each is copied with the corner's header
DECKS = {
    "ser8": ROOT / "benches" / "ser8_tran.sp",
    "vref_dac": ROOT / "benches" / "vref_dac.sp",
    "slicer": ROOT / "benches" / "slicer_tb.sp",
    "deser8": ROOT / "benches" / "deser8_tb.sp",
}
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
EQ_CHECKS = ("eq_range", "eq_stability", "eq_ac")   # the benches that instantiate the eq


class Record:
    """Figures and verdicts of one bench at one corner."""

    def __init__(self, bench, corner):
        self.bench, self.corner = bench, corner
        self.rows = []
        self.cpu = 0.0
        self.error = None

    def figure(self, name, value, requirement=None, met=None):
        self.rows.append({"figure": name, "value": value, "requirement": requirement,
                          "verdict": None if met is None else ("pass" if met else "miss")})

    def fail(self, message):
        self.error = message
        self.rows.append({"figure": "run", "value": None, "requirement": "runs to the end",
                          "verdict": "miss", "note": message})

    def as_dict(self):
        return {"bench": self.bench, "corner": self.corner, "cpu_s": round(self.cpu, 1),
                "error": self.error, "rows": self.rows}


# RUNNING

def run_process(command, log, cwd=ROOT):
    """Run one command to its log; return the exit code, the text and the CPU seconds of it and
    every child that it waited for (os.wait4), so that overlapping runs are never counted twice."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log).read_text(), usage.ru_utime + usage.ru_stime


def copy_deck(source, header, target):
    """The deck with the corner's header and every other include made absolute."""
    def absolute(match):
        path = match.group(1)
        if path.endswith("build/hdr/tt.spice"):
            return f".include {header}"
        for base in (source.parent, ROOT):
            if (base / path).exists():
                return f".include {(base / path).resolve()}"
        raise FileNotFoundError(f"{source.name} includes {path}, which is not there")
    target.write_text(INCLUDE.sub(absolute, source.read_text()))
    return target


def echoed(text):
    return {name: float(value) for name, value in re.findall(r"^([\w.]+) = (\S+)\s*$", text, re.M)
            if re.fullmatch(r"[-+0-9.eE]+|nan|inf", value)}


def spice_deck(name, corner, folder):
    record = Record(name, corner)
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    deck = copy_deck(DECKS[name], folder / "header.spice", work / DECKS[name].name)
    code, text, record.cpu = run_process(["ngspice", "-b", str(deck)], work / f"{name}.log", work)
    values = echoed(text)
    if code != 0 or FAILED_LOG.search(text):
        record.fail(f"ngspice ended with code {code} or an error, see {work / (name + '.log')}")
    return record, values


def python_bench(record, script, arguments, folder):
    log = folder / f"{record.bench}.log"
    code, text, cpu = run_process([sys.executable, str(ROOT / "benches" / script)] + arguments, log)
    record.cpu += cpu
    if code not in (0, 1) or (code == 1 and "RESULT" not in text):
        record.fail(f"{script} ended with code {code}, see {log}")
    return text


def need(values, record, *names):
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        record.fail(f"no value for {', '.join(missing)}")
    return not missing


# BLOCK CHECKS

def legs(corner, folder):
    """Trim range of both legs, then the pin capacitance and the pad edges at the trimmed codes."""
    records = []
    trim = Record("leg_trim", corner)
    text = python_bench(trim, "leg_trim.py", ["--corner", corner, "--folder", str(folder / "legs")], folder)
    values = {key.split(".", 1)[1]: value for key, value in echoed(text).items()}
    codes = []
    for leg in ("pu_leg", "pd_leg"):
        names = [f"{leg}.{name}" for name in ("code", "error_pct", "spare_low", "spare_high", "step_max_pct",
                                             "nonmonotonic", "switch_pct", "code0_ohm", "code63_ohm")]
        if trim.error or not need(values, trim, *names):
            break
        get = lambda name: values[f"{leg}.{name}"]  # noqa: E731
        codes.append(int(get("code")))
        trim.figure(f"{leg} trimmed code", int(get("code")))
        trim.figure(f"{leg} error at the trimmed code (%)", get("error_pct"), "<= 10", get("error_pct") <= 10)
        trim.figure(f"{leg} spare codes below and above", f"{int(get('spare_low'))}, {int(get('spare_high'))}",
                    ">= 2 each", min(get("spare_low"), get("spare_high")) >= 2)
        trim.figure(f"{leg} largest step (%)", get("step_max_pct"), "<= 2", get("step_max_pct") <= 2)
        trim.figure(f"{leg} non-monotonic steps", int(get("nonmonotonic")), "0", get("nonmonotonic") == 0)
        trim.figure(f"{leg} switch share (%)", get("switch_pct"), "<= 10", get("switch_pct") <= 10)
        trim.figure(f"{leg} code 0 and 63 at 0.5 VDDQ (ohm)", f"{get('code0_ohm'):.0f}, {get('code63_ohm'):.0f}")
    records.append(trim)

    pincap = Record("leg_pincap", corner)
    edges = Record("predrv_edge", corner)
    if len(codes) != 2:
        pincap.fail("no trimmed codes from leg_trim")
        edges.fail("no trimmed codes from leg_trim")
        return records + [pincap, edges]
    code_arguments = ["--codes", str(codes[0]), str(codes[1])]

    text = python_bench(pincap, "leg_pincap.py", ["--corner", corner, "--folder", str(folder / "legs")]
                        + code_arguments, folder)
    values = {key.split(".", 2)[2]: value for key, value in echoed(text).items()}
    if not pincap.error and need(values, pincap, "pin_ff", "pin_odt_ff"):
        worst = max(values["pin_ff"], values["pin_odt_ff"])
        pincap.figure("pin capacitance, ODT off and on (fF)",
                      f"{values['pin_ff']:.0f}, {values['pin_odt_ff']:.0f}", "<= 1000", worst <= 1000)
    records.append(pincap)

    text = python_bench(edges, "predrv_edge.py", ["--corner", corner, "--folder", str(folder / "legs")]
                        + code_arguments, folder)
    values = {key.split(".", 2)[2]: value for key, value in echoed(text).items()}
    if not edges.error and need(values, edges, "rise_ps", "fall_ps", "edge_min_ps", "edge_max_ps",
                                "overlap_ps", "skew_ps", "high_v", "low_v"):
        edges.figure("pad rise and fall, mean (ps)", f"{values['rise_ps']:.1f}, {values['fall_ps']:.1f}")
        edges.figure("fastest edge, 20 to 80 % (ps)", values["edge_min_ps"], ">= 60", values["edge_min_ps"] >= 60)
        edges.figure("slowest edge, 20 to 80 % (ps)", values["edge_max_ps"], "<= 150", values["edge_max_ps"] <= 150)
        edges.figure("PU/PD overlap (ps)", values["overlap_ps"], "0", values["overlap_ps"] <= 0)
        edges.figure("fall minus rise delay (ps)", values["skew_ps"])
        edges.figure("pad high and low (V)", f"{values['high_v']:.3f}, {values['low_v']:.3f}")
    records.append(edges)
    return records


def ser8(corner, folder):
    record, values = spice_deck("ser8", corner, folder)
    if not record.error and need(values, record, "dcd_ps", "gbps", "setup_ps", "hold_ps", "delay_ps"):
        record.figure("output DCD (ps)", values["dcd_ps"], "<= 10", values["dcd_ps"] <= 10)
        record.figure("rate (Gb/s)", values["gbps"], "1.99 to 2.01", 1.99 <= values["gbps"] <= 2.01)
        record.figure("capture setup and hold (ps)", f"{values['setup_ps']:.0f}, {values['hold_ps']:.0f}",
                      "> 0 each", min(values["setup_ps"], values["hold_ps"]) > 0)
        record.figure("delay from tclk (ps)", values["delay_ps"])
    return [record]


def vref_dac(corner, folder):
    record, values = spice_deck("vref_dac", corner, folder)
    names = ("vref_low_vddq", "vref_high_vddq", "vref_code32_vddq", "lsb_mv", "step_min_mv", "dnl_lsb",
             "i_vddq_ma", "kick_mv", "settle_ns")
    if not record.error and need(values, record, *names):
        vddq = corners.every()[corner]["params"]["vddq"]
        lsb = values["lsb_mv"] / 1e3 / vddq          # of VDDQ
        record.figure("code 0, 32 and 63 (VDDQ)", f"{values['vref_low_vddq']:.4f}, "
                      f"{values['vref_code32_vddq']:.4f}, {values['vref_high_vddq']:.4f}",
                      "0.55, 0.70, 0.85 within one LSB",
                      all(abs(values[name] - target) <= lsb for name, target in
                          (("vref_low_vddq", 0.55), ("vref_code32_vddq", 0.70), ("vref_high_vddq", 0.85))))
        record.figure("LSB (mV)", values["lsb_mv"])
        record.figure("smallest step (mV)", values["step_min_mv"], "> 0", values["step_min_mv"] > 0)
        record.figure("DNL (LSB)", values["dnl_lsb"])
        record.figure("VDDQ current (mA)", values["i_vddq_ma"], "<= 0.3", values["i_vddq_ma"] <= 0.3)
        record.figure("eq kick onto vref (mV)", values["kick_mv"], "<= 2", values["kick_mv"] <= 2)
        record.figure("settling, code 32 to 33 (ns)", values["settle_ns"])
    return [record]


def slicer(corner, folder):
    record, values = spice_deck("slicer", corner, folder)
    levels = ("low", "mid", "high")
    names = [name for level in levels for name in (f"errors_{level}", f"tcq_{level}_ps")]
    if not record.error and need(values, record, *names):
        errors = [int(values[f"errors_{level}"]) for level in levels]
        delays = [values[f"tcq_{level}_ps"] for level in levels]
        record.figure("wrong decisions of 10 at 5 mV, common mode 0.9, 1.15, 1.4 V",
                      ", ".join(map(str, errors)), "0", sum(errors) == 0)
        record.figure("clock to output, worst at 0.9, 1.15, 1.4 V (ps)",
                      ", ".join(f"{delay:.0f}" for delay in delays), "<= 250", max(delays) <= 250)
    return [record]


def deser8(corner, folder):
    record, values = spice_deck("deser8", corner, folder)
    if not record.error and need(values, record, "errors", "words", "margin_ps", "word_ps"):
        record.figure("word errors", int(values["errors"]), "0", values["errors"] == 0)
        record.figure("words checked", int(values["words"]), "9", values["words"] == 9)
        record.figure("word load margin (ps)", values["margin_ps"], "> 0", values["margin_ps"] > 0)
    return [record]


def table_rows(text, columns):
    rows = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == columns and re.fullmatch(r"\d+", cells[0]):
            rows.append(cells)
    return rows


def eq_arguments(corner, extracted):
    return ["--corner", corner] + (["--extracted-eq", str(extracted)] if extracted else [])


def eq_ac(corner, folder, extracted=None):
    record = Record("eq_ac", corner)
    text = python_bench(record, "eq_ac.py", eq_arguments(corner, extracted) + ["--folder", str(folder / "eq_ac")],
                        folder)
    gains = {(int(row[0]), row[1]): [float(cell) for cell in row[2:]] for row in table_rows(text, 9)}
    lfeq = {int(row[0]): [float(cell) for cell in row[1:]] for row in table_rows(text, 4)}
    supply = re.search(r"^\| eq and slicer supply current \| (\S+) mA", text, re.M)
    if record.error:
        return [record]
    if len(gains) != 16 or not {0, 7} <= set(lfeq) or not supply:
        record.fail("eq_ac printed no whole gain, LFEQ or operating point table")
        return [record]
    boost = {code: gains[code, "off"][2] for code in range(8)}
    slow = corners.every()[corner]["process"] == "ss"
    record.figure("boost at code 0, LFEQ off (dB)", boost[0], "<= 2 at ss", boost[0] <= 2 if slow else None)
    record.figure("boost at code 7, LFEQ off (dB)", boost[7], ">= 6 at ss", boost[7] >= 6 if slow else None)
    zeros = [gains[code, "off"][5] for code in range(8)]
    poles = [gains[code, "off"][6] for code in range(8)]
    record.figure("lowest CTLE zero (MHz)", min(zeros), ">= 150", min(zeros) >= 150)
    record.figure("highest CTLE pole (MHz)", max(poles), "<= 1000", max(poles) <= 1000)
    zero = [lfeq[code][0] for code in (0, 7)]
    record.figure("LFEQ zero at codes 0 and 7 (MHz)", f"{zero[0]:.1f}, {zero[1]:.1f}", "10 to 100",
                  all(10 <= value <= 100 for value in zero))
    current = float(supply.group(1))
    record.figure("eq and slicer supply current (mA)", current, "<= 4", current <= 4)
    return [record]


def eq_range(corner, folder, extracted=None):
    record = Record("eq_range", corner)
    text = python_bench(record, "eq_range.py", eq_arguments(corner, extracted), folder)
    result = re.search(r"^RESULT eq_range \S+ lowest margin (-?\d+) mV (PASS|FAIL)", text, re.M)
    sweeps = re.findall(r"^## \S+, (pad|vref) swept .*?code (\d)\n\nLowest margin (-?\d+) mV at (\S+) V, in (\S+)\.",
                        text, re.M)
    if record.error:
        return [record]
    if not result or len(sweeps) != 4:
        record.fail("eq_range printed no result for every sweep")
        return [record]
    side, code, margin, level, device = min(sweeps, key=lambda sweep: int(sweep[2]))
    record.figure("lowest Vds - Vdsat, pad 0.35 to 1.0 VDDQ and vref 0.55 to 0.85 VDDQ (mV)", int(result.group(1)),
                  "> 0 (every device saturated)", result.group(2) == "PASS")
    record.figure("where", f"{device}, {side} at {level} V, code {code}")
    return [record]


def eq_stability(corner, folder, extracted=None):
    record = Record("eq_stability", corner)
    text = python_bench(record, "eq_stability.py", eq_arguments(corner, extracted), folder)
    result = re.search(r"^RESULT eq_stability \S+ (PASS|FAIL)", text, re.M)
    impedance = [row for row in table_rows(text, 6) if row[1] not in ("on", "off")]
    ratio = re.search(r"^\| \S+ \| \S+ \| (\S+) \|$", text, re.M)
    startup = [row for row in (line.strip("|").split("|") for line in text.splitlines() if line.startswith("| "))
               if len(row) == 6 and row[1].strip() in ("on", "off") and row[2].strip() in "+-"]
    if record.error:
        return [record]
    if not result or len(impedance) != 16 or not ratio or len(startup) != 8:
        record.fail("eq_stability printed no whole impedance, ncap or start-up table")
        return [record]
    differential = min(float(row[1]) for row in impedance)
    common = min(float(row[4]) for row in impedance)
    record.figure("lowest Re Zout, differential and common mode (ohm)", f"{differential:.1f}, {common:.1f}",
                  "> 0", differential > 0 and common > 0)
    record.figure("ncap gm over afeq load conductance", float(ratio.group(1)), "< 1", float(ratio.group(1)) < 1)
    settled = max(abs(float(row[4]) - float(row[5])) for row in startup)
    record.figure("start-up, largest distance from the operating point at 100 ns (mV)", settled, "<= 5",
                  settled <= 5)
    record.figure("verdict of eq_stability.py", result.group(1), "PASS", result.group(1) == "PASS")
    return [record]


def dqs_step(corner, folder):
    record = Record("dqs_step", corner)
    log = folder / "dqs_step.log"
    code, text, record.cpu = run_process([sys.executable, str(Path(__file__).resolve()), "--dqs-step", corner,
                                          "--folder", str(folder)], log)
    values = echoed(text)
    if code != 0:
        record.fail(f"the code-stepping run ended with code {code}, see {log}")
        return [record]
    if not need(values, record, "nonmonotonic_steps", "step_max_ps", "range_ps", "range_max_ps"):
        return [record]
    slow = corners.every()[corner]["process"] == "ss"
    record.figure("non-monotonic steps, clk_e and clk_o rise", int(values["nonmonotonic_steps"]), "0",
                  values["nonmonotonic_steps"] == 0)
    record.figure("largest step (ps)", values["step_max_ps"], "<= 25 at ss", values["step_max_ps"] <= 25 if slow else None)
    record.figure("range, smaller of clk_e and clk_o (ps)", values["range_ps"], ">= 1000 at ff (row 600)",
                  None if slow else values["range_ps"] >= 1000)
    record.figure("range, larger of clk_e and clk_o (ps)", values["range_max_ps"])
    return [record]


def dqs_step_run(corner, folder):
    """The block run's code-stepping transient of the DQS slice without a channel, with the byte's clock load."""
    import dqs_bench as bench
    from dqslice import codestep
    from tb import zq_cal
    from dqslice.benchsetup import prepare

    setup = prepare(bench.LEAVES, corner, folder / "dqs")
    trim, _ = zq_cal.trim_codes(setup, folder / "dqs" / "zq")
    delays, cpu = codestep.measure(setup, folder / "dqs" / "code_step", trim[0])
    nonmonotonic, step_max, range_min = bench.figures({name: list(values) for name, values in delays.items()})
    print(f"edges = {', '.join(delays)}")
    print(f"nonmonotonic_steps = {nonmonotonic}")
    print(f"step_max_ps = {step_max * 1e12:.2f}")
    print(f"range_ps = {range_min * 1e12:.2f}")
    print(f"range_max_ps = {max(values[-1] - values[0] for values in delays.values()) * 1e12:.2f}")
    for name, values in delays.items():
        print(f"{name}_ps_at_0_32_64_96_127 = " + " ".join(f"{values[code] * 1e12:.1f}" for code in (0, 32, 64, 96, 127)))
    print(f"ngspice_cpu_s = {cpu:.1f}")


def dqs_path(corner, folder):
    record = Record("dqs_path", corner)
    log = folder / "dqs_path.log"
    code, text, record.cpu = run_process([sys.executable, str(Path(__file__).resolve()), "--dqs-path", corner,
                                          "--folder", str(folder)], log)
    values = echoed(text)
    if code != 0:
        record.fail(f"the DQS path run ended with code {code}, see {log}")
        return [record]
    if not need(values, record, "clk_e_ps", "clk_o_ps", "spacing_ps", "swapped_spacing_ps"):
        return [record]
    record.figure("clk_e and clk_o rise after the DRAM edge, code 0 (ps)",
                  f"{values['clk_e_ps']:.0f}, {values['clk_o_ps']:.0f}")
    worst = max(abs(values["spacing_ps"] - 500), abs(values["swapped_spacing_ps"] - 500))
    record.figure("clk_o after clk_e, swap 0 and 1 (ps)",
                  f"{values['spacing_ps']:.1f}, {values['swapped_spacing_ps']:.1f}", "500 +- 15", worst <= 15)
    return [record]


def dqs_path_run(corner, folder):
    """The block run's DQS path at code 0 through the long channel, both swap states."""
    import dqs_bench as bench
    from dqslice import blocks, clockload, spice
    from tb import zq_cal
    from dqslice.benchsetup import prepare
    from dqslice.channel import netlist_delay

    setup = prepare(bench.LEAVES, corner, folder / "dqs")
    trim, _ = zq_cal.trim_codes(setup, folder / "dqs" / "zq_path")
    vdd, vddq = bench.supplies(corner)
    work = folder / "dqs" / "path"
    work.mkdir(parents=True, exist_ok=True)
    load = work / "clock_load.spice"
    load.write_text(clockload.subcircuit(setup.netlist, blocks.DQS_LOAD_BITS))
    delay = netlist_delay(blocks.channel_netlist("long")[0])
    deck = work / "dqs_long.sp"
    deck.write_text(blocks.dqs_deck(setup, vdd, vddq, load, "dqs_long.dat", trim, "long", delay))
    _, cpu = spice.run_with_cpu(deck, work)
    data = spice.read_wrdata(work / "dqs_long.dat", ["time", "v(clk_e)", "v(clk_o)"])
    found = blocks.dqs_delays(data["time"], data["v(clk_e)"], data["v(clk_o)"], vdd, *blocks.dqs_times(delay))
    period = 2 * blocks.UI
    spacing = [(found["clk_o"][state] - found["clk_e"][state]) % period for state in ("0", "1")]
    print(f"clk_e_ps = {found['clk_e']['0'] * 1e12:.2f}")
    print(f"clk_o_ps = {found['clk_o']['0'] * 1e12:.2f}")
    print(f"spacing_ps = {spacing[0] * 1e12:.2f}")
    print(f"swapped_spacing_ps = {spacing[1] * 1e12:.2f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")


CHECKS = {
    "dqs_path": dqs_path,
    "dqs_step": dqs_step,
    "vref_dac": vref_dac,
    "legs": legs,
    "eq_stability": eq_stability,
    "ser8": ser8,
    "deser8": deser8,
    "slicer": slicer,
    "eq_ac": eq_ac,
    "eq_range": eq_range,
}


# REPORT

def shown(value):
    if isinstance(value, float):
        return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"
    return "" if value is None else str(value)


def table(records, names):
    by = {}
    for record in records:
        for row in record["rows"]:
            key = (record["bench"], row["figure"], row["requirement"] or "")
            by.setdefault(key, {})[record["corner"]] = row
    lines = ["| bench | figure | requirement | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for (bench, figure, requirement), cells in by.items():
        text = []
        for name in names:
            row = cells.get(name)
            if row is None:
                text.append("")
                continue
            mark = {"pass": "", "miss": " **miss**", None: ""}[row["verdict"]]
            text.append((row.get("note") and "did not run" or shown(row["value"])) + mark)
        lines.append(f"| {bench} | {figure} | {requirement} | " + " | ".join(text) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Shortest block benches at the crossed corners")
    parser.add_argument("--corner", nargs="+", choices=sorted(corners.every()), default=list(corners.crossed()),
                        help="the crossed corners by default; a locked one can be run for reference")
    parser.add_argument("--check", nargs="+", choices=sorted(CHECKS), default=list(CHECKS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--extracted-eq", type=Path,
                        help="the eq's extracted netlist in place of its schematic, for the eq benches")
    parser.add_argument("--dqs-step", metavar="CORNER", help=argparse.SUPPRESS)
    parser.add_argument("--dqs-path", metavar="CORNER", help=argparse.SUPPRESS)
    args = parser.parse_args()
    args.folder = args.folder.resolve()

    if args.dqs_step:
        dqs_step_run(args.dqs_step, args.folder)
        return 0
    if args.dqs_path:
        dqs_path_run(args.dqs_path, args.folder)
        return 0

    eq = "schematic"
    if args.extracted_eq and set(args.check) & set(EQ_CHECKS):
        problem = extraction_problem(args.extracted_eq)
        if problem:
            print(f"crossed: {problem}", file=sys.stderr)
            print("cpu_s = 0.0")
            return 2
        args.extracted_eq = args.extracted_eq.resolve()
        eq = f"extracted, {args.extracted_eq}"

    # HEADERS
    # eq_common.py reads build/hdr/CORNER.spice when it is there, so that copy is rewritten too.
    for corner in args.corner:
        folder = args.folder / corner
        folder.mkdir(parents=True, exist_ok=True)
        corners.write_header(corner, folder / "header.spice")
        (ROOT / "build" / "hdr").mkdir(parents=True, exist_ok=True)
        corners.write_header(corner, ROOT / "build" / "hdr" / f"{corner}.spice")

    lock = threading.Lock()
    records = []

    def job(check, corner):
        start = time.time()
        if check in EQ_CHECKS:
            found = CHECKS[check](corner, args.folder / corner, extracted=args.extracted_eq)
        else:
            found = CHECKS[check](corner, args.folder / corner)
        with lock:
            records.extend(record.as_dict() for record in found)
            cpu = sum(record.cpu for record in found)
            missed = sum(row["verdict"] == "miss" for record in found for row in record.rows)
            print(f"{check} at {corner}: {cpu:.0f} CPU s, {time.time() - start:.0f} s, {missed} missed",
                  file=sys.stderr, flush=True)

    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(job, check, corner) for check in args.check for corner in args.corner]
        for future in futures:
            future.result()

    order = {name: index for index, name in enumerate(["leg_trim", "leg_pincap", "predrv_edge", "ser8", "vref_dac",
                                                        "eq_range", "eq_stability", "eq_ac", "slicer", "deser8",
                                                        "dqs_step", "dqs_path"])}
    records.sort(key=lambda record: (order.get(record["bench"], 99), args.corner.index(record["corner"])))
    cpu = sum(record["cpu_s"] for record in records)
    missed = [(record["bench"], record["corner"], row["figure"]) for record in records for row in record["rows"]
              if row["verdict"] == "miss"]
    (args.folder / "results.json").write_text(json.dumps({"eq": eq, "records": records, "cpu_s": round(cpu, 1)},
                                                         indent=1))
    lines = [f"eq: {eq}", "", table(records, args.corner), ""]
    lines += [f"miss: {bench} at {corner}: {figure}" for bench, corner, figure in missed]
    lines += [f"cpu_s = {cpu:.1f}", f"misses = {len(missed)}"]
    (args.folder / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
