#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 1e-9
WINDOW = 5.5e-9
SETTLE = 1e-9
FIRST_WINDOW = 4.75e-9
START = 3e-9
CODES = 64
SWAP_CODES = (63, 0)
CM_CODES = 4
CM = 1.35
LOW_CM = 0.60
HIGH_CM_BELOW_SUPPLY = 0.075
AMPLITUDE = 0.075
SOURCE_OHM = 24
PAD_FARAD = 0.5e-12
CODE_OHM = 1000
EDGE = 50e-12
SLICERS = 8
DESERIALISERS = 8
MAX_STEP = 20e-12
OPTIONS = "num_threads=1"

SUPPLY = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}


# STIMULUS

def windows():
    """Code windows, swapped windows, then the low and the high common mode, as (code, swap, role).

    An idle window follows every jump of more than one code, because the first edges after 63 loads switch
    at once still meet a settling thermometer. The common mode moves during the idle window before each of
    its window sets.
    """
    plan = [(code, 0, "sweep") for code in range(CODES)]
    for code in SWAP_CODES:
        if code != plan[-1][0]:
            plan.append((code, 0, "idle"))
        plan.append((code, 1, "swap"))
    for role in ("low", "high"):
        plan.append((0, 0, "idle"))
        plan += [(code, 0, role) for code in range(CM_CODES)]
    return plan


def common_modes(vdd):
    return {"sweep": CM, "low": LOW_CM, "high": vdd - HIGH_CM_BELOW_SUPPLY}


def indices(role):
    return [index for index, entry in enumerate(windows()) if entry[2] == role]


def window_start(index):
    return FIRST_WINDOW + index * WINDOW


def code_sources(plan, vdd):
    lines = []
    for bit in range(6):
        points = [(0.0, (plan[0][0] >> bit) & 1)]
        for index in range(1, len(plan)):
            level = (plan[index][0] >> bit) & 1
            if level != points[-1][1]:
                start = window_start(index)
                points += [(start, points[-1][1]), (start + EDGE, level)]
        text = " ".join(f"{time * 1e12:.1f}p {level * vdd:g}" for time, level in points)
        lines.append(f"vcode{bit} drive{bit} 0 pwl({text})")
        lines.append(f"rcode{bit} drive{bit} c{bit} {CODE_OHM}")
    points = [(0.0, 0)]
    for index in range(1, len(plan)):
        level = plan[index][1]
        if level != points[-1][1]:
            start = window_start(index)
            points += [(start, points[-1][1]), (start + EDGE, level)]
    text = " ".join(f"{time * 1e12:.1f}p {level * vdd:g}" for time, level in points)
    lines.append(f"vswap driveswap 0 pwl({text})")
    lines.append(f"rswap driveswap swap {CODE_OHM}")
    return lines


def deck(header, netlist, vdd, stop, cost=None):
    plan = windows()
    levels = common_modes(vdd)
    common = [(0.0, CM)]
    for role in ("low", "high"):
        ramp_start = window_start(indices(role)[0] - 1)
        common += [(ramp_start, common[-1][1]), (ramp_start + PERIOD, levels[role])]
    common_text = " ".join(f"{time:.4g} {level:.4g}" for time, level in common)
    lines = ["* dqs path sweep", f".include {header}"]
    lines += [f".include {path}" for path in netlist]
    lines += [
        "",
        "* CLOCK PIN LOADS",
        "* The slicer clock pin is its tail nmos and four precharge pmos. The deserialiser pin is estimated.",
        ".subckt dqs_bench_slicer_pin clk vdd vss",
        "xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "xprecharge vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ".ends dqs_bench_slicer_pin",
        ".subckt dqs_bench_deser_pin clk vdd vss",
        "xn vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
        "xp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
        ".ends dqs_bench_deser_pin",
        "",
        f".param amplitude={AMPLITUDE}",
        f"vdut vdut 0 {vdd}",
        f"vload vload 0 {vdd}",
        "",
        "* PAD DRIVE",
        "* The DQS is held low until the first rising crossing at START, so the first clk_e edge fixes the whole",
        "* number of periods in the delay. The common mode steps down, then up, for the last windows.",
        f"vcommon common 0 pwl({common_text})",
        f"vsinep sinep common sin(0 {{amplitude}} 1g {START:g} 0 0)",
        f"vholdp sourcep sinep pwl(0 {{-amplitude}} {START - 0.25e-9:g} {{-amplitude}} {START:g} 0)",
        f"vsinen sinen common sin(0 {{-amplitude}} 1g {START:g} 0 0)",
        f"vholdn sourcen sinen pwl(0 {{amplitude}} {START - 0.25e-9:g} {{amplitude}} {START:g} 0)",
        f"rsourcep sourcep dqs_p {SOURCE_OHM}",
        f"rsourcen sourcen dqs_n {SOURCE_OHM}",
        f"cpadp dqs_p 0 {PAD_FARAD:g}",
        f"cpadn dqs_n 0 {PAD_FARAD:g}",
        "",
        "* DUT",
        "xrx dqs_p dqs_n clk clkb vdut 0 dqs_rx",
        "xdly clk clkb c0 c1 c2 c3 c4 c5 swap clk_e clk_o vdut 0 dqs_dly",
        "",
    ]
    if cost is None:
        lines += code_sources(plan, vdd)
    else:
        for bit in range(6):
            level = (cost >> bit) & 1
            lines.append(f"vcode{bit} drive{bit} 0 {level * vdd:g}")
            lines.append(f"rcode{bit} drive{bit} c{bit} {CODE_OHM}")
        lines += ["vswap driveswap 0 0", f"rswap driveswap swap {CODE_OHM}"]
    lines.append("")
    for clock in ("clk_e", "clk_o"):
        for index in range(SLICERS):
            lines.append(f"xslicer_{clock}{index} {clock} vload 0 dqs_bench_slicer_pin")
        for index in range(DESERIALISERS):
            lines.append(f"xdeser_{clock}{index} {clock} vload 0 dqs_bench_deser_pin")
    vectors = "time v(dqs_p) v(dqs_n) v(clk_e) v(clk_o) v(clk) v(clkb) i(vdut)"
    lines += ["", f".options {OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 2p {stop:.4g} 0 {MAX_STEP:g}",
              f"wrdata sweep.txt {vectors.split(' ', 1)[1]}"]
    lines.append("rusage all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def read_waves(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                continue
            rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no samples")
    columns = list(zip(*rows))
    names = ("time", "dqs_p", "dqs_n", "clk_e", "clk_o", "clk", "clkb", "supply")
    if len(columns) != len(names):
        raise ValueError(f"{path} has {len(columns)} columns, expected {len(names)}")
    return dict(zip(names, columns))


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before = signal[index - 1] - level
        after = signal[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def differential(waves):
    return [p - n for p, n in zip(waves["dqs_p"], waves["dqs_n"])]


def first_after(times, moment):
    for value in times:
        if value > moment:
            return value
    return None


def nearest(times, target):
    if not times:
        return None
    return min(times, key=lambda value: abs(value - target))


def track(inputs, outputs, first_delay):
    """Delay from each input edge to the output edge that follows it, unwrapped from one code to the next.

    Every output edge repeats one period later, so each input edge is matched to the output edge nearest
    to the delay found at the previous code.
    """
    delays = []
    expected = first_delay
    for moment in inputs:
        edge = nearest(outputs, moment + expected)
        if edge is None or abs(edge - moment - expected) > 0.4 * PERIOD:
            raise ValueError(f"no output edge near {moment + expected:.4g} s")
        delays.append(edge - moment)
        expected = delays[-1]
    return delays


def edge_times(waves, vdd):
    pad = differential(waves)
    time = waves["time"]
    half = vdd / 2
    return {
        "dqs_rise": crossings(time, pad, 0.0, True),
        "dqs_fall": crossings(time, pad, 0.0, False),
        "e_rise": crossings(time, waves["clk_e"], half, True),
        "e_fall": crossings(time, waves["clk_e"], half, False),
        "o_rise": crossings(time, waves["clk_o"], half, True),
        "o_fall": crossings(time, waves["clk_o"], half, False),
        "clk_rise": crossings(time, waves["clk"], half, True),
        "clk_fall": crossings(time, waves["clk"], half, False),
        "clkb_rise": crossings(time, waves["clkb"], half, True),
    }


EDGES = ("e_rise", "o_rise", "e_fall", "o_fall")
PARTNER = {"e_rise": ("o_rise", 1), "o_rise": ("e_rise", -1), "e_fall": ("o_fall", -1), "o_fall": ("e_fall", 1)}


def window_edges(edges, chosen):
    """The DQS rising crossing in each window and the falling crossing after it.

    The edges launched in the first period after a code change are skipped. At ss_hot the first edge after
    a change of c4 or c5 still meets a settling row decoder and lands up to 12 ps late.
    """
    rises, falls = [], []
    for index in chosen:
        start = window_start(index) + SETTLE
        rise = first_after(edges["dqs_rise"], start)
        fall = first_after(edges["dqs_fall"], rise) if rise is not None else None
        if rise is None or fall is None or rise > start + PERIOD:
            raise ValueError(f"no DQS edge in window {index}")
        rises.append(rise)
        falls.append(fall)
    return rises, falls


def sources(rises, falls):
    """The DQS crossing that launches each edge: DQS rise to clk_e rise and clk_o fall, DQS fall to the others."""
    return {"e_rise": rises, "o_rise": falls, "e_fall": falls, "o_fall": rises}


def sweep_delays(edges, count):
    """Delays of the code windows, unwrapped from the first DQS edge after the start."""
    rises, falls = window_edges(edges, range(count))
    start_rise = first_after(edges["dqs_rise"], START - 0.1 * PERIOD)
    if start_rise is None:
        raise ValueError("no DQS edge after the start")
    first = {}
    for name in ("e_rise", "o_fall"):
        edge = first_after(edges[name], start_rise)
        if edge is None:
            raise ValueError(f"no {name} edge after the first DQS edge")
        first[name] = edge - start_rise
    first["o_rise"] = first["e_rise"]
    first["e_fall"] = first["o_fall"]
    launch = sources(rises, falls)
    delays = {name: track(launch[name], edges[name], first[name]) for name in EDGES}
    return rises, falls, delays


def window_delays(edges, chosen, expected):
    """Delays of single windows, each looked for near an expected delay per edge."""
    rises, falls = window_edges(edges, chosen)
    launch = sources(rises, falls)
    delays = {name: [] for name in EDGES}
    for position in range(len(chosen)):
        for name in EDGES:
            delays[name] += track([launch[name][position]], edges[name], expected[name][position])
    return rises, falls, delays


def swap_expected(delays, codes):
    """With swap high, clk_e follows the complement line and clk_o the true line, half a period away."""
    expected = {}
    for name in EDGES:
        other, sign = PARTNER[name]
        expected[name] = [delays[other][code] + sign * PERIOD / 2 for code in codes]
    return expected


def receiver_skew(edges, rises, falls):
    """Receiver alone: clk rise after DQS rise against clkb rise after DQS fall, and the clk high time."""
    skew, duty = [], []
    for rise, fall in zip(rises, falls):
        clk_rise = first_after(edges["clk_rise"], rise)
        clkb_rise = first_after(edges["clkb_rise"], fall)
        clk_fall = first_after(edges["clk_fall"], clk_rise) if clk_rise is not None else None
        if clk_rise is None or clkb_rise is None or clk_fall is None:
            raise ValueError(f"receiver output missing after {rise:.4g} s")
        skew.append((clkb_rise - fall) - (clk_rise - rise))
        duty.append(clk_fall - clk_rise - PERIOD / 2)
    return skew, duty


def figures(delays):
    """Monotonicity, step and range over the codes, taking the worst of the four edges."""
    nonmonotonic = 0
    step_max = float("-inf")
    range_min = float("inf")
    for series in delays.values():
        if len(series) != CODES:
            raise ValueError(f"expected {CODES} codes, got {len(series)}")
        for code in range(1, CODES):
            step = series[code] - series[code - 1]
            if step <= 0:
                nonmonotonic += 1
            step_max = max(step_max, step)
        range_min = min(range_min, series[-1] - series[0])
    return nonmonotonic, step_max, range_min


def phase_error(delays):
    """Largest distance of clk_o rise from clk_e rise plus half a period, over the codes."""
    return max(abs(odd - even) for even, odd in zip(delays["e_rise"], delays["o_rise"]))


def duty_error(delays):
    return max(max(abs(fall - rise) for rise, fall in zip(delays["e_rise"], delays["e_fall"])),
               max(abs(fall - rise) for rise, fall in zip(delays["o_rise"], delays["o_fall"])))


def average_current(waves, start, stop):
    time, supply = waves["time"], waves["supply"]
    charge = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            charge += (supply[index - 1] + supply[index]) / 2 * (right - left)
    return -charge / (stop - start)


# RUN

def run_ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dqs.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "dqs.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "dqs.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation interrupted" in result.stdout:
        raise RuntimeError(f"ngspice failed, see {folder / 'dqs.log'}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def setup(corner):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        netlist = [os.environ["SIGNOFF_NETLIST"]]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ.get("SIGNOFF_VDD", SUPPLY.get(corner, 1.8)))
    else:
        header = str(ROOT / "build" / "hdr" / f"{corner}.spice")
        netlist = [str(ROOT / "circuits" / "dqs_rx.sp"), str(ROOT / "circuits" / "dqs_dly.sp")]
        folder = ROOT / "build" / "work" / "dqs2" / corner
        vdd = SUPPLY[corner]
    return header, netlist, folder, vdd


def sweep(corner):
    header, netlist, folder, vdd = setup(corner)
    plan = windows()
    stop = window_start(len(plan)) + 0.25e-9
    cpu = run_ngspice(deck(header, netlist, vdd, stop), folder)

    waves = read_waves(folder / "sweep.txt")
    edges = edge_times(waves, vdd)
    rises, falls, delays = sweep_delays(edges, CODES)
    nonmonotonic, step_max, range_min = figures(delays)
    skew, duty = receiver_skew(edges, rises, falls)

    _, _, swapped = window_delays(edges, indices("swap"), swap_expected(delays, SWAP_CODES))
    swap_error = 0.0
    for position, code in enumerate(SWAP_CODES):
        for name in EDGES:
            other, sign = PARTNER[name]
            moved = swapped[name][position] - (delays[other][code] + sign * PERIOD / 2)
            swap_error = max(swap_error, abs(moved))

    expected = {name: delays[name][:CM_CODES] for name in EDGES}
    shifted, skew_all, duty_all, cm_shift = {}, list(skew), list(duty), 0.0
    for role in ("low", "high"):
        role_rises, role_falls, shifted[role] = window_delays(edges, indices(role), expected)
        cm_shift = max(cm_shift, max(abs(shifted[role][name][code] - delays[name][code])
                                     for name in EDGES for code in range(CM_CODES)))
        role_skew, role_duty = receiver_skew(edges, role_rises, role_falls)
        skew_all += role_skew
        duty_all += role_duty
    levels = common_modes(vdd)

    print(f"{'code':>4} {'swap':>4} {'cm_v':>5} " + " ".join(f"{name + '_ps':>10}" for name in EDGES))
    rows = [(code, 0, CM, {name: delays[name][code] for name in EDGES}) for code in range(CODES)]
    rows += [(code, 1, CM, {name: swapped[name][position] for name in EDGES})
             for position, code in enumerate(SWAP_CODES)]
    for role in ("low", "high"):
        rows += [(code, 0, levels[role], {name: shifted[role][name][code] for name in EDGES}) for code in range(CM_CODES)]
    for code, swap, common, row in rows:
        print(f"{code:>4} {swap:>4} {common:>5.3g} " + " ".join(f"{row[name] * 1e12:10.1f}" for name in EDGES))

    code_32 = window_start(32) + 0.25e-9
    current = average_current(waves, code_32, code_32 + 3 * PERIOD)

    print(f"nonmonotonic_steps = {nonmonotonic}")
    print(f"step_max_ps = {step_max * 1e12:.2f}")
    print(f"range_ps = {range_min * 1e12:.1f}")
    print(f"delay_code0_ps = {delays['e_rise'][0] * 1e12:.1f}")
    print(f"delay_code63_ps = {delays['e_rise'][CODES - 1] * 1e12:.1f}")
    print(f"dcd_ps = {phase_error(delays) * 1e12:.2f}")
    print(f"duty_error_ps = {duty_error(delays) * 1e12:.2f}")
    print(f"rx_dcd_ps = {max(abs(value) for value in skew_all) * 1e12:.2f}")
    print(f"rx_duty_error_ps = {max(abs(value) for value in duty_all) * 1e12:.2f}")
    print(f"swap_error_ps = {swap_error * 1e12:.2f}")
    print(f"cm_shift_ps = {cm_shift * 1e12:.1f}")
    print(f"supply_ma = {current * 1e3:.3f}")
    print(f"power_mw = {current * vdd * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")


def cost(corner):
    header, netlist, folder, vdd = setup(corner)
    cpu = run_ngspice(deck(header, netlist, vdd, 100e-9, cost=32), folder / "cost")
    print(f"cpu_100ns_s = {cpu:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cost", action="store_true")
    options = parser.parse_args()
    try:
        if options.cost:
            cost(options.corner)
        else:
            sweep(options.corner)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"dqs bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
