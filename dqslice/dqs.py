"""The DQS slice's code-stepping deck with the byte's clock load."""
from pathlib import Path

from . import corners

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1e-9
START = 2e-9                 # first DQS boundary at the DRAM
EDGE = 80e-12                # DRAM driver edge, 0 to 100 %
DRAM_OHM = 40
CODE_OHM = 1000
DQS_SPLIT = 0.02             # DQS sources at 0.52 and 0.48 VDDQ in the operating point
STEP = 10e-12                # a 20 ps bound moved single edges by up to 6 ps at ff_cold
RECEIVER_DELAY = 0.3e-9      # pad to line input, 0.2 to 0.36 ns over the corners

# Line delay from clk to clk_e at code 0 and per code, 5 to 8 % above a run at each corner. Windows are
# cut from these bounds, and a window that ends before its edges leave the line fails the bench.
LINE_BOUND = {"ss_hot": (3.25e-9, 19e-12), "tt": (2.55e-9, 15e-12), "ff_cold": (2.1e-9, 11.8e-12)}

COLUMNS = ["time", "v(pad_dqs_p)", "v(pad_dqs_n)", "v(xdqs.clk)", "v(xdqs.clkb)", "v(clk_e)", "v(clk_o)",
           "i(vvdd_dqs)"]


def supplies(corner):
    table = corners.every()
    if corner not in table:
        raise ValueError(f"unknown corner {corner}")
    return table[corner]["vdd"], table[corner].get("params", {}).get("vddq", table[corner]["vdd"])


# STIMULUS

def clock_pwl(start, stop, low, high, first_level, rising_first):
    points = [(0.0, first_level)]
    level = first_level
    boundary, high_next = start, rising_first
    while boundary < stop:
        target = high if high_next else low
        points += [(boundary - EDGE / 2, level), (boundary + EDGE / 2, target)]
        level, high_next = target, not high_next
        boundary += PERIOD / 2
    return " ".join(f"{time:.5e} {value:.6g}" for time, value in points)


def code_sources(plan, times, vdd):
    lines = []
    for bit in range(7):
        points = [(0.0, plan[0][0] >> bit & 1)]
        for index in range(1, len(plan)):
            level = plan[index][0] >> bit & 1
            if level != points[-1][1]:
                points += [(times[index], points[-1][1]), (times[index] + EDGE, level)]
        text = " ".join(f"{time:.5e} {level * vdd:g}" for time, level in points)
        lines += [f"vcode{bit} drive{bit} 0 pwl({text})", f"rcode{bit} drive{bit} dc{bit} {CODE_OHM}"]
    points = [(0.0, 0)]
    for index in range(1, len(plan)):
        level = plan[index][1]
        if level != points[-1][1]:
            points += [(times[index], points[-1][1]), (times[index] + EDGE, level)]
    text = " ".join(f"{time:.5e} {level * vdd:g}" for time, level in points)
    lines += [f"vswap driveswap 0 pwl({text})", f"rswap driveswap swap {CODE_OHM}"]
    return lines


# DECK

def columns_with(probes):
    """COLUMNS and then a voltage column for each probe node."""
    return COLUMNS + [f"v({node})" for node in probes]


def deck(header, netlist, load, vdd, vddq, plan, times, channel, pu_trim, probes=()):
    """The code-stepping deck; probes are extra node names saved and written after COLUMNS."""
    stop = times[-1]
    columns = columns_with(probes)
    dqs_p = clock_pwl(START, stop, 0, vddq, vddq * (0.5 + DQS_SPLIT), True)
    dqs_n = clock_pwl(START, stop, 0, vddq, vddq * (0.5 - DQS_SPLIT), False)
    lines = ["* dqs path code sweep", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'dqs_slice.sp'}", f".include {load}",
             f".include {ROOT / 'benches' / 'dram.sp'}"]
    if channel:
        lines.append(f".include {ROOT / 'channels' / ('chan_' + channel + '.sp')}")
    lines += [
        "",
        "* SUPPLIES",
        f"vvdd_dqs vdd_dqs 0 {vdd}",
        f"vvdd_load vdd_load 0 {vdd}",
        f"vvddq vddq 0 {vddq}",
        "",
        "* DRAM DRIVERS",
    ]
    dram = ("dram_p", "dram_n") if channel else ("pad_dqs_p", "pad_dqs_n")
    for side, node, text in (("p", dram[0], dqs_p), ("n", dram[1], dqs_n)):
        lines += [f"vdram_{side} dram_{side}_src 0 pwl({text})", f"rdram_{side} dram_{side}_src {node} {DRAM_OHM}",
                  f"xdram_{side} {node} 0 dram_pad"]
    if channel:
        lines += ["", "* CHANNELS", f"xchan_p dram_p pad_dqs_p chan_{channel}",
                  f"xchan_n dram_n pad_dqs_n chan_{channel}"]
    lines += ["", "* REGISTERS"]
    for bit in range(6):
        level = (pu_trim >> bit & 1) * vdd
        lines += [f"vput{bit} put{bit}_src 0 {level:g}", f"rput{bit} put{bit}_src put{bit} {CODE_OHM}"]
    lines += [f"vodt odt_src 0 {vdd}", f"rodt odt_src odt {CODE_OHM}"]
    lines += code_sources(plan, times, vdd)
    lines += [
        "",
        "* SLICE AND BYTE LOAD",
        "xdqs pad_dqs_p pad_dqs_n odt put0 put1 put2 put3 put4 put5",
        "+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 swap clk_e clk_o vdd_dqs vddq 0 dqs_slice",
        "xload clk_e clk_o vdd_load 0 byte_clock_load",
        "",
        # Most of the decoder and the termination legs are static, and bypass skips them.
        ".options klu bypass=1",
        f".save {' '.join(columns[1:])}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 5p {stop:.5e} 0 {STEP:g}",
        "rusage all",
        f"wrdata sweep.dat {' '.join(columns[1:])}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
