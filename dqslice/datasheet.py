import argparse
import importlib.util
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import area, corners, offset
from .measure import MeasureError
from .model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "dqslice.toml"
CTRL = ROOT / "rtl" / "dqslice_ctrl.sv"
REGS = ROOT / "rtl" / "regs.sv"
ANALOG_TOPS = ("dq_slice", "dqs_slice")

CORNERS = ("tt", "ss_hot", "ff_cold")
OFFSET_SAMPLES = tuple(f"tt_sample_{index}" for index in range(1, 11))
LFEQ_CODES = 8
PLOT_CORNER = "ss_hot"
FLOW_FIGURES = ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                "hold_slack_fast_ns", "core_area_um2", "cells")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")

# ZQ calibration as the zq bench builds it: the pin's pull-up, the replica pull-up and pull-down,
# a zq_ref for each compared node, and the slicer cell as zq_cmp
ZQ_PARTS = (("pu_leg", 2), ("pd_leg", 1), ("zq_ref", 2), ("slicer", 1))


class DatasheetError(RuntimeError):
    pass


# RUN FIGURES

def read_log(path):
    """Every 'name = value' line of a command log, by name, in print order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(match.group(2).strip())
    return found


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where} = {text!r} is not a finite number")
    return value


class Run:
    """The figures that one signoff run left under its build folder."""

    def __init__(self, folder, commit):
        self.folder = Path(folder)
        self.commit = commit
        self.logs = {}
        self.reports = {}
        if not self.folder.is_dir():
            raise DatasheetError(f"no build folder {self.folder}")

    def log_path(self, bench, corner, design="dqslice"):
        # signoff sim leaves a single design's runs in a folder of its own, with spec/ directly under it
        if (self.folder / "spec").is_dir():
            return self.folder / "spec" / bench / corner / "command.log"
        return self.folder / design / "spec" / bench / corner / "command.log"

    def log(self, bench, corner, design="dqslice"):
        key = (design, bench, corner)
        if key not in self.logs:
            self.logs[key] = read_log(self.log_path(bench, corner, design))
        return self.logs[key]

    def values(self, bench, corner, name, count=None, design="dqslice"):
        where = f"{self.log_path(bench, corner, design)}: {name}"
        printed = self.log(bench, corner, design).get(name)
        if not printed:
            raise DatasheetError(f"{where} is not printed")
        if count is not None and len(printed) != count:
            raise DatasheetError(f"{where} is printed {len(printed)} times, {count} expected")
        return [to_number(text, where) for text in printed]

    def number(self, bench, corner, name, design="dqslice"):
        return self.values(bench, corner, name, 1, design)[0]

    def whole(self, bench, corner, name, design="dqslice"):
        value = self.number(bench, corner, name, design)
        if value != int(value):
            raise DatasheetError(f"{self.log_path(bench, corner, design)}: {name} = {value} is not a whole number")
        return int(value)

    def report(self, design):
        if design not in self.reports:
            path = self.folder / design / "report.json"
            try:
                self.reports[design] = json.loads(path.read_text())
            except OSError:
                raise DatasheetError(f"{path} is missing") from None
            except ValueError as error:
                raise DatasheetError(f"{path} is not valid JSON: {error}") from None
            if not isinstance(self.reports[design], dict):
                raise DatasheetError(f"{path} holds no report")
        return self.reports[design]

    def figure(self, design, name):
        figures = self.report(design).get("figures")
        if not isinstance(figures, dict) or name not in figures:
            raise DatasheetError(f"{self.folder / design / 'report.json'} holds no figure {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{self.folder / design / 'report.json'}: {name} = {value!r} is not a number")
        return float(value)

    def verdict(self, design):
        verdict = self.report(design).get("verdict")
        if not isinstance(verdict, str) or not verdict:
            raise DatasheetError(f"{self.folder / design / 'report.json'} holds no verdict")
        return verdict

    def table(self):
        return read_table(self.folder / "dqslice" / "spec" / "table.md")


def read_table(path):
    """Rows of signoff's specification table, as dictionaries of its columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: {line!r} is not a table row")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 3 or cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not begin with the columns {' | '.join(TABLE_COLUMNS)}")
    if any(set(cell) - set("-: ") for cell in cells(lines[1])):
        raise DatasheetError(f"{path}: the second line is not the table's rule")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_COLUMNS) or not row[0] or not row[-1]:
            raise DatasheetError(f"{path}: {line!r} does not hold {len(TABLE_COLUMNS)} columns")
        rows.append(dict(zip(TABLE_COLUMNS, row)))
    return rows


def commit_of(folder):
    try:
        result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{folder} is not in a git clone; give the run's commit with --commit") from None
    return result.stdout.strip()


# SOURCES

def bench_sources(run):
    """For each bench, whether its decks hold the extracted eq (a drawn cell that the run took in)."""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    drawn = {cell["name"]: cell["layout"] for cell in configuration.get("cell", []) if cell.get("layout")}
    inputs = run.report("dqslice").get("inputs", {})
    found = {}
    for bench in configuration.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        extracted = sorted(cell for cell in cells if cell in drawn and drawn[cell] in inputs)
        found[bench["name"]] = extracted
    return found


class Sources:
    def __init__(self, run):
        self.extracted = bench_sources(run)

    def __call__(self, bench):
        if bench not in self.extracted:
            raise DatasheetError(f"signoff/dqslice.toml lists no bench {bench}")
        if self.extracted[bench]:
            return f"transistors with the extracted layout of the {', '.join(self.extracted[bench])} " \
                   "and the schematic of every other block"
        return "transistors, schematic"

    def short(self, bench):
        if self.extracted.get(bench):
            return f"extracted {', '.join(self.extracted[bench])}"
        return "schematic"


# PORTS

ANALOG_PORTS = {
    "dq_slice": {
        "pad": "DQ pad",
        "d": "write word from tx_2to1 at 250 MHz, d0 first in time",
        "tclk": "1 GHz write clock",
        "tclkb": "1 GHz write clock, inverted",
        "oe": "driver output enable",
        "odt": "read termination enable (four pull-up legs, 60 ohm to VDDQ)",
        "put": "pull-up leg trim code from ZQ calibration",
        "pdt": "pull-down leg trim code from ZQ calibration",
        "vc": "VREF DAC code, code 32 at 0.70 VDDQ",
        "b": "equaliser boost code",
        "lfeq_en": "LFEQ path enable, bypassed when low",
        "clk_e": "even sampling clock from dqs_dly",
        "clk_o": "odd sampling clock from dqs_dly",
        "q": "read word to rx_1to2, q0 first in time",
        "rx_div4": "deser8 word clock (250 MHz)",
        "tx_div4": "ser8 word clock (250 MHz) to tx_2to1",
        "vdd_tx": "1.8 V supply of ser8 and predrv",
        "vdd_rx": "1.8 V supply of the equaliser, slicers and deser8",
        "vddq": "1.8 V I/O supply of the legs and ESD",
        "vddq_ref": "VDDQ of the VREF ladder",
        "vss": "ground",
    },
    "dqs_slice": {
        "pad_p": "DQS pad",
        "pad_n": "DQS pad, complement",
        "odt": "termination enable of both pads (four pull-up legs each)",
        "put": "pull-up leg trim code from ZQ calibration",
        "c": "DQS delay code",
        "swap": "exchanges clk_e and clk_o, which moves the sample by one UI",
        "clk_e": "even sampling clock to the byte's slicers and deser8",
        "clk_o": "odd sampling clock to the byte's slicers and deser8",
        "vdd_dqs": "1.8 V supply of dqs_rx and dqs_dly",
        "vddq": "1.8 V I/O supply of the termination legs and ESD",
        "vss": "ground",
    },
}

LOGIC_PORTS = {
    "clk": "core clock, 125 MHz",
    "rst_n": "asynchronous reset, active low",
    "reg_addr": "register address",
    "reg_wdata": "register write data",
    "reg_write": "register write strobe",
    "reg_rdata": "register read data, one clock after the address",
    "tx_clk": "ser8 clk_div4 (250 MHz)",
    "wr_data": "write data, 16 bits for each DQ at 125 MHz",
    "tx_d": "ser8 word of each DQ (8 bits at 250 MHz)",
    "rx_clk": "deser8 clk_div4 of each DQ",
    "rx_q": "deser8 word of each DQ",
    "rd_data": "read data, 16 bits for each DQ at 125 MHz",
    "rd_valid": "read data valid, one bit for each DQ",
    "dqs_code": "DQS delay code in use",
    "dqs_swap": "DQS swap state in use",
    "boost": "equaliser boost code of each DQ (3 bits)",
    "vref": "VREF DAC code of each DQ (6 bits)",
    "lfeq_en": "LFEQ enable",
    "odt_en": "read termination enable",
    "drv_oe": "write driver output enable",
    "pu_trim": "pull-up trim code in use",
    "pd_trim": "pull-down trim code in use",
    "zq_cmp": "ZQ comparator output, asynchronous, high above VDDQ/2",
    "zq_cmp_sel": "ZQ comparator input, 0 for the ZQ pin and 1 for the replica node",
    "zq_pu_en": "pull-up replica enable",
    "zq_pd_en": "pull-down replica enable",
    "marker_req": "request for the marker pattern from the DRAM, for word alignment",
    "marker_ack": "the DRAM sends the marker pattern",
}

SV_PORT = re.compile(r"^(input|output|inout)\s+(?:logic|wire)\s*(\[[^\]]+\])?\s*(\w+)\s*,?\s*(?://.*)?$")


def spice_ports(cells, name):
    if name not in cells:
        raise DatasheetError(f"circuits/ holds no subcircuit {name}")
    return cells[name].ports


def group_buses(ports):
    """Consecutive name0, name1, ... as one bus name[n-1:0]; other ports as they are."""
    groups = []
    index = 0
    while index < len(ports):
        match = re.fullmatch(r"(.*?)(\d+)", ports[index])
        if match and match.group(2) == "0":
            stem = match.group(1)
            width = 1
            while index + width < len(ports) and ports[index + width] == f"{stem}{width}":
                width += 1
            if width > 1:
                groups.append((stem, width))
                index += width
                continue
        groups.append((ports[index], 1))
        index += 1
    return groups


def analog_port_rows(cells, name):
    groups = group_buses(spice_ports(cells, name))
    described = ANALOG_PORTS[name]
    missing = [stem for stem, _ in groups if stem not in described]
    if missing:
        raise DatasheetError(f"subcircuit {name} has ports with no description: {', '.join(missing)}")
    extra = sorted(set(described) - {stem for stem, _ in groups})
    if extra:
        raise DatasheetError(f"subcircuit {name} has no port {', '.join(extra)}")
    return [(f"{stem}[{width - 1}:0]" if width > 1 else stem, described[stem]) for stem, width in groups]


def logic_ports(path=CTRL, module="dqslice_ctrl"):
    """ANSI ports of module as (name, direction, width), in order."""
    text = Path(path).read_text()
    header = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"{path} holds no module {module}")
    ports = []
    names_in_header = set()
    for raw in header.group(1).splitlines():
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        match = SV_PORT.match(line)
        if not match:
            raise DatasheetError(f"{path}: cannot read the port line {line!r}")
        direction, bits, name = match.groups()
        width = 1
        if bits:
            range_match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", bits)
            if not range_match:
                raise DatasheetError(f"{path}: the width {bits} of {name} is not a plain range")
            width = abs(int(range_match.group(1)) - int(range_match.group(2))) + 1
        ports.append((name, direction, width))
        names_in_header.add(name)

    # every identifier of the header must be a port line's name
    bare = re.sub(r"//[^\n]*", "", header.group(1))
    listed = {field.split()[-1] for field in (item.strip() for item in bare.split(",")) if field}
    if listed != names_in_header:
        raise DatasheetError(f"{path}: ports {', '.join(sorted(listed ^ names_in_header))} were not read")
    return ports


def logic_port_rows(path=CTRL):
    ports = logic_ports(path)
    missing = [name for name, _, _ in ports if name not in LOGIC_PORTS]
    if missing:
        raise DatasheetError(f"dqslice_ctrl has ports with no description: {', '.join(missing)}")
    extra = sorted(set(LOGIC_PORTS) - {name for name, _, _ in ports})
    if extra:
        raise DatasheetError(f"dqslice_ctrl has no port {', '.join(extra)}")
    return [(name, direction, width, LOGIC_PORTS[name]) for name, direction, width in ports]


# REGISTERS

@dataclass
class Field:
    bits: tuple            # (high, low)
    name: str
    access: str            # RW, RO, or W1 (a one starts an action, reads as 0)
    reset: int
    function: str


@dataclass
class Register:
    name: str              # ADDR_<name> in regs.sv
    count: int             # 8 for the registers of each DQ bit
    function: str
    fields: list


REGISTERS = [
    Register("CONTROL", 1, "modes", [
        Field((0, 0), "lfeq_en", "RW", 1, "LFEQ path enabled"),
        Field((1, 1), "odt_en", "RW", 0, "read termination enabled"),
        Field((2, 2), "drv_oe", "RW", 0, "write driver enabled"),
        Field((3, 3), "prbs_tx", "RW", 0, "PRBS7 generator in place of wr_data"),
        Field((4, 4), "prbs_rx", "RW", 0, "PRBS7 checkers count errors on the read data"),
    ]),
    Register("COMMAND", 1, "commands, each a one-clock pulse", [
        Field((0, 0), "zq_start", "W1", 0, "starts ZQ calibration"),
        Field((1, 1), "train_start", "W1", 0, "starts read training"),
        Field((2, 2), "monitor_clear", "W1", 0, "clears the error counters"),
    ]),
    Register("STATUS", 1, "calibration and training status", [
        Field((0, 0), "zq_busy", "RO", 0, "ZQ calibration running"),
        Field((1, 1), "zq_done", "RO", 0, "ZQ calibration finished"),
        Field((2, 2), "zq_fail", "RO", 0, "ZQ calibration found no code"),
        Field((3, 3), "train_busy", "RO", 0, "read training running"),
        Field((4, 4), "train_done", "RO", 0, "read training finished"),
        Field((5, 5), "byte_fail", "RO", 0, "the byte's common window is empty"),
        Field((6, 6), "timeout", "RO", 0, "a training wait timed out"),
        Field((15, 8), "bit_fail", "RO", 0, "no code opened an eye on this bit"),
        Field((23, 16), "slip_fail", "RO", 0, "no bit slip aligned this bit's word"),
    ]),
    Register("ZQ", 1, "trim codes in use", [
        Field((5, 0), "pu_trim", "RO", 32, "pull-up code"),
        Field((13, 8), "pd_trim", "RO", 32, "pull-down code"),
    ]),
    Register("ZQ_OVERRIDE", 1, "trim codes set by software", [
        Field((5, 0), "pu_override", "RW", 0, "pull-up code"),
        Field((13, 8), "pd_override", "RW", 0, "pull-down code"),
        Field((31, 31), "zq_override", "RW", 0, "use these codes in place of the calibrated ones"),
    ]),
    Register("DQS", 1, "DQS codes in use", [
        Field((6, 0), "dqs_code", "RO", 64, "delay code"),
        Field((8, 8), "dqs_swap", "RO", 0, "swap state"),
        Field((23, 16), "byte_width", "RO", 0, "width of the byte's common window, in codes"),
    ]),
    Register("DQS_OVERRIDE", 1, "DQS codes set by software", [
        Field((6, 0), "dqs_code_override", "RW", 0, "delay code"),
        Field((8, 8), "dqs_swap_override", "RW", 0, "swap state"),
        Field((31, 31), "dqs_override", "RW", 0, "use these codes in place of the trained ones"),
    ]),
    Register("CYCLES", 1, "training time", [
        Field((23, 0), "cycles", "RO", 0, "core clocks of the last training, held at the top"),
    ]),
    Register("BIT", 8, "codes in use and eye of DQ bit n", [
        Field((2, 0), "boost", "RO", 7, "boost code"),
        Field((13, 8), "vref", "RO", 32, "VREF code"),
        Field((23, 16), "bit_width", "RO", 0, "eye width, in delay codes"),
        Field((30, 24), "bit_height", "RO", 0, "eye height, in VREF codes"),
        Field((31, 31), "bit_clipped", "RO", 0, "the window touches an end of the delay range"),
    ]),
    Register("BIT_OVERRIDE", 8, "codes of DQ bit n set by software", [
        Field((2, 0), "boost_override", "RW", 0, "boost code"),
        Field((13, 8), "vref_override", "RW", 0, "VREF code"),
        Field((31, 31), "bit_override", "RW", 0, "use these codes in place of the trained ones"),
    ]),
    Register("ERRORS", 8, "PRBS errors of DQ bit n", [
        Field((15, 0), "errors", "RO", 0, "PRBS errors counted while training is idle, saturating; "
              "a word shows three core clocks after it is checked"),
    ]),
]


def register_addresses(path=REGS):
    """ADDR_ localparams of regs.sv, by name."""
    text = Path(path).read_text()
    found = {name: int(value, 16) for name, value in
             re.findall(r"localparam\s+logic\s*\[7:0\]\s+ADDR_(\w+)\s*=\s*8'h([0-9a-fA-F]+)\s*;", text)}
    if not found:
        raise DatasheetError(f"{path} holds no register address")
    return found


def checked_registers(path=REGS):
    """The register table, held against the address map of regs.sv."""
    addresses = register_addresses(path)
    names = [register.name for register in REGISTERS]
    if set(names) != set(addresses):
        raise DatasheetError(f"the register table and {Path(path).name} differ in "
                             f"{', '.join(sorted(set(names) ^ set(addresses)))}")
    for register in REGISTERS:
        used = 0
        for item in register.fields:
            high, low = item.bits
            mask = ((1 << (high - low + 1)) - 1) << low
            if used & mask or high > 31 or low > high:
                raise DatasheetError(f"register {register.name}: field {item.name} overlaps or leaves the word")
            if item.reset >> (high - low + 1):
                raise DatasheetError(f"register {register.name}: the reset of {item.name} does not fit")
            used |= mask
    return [(addresses[register.name], register) for register in REGISTERS]


def reset_word(register):
    return sum(item.reset << item.bits[1] for item in register.fields)


def writable_mask(register):
    return sum(((1 << (item.bits[0] - item.bits[1] + 1)) - 1) << item.bits[1]
               for item in register.fields if item.access == "RW")


# FORMATTING

def fixed(value, places):
    return f"{value:.{places}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_text():
    found = corners.corners()
    parts = []
    for name in CORNERS:
        corner = found[name]
        passives = corner.get("res", "typical")
        parts.append(f"{name} ({corner['process']} devices, {corner['vdd']:g} V, {corner['temp']:g} °C, "
                     f"resistors and capacitors {'typical' if passives == 'typical' else passives})")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


# SECTIONS

class Sheet:
    def __init__(self, run, write_run=None, plots=None, out=None):
        self.run = run
        self.write_run = write_run
        self.source = Sources(run)
        self.plots = plots
        self.out = out
        self.lines = []

    def add(self, *blocks):
        for block in blocks:
            self.lines.append(block)
            self.lines.append("")

    def plot_link(self, name, caption):
        plots, page = Path(self.plots).resolve(), Path(self.out).resolve().parent
        folder = plots.relative_to(page) if plots.is_relative_to(page) else plots
        return f"![{caption}]({folder / name})"

    # INTRODUCTION

    def introduction(self):
        run = self.run
        self.add(
            "# arldqslice datasheet",
            "arldqslice is one DQ slice, with its byte's DQS slice, of a DDR-style memory-controller PHY at "
            "2 Gb/s per pin in SKY130 at 1.8 V (VDD and VDDQ, ±5 %, junction −40 to 125 °C). Writes go through "
            "an 8:1 serialiser (ser8) and a segmented pseudo-open-drain driver of six pull-up and six pull-down "
            "legs. Reads land on a 60 Ω termination to VDDQ and pass an inductorless equaliser (a switched-RC "
            "CTLE, an active-feedback stage with a low-frequency equalisation pair, and a negative-capacitance "
            "load) that runs pseudo-differentially against a VREF DAC, then two half-rate StrongARM slicers and "
            "a 1:8 deserialiser, clocked by a DQS receiver and a switched-load delay line. ZQ calibration trims "
            "the legs against a 240 Ω board resistor. The logic (dqslice_ctrl, 125 MHz) holds the registers, ZQ "
            "calibration, read training, PRBS generators and checkers and the word paths.",
            f"Every figure here is from the sign-off run named in the first line, unless its table names "
            f"another run, at the corners "
            f"{corner_text()}. Benches whose decks hold the equaliser simulate its extracted layout, and every "
            "other block is simulated from its schematic netlist. Each table names its bench, its source and "
            f"its bit counts. In this run signoff gave the slice the verdict {verdict_text(run.verdict('dqslice'))} "
            f"and the drawn equaliser {verdict_text(run.verdict('eq'))}.",
        )

    # PORTS AND REGISTERS

    def ports(self):
        cells = area.netlist_cells()
        self.add("## Ports", "### Analog top")
        for name in ANALOG_TOPS:
            self.add(f"Subcircuit {name}, in port order.",
                     table(["Port", "Function"], analog_port_rows(cells, name)))
        self.add("### Logic",
                 "Module dqslice_ctrl. Every code reaches the analog blocks from a register.",
                 table(["Port", "Direction", "Width", "Function"], logic_port_rows()))

    def registers(self):
        rows = []
        for address, register in checked_registers():
            where = f"0x{address:02X}" if register.count == 1 else \
                f"0x{address:02X} to 0x{address + register.count - 1:02X}"
            for item in register.fields:
                high, low = item.bits
                rows.append([where, register.name, f"[{high}:{low}]" if high != low else f"[{high}]",
                             item.name, item.access, item.reset, item.function])
                where = ""
        self.add("## Registers",
                 "Registers are 32 bits wide on an 8-bit address. The registers of each DQ bit n take n "
                 "added to their base address. RW fields are written and read back, RO fields are read only, "
                 "and a one written to a W1 field starts its action for one clock and reads as 0. Reset "
                 "values are those after rst_n.",
                 table(["Address", "Register", "Bits", "Field", "Access", "Reset", "Function"], rows))

    # READ PATH

    def channels(self):
        run = self.run
        long_loss = run.number("channel", "tt", "long_loss_db")
        short_loss = run.number("channel", "tt", "short_loss_db")
        pulse = run.number("channel", "tt", "pulse_err_pct")
        self.add(
            "## Read path", "### Channels",
            "Both channels are the project's RLGC ladders of a board trace to a socketed module, with skin "
            "and dielectric loss and 250 fF pads at each end. Every bench connects the DRAM model to port a of "
            "the channel netlist, its board end, and the slice to port b, behind the module and the socket. "
            "The pulse of the long channel is compared with the inverse FFT of its scikit-rf S21, as the "
            "worst error over the pulse in share of its peak.",
            table(["Channel", "Loss at 1 GHz", "Pulse against scikit-rf", "Source"], [
                ["long", f"{long_loss:.3f} dB", f"{pulse:.3f} %",
                 "ngspice ac and transient of the ladder, bench channel"],
                ["short", f"{short_loss:.3f} dB", "not compared", "ngspice ac of the ladder, bench channel"],
            ]))

    def eyes(self):
        run = self.run
        rows = []
        for corner in CORNERS:
            for channel, prefix in (("long", ""), ("short", "short_")):
                rows.append([
                    corner, channel,
                    f"{run.number('lane', corner, prefix + 'eye_mv'):.0f} mV",
                    f"{run.number('lane', corner, prefix + 'eye_ui'):.3f} UI",
                    f"{run.whole('lane', corner, prefix + 'errors')} of {run.whole('lane', corner, prefix + 'bits')}",
                    f"{run.number('lane', corner, prefix + 'gbps'):.4f} Gb/s",
                ])
        simulated = {run.whole("lane", corner, "simulated_bits") for corner in CORNERS}
        preroll = {run.whole("lane", corner, "preroll_bits") for corner in CORNERS}
        self.add(
            "### Read eyes",
            "The read lane carries PRBS7 from the DRAM model (40 Ω driver, 250 fF) through the channel, the "
            "pad, termination and ESD, the equaliser, both slicers and deser8, clocked by the whole DQS path "
            "through the same channel, on the codes that rd_train found on the model. The eye is taken "
            "differentially at the slicer input over the compared bits, and the rate from the DQS period at "
            "the receiver.",
            table(["Corner", "Channel", "Eye height", "Eye width", "Bit errors of bits compared", "Rate"], rows),
            f"Source: bench lane of this run, {self.source('lane')}, "
            f"{' or '.join(str(value) for value in sorted(simulated))} bits simulated on each channel, "
            f"{' or '.join(str(value) for value in sorted(preroll))} of them pre-roll. A run of this length "
            "proves no low error rate.",
        )
        if self.plots is not None:
            self.add(self.plot_link("read_eye_ss_hot.png", "Read eye at ss_hot, long channel") + "\n" +
                     self.plot_link("read_eye_short_ss_hot.png", "Read eye at ss_hot, short channel"),
                     f"The eyes at {PLOT_CORNER} are drawn from the lane bench's waveforms of this run "
                     f"(lane.dat of each channel in its run folder).")

    def codes(self):
        run = self.run
        rows = []
        for corner in CORNERS:
            for channel, prefix in (("long", ""), ("short", "short_")):
                rows.append([corner, channel] + [run.whole("lane", corner, prefix + name)
                                                 for name in ("boost_code", "vref_code", "dqs_code", "swap")])
        self.add(
            "### Trained codes",
            "During read training the DRAM must send PRBS7 (x^7 + x^6 + 1) on every DQ. After the sweeps "
            "rd_train raises marker_req, and within 1024 core clocks the DRAM must raise marker_ack and send "
            "the 16-bit marker 0x0F35, bit 0 first, until marker_req falls.",
            "rd_train runs in Icarus around the statistical model of the corner's block runs, for a byte of "
            "eight DQ bits on each channel. The lane takes bit 0's boost and VREF codes and the byte's DQS "
            "code and swap state.",
            table(["Corner", "Channel", "Boost", "VREF", "DQS delay", "Swap"], rows),
            f"Source: bench lane of this run, rd_train on the model of the block runs ({self.source('lane')}).",
        )

    def equaliser(self):
        run = self.run
        rows = []
        for corner in CORNERS:
            lfeq = run.values("eq_ac", corner, "lfeq_zero_mhz", LFEQ_CODES)
            rows.append([
                corner,
                f"{run.number('eq_ac', corner, 'boost_lowest_db'):.2f} dB",
                f"{run.number('eq_ac', corner, 'boost_highest_db'):.2f} dB",
                f"{run.number('eq_ac', corner, 'ctle_zero_ghz'):.3f} GHz",
                f"{run.number('eq_ac', corner, 'ctle_pole_ghz'):.3f} GHz",
                f"{min(lfeq):.1f} to {max(lfeq):.1f} MHz",
                f"{run.number('eq_ac', corner, 'boost_lowest_db', design='eq'):.2f}, "
                f"{run.number('eq_ac', corner, 'boost_highest_db', design='eq'):.2f} dB",
            ])
        self.add(
            "### Equaliser",
            "Boost is the gain at 1 GHz over that at 1 MHz with LFEQ bypassed, at boost codes 0 and 7. The CTLE "
            "zero is the lowest over the boost codes and the pole the highest, both fitted to the ac response, "
            "and the LFEQ zero is fitted with LFEQ enabled at each of the eight codes.",
            table(["Corner", "Boost, code 0", "Boost, code 7", "CTLE zero", "CTLE pole", "LFEQ zero",
                   "Boost of the eq alone, codes 0 and 7"], rows),
            f"Source: bench eq_ac of the slice in this run, {self.source('eq_ac')}, with the eq behind the read "
            "pad on the "
            "ZQ codes and loaded by both slicers. The last column is bench eq_ac of the drawn eq's own "
            "sign-off in this run, on its extracted layout alone.",
        )

    def jitter(self):
        run = self.run
        corner = "tt"
        self.add(
            "### Data jitter at the equaliser output",
            "The jitter bench runs the long channel, termination and eq on PRBS15, once with LFEQ bypassed and "
            "once with it enabled, and takes the peak-to-peak spread of the eq output's crossings.",
            table(["Corner", "LFEQ bypassed", "LFEQ enabled", "Bypassed less enabled", "Codes (boost, VREF)",
                   "Bits"], [[
                corner,
                f"{run.number('eqjit', corner, 'pp_off_ps'):.1f} ps pp, "
                f"{run.number('eqjit', corner, 'rms_off_ps'):.1f} ps rms",
                f"{run.number('eqjit', corner, 'pp_on_ps'):.1f} ps pp, "
                f"{run.number('eqjit', corner, 'rms_on_ps'):.1f} ps rms",
                f"{run.number('eqjit', corner, 'lfeq_gain_ps'):.1f} ps",
                f"{run.whole('eqjit', corner, 'boost_code')}, {run.whole('eqjit', corner, 'vref_code')}",
                f"{run.whole('eqjit', corner, 'measured_bits')} measured of "
                f"{run.whole('eqjit', corner, 'simulated_bits')} simulated",
            ]]),
            f"Source: bench eqjit of this run, {self.source('eqjit')}, long channel, at tt only.",
        )

    def offset(self):
        run = self.run
        before = [(run.number("offset", sample, "before_mv"), sample) for sample in OFFSET_SAMPLES]
        centred = [(run.number("offset", sample, "after_mv"), sample) for sample in OFFSET_SAMPLES]
        slicers = {sample: ([run.number("offset", sample, f"offset_{slicer}_mv") for slicer in ("e", "o")],
                            run.number("offset", sample, "vref_step_mv"))
                   for sample in OFFSET_SAMPLES}
        worst_before, worst_centred = max(before), max(centred)

        # TRAINED CODES
        rows, heights = [], {}
        for corner in CORNERS:
            for channel, prefix in (("long", ""), ("short", "short_")):
                code = run.whole("lane", corner, prefix + "vref_code")
                heights[(corner, channel)] = run.whole("lane", corner, prefix + "vref_height_codes")
                left = max((offset.residual_at_code(offsets, step, code), sample)
                           for sample, (offsets, step) in slicers.items())
                rows.append([corner, channel, code, f"{heights[(corner, channel)]} of {offset.VREF_CODES}",
                             f"{left[0]:.1f} mV (sample {sample_number(left[1])})"])
        steps = [step for _, step in slicers.values()]
        self.add(
            "### Slicer offset",
            "The offset bench finds the threshold of each of the lane's two slicers at the slicer input, with "
            f"mismatch at tt, and the move of the slicer input for one VREF code at its reference code "
            f"{offset.REFERENCE_CODE} and boost 7 ({min(steps):.2f} to {max(steps):.2f} mV over the samples). "
            "Before VREF "
            "training the offset is that of the worse slicer. The centred residual is what one VREF code, "
            "placed on the two slicers' mean offset, would leave of them.",
            table(["Corner", "Before VREF training", "VREF centred on the slicers' mean", "Samples"], [[
                "tt",
                f"{worst_before[0]:.1f} mV (sample {sample_number(worst_before[1])})",
                f"{worst_centred[0]:.1f} mV (sample {sample_number(worst_centred[1])})",
                f"worst of {len(OFFSET_SAMPLES)} mismatch samples with fixed seeds",
            ]]),
            vref_edge_text(heights),
            "The table gives the VREF code that training chose and the worst offset left at that code. "
            f"Each slicer's offset is moved by the code's distance from code {offset.REFERENCE_CODE} in VREF "
            "steps, and the worse slicer of the worst sample is given. The offsets and the step are those of "
            "the offset bench at tt at every corner, because it runs at tt alone.",
            table(["Corner", "Channel", "Trained VREF code", "Bit 0's VREF window", "Offset left at that code"],
                  rows),
            f"Source: bench offset of this run, {self.source('offset')}, with mismatch, "
            f"{len(OFFSET_SAMPLES)} samples at tt. The codes and windows are from bench lane of this run, "
            "rd_train on the model of the block runs.",
        )

    def margin(self):
        run = self.run
        rows = []
        for corner in CORNERS:
            rows.append([
                corner,
                f"{run.number('lane', corner, 'margin_ui'):.2f} UI",
                f"{run.number('lane', corner, 'margin_width_ps'):.0f} ps",
                f"{run.whole('lane', corner, 'margin_boost')}, {run.whole('lane', corner, 'margin_vref')}",
                f"{run.number('lane', corner, 'jitter_rms_ps'):g} ps, "
                f"{run.number('lane', corner, 'noise_rms_mv'):g} mV",
                f"{run.number('lane', corner, 'model_best_eye_mv'):.0f} mV, "
                f"{run.number('lane', corner, 'model_best_eye_ui'):.3f} UI",
            ])
        self.add(
            "### Timing margin at an estimated 1e-12",
            "The statistical model superposes the read path's pulse responses from the corner's block runs and "
            "adds Gaussian jitter on the sampling instant and Gaussian noise at the slicer input. The margin is "
            "the bathtub's opening at an estimated error rate of 1e-12 on the long channel, less half the "
            "largest DQS step and the worst clock spacing error. Every error rate from the model is an estimate "
            "with the jitter and noise that it assumes, never a measured rate.",
            table(["Corner", "Margin", "Opening at 1e-12", "Codes (boost, VREF)", "Jitter and noise, rms",
                   "Model PRBS7 eye, best codes"], rows),
            f"Source: bench lane of this run, the model on the block runs that the bench makes at each corner "
            f"before training ({self.source('lane')}), one PRBS7 period by superposition.",
        )
        if self.plots is not None:
            self.add(self.plot_link("bathtub_ss_hot.png", "Bathtub at ss_hot, long channel, model estimate"),
                     f"The bathtub at {PLOT_CORNER} is drawn from the lane bench's block-run file of this run "
                     "(blocks.json in its run folder), at the boost code that the bench chose.")

    def dqs(self):
        run = self.run
        rows = []
        for corner in CORNERS:
            rows.append([
                corner,
                f"{run.number('dqs', corner, 'step_max_ps'):.1f} ps",
                f"{run.number('dqs', corner, 'range_ps'):.0f} ps",
                run.whole("dqs", corner, "nonmonotonic_steps"),
                f"{run.number('dqs', corner, 'spacing_min_ps'):.1f} to "
                f"{run.number('dqs', corner, 'spacing_max_ps'):.1f} ps",
            ])
        self.add(
            "### DQS delay",
            "One code-stepping transient drives the DQS pads from the DRAM model through the long channel into "
            "dqs_rx, dqs_dly and the byte's clock load, over all 128 codes.",
            table(["Corner", "Largest step", "Range", "Non-monotonic steps", "clk_o after clk_e"], rows),
            f"Source: bench dqs of this run, {self.source('dqs')}.",
        )

    # WRITE PATH, ENERGY, ZQ

    def write(self):
        run = self.run
        rows = []
        for corner in CORNERS:
            rows.append([
                corner,
                f"{run.number('write', corner, 'eye_mv'):.0f} mV",
                f"{run.number('write', corner, 'eye_ui'):.3f} UI",
                f"{run.whole('write', corner, 'errors')} of {run.whole('write', corner, 'bits')}",
                f"{run.number('write', corner, 'gbps'):.4f} Gb/s",
            ])
        simulated = sorted({run.whole("write", corner, "simulated_bits") for corner in CORNERS})
        self.add(
            "## Write path",
            "The write bench drives PRBS7 words through ser8, predrv and the legs on the ZQ codes, through the "
            "long channel into the DRAM model's 60 Ω termination. The bench leaves the receiver off the pad, "
            "with 30 fF in place of the eq input behind the ESD. The eye and energy below hold for that "
            "orientation and load only. The bits are decided at the DRAM pad at the centre of its settled "
            "levels.",
            table(["Corner", "Eye height at the DRAM pad", "Eye width", "Bit errors of bits compared", "Rate"],
                  rows),
            f"Source: bench write of this run, {self.source('write')}, "
            f"{' or '.join(str(value) for value in simulated)} bits simulated.",
        )

    def energy(self):
        run = self.run
        read_rows = [[corner, f"{run.number('lane', corner, 'energy_pj'):.2f} pJ/bit",
                      f"{run.number('lane', corner, 'energy_byte_pj'):.2f} pJ/bit"] for corner in CORNERS]
        write_run = self.write_run or run
        write_corners = [corner for corner in CORNERS if self.write_run is None
                         or write_run.log_path("write", corner).is_file()]
        if not write_corners:
            raise DatasheetError(f"{write_run.folder} holds no write bench log")
        write_rows = [[corner, f"{write_run.number('write', corner, 'energy_pj'):.2f} pJ/bit",
                       f"{write_run.whole('write', corner, 'bits')} of "
                       f"{write_run.whole('write', corner, 'simulated_bits')}"] for corner in write_corners]
        if self.write_run is None:
            write_note = f"Source: bench write of this run, {self.source('write')}."
        else:
            write_note = (f"Source: bench write of the run in {shown(write_run.folder)} (commit {write_run.commit}), "
                          f"{self.source('write')}. The write bench of the main run printed no energy.")
        self.add(
            "## Energy",
            "Read energy is counted for each DQ bit on the long channel. energy_pj charges the bit's receiver "
            "(eq, slicers and deser8), its VREF ladder and the whole DQS path (dqs_rx, delay line and clock "
            "drivers, with the byte's clock load) to that bit. The byte's figure shares the strobe path among "
            "the eight DQ bits. The termination current on VDDQ is left out of both.",
            table(["Corner", "Read energy, strobe path charged to the bit", "Read energy, byte"], read_rows),
            f"Source: bench lane of this run, {self.source('lane')}, the mean supply power over the compared bits.",
            "Write energy is the mean power that VDD delivers to ser8 and predrv and VDDQ to the twelve legs and "
            "the pad's ESD, over the whole UIs of the compared window, divided by the bit rate, with the DRAM "
            "model at port a of the channel (its board end) and 30 fF in place of the receiver. The DRAM's "
            "termination and the bench's word-clock load sit on rails of their own and are left out.",
            table(["Corner", "Write energy", "Bits compared of simulated"], write_rows),
            write_note,
        )

    def zq(self):
        run = self.run
        rows = []
        for corner in CORNERS:
            ron = run.values("zq", corner, "ron_pd_ohm", 2)
            rtt = run.values("zq", corner, "rtt_ohm", 2)
            rows.append([corner, run.whole("zq", corner, "pu_code"), run.whole("zq", corner, "pd_code"),
                         f"{ron[0]:.2f}, {ron[1]:.2f} Ω", f"{rtt[0]:.2f}, {rtt[1]:.2f} Ω"])
        self.add(
            "## ZQ calibration",
            "zq_cal runs in Icarus and closes its loop on transistor tables of the replica legs against the "
            "240 Ω board resistor and zq_ref, with the slicer cell as comparator. The driver's six pull-down "
            "legs and the termination's four pull-up legs are then measured at the codes it found, with the "
            "pad at 0.5 and 0.8 VDDQ.",
            table(["Corner", "Pull-up code", "Pull-down code", "Driver pull-down Ron", "Termination RTT"], rows),
            f"Source: bench zq of this run, {self.source('zq')}.",
        )

    # LOGIC

    def logic(self):
        run = self.run
        self.add(
            "## Logic",
            table(["Figure", "Value"], [
                ["failed cases", run.whole("rtl", "tt", "failures")],
                ["cases run", run.whole("rtl", "tt", "cases")],
                ["outputs unknown after reset", run.whole("rtl", "tt", "reset_unknown_outputs")],
            ]),
            "Source: bench rtl of this run, cocotb in Icarus around the model of block runs made from the read path's "
            "equations (no transistor run), and the Icarus reset test.",
        )
        path = run.log_path("flow", "tt")
        if not path.is_file():
            self.add("The logic's OpenROAD flow was not run in this build. doc/attempts/flow_timing.md gives its "
                     "runs by hand and why it is not yet a signoff bench.")
            return
        values = {name: run.number("flow", "tt", name) for name in FLOW_FIGURES}
        self.add(
            "The logic goes through the kit's stock OpenROAD flow on sky130hd (flow/run.sh), from synthesis to "
            "the routed and filled layout, timed at the kit's slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, "
            "-40 °C) Liberty with a 5 % derate, a 125 MHz core clock, the 250 MHz write byte clock and the "
            "eight 250 MHz read FIFO clocks. The flow's own make lvs is left out, because it fails as installed.",
            table(["Figure", "Value"], [
                ["routing and DRC violations", f"{values['route_violations']:.0f}"],
                ["setup slack, slow corner", f"{values['setup_slack_slow_ns']:.3f} ns"],
                ["hold slack, slow corner", f"{values['hold_slack_slow_ns']:.3f} ns"],
                ["setup slack, fast corner", f"{values['setup_slack_fast_ns']:.3f} ns"],
                ["hold slack, fast corner", f"{values['hold_slack_fast_ns']:.3f} ns"],
                ["core area", f"{values['core_area_um2']:.0f} µm²"],
                ["cells", f"{values['cells']:.0f}"],
            ]),
            "Source: bench flow of this run, the flow's own reports after routing and extraction.",
        )

    # AREA

    def area(self):
        drawn = self.run.figure("eq", "eq.area_um2")
        cells = area.netlist_cells()
        eq = area.cell_area(cells, "eq")
        factor = drawn / eq.total
        parts = [
            ("DQ slice without the eq", area.cell_area(cells, "dq_slice").add(eq, -1)),
            ("DQS slice", area.cell_area(cells, "dqs_slice")),
            ("ZQ calibration (2 pu_leg, pd_leg, 2 zq_ref, slicer)",
             sum_areas(area.cell_area(cells, name) for name, count in ZQ_PARTS for _ in range(count))),
        ]
        rows = [["eq (drawn)", f"{eq.total:.0f}", f"{drawn:.0f}", "extracted layout (LVS check of the eq's sign-off)"]]
        total = drawn
        for name, part in parts:
            rows.append([name, f"{part.total:.0f}", f"{part.total * factor:.0f}", "estimate"])
            total += part.total * factor
        rows.append(["slice in all", "", f"{total:.0f}", "estimate, the drawn eq included"])
        self.add(
            "## Area",
            "The equaliser is the one drawn block, and its area is that of its extracted layout. The rest of the "
            "slice is not drawn, so its area is an estimate. We sum the device areas of its schematic netlists "
            "(gate W·L and drain and source areas of every MOS device, body width times length of every poly "
            "resistor, plate area of every MIM capacitor and junction area of every diode, each times its "
            "multiplier) and multiply the sum by the ratio of the drawn eq's area to the same sum over the eq's "
            f"own netlist, {factor:.2f} in this run. The eq is mostly MIM and poly, so blocks of dense logic "
            "(ser8, deser8, dqs_dly) may pack differently.",
            table(["Block", "Device area (µm²)", "Area (µm²)", "Source"], rows),
        )

    # SIGN-OFF ROWS

    def rows(self):
        rows = [[row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], row["Status"]]
                for row in self.run.table()]
        self.add(
            "## Rows of the specification",
            "Signoff's own table of this run, with the worst value of each row over the corners where it is "
            "judged. Stretch rows gate nothing. Signoff adds 'on the schematic' to the status of a row whose "
            "bench simulates some of its blocks from their schematic netlists. For a row without a limit the "
            "Worst column holds the value at the first corner or sample, and the tables above give the range.",
            table(["Row", "Limit", "Worst", "Unit", "Where", "Status"], rows),
        )

    def text(self, folder_name):
        first = (f"Generated by dqslice/datasheet.py from the sign-off run in {folder_name} "
                 f"(commit {self.run.commit}). Do not edit by hand.")
        self.lines = [first, ""]
        self.introduction()
        self.ports()
        self.registers()
        self.channels()
        self.eyes()
        self.codes()
        self.equaliser()
        self.jitter()
        self.offset()
        self.margin()
        self.dqs()
        self.write()
        self.energy()
        self.zq()
        self.logic()
        self.area()
        self.rows()
        return "\n".join(self.lines).rstrip() + "\n"


def sample_number(sample):
    return sample.rsplit("_", 1)[1]


def vref_edge_text(heights):
    """Where training found no VREF edge, from bit 0's VREF window by corner and channel."""
    whole = {}
    for (corner, channel), height in heights.items():
        if height >= offset.VREF_CODES:
            whole.setdefault(corner, []).append(channel)
    if sum(map(len, whole.values())) == len(heights):
        return ("Training finds no VREF edge on these channels. At every corner and on both channels bit 0 "
                f"reads correctly at all {offset.VREF_CODES} VREF codes at its trained delay, so rd_train "
                "centres VREF on a window that spans the whole DAC, and the slicers' offsets do not set the "
                "code it returns.")
    if not whole:
        return "Training finds a VREF edge of bit 0 at every corner and on both channels."
    places = [f"{corner} on both channels" if len(channels) == 2 else f"{corner} on the {channels[0]} channel"
              for corner, channels in whole.items()]
    places = places[0] if len(places) == 1 else ", ".join(places[:-1]) + " and " + places[-1]
    return (f"Training finds no VREF edge at {places}, where bit 0 reads correctly at all {offset.VREF_CODES} "
            "VREF codes at its trained delay, so the slicers' offsets do not set the code there.")


VERDICTS = {"PASS": "every check passed", "OPEN": "all that failed is on the pending list",
            "FAIL": "a check failed that is not on the pending list", "PARTIAL": "some checks were left out"}


def verdict_text(verdict):
    meaning = VERDICTS.get(verdict)
    return f"{verdict} ({meaning})" if meaning else verdict


def shown(folder):
    """A folder inside the project by its relative path, any other in full."""
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def sum_areas(parts):
    total = area.Area()
    for part in parts:
        total.add(part)
    return total


# PLOTS

def load_lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bathtub_plot(blocks_path, printed, path, title):
    """The long channel's bathtub from a block-run file, held against the margin and boost its bench printed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from . import model

    found = model.load(blocks_path)
    codes = model.best_codes(found, "long")
    tub = model.bathtub(found, "long", codes.boost)
    if printed is not None:
        margin_ui, boost = printed
        if abs(tub.margin_ui - margin_ui) > 1e-4 or codes.boost != boost:
            raise DatasheetError(f"{blocks_path} gives a margin of {tub.margin_ui:.6g} UI at boost {codes.boost} "
                                 f"where its bench printed {margin_ui:.6g} UI at boost {boost}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(tub.phase / found.ui, tub.log10_ber, color="tab:blue", linewidth=1.2)
    axes.axhline(math.log10(tub.target), color="tab:red", linewidth=0.8)
    axes.set_xlim(-0.75, 0.75)
    axes.set_ylim(-16, 0)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("estimated log10 bit-error rate")
    axes.set_title(f"{title}, boost {codes.boost}, VREF {tub.vref_code}\n"
                   f"margin {tub.margin_ui:.2f} UI at 1e-12, {tub.jitter_rms * 1e12:g} ps rms jitter, "
                   f"{tub.noise_rms * 1e3:g} mV rms noise", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return tub


def eye_plot(run, corner, channel, path):
    """The lane's eye at the slicer input, measured again from the run's waveforms and drawn by the lane bench."""
    from . import blocks
    from .channel import netlist_delay
    from .spice import read_wrdata

    lane = load_lane_bench()
    prefix = "" if channel == "long" else "short_"
    folder = run.log_path("lane", corner).parent
    data = read_wrdata(folder / channel / "lane.dat", lane.COLUMNS)
    preroll = run.whole("lane", corner, "preroll_bits")
    lead = lane.lead_bits(netlist_delay(blocks.channel_netlist(channel)[0]))
    bits = lane.sequence(preroll, lead)
    if channel == "long" and len(bits) != run.whole("lane", corner, "simulated_bits"):
        raise DatasheetError(f"the lane's stream is {len(bits)} bits where the run simulated "
                             f"{run.whole('lane', corner, 'simulated_bits')}")
    vdd, vddq = lane.corner_supplies(corner)
    measured = lane.measure_lane(data, bits, lane.START, preroll, vdd, vddq, lead)
    printed = run.number("lane", corner, prefix + "eye_mv")
    if abs(measured.eye.height * 1e3 - printed) > 0.01 + 1e-5 * abs(printed):
        raise DatasheetError(f"{folder / channel / 'lane.dat'} gives an eye of {measured.eye.height * 1e3:.6g} mV "
                             f"where the bench printed {printed:.6g}")
    lane.plot_eye(data, measured.eye, path, f"{channel}, {corner}, extracted eq, {measured.comparison.bits} bits")
    import matplotlib.pyplot as plt
    plt.close("all")
    return measured


def make_plots(run, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks_path = run.log_path("lane", PLOT_CORNER).parent / "blocks.json"
    if not blocks_path.is_file():
        raise DatasheetError(f"{blocks_path} is missing")
    printed = (run.number("lane", PLOT_CORNER, "margin_ui"), run.whole("lane", PLOT_CORNER, "margin_boost"))
    bathtub_plot(blocks_path, printed, folder / "bathtub_ss_hot.png",
                 f"Long channel, {PLOT_CORNER}, model estimate, run {run.commit}")
    eye_plot(run, PLOT_CORNER, "long", folder / "read_eye_ss_hot.png")
    eye_plot(run, PLOT_CORNER, "short", folder / "read_eye_short_ss_hot.png")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dqslice.datasheet")
    parser.add_argument("--build", default="build/signoff", help="build folder of a signoff run")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--no-plots", action="store_true", help="write the text alone")
    parser.add_argument("--commit", help="commit of the run, by default that of the build folder's clone")
    parser.add_argument("--write-energy", metavar="BUILD",
                        help="build folder of another run whose write bench printed energy_pj, "
                        "or the folder that signoff sim left")
    parser.add_argument("--write-commit", help="commit of that run, by default that of its folder's clone")
    args = parser.parse_args(argv)

    try:
        build = Path(args.build).resolve()
        run = Run(build, args.commit or commit_of(build))
        write_run = None
        if args.write_energy:
            folder = Path(args.write_energy).resolve()
            write_run = Run(folder, args.write_commit or commit_of(folder))
        out = Path(args.out)
        sheet = Sheet(run, write_run, None if args.no_plots else args.plots, out)
        text = sheet.text(shown(build))
        if not args.no_plots:
            make_plots(run, args.plots)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (DatasheetError, area.AreaError, ModelError, MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
