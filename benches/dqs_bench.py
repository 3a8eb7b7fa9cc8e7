#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import clockload, spice  # noqa: E402
from dqslice.benchsetup import prepare  # noqa: E402
from dqslice.dqs import LINE_BOUND, PERIOD, RECEIVER_DELAY, START, columns_with, deck, supplies  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402
from tb import zq_cal  # noqa: E402

PREROLL = 20e-9              # the pad duty cycle settles within 1 ps of its final value
DQ_LOAD = 8                  # no real DQ receiver here, so the whole byte is load
CODES = 128
SWAP_CODES = (127, 0)
SETTLE = 1e-9                # code change to the first measured launch at the line input
MARGIN = 0.1e-9
LEAVES = ["esd", "pu_leg", "pd_leg", "dqs_rx", "dqs_dly", "slicer", "deser8", "zq_ref"]
CHANNEL_DELAY = {"long": 3.234e-9, None: 0.0}

EDGES = ("e_rise", "o_rise", "e_fall", "o_fall")
LAUNCH = {"e_rise": "rise", "o_fall": "rise", "o_rise": "fall", "e_fall": "fall"}
PARTNER = {"e_rise": ("o_rise", 1), "o_rise": ("e_rise", -1), "e_fall": ("o_fall", -1), "o_fall": ("e_fall", 1)}


# WINDOWS

def windows():
    """Code windows, then the swapped ones, as (code, swap, role).

    An idle window follows every jump of more than one code, because the first edges after many loads
    switch at once still meet a settling thermometer.
    """
    plan = [(code, 0, "sweep") for code in range(CODES)]
    for code in SWAP_CODES:
        if code != plan[-1][0]:
            plan.append((code, 0, "idle"))
        plan.append((code, 1, "swap"))
    return plan


def indices(plan, role):
    return [index for index, entry in enumerate(plan) if entry[2] == role]


def window_length(code, swap, bound):
    """Whole periods from a code change until the last measured edge of that code has left the line."""
    first, per_code = bound
    lead = SETTLE + PERIOD / 4
    span = lead + PERIOD / 2 + first + per_code * code + MARGIN + swap * PERIOD
    return math.ceil(span / PERIOD - 1e-9) * PERIOD


def change_times(plan, bound, channel):
    """Code change times, a quarter period ahead of a clk rise at the line input."""
    arrival = START + CHANNEL_DELAY[channel] + RECEIVER_DELAY
    first = arrival + PREROLL - PERIOD / 4
    times = [first]
    for code, swap, _ in plan:
        times.append(times[-1] + window_length(code, swap, bound))
    return times


# MEASUREMENT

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


def first_after(times, moment):
    for value in times:
        if value > moment:
            return value
    return None


def last_before(times, moment):
    found = None
    for value in times:
        if value >= moment:
            break
        found = value
    return found


def nearest(times, target):
    if not times:
        return None
    return min(times, key=lambda value: abs(value - target))


def track(inputs, outputs, first_delay):
    """Delay from each input edge to its output edge, unwrapped from one code to the next.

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
    time = waves["time"]
    pad = [p - n for p, n in zip(waves["dqs_p"], waves["dqs_n"])]
    half = vdd / 2
    return {
        "rise": crossings(time, pad, 0.0, True),
        "fall": crossings(time, pad, 0.0, False),
        "e_rise": crossings(time, waves["clk_e"], half, True),
        "e_fall": crossings(time, waves["clk_e"], half, False),
        "o_rise": crossings(time, waves["clk_o"], half, True),
        "o_fall": crossings(time, waves["clk_o"], half, False),
        "clk_rise": crossings(time, waves["clk"], half, True),
        "clk_fall": crossings(time, waves["clk"], half, False),
        "clkb_rise": crossings(time, waves["clkb"], half, True),
    }


def first_delays(edges):
    """Delay of each output edge from the first pad crossing that launches it.

    The pads start split towards their first level, so every output sits at a defined level, and the
    first output edge of each kind after the first launching crossing is that crossing's.
    """
    first = {}
    for name in EDGES:
        anchor = first_after(edges[LAUNCH[name]], 0.0)
        edge = first_after(edges[name], anchor) if anchor is not None else None
        if edge is None:
            raise ValueError(f"no {name} edge after the first pad {LAUNCH[name]}")
        first[name] = edge - anchor
    return first


def launches(edges, changes, chosen):
    """The pad rise and fall that launch the measured edges of each window.

    The rise is the one whose clk rise at the line input comes first after the change and the settling
    time, so the edges before it, which met a moving thermometer, are skipped.
    """
    rises, falls = [], []
    for index in chosen:
        line_input = first_after(edges["clk_rise"], changes[index] + SETTLE)
        rise = last_before(edges["rise"], line_input) if line_input is not None else None
        fall = first_after(edges["fall"], rise) if rise is not None else None
        if rise is None or fall is None or line_input - rise > PERIOD or line_input > changes[index + 1]:
            raise ValueError(f"no launching DQS edge in window {index}")
        rises.append(rise)
        falls.append(fall)
    return rises, falls


def window_delays(edges, changes, chosen, expected):
    """Delays of the chosen windows, each edge looked for near an expected delay.

    Every measured edge must leave the line before the next code change.
    """
    rises, falls = launches(edges, changes, chosen)
    source = {"rise": rises, "fall": falls}
    delays = {name: [] for name in EDGES}
    for position, index in enumerate(chosen):
        for name in EDGES:
            moment = source[LAUNCH[name]][position]
            delay = track([moment], edges[name], expected[name][position])[0]
            if moment + delay > changes[index + 1]:
                raise ValueError(f"{name} of window {index} leaves the line "
                                 f"{(moment + delay - changes[index + 1]) * 1e12:.0f} ps after the next change")
            delays[name].append(delay)
    return rises, falls, delays


def sweep_delays(edges, changes, chosen):
    """Delays of consecutive code windows, unwrapped from the first edges of the run."""
    rises, falls = launches(edges, changes, chosen)
    source = {"rise": rises, "fall": falls}
    first = first_delays(edges)
    delays = {}
    for name in EDGES:
        delays[name] = track(source[LAUNCH[name]], edges[name], first[name])
        for position, index in enumerate(chosen):
            if source[LAUNCH[name]][position] + delays[name][position] > changes[index + 1]:
                raise ValueError(f"{name} of window {index} leaves the line after the next change")
    return rises, falls, delays


def swap_expected(delays, codes):
    """With swap high, clk_e follows the complement line and clk_o the true line, half a period away."""
    expected = {}
    for name in EDGES:
        other, sign = PARTNER[name]
        expected[name] = [delays[other][code] + sign * PERIOD / 2 for code in codes]
    return expected


def receiver_skew(edges, rises, falls):
    """Receiver alone: clk rise after the pad rise against clkb rise after the pad fall, and clk high time."""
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


def spacings(delays, rises, falls):
    """clk_o rise after clk_e rise at each code, from the absolute edge times."""
    if not (len(delays["e_rise"]) == len(delays["o_rise"]) == len(rises) == len(falls)) or not rises:
        raise ValueError("spacing needs one rise, one fall and both delays at every code")
    return [(fall + odd) - (rise + even)
            for rise, fall, even, odd in zip(rises, falls, delays["e_rise"], delays["o_rise"])]


def spacing_error(values):
    """Largest distance of a spacing from half a period, signless."""
    if not values:
        raise ValueError("no spacing to judge")
    return max(abs(value - PERIOD / 2) for value in values)


def phase_error(delays):
    """Largest distance of the clk_o rise delay from the clk_e rise delay, over the codes."""
    return max(abs(odd - even) for even, odd in zip(delays["e_rise"], delays["o_rise"]))


def duty_error(delays):
    return max(max(abs(fall - rise) for rise, fall in zip(delays["e_rise"], delays["e_fall"])),
               max(abs(fall - rise) for rise, fall in zip(delays["o_rise"], delays["o_fall"])))


def transition_time(time, signal, moment, vdd, rising):
    """20 to 80 % time of the edge of signal that crosses half vdd at moment."""
    low, high = 0.2 * vdd, 0.8 * vdd
    first_level, last_level = (low, high) if rising else (high, low)
    start = last_before(crossings(time, signal, first_level, rising), moment)
    stop = first_after(crossings(time, signal, last_level, rising), moment)
    if start is None or stop is None or stop - start > PERIOD / 2:
        raise ValueError(f"no whole edge at {moment:.4g} s")
    return stop - start


def average_current(waves, start, stop):
    time, supply = waves["time"], waves["supply"]
    if not time or start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"current window {start:.4g} to {stop:.4g} s lies outside the run")
    charge = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            charge += (supply[index - 1] + supply[index]) / 2 * (right - left)
    return -charge / (stop - start)


# RUN

def simulate(corner, header, netlist, folder, pu_trim, channel="long", plan=None, probes=()):
    """The code-stepping run of the DQS slice with the byte's clock load; returns the waves and CPU seconds.

    With channel None the DRAM pads sit on the slice pads directly, which is cheaper and leaves the code
    steps as they are. plan defaults to every code and the swap windows; each probe node's wave is
    returned under its own name.
    """
    vdd, vddq = supplies(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    load = folder / "clock_load.spice"
    load.write_text(f"* written by dqslice/clockload.py from {Path(netlist).name}\n"
                    + clockload.subcircuit(netlist, DQ_LOAD))
    plan = plan or windows()
    times = change_times(plan, LINE_BOUND.get(corner, LINE_BOUND["ss_hot"]), channel)
    path = folder / "dqs.sp"
    path.write_text(deck(header, netlist, load, vdd, vddq, plan, times, channel, pu_trim, probes))
    _, cpu = spice.run_with_cpu(path, folder)
    columns = columns_with(probes)
    data = spice.read_wrdata(folder / "sweep.dat", columns)
    names = ("time", "dqs_p", "dqs_n", "clk", "clkb", "clk_e", "clk_o", "supply") + tuple(probes)
    waves = {name: data[column].tolist() for name, column in zip(names, columns)}
    return waves, plan, times, vdd, cpu


def sweep_measure(waves, plan, times, vdd):
    edges = edge_times(waves, vdd)
    sweep = indices(plan, "sweep")
    if len(sweep) != CODES:
        raise ValueError(f"the plan holds {len(sweep)} code windows")
    rises, falls, delays = sweep_delays(edges, times, sweep)
    swapped = window_delays(edges, times, indices(plan, "swap"), swap_expected(delays, SWAP_CODES))[2]
    return edges, rises, falls, delays, swapped


def report(corner, setup):
    trim, zq_cpu = zq_cal.trim_codes(setup, Path(setup.folder) / "zq")
    waves, plan, times, vdd, cpu = simulate(corner, setup.header, setup.netlist, setup.folder, trim[0], "long")
    edges, rises, falls, delays, swapped = sweep_measure(waves, plan, times, vdd)
    nonmonotonic, step_max, range_min = figures(delays)
    spacing = spacings(delays, rises, falls)
    skew, duty = receiver_skew(edges, rises, falls)

    swap_error = 0.0
    for position, code in enumerate(SWAP_CODES):
        for name in EDGES:
            other, sign = PARTNER[name]
            moved = swapped[name][position] - (delays[other][code] + sign * PERIOD / 2)
            swap_error = max(swap_error, abs(moved))

    code0_rise = rises[0] + delays["e_rise"][0]
    code0_fall = falls[0] + delays["e_fall"][0]
    rise_time = transition_time(waves["time"], waves["clk_e"], code0_rise, vdd, True)
    fall_time = transition_time(waves["time"], waves["clk_e"], code0_fall, vdd, False)
    middle = rises[CODES // 2]
    current = average_current(waves, middle, middle + 3 * PERIOD)

    print(f"{'code':>4} " + " ".join(f"{name + '_ps':>10}" for name in EDGES) + f" {'spacing_ps':>10}")
    for code in range(CODES):
        print(f"{code:>4} " + " ".join(f"{delays[name][code] * 1e12:10.1f}" for name in EDGES)
              + f" {spacing[code] * 1e12:10.1f}")
    for position, code in enumerate(SWAP_CODES):
        print(f"{code:>4}s " + " ".join(f"{swapped[name][position] * 1e12:10.1f}" for name in EDGES))

    figures_out = {
        "nonmonotonic_steps": nonmonotonic,
        "step_max_ps": step_max * 1e12,
        "range_ps": range_min * 1e12,
        "delay_code0_ps": delays["e_rise"][0] * 1e12,
        "delay_code127_ps": delays["e_rise"][CODES - 1] * 1e12,
        "spacing_min_ps": min(spacing) * 1e12,
        "spacing_max_ps": max(spacing) * 1e12,
        "spacing_error_ps": spacing_error(spacing) * 1e12,
        "dcd_ps": phase_error(delays) * 1e12,
        "duty_error_ps": duty_error(delays) * 1e12,
        "rx_dcd_ps": max(abs(value) for value in skew) * 1e12,
        "rx_duty_error_ps": max(abs(value) for value in duty) * 1e12,
        "swap_error_ps": swap_error * 1e12,
        "clock_rise_ps": rise_time * 1e12,
        "clock_fall_ps": fall_time * 1e12,
        "supply_ma": current * 1e3,
        "power_mw": current * vdd * 1e3,
        "simulated_ns": times[-1] * 1e9,
        "pu_trim": trim[0],
        "zq_cpu_s": zq_cpu,
        "ngspice_cpu_s": cpu,
        "cpu_s": spice.process_cpu_seconds(),
    }
    for name, value in figures_out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    options = parser.parse_args()
    try:
        folder = options.folder or ROOT / "build" / "work" / "dqs" / options.corner
        setup = prepare(LEAVES, options.corner, folder)
        report(setup.corner, setup)
    except (RuntimeError, ValueError, OSError, MeasureError) as error:
        print(f"dqs bench: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
