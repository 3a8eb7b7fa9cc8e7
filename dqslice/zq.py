"""ZQ calibration's transistor runs at one corner: tables of the compared nodes, the comparator's
threshold, and the codes checked on transistor legs. The loop itself, zq_cal in Icarus around
these tables, runs from tb/zq_cal.py."""
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from .measure import MeasureError, crossings, sample
from .registers import CODE_OHM

LEAVES = ["esd", "pu_leg", "pd_leg", "zq_ref", "slicer", "deser8"]

CODES = 64
CODE_BITS = 6
RESISTOR_OHM = 240
PAD_POINTS = (0.5, 0.8)      # pad voltage as a share of VDDQ
RTT_LEGS = 4
RON_LEGS = 6
NODE_OHM = 120               # the compared node's source: a 240 ohm leg against 240 ohm

# COMPARATOR CLOCK AND RAMP
CLOCK_PERIOD = 1e-9
CLOCK_START = 2e-9           # first rise at the clock source
CLOCK_EDGE = 30e-12
CODE_EDGE = 100e-12          # register output, 0 to 100 %
DECIDE_AT = 0.8              # share of a period after the rise at which a decision is read
RAMP = 0.03                  # input from -RAMP to +RAMP about zq_ref's level
RAMP_CYCLES = 61             # 1 mV a cycle
HOLD_CYCLES = 8              # cycles a code is held in the flip run, about 4 time constants of the compared node
VOTE_CYCLES = 3              # last cycles of a hold that vote
FLIP_REACH = 2               # codes either side of the loop's code in the flip run
STEP = 20e-12

PATHS = ("pin", "rep")       # compared nodes: the ZQ pin behind its ESD cell, and the replica node


class CalibrationError(RuntimeError):
    pass


@dataclass
class Check:
    ron_pd_ohm: list             # at each of PAD_POINTS
    rtt_ohm: list
    pu_flip_codes: int           # flip's code less the loop's code; FLIP_REACH + 1 beyond the run
    pd_flip_codes: int
    pu_decisions: dict           # code -> comparator says above
    pd_decisions: dict

    @property
    def flip_codes(self):
        return max(abs(self.pu_flip_codes), abs(self.pd_flip_codes))


@dataclass
class Calibration:
    corner: str
    resistor_ohm: float
    vdd: float
    vddq: float
    threshold_v: float           # comparator's flip point at the ZQ pin
    replica_threshold_v: float   # and at the replica node
    half_v: float                # zq_ref output
    half_kick_v: dict            # move of half's mean over the comparator's first cycle, by path
    pin_table: np.ndarray        # ZQ pin voltage at each pull-up code
    replica_table: np.ndarray    # replica node at each pull-down code, pull-up at pu_code
    pu_code: int
    pd_code: int
    fail: bool
    finished: bool
    cycles: int
    cpu_s: float                 # ngspice runs and the Icarus process, each measured alone
    cpu_parts: dict = field(default_factory=dict)
    check: Check = None

    @property
    def threshold_mv(self):
        return 1e3 * (self.threshold_v - self.vddq / 2)

    @property
    def replica_threshold_mv(self):
        return 1e3 * (self.replica_threshold_v - self.vddq / 2)

    @property
    def pu_spare_codes(self):
        return spare_codes(self.pu_code)

    @property
    def pd_spare_codes(self):
        return spare_codes(self.pd_code)


# TABLES AND PICKS

def header_supplies(header):
    """vdd and vddq from the .param lines of a corner header."""
    values = {}
    for line in Path(header).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
            values[name.lower()] = value
    try:
        vdd = float(values["vdd"])
        vddq = float(values.get("vddq", vdd))
    except (KeyError, ValueError):
        raise CalibrationError(f"{header} sets no numeric vdd") from None
    if not 1.0 < vdd < 2.5 or not 1.0 < vddq < 2.5:
        raise CalibrationError(f"{header} sets vdd {vdd} and vddq {vddq}")
    return vdd, vddq


def code_bits(code):
    if not 0 <= int(code) < CODES or int(code) != code:
        raise ValueError(f"trim code {code} lies outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(CODE_BITS)]


def read_table(text, label, count=CODES):
    """Values that a code loop echoed as 'label code value', one for each code."""
    table = np.full(count, np.nan)
    for code, value in re.findall(rf"^{re.escape(label)}\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE):
        try:
            index, number = float(code), float(value)
        except ValueError:
            raise MeasureError(f"{label}: '{code} {value}' is not a code and a number") from None
        if index != round(index) or not 0 <= index < count:
            raise MeasureError(f"{label}: code {code} outside 0 to {count - 1}")
        if not np.isnan(table[int(index)]):
            raise MeasureError(f"{label}: code {int(index)} appears twice")
        if not np.isfinite(number):
            raise MeasureError(f"{label}: code {int(index)} holds {value}")
        table[int(index)] = number
    missing = np.flatnonzero(np.isnan(table))
    if missing.size:
        raise MeasureError(f"{label}: no value for code {missing[0]} ({missing.size} missing)")
    return table


def pick_pull_up(table, threshold):
    """First code above the threshold, as zq_cal stops, or None where zq_cal fails."""
    above = np.asarray(table) > threshold
    if above.size != CODES or above[0] or not above.any():
        return None
    return int(np.argmax(above))


def pick_pull_down(table, threshold):
    """First code at or below the threshold, or None where zq_cal fails."""
    below = ~(np.asarray(table) > threshold)
    if below.size != CODES or below[0] or not below.any():
        return None
    return int(np.argmax(below))


def spare_codes(code):
    return min(int(code), CODES - 1 - int(code))


def leg_ohm(pad, current, vddq, to_supply):
    """Resistance that a pad source sees: to vss (drawing current from it) or to VDDQ (feeding it)."""
    pad, current = float(pad), float(current)
    if not np.isfinite(current) or current == 0:
        raise MeasureError(f"pad current {current} at {pad:.4g} V")
    if to_supply:
        if current < 0:
            raise MeasureError(f"a leg to VDDQ draws {current:.4g} A from the pad source")
        return (vddq - pad) / current
    if current > 0:
        raise MeasureError(f"a leg to vss feeds {current:.4g} A into the pad source")
    return pad / -current


# DECISIONS

def decisions_at(t, clock, positive, negative, vdd, count):
    """Comparator input instants (clock rises at its pin) and decisions of the first count cycles."""
    rises = crossings(t, clock, vdd / 2, "rise")
    if rises.size < count:
        raise MeasureError(f"{rises.size} comparator clock rises, {count} needed")
    rises = rises[:count]
    read = rises + DECIDE_AT * CLOCK_PERIOD
    difference = sample(t, np.asarray(positive) - np.asarray(negative), read)
    if np.any(np.abs(difference) < vdd / 2):
        cycle = int(np.argmax(np.abs(difference) < vdd / 2))
        raise MeasureError(f"the comparator had not decided {DECIDE_AT} of a period after rise {cycle}")
    return rises, difference > 0


def cycle_means(t, v, rises):
    """Mean of v over the clock period that ends at each rise."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    means = []
    for rise in np.asarray(rises, dtype=float):
        start = rise - CLOCK_PERIOD
        if start < t[0] or rise > t[-1]:
            raise MeasureError(f"the period before the rise at {rise:.4g} s lies outside the waveform")
        inside = (t > start) & (t < rise)
        times = np.concatenate(([start], t[inside], [rise]))
        values = np.interp(times, t, v)
        means.append(np.trapezoid(values, times) / CLOCK_PERIOD)
    return np.array(means)


def ramp_threshold(inputs, decisions):
    """Middle of the band between the last low decision and the first high one, on a rising input."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.shape != decisions.shape or inputs.size < 2:
        raise MeasureError("ramp inputs and decisions differ in length")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the ramp input does not rise")
    if decisions[0] or not decisions[-1]:
        raise MeasureError("the comparator does not flip inside the ramp")
    first_high = int(np.argmax(decisions))
    last_low = int(np.flatnonzero(~decisions)[-1])
    return (inputs[first_high - 1] + inputs[first_high] + inputs[last_low] + inputs[last_low + 1]) / 4


def votes(decisions, hold=HOLD_CYCLES, vote=VOTE_CYCLES):
    """Majority of the last vote decisions of each hold."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.size % hold:
        raise MeasureError(f"{decisions.size} decisions do not fill holds of {hold}")
    held = decisions.reshape(-1, hold)[:, hold - vote:]
    return held.sum(axis=1) * 2 > vote


def flip_distance(codes, above, found, stop_above):
    """Codes from the loop's code to the comparator's flip in a code-stepping run.

    The flip is the first code from which every later code gives the decision that stops the loop
    (above for the pull-up, not above for the pull-down). Beyond the run's codes the distance is
    given as one more than the run reaches.
    """
    codes = [int(code) for code in codes]
    above = [bool(value) for value in above]
    if len(codes) != len(above) or not codes:
        raise MeasureError("flip codes and decisions differ in length")
    if any(later != earlier + 1 for earlier, later in zip(codes, codes[1:])):
        raise MeasureError(f"flip codes {codes} do not step by one")
    if found not in codes:
        raise MeasureError(f"the loop's code {found} is not among {codes}")
    stops = [value == stop_above for value in above]
    if not stops[-1]:
        return codes[-1] + 1 - found
    start = len(stops) - 1
    while start > 0 and stops[start - 1]:
        start -= 1
    if start == 0 and codes[0] > 0:
        return codes[0] - 1 - found
    return codes[start] - found


def flip_codes_around(found):
    return [code for code in range(found - FLIP_REACH, found + FLIP_REACH + 1) if 0 <= code < CODES]


# DECK PIECES

def include_lines(setup):
    return [f".include {setup.header}", f".include {setup.netlist}"]


def supply_lines():
    return ["* SUPPLIES", "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", "vcode_high code_high 0 {vdd}", ""]


def static_code(name, bits):
    """A register's code bits behind its output resistance."""
    return [f"rcode_{name}{index} {'code_high' if bit else '0'} {name}{index} {CODE_OHM}"
            for index, bit in enumerate(bits)]


def loop_code(name):
    """Bits a code loop alters: a DC source behind each register output resistance."""
    return [line for index in range(CODE_BITS)
            for line in (f"v{name}{index} {name}_src{index} 0 0",
                         f"rcode_{name}{index} {name}_src{index} {name}{index} {CODE_OHM}")]


def pwl_code(name, codes, times, vdd):
    """Code bits that step through codes, the k-th change centred on times[k]."""
    lines = []
    for index in range(CODE_BITS):
        levels = [code_bits(code)[index] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for change, (before, after) in zip(times, zip(levels, levels[1:])):
            if before != after:
                points += [(change - CODE_EDGE / 2, before), (change + CODE_EDGE / 2, after)]
        text = " ".join(f"{time:.5e} {level:.6g}" for time, level in points)
        lines += [f"v{name}{index} {name}_src{index} 0 pwl({text})",
                  f"rcode_{name}{index} {name}_src{index} {name}{index} {CODE_OHM}"]
    return lines


def nodes(name):
    return " ".join(f"{name}{index}" for index in range(CODE_BITS))


def comparator(tag, inp, inn):
    """zq_cmp with its two-inverter clock driver and its next stage's input flops."""
    return [
        f"xbufn_{tag} clkb_{tag} clock 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        f"xbufp_{tag} clkb_{tag} clock vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58",
        f"xdrvn_{tag} clk_{tag} clkb_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        f"xdrvp_{tag} clk_{tag} clkb_{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58",
        f"xcmp_{tag} {inp} {inn} clk_{tag} outp_{tag} outn_{tag} vdd 0 slicer",
        f"xloadp_{tag} outp_{tag} clkb_{tag} latchp_{tag} vdd 0 deser8_flop",
        f"xloadn_{tag} outn_{tag} clkb_{tag} latchn_{tag} vdd 0 deser8_flop",
    ]


def clock_source(vdd):
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return (f"vclock clock 0 pulse(0 {vdd:.6g} {CLOCK_START:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
            f"{high:.4e} {CLOCK_PERIOD:.4e})")


def code_loop(label, name, node, vdd):
    """Control lines that step a code from 0 to 63 with an operating point at each."""
    return [
        "let code = 0",
        f"while code < {CODES}",
        "  let rest = code",
        "  let bit = 0",
        f"  while bit < {CODE_BITS}",
        f"    let level = {vdd:.6g} * (rest - 2 * floor(rest / 2))",
        "    let rest = floor(rest / 2)",
        f"    alter v{name}$&bit dc = level",
        "    let bit = bit + 1",
        "  end",
        "  op",
        f"  let node = {node}",
        f'  echo "{label} $&code $&node"',
        "  destroy",
        "  let code = code + 1",
        "end",
    ]


def control(lines):
    return [".control", "set num_threads=1", "option numdgt=7"] + lines + ["quit", ".endc", ".end", ""]


def ramp_stop():
    return CLOCK_START + (RAMP_CYCLES - 1 + DECIDE_AT + 0.1) * CLOCK_PERIOD


def pin_deck(setup, resistor_ohm, vdd, vddq, output):
    """The ZQ pin at every pull-up code, then a ramp into the comparator for its threshold at each
    compared node: through the pin's ESD cell, and straight onto the replica node."""
    ramp_start = CLOCK_START - CLOCK_PERIOD / 2
    ramp_end = CLOCK_START + (RAMP_CYCLES - 1) * CLOCK_PERIOD
    step = 2 * RAMP / (RAMP_CYCLES - 1)
    lines = ["* ZQ pin at every pull-up code, and the ZQ comparator's threshold"] + include_lines(setup)
    lines += supply_lines() + [
        "* ZQ PIN",
        "* The board resistor is an off-chip 1 % part, so an ideal resistor stands for it.",
        f"rboard zq 0 {resistor_ohm:g}",
        "xesd zq zq_core vddq 0 esd",
        f"xpu zq pu_en {nodes('pu')} vddq 0 pu_leg",
        f"rcode_pu_en code_high pu_en {CODE_OHM}",
    ] + loop_code("pu") + [
        "",
        "* REFERENCES AND COMPARATORS",
        "xref_pin vddq 0 half_pin ramp_core zq_ref",
        "xref_rep vddq 0 half_rep ramp_rep zq_ref",
        clock_source(vdd),
        "* The ramp rides on a buffered copy of a second zq_ref that no comparator kicks, so it",
        "* brackets the reference's level wherever the divider puts it.",
        "xref_base vddq 0 ramp_base ramp_base zq_ref",
        "ebase ramp_buffer 0 ramp_base 0 1",
        f"vramp ramp_src ramp_buffer pwl(0 {-RAMP:.6g} {ramp_start:.5e} {-RAMP:.6g} "
        f"{ramp_end:.5e} {RAMP:.6g})",
        f"rramp_pin ramp_src ramp_pad {NODE_OHM}",
        "xesd_ramp ramp_pad ramp_core vddq 0 esd",
        f"rramp_rep ramp_src ramp_rep {NODE_OHM}",
    ] + comparator("pin", "ramp_core", "half_pin") + comparator("rep", "ramp_rep", "half_rep") + [
        "",
        f"* ramp of {1e3 * step:.3g} mV a cycle",
        ".options klu bypass=1",
    ]
    columns = " ".join(f"v({kind}_{tag})" for tag in PATHS for kind in ("clk", "outp", "outn", "half"))
    columns += " v(ramp_core) v(ramp_rep)"
    lines.append(f".save {columns} v(zq)")
    body = code_loop("zq_pin", "pu", "v(zq)", vdd) + [
        "op",
        "let halfop = v(half_pin)",
        'echo "half_op 0 $&halfop"',
        "destroy all",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {STEP:.3g} {ramp_stop():.5e}",
        "rusage all",
        f"wrdata {output} {columns}",
    ]
    return "\n".join(lines + control(body))


def replica_deck(setup, pu_code, vdd, vddq):
    """The replica node at every pull-down code, against the replica pull-up at pu_code."""
    lines = [f"* ZQ replica node at every pull-down code, pull-up at code {pu_code}"] + include_lines(setup)
    lines += supply_lines() + [
        "* REPLICA LEGS",
        f"xpu rep pu_en {nodes('pu')} vddq 0 pu_leg",
        f"xpd rep pd_en {nodes('pd')} vddq 0 pd_leg",
        f"rcode_pu_en code_high pu_en {CODE_OHM}",
        f"rcode_pd_en code_high pd_en {CODE_OHM}",
    ] + static_code("pu", code_bits(pu_code)) + loop_code("pd")
    return "\n".join(lines + control(code_loop("zq_replica", "pd", "v(rep)", vdd)))


def legs_deck(setup, calibration):
    """Six pull-down legs and four pull-up legs at the found codes, at both pad voltages."""
    vddq = calibration.vddq
    low, high = (share * vddq for share in PAD_POINTS)
    lines = [f"* ZQ codes {calibration.pu_code} and {calibration.pd_code} on the driver and "
             "termination legs"] + include_lines(setup) + supply_lines()
    lines += [
        "* DRIVER PULL-DOWN AND TERMINATION",
        f"vdrv_pad drv_pad 0 {low:.6g}",
        f"vodt_pad odt_pad 0 {low:.6g}",
        "xesd_drv drv_pad drv_core vddq 0 esd",
        "xesd_odt odt_pad odt_core vddq 0 esd",
        f"rcode_on code_high leg_en {CODE_OHM}",
    ]
    lines += [f"xdrv{index} drv_pad leg_en {nodes('dpd')} vddq 0 pd_leg" for index in range(RON_LEGS)]
    lines += [f"xodt{index} odt_pad leg_en {nodes('tpu')} vddq 0 pu_leg" for index in range(RTT_LEGS)]
    lines += static_code("dpd", code_bits(calibration.pd_code))
    lines += static_code("tpu", code_bits(calibration.pu_code))
    body = []
    for label, level in (("legs_low", low), ("legs_high", high)):
        body += [
            f"alter vdrv_pad dc = {level:.6g}", f"alter vodt_pad dc = {level:.6g}",
            "op",
            "let drv = i(vdrv_pad)", "let odt = i(vodt_pad)",
            f'echo "{label} 0 $&drv"', f'echo "{label} 1 $&odt"',
            "destroy",
        ]
    return "\n".join(lines + control(body))


def flip_deck(setup, calibration, output):
    """The comparator on both compared nodes while their codes step through the found ones."""
    vdd = calibration.vdd
    pu, pd = calibration.pu_code, calibration.pd_code
    pu_codes, pd_codes = flip_codes_around(pu), flip_codes_around(pd)
    holds = max(len(pu_codes), len(pd_codes))
    changes = [CLOCK_START + (index * HOLD_CYCLES - 0.5) * CLOCK_PERIOD for index in range(1, holds)]
    stop = CLOCK_START + (holds * HOLD_CYCLES - 1 + DECIDE_AT + 0.1) * CLOCK_PERIOD

    lines = [f"* ZQ comparator stepped through codes about {pu} and {pd}"]
    lines += include_lines(setup) + supply_lines()
    lines += [
        "* ZQ PIN, PULL-UP STEPPING",
        f"rboard zq 0 {calibration.resistor_ohm:g}",
        "xesd zq zq_core vddq 0 esd",
        f"rcode_on code_high leg_en {CODE_OHM}",
        f"xpu zq leg_en {nodes('spu')} vddq 0 pu_leg",
        "xref_pin vddq 0 half_pin zq_core zq_ref",
    ] + pwl_code("spu", pu_codes, changes, vdd) + comparator("pin", "zq_core", "half_pin") + [
        "",
        "* REPLICA NODE, PULL-DOWN STEPPING",
        "* One comparator and one reference for each node stand in for the cmp_sel switch.",
        f"xrep_pu rep leg_en {nodes('rpu')} vddq 0 pu_leg",
        f"xrep_pd rep leg_en {nodes('spd')} vddq 0 pd_leg",
        "xref_rep vddq 0 half_rep rep zq_ref",
    ] + static_code("rpu", code_bits(pu)) + pwl_code("spd", pd_codes, changes, vdd)
    lines += comparator("rep", "rep", "half_rep") + ["", clock_source(vdd), ""]
    # Both references start off their level by the first cycle's kick, so that half's mean sits at its
    # level from the first cycle on instead of returning to it over about 300 ns.
    starts = {tag: calibration.half_v - calibration.half_kick_v[tag] for tag in PATHS}
    lines += [f".ic v(half_pin)={starts['pin']:.6g} v(half_rep)={starts['rep']:.6g}", ""]
    columns = "v(clk_pin) v(outp_pin) v(outn_pin) v(clk_rep) v(outp_rep) v(outn_rep)"
    lines += [".options klu bypass=1", f".save {columns}"]
    body = [
        "set wr_singlescale", "set wr_vecnames",
        f"tran {STEP:.3g} {stop:.5e}",
        "rusage all",
        f"wrdata {output} {columns}",
    ]
    return "\n".join(lines + control(body)), pu_codes, pd_codes, holds


# RUNS

def run_deck(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return spice.run_with_cpu(deck, folder)


def pin_run(setup, folder, resistor_ohm, vdd, vddq):
    """Pull-up table, zq_ref's level, and for each compared node the comparator's threshold and the
    move of half's mean over the comparator's first cycle.

    From the operating point half's mean takes about 4 time constants of zq_ref (over 300 ns) to
    come back after the comparator starts, so each decision is referred to half's mean over the
    period before it. The compared node is taken as its own mean over that period too, because it
    lags the ramp by up to 1 mV through its source and decoupling, and is kicked at every rise.
    """
    output = Path(folder) / "zq_ramp.dat"
    if output.exists():
        output.unlink()
    log, cpu = run_deck(pin_deck(setup, resistor_ohm, vdd, vddq, output), folder, "zq_pin")
    table = read_table(log, "zq_pin")
    half = read_table(log, "half_op", 1)[0]
    inputs = {"pin": "v(ramp_core)", "rep": "v(ramp_rep)"}
    names = ["time"] + list(inputs.values()) + [f"v({kind}_{tag})" for tag in PATHS
                                                for kind in ("clk", "outp", "outn", "half")]
    data = spice.read_wrdata(output, names)
    t = data["time"]
    thresholds, kicks = {}, {}
    for tag in PATHS:
        rises, decided = decisions_at(t, data[f"v(clk_{tag})"], data[f"v(outp_{tag})"],
                                      data[f"v(outn_{tag})"], vdd, RAMP_CYCLES)
        means = cycle_means(t, data[f"v(half_{tag})"], rises)
        relative = cycle_means(t, data[inputs[tag]], rises) - means
        thresholds[tag] = half + ramp_threshold(relative, decided)
        kicks[tag] = means[1] - half
    return table, half, thresholds, kicks, cpu


def replica_table(setup, folder, pu_code):
    """Replica node at every pull-down code against the pull-up at pu_code; (table, CPU seconds)."""
    vdd, vddq = header_supplies(setup.header)
    log, cpu = run_deck(replica_deck(setup, pu_code, vdd, vddq), folder, f"zq_replica_pu{pu_code}")
    return read_table(log, "zq_replica"), cpu


def check_run(setup, folder, calibration):
    """Legs and flip runs as two ngspice processes at once; (Check, CPU seconds of both)."""
    output = Path(folder) / "zq_flip.dat"
    if output.exists():
        output.unlink()
    text, pu_codes, pd_codes, holds = flip_deck(setup, calibration, output)
    with ThreadPoolExecutor(2) as pool:
        legs = pool.submit(run_deck, legs_deck(setup, calibration), folder, "zq_legs")
        flip = pool.submit(run_deck, text, folder, "zq_flip")
        (log, legs_cpu), (_, flip_cpu) = legs.result(), flip.result()

    vddq = calibration.vddq
    low, high = read_table(log, "legs_low", 2), read_table(log, "legs_high", 2)
    pads = [share * vddq for share in PAD_POINTS]
    ron = [leg_ohm(pad, currents[0], vddq, False) for pad, currents in zip(pads, (low, high))]
    rtt = [leg_ohm(pad, currents[1], vddq, True) for pad, currents in zip(pads, (low, high))]

    names = ["time"] + [f"v({kind}_{tag})" for tag in ("pin", "rep") for kind in ("clk", "outp", "outn")]
    data = spice.read_wrdata(output, names)
    flips, decisions = {}, {}
    for tag, codes, found, stop_above in (("pin", pu_codes, calibration.pu_code, True),
                                          ("rep", pd_codes, calibration.pd_code, False)):
        _, decided = decisions_at(data["time"], data[f"v(clk_{tag})"], data[f"v(outp_{tag})"],
                                  data[f"v(outn_{tag})"], calibration.vdd, holds * HOLD_CYCLES)
        above = votes(decided)[:len(codes)]
        decisions[tag] = dict(zip(codes, (bool(value) for value in above)))
        flips[tag] = flip_distance(codes, above, found, stop_above)
    check = Check(ron, rtt, flips["pin"], flips["rep"], decisions["pin"], decisions["rep"])
    return check, legs_cpu + flip_cpu
