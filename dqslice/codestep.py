"""Added delay of every dqs_dly code from eight code windows of one transient.

Unit k of dqs_dly is on when the code is k or more, and the four units on each node of a line are
k, k + 32, k + 64 and k + 96, so at codes 32, 64, 96 and 127 every node carries 1, 2, 3 and 4 units
(the dummy slot never turns on). At codes 8, 16 and 24 some nodes carry one unit and their neighbours
none. One transient with windows at those codes and at 0, probed at every node of both lines, gives
each stage's delay s_n in each window.

A stage's delay moves with the units on its own node (its load) and on the node that drives it (its
input edge). With A_n(k) the stage's added delay when both carry k units (the windows at 32k), the
stage is taken as

    s_n(c) - s_n(0) = r_n A_n(m_n(c)) + (1 - r_n) A_n(m_{n-1}(c))

where m(c) counts a node's units at code c and the split r_n is fitted by least squares to the windows
at 8, 16 and 24, where the two counts differ. A stage whose own node has no units has r_n = 0, one
whose driving node has none has r_n = 1, and one with neither does not move. The added delay of a code
is the sum over the stages of the line that drives the clock.
"""
import math
import re
from pathlib import Path

import numpy as np

from . import clockload, dqs, spice
from .measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "circuits" / "dqs_dly.sp"
WINDOW_CODES = (0, 8, 16, 24, 32, 64, 96, 127)
FULL_CODES = {32: 1, 64: 2, 96: 3, 127: 4}   # window code: units on every node
SPLIT_CODES = (8, 16, 24)
CODES = 128
PAIRS = 16
FLIP_AFTER = 7                   # the flip inverter follows pair 7
LONGEST_STAGE = 0.4e-9           # a stage slower than this has lost its edge

# Where each line ends up with swap low: the true line drives clk_e, the complement line clk_o.
OUTPUT_GATES = {"t": ("picket", "muxe", "drivee", "clk_e"),
                "c": ("pickoc", "muxo", "driveo", "clk_o")}
CLOCK_OF_LINE = {"t": "clk_e", "c": "clk_o"}


def pair_units(text=None):
    """{(line, pair): (inner units, outer units, input node, output node)} from the cell's text.

    A slot on enb<k> is unit k, a slot on rowb<r> is unit 8r, and a slot tied to vdd never turns on.
    """
    text = CELL.read_text() if text is None else text
    found = {}
    for line in text.splitlines():
        fields = line.split()
        match = re.fullmatch(r"xpair([tc])(\d+)", fields[0]) if fields else None
        if not match:
            continue
        if len(fields) != 14 or fields[-1] != "dqs_dly_pair":
            raise MeasureError(f"pair line not understood: {line.strip()}")
        units = []
        for slot in fields[3:11]:
            if slot == "vdd":
                units.append(None)
            elif re.fullmatch(r"enb\d+", slot):
                units.append(int(slot[3:]))
            elif re.fullmatch(r"rowb\d+", slot):
                units.append(8 * int(slot[4:]))
            else:
                raise MeasureError(f"slot {slot} of {fields[0]} is not a unit line")
        on = [[unit for unit in units[:4] if unit is not None], [unit for unit in units[4:] if unit is not None]]
        found[(match.group(1), int(match.group(2)))] = (on[0], on[1], fields[1], fields[2])
    for line in "tc":
        for pair in range(PAIRS):
            if (line, pair) not in found:
                raise MeasureError(f"pair {pair} of line {line} is missing from the cell")
    return found


def line_stages(line, text=None):
    """Nodes from the line input to its clock output, each with the units on it ([] for none).

    Node names are inside the dqs_dly instance, except the clock output, which is its port.
    """
    pairs = pair_units(text)
    stages = [(f"buffered{line}", []), (f"start{line}", [])]
    for pair in range(PAIRS):
        inner, outer, node_in, node_out = pairs[(line, pair)]
        if node_in != stages[-1][0]:
            raise MeasureError(f"pair {pair} of line {line} starts at {node_in}, not {stages[-1][0]}")
        stages += [(f"xpair{line}{pair}.inner", inner), (node_out, outer)]
        if pair == FLIP_AFTER:
            stages.append((f"flip{line}1", []))
    stages.append((f"delay{line}", []))
    stages += [(gate, []) for gate in OUTPUT_GATES[line]]
    return stages


def counts(units, code):
    return sum(1 for unit in units if unit <= code)


def stage_counts(stages, code):
    """(own, driving) unit counts of each stage at a code; None where that node has no units."""
    found = []
    for index, (_, units) in enumerate(stages):
        own = counts(units, code) if units else None
        before = stages[index - 1][1] if index else []
        found.append((own, counts(before, code) if before else None))
    return found


def trace(time, waves, names, starts, vdd):
    """Stage delays of edges from node to node, one row an edge launched at each of starts.

    Each node's crossing is its first after the node before it; the crossings of every node are
    found once for all the edges.
    """
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"no wave for {', '.join(missing)}")
    found = {name: crossings(time, waves[name], vdd / 2) for name in names}
    rows = []
    for start in starts:
        times = [start]
        for name in names:
            later = found[name][found[name] > times[-1]]
            if later.size == 0:
                raise MeasureError(f"no edge at {name} after {times[-1]:.4g} s")
            if later[0] - times[-1] > LONGEST_STAGE:
                raise MeasureError(f"the edge takes {(later[0] - times[-1]) * 1e12:.0f} ps to reach {name}")
            times.append(float(later[0]))
        rows.append(np.diff(times))
    return np.asarray(rows)


def fit(stage_delays, stages, window_codes=WINDOW_CODES):
    """Per stage, the added delay at each full count and the split r, from the window stage delays.

    Returns (added, split): added[n][k] for k = 0..4 (k = 0 is 0; a count no window reaches is NaN)
    and split[n].
    """
    stage_delays = np.asarray(stage_delays, dtype=float)
    if stage_delays.ndim != 2 or stage_delays.shape != (len(window_codes), len(stages)):
        raise MeasureError(f"stage delays of shape {stage_delays.shape}, "
                           f"({len(window_codes)}, {len(stages)}) needed")
    if not np.all(np.isfinite(stage_delays)):
        raise MeasureError("a stage delay is not finite")
    if window_codes[0] != 0 or any(code not in window_codes for code in (*FULL_CODES, *SPLIT_CODES)):
        raise MeasureError(f"the windows {window_codes} lack code 0, a full count or a split window")
    change = stage_delays - stage_delays[0]
    at = {code: stage_counts(stages, code) for code in window_codes}
    added = np.full((len(stages), 5), np.nan)
    added[:, 0] = 0.0
    for code in FULL_CODES:
        window = window_codes.index(code)
        for stage, (own, driving) in enumerate(at[code]):
            if own is not None and driving is not None and own != driving:
                continue                    # next to the dummy slot; solved below
            count = own if own is not None else driving
            if count is not None:
                added[stage, count] = change[window, stage]
    split = np.zeros(len(stages))
    for stage, (own, driving) in enumerate(at[0]):
        if own is None:
            continue
        if driving is None:
            split[stage] = 1.0
            continue
        x, y = [], []
        for code in SPLIT_CODES:
            own_count, driving_count = at[code][stage]
            a, b = added[stage, own_count], added[stage, driving_count]
            x.append(a - b)
            y.append(change[window_codes.index(code), stage] - b)
        x, y = np.asarray(x), np.asarray(y)
        if not np.any(np.abs(x) > 0):
            raise MeasureError(f"no split window separates the two counts of stage {stage}")
        split[stage] = float(np.dot(x, y) / np.dot(x, x))
    # Beside the dummy slot a full window holds two counts, one of them new: solve for it.
    for code in FULL_CODES:
        window = window_codes.index(code)
        for stage, (own, driving) in enumerate(at[code]):
            if own is None or driving is None or own == driving:
                continue
            r = split[stage]
            if np.isnan(added[stage, own]) and not np.isnan(added[stage, driving]) and r != 0:
                added[stage, own] = (change[window, stage] - (1 - r) * added[stage, driving]) / r
            elif np.isnan(added[stage, driving]) and not np.isnan(added[stage, own]) and r != 1:
                added[stage, driving] = (change[window, stage] - r * added[stage, own]) / (1 - r)
    return added, split


def predict(added, split, stages, codes=range(CODES)):
    """Added delay of each code over code 0 from the fitted stages."""
    result = []
    for code in codes:
        total = 0.0
        for stage, (own, driving) in enumerate(stage_counts(stages, code)):
            if own is None and driving is None:
                continue
            part_own = added[stage, own] if own is not None else 0.0
            part_driving = added[stage, driving] if driving is not None else 0.0
            value = split[stage] * part_own + (1.0 - split[stage]) * part_driving
            if not np.isfinite(value):
                raise MeasureError(f"code {code} puts a count on stage {stage} that no window holds")
            total += value
        result.append(total)
    return np.asarray(result)


def code_delays(time, waves, launches, vdd, deadlines, text=None):
    """Added clk_e and clk_o rise delay of every code over code 0.

    launches[line] holds, for each of WINDOW_CODES, the time of the line input's launching rise (clk
    for the true line, clkb for the complement) in that window; waves holds every node of line_stages
    under its name inside the instance, and the clock outputs under their own. Each window's edge must
    reach its clock before that window's deadline, the next code change.
    """
    if len(deadlines) != len(WINDOW_CODES):
        raise MeasureError(f"{len(deadlines)} deadlines for {len(WINDOW_CODES)} windows")
    t = np.asarray(time, dtype=float)
    delays = {}
    for line in "tc":
        stages = line_stages(line, text)
        names = [name for name, _ in stages]
        if len(launches[line]) != len(WINDOW_CODES):
            raise MeasureError(f"{len(launches[line])} launches on line {line}, {len(WINDOW_CODES)} needed")
        window_delays = trace(t, waves, names, launches[line], vdd)
        clock = np.asarray(waves[CLOCK_OF_LINE[line]], dtype=float)
        for start, stage, deadline in zip(launches[line], window_delays, deadlines):
            end = start + stage.sum()
            if end > deadline:
                raise MeasureError(f"{CLOCK_OF_LINE[line]} rises {(end - deadline) * 1e12:.0f} ps after the next code change")
            if np.interp(end + 50e-12, t, clock) < vdd / 2:
                raise MeasureError(f"{CLOCK_OF_LINE[line]} falls where it should rise after {start:.4g} s")
        added, split = fit(window_delays, stages)
        delays[CLOCK_OF_LINE[line]] = predict(added, split, stages)
    return delays


def probe_names(instance="xdqs.xdly", text=None):
    """{name inside the instance: name at the deck's top level} of every node to save, both lines.

    The clock outputs are ports and keep their own names.
    """
    names = {}
    for line in "tc":
        for name, _ in line_stages(line, text):
            names[name] = name if name == CLOCK_OF_LINE[line] else f"{instance}.{name}"
    return names


# RUN

PERIOD = 1e-9
PREROLL = 4e-9                   # first line-input rise to the launch measured at code 0
LEAD = 1.25e-9                   # code change to the launch of the measured edge at the line input

# Without a channel the clocks settle within 0.3 ps by the fourth rise, so a 4 ns preroll gives the
# table of the bench's 21 ns one. A lead of 0.75 ns moved codes 36 to 60 by up to 4.4 ps at tt: the
# thermometer is still settling when the edge passes.
MARGIN = 0.1e-9
LOAD_BITS = 8                    # no real DQ receiver here, so the whole byte is load


def window_length(code, bound, lead=LEAD):
    """Whole periods from a code change until the complement line's measured edge has reached its clock.

    The true line launches lead after the change and the complement line half a period later;
    bound is the line's delay at code 0 and its growth per code.
    """
    first, per_code = bound
    span = lead + PERIOD / 2 + first + per_code * code + MARGIN
    return math.ceil(span / PERIOD - 1e-9) * PERIOD


def change_times(bound, arrival, preroll=PREROLL, lead=LEAD, codes=WINDOW_CODES):
    """Code change times, each lead ahead of a clk rise at the line input, and the end of the run.

    The clk rises at the line input come at arrival and every period after it.
    """
    times = [arrival + preroll - lead]
    for code in codes:
        times.append(times[-1] + window_length(code, bound, lead))
    return times


def measure(setup, folder, pu_trim, preroll=PREROLL, lead=LEAD):
    """Added clk_e and clk_o delay of every code, and the CPU seconds of the run.

    The deck is the dqs bench's code-stepping deck (dqs.deck) without a channel, at WINDOW_CODES on
    this file's own schedule, with every node of both lines saved.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vddq = dqs.supplies(setup.corner)
    cell = Path(setup.netlist).read_text()
    probes = probe_names(text=cell)
    load = folder / "clock_load.spice"
    load.write_text(f"* written by dqslice/clockload.py from {Path(setup.netlist).name}\n"
                    + clockload.subcircuit(setup.netlist, LOAD_BITS))
    # No idle window follows a jump: at tt the windows at 32, 64, 96 and 127 came within 1.2 ps of
    # the same codes reached one step at a time.
    plan = [(code, 0, "probe") for code in WINDOW_CODES]
    bound = dqs.LINE_BOUND.get(setup.corner, dqs.LINE_BOUND["ss_hot"])
    changes = change_times(bound, dqs.START + dqs.RECEIVER_DELAY, preroll, lead)
    settle = lead - PERIOD / 4
    deck = folder / "dqs.sp"
    deck.write_text(dqs.deck(setup.header, setup.netlist, load, vdd, vddq, plan, changes, None, pu_trim,
                               list(probes.values())))
    _, cpu = spice.run_with_cpu(deck, folder)
    columns = dqs.columns_with(list(probes.values()))
    data = spice.read_wrdata(folder / "sweep.dat", columns)
    names = ("time", "dqs_p", "dqs_n", "clk", "clkb", "clk_e", "clk_o", "supply") + tuple(probes.values())
    waves = {name: np.asarray(data[column], dtype=float) for name, column in zip(names, columns)}

    time = waves["time"]
    edges = {name: crossings(time, waves[name], vdd / 2, "rise") for name in ("clk", "clkb")}
    launches = {"t": [], "c": []}
    for index, code in enumerate(WINDOW_CODES):
        rises = edges["clk"][edges["clk"] > changes[index] + settle]
        if rises.size == 0:
            raise MeasureError(f"no line input rise in the window of code {code}")
        complement = edges["clkb"][edges["clkb"] > rises[0]]
        if complement.size == 0:
            raise MeasureError(f"no complement line input rise in the window of code {code}")
        launches["t"].append(float(rises[0]))
        launches["c"].append(float(complement[0]))
    named = {inner: waves[outer] for inner, outer in probes.items()}
    delays = code_delays(time, named, launches, vdd, changes[1:], cell)
    for name, values in delays.items():
        if values.size != CODES or abs(values[0]) > 1e-15:
            raise MeasureError(f"the code-stepping run gave no usable {name} delays")
    return delays, cpu
