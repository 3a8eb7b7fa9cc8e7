import copy
import json
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from dqslice import model
from dqslice.prbs import prbs7

CHANNEL = "long"
DQ = 8
CODES = 128
PRBS = prbs7(127)

# Each bit gets its own skew (uniform within +-10 ps), even and odd slicer offsets (3 mV rms) and
# deserialiser word boundary, from seed 7. Bit 0 keeps no skew and no offset, because the lane
# simulates bit 0 with its own transistor slicer.
SEED = 7
SKEW_MAX = 10e-12
OFFSET_RMS = 3e-3

TRAINING_CYCLES = 1_000_000   # time-out of one training, in core cycles
ZQ_CYCLES = 20_000
WIDTH_TOLERANCE = 3           # codes; rd_train judges 144 bits, the model's window all 254 decisions
CENTRE_TOLERANCE = 2          # codes

# S1: deserialiser word boundaries spread over the word
S1_PHASES = (0, 5, 11, 2, 15, 7, 9, 13)

# R2: the termination at 66 ohm and a 90 mV eye
RTT_NOMINAL = 60.0
RTT_HIGH = 66.0
DRAM_OHM = 40.0
EYE_R2 = 0.090

# S2: the eye centre this far beyond the eye's top edge at VREF code 32
OFFSET_MARGIN = 0.015
OFFSET_ROUNDS = 10

# G4: the delay line's step at ff_cold, stated because the bench's blocks stand for tt alone.
# The ff_cold block runs of the 7-bit line give 1.45 ns over 127 codes.
FF_COLD_STEP = 11.4e-12
SKEW_POINTS = 8

# ZQ leg model: a fixed branch with `code` LSB branches in parallel, as in pu_leg and pd_leg at
# tt (286 ohm of poly plus a 9.5 % switch, and 25.6 k LSB branches plus their switches)
PU_LEG = (316.0, 26_000.0)
PD_LEG = (300.0, 24_500.0)
ZQ_OHM = 240.0
ZQ_CMP_OFFSET = 0.003 / 1.8   # 3 mV of comparator offset, as a share of VDDQ


class CaseError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    toplevel: str
    module: str
    setup: Callable             # (folder, blocks data) -> case dict for the cocotb module
    check: Callable             # (result, case dict) -> list of problems
    about: str = ""


# BYTE

def byte(seed=SEED, phases=None):
    generator = np.random.default_rng(seed)
    skew = generator.uniform(-SKEW_MAX, SKEW_MAX, DQ)
    offset = generator.normal(0.0, OFFSET_RMS, (DQ, 2))
    phase = generator.integers(0, 16, DQ) if phases is None else np.asarray(phases)
    skew[0] = 0.0
    offset[0] = 0.0
    return [{"skew": float(skew[index]), "offset": [float(value) for value in offset[index]],
             "phase": int(phase[index])} for index in range(DQ)]


def write_blocks(data, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "blocks.json"
    path.write_text(json.dumps(data))
    return str(path)


def training(data, folder, **extra):
    case = {"blocks": write_blocks(data, folder), "channel": CHANNEL, "dq": byte(),
            "cycles": TRAINING_CYCLES}
    case.update(extra)
    return case


# BLOCK-RUN TRANSFORMS

def pad_centre(vddq, rtt):
    """Middle of the pad's high (VDDQ) and low (DRAM driver against RTT) levels."""
    return vddq * (1.0 + DRAM_OHM / (DRAM_OHM + rtt)) / 2.0


def shift_mean(data, pad_shift):
    """Move the pad's mean level by pad_shift (V), referred to the slicer input.

    The eq is pseudo-differential, so a pad step acts as the opposite VREF step.
    """
    data = copy.deepcopy(data)
    for codes in data["read"].values():
        for boost, run in codes.items():
            run["mean"] -= data["vref_gain"][boost] * pad_shift
    return data


def scale_eye(data, height, channel=CHANNEL):
    """Scale every pulse of the channel by one factor that makes the widest eye `height` tall.

    The eq is linear at such a small eye, so its output transfer goes.
    """
    data = copy.deepcopy(data)
    for run in data["read"][channel].values():
        run["transfer"] = {"in": [-10.0, run["mean"], 10.0], "out": [-10.0, run["mean"], 10.0]}
    blocks = model.Blocks.from_dict(data)
    tallest = max(model.eye(blocks, channel, int(boost)).height for boost in data["read"][channel])
    if tallest <= 0:
        raise CaseError(f"the {channel} channel shows no open eye to scale")
    data = copy.deepcopy(data)
    for run in data["read"][channel].values():
        run["pulse"] = (np.asarray(run["pulse"]) * height / tallest).tolist()
    return data


def r2_termination(data):
    """The blocks with the pad centre of a 66 ohm termination and the eye scaled to 90 mV."""
    vddq = data["vddq"]
    shifted = shift_mean(data, pad_centre(vddq, RTT_HIGH) - pad_centre(vddq, RTT_NOMINAL))
    return scale_eye(shifted, EYE_R2)


def lower(run, amount):
    """Move a read run's output down, after the eq's transfer."""
    run["mean"] -= amount
    for name in ("in", "out"):
        run["transfer"][name] = [value - amount for value in run["transfer"][name]]


def offset_eye(data, channel=CHANNEL, dq=None):
    """The eye moved down until VREF code 32 lies above its top edge at every boost code.

    The top edge at the eye's centre phase is the first guess. Where the eye is taller away from
    its centre some delay code still passes, so the eye moves down further, a margin at a time,
    until no delay code passes at VREF code 32 for any bit of the byte, and then one margin more.
    """
    blocks = model.Blocks.from_dict(data)
    tops = [model.eye(blocks, channel, int(boost)) for boost in data["read"][channel]]
    shift = max(found.level + found.height_centre / 2 for found in tops) + OFFSET_MARGIN
    for _ in range(OFFSET_ROUNDS):
        shifted = copy.deepcopy(data)
        for run in shifted["read"][channel].values():
            lower(run, shift)
        moved = model.Blocks.from_dict(shifted)
        if not any(passing[swap].any() for entry in (dq or byte()) for boost in data["read"][channel]
                   for passing in [bit_passing(moved, channel, entry, int(boost), 32)] for swap in (0, 1)):
            for run in shifted["read"][channel].values():
                lower(run, OFFSET_MARGIN)
            return shifted
        shift += OFFSET_MARGIN
    raise ValueError(f"the eye still opens at VREF code 32 after a shift of {shift * 1e3:.0f} mV")


def ff_cold_line(data, step=FF_COLD_STEP):
    """The blocks with a delay line stepping `step` a code, as at ff_cold."""
    data = copy.deepcopy(data)
    table = (step * np.arange(CODES)).tolist()
    data["dqs"]["code_delay"] = {"clk_e": table, "clk_o": list(table)}
    return data


def with_skew(dq, skew):
    return [dict(entry, skew=entry["skew"] + skew) for entry in dq]


# MODEL TRUTH

def runs(passing):
    """(first, last) code of every run of passing codes."""
    found, start = [], None
    for code, good in enumerate(passing):
        if good and start is None:
            start = code
        if not good and start is not None:
            found.append((start, code - 1))
            start = None
    if start is not None:
        found.append((start, len(passing) - 1))
    return found


def clipped(run, codes=CODES):
    return run[0] == 0 or run[1] == codes - 1


def widest_whole(windows):
    """Width in codes of the widest window that touches neither end, 0 when none does."""
    return max([run[1] - run[0] + 1 for found in windows.values() for run in found if not clipped(run)],
               default=0)


def bit_passing(blocks, channel, entry, boost, vref):
    """Whether each delay code passes, per swap state, from the model."""
    codes = np.arange(blocks.dqs.codes)
    return {swap: model.sweep_errors(model.sweep_decisions(blocks, channel, boost, vref, codes, swap, PRBS,
                                                           skew=entry["skew"], offset=tuple(entry["offset"])),
                                     PRBS) == 0
            for swap in (0, 1)}


def bit_windows(blocks, channel, entry, boost, vref):
    """Passing runs of delay codes in each swap state, from the model."""
    return {swap: runs(passing) for swap, passing in bit_passing(blocks, channel, entry, boost, vref).items()}


def byte_centres(common, tolerance=WIDTH_TOLERANCE):
    """(swap, centre code, width) of every common window that could be the byte's choice.

    That is each whole window within `tolerance` codes of the widest whole one, or each clipped
    one in the same way when no whole window exists.
    """
    found = [(swap, run) for swap, passing in common.items() for run in runs(passing)]
    whole = [(swap, run) for swap, run in found if not clipped(run)]
    pool = whole or found
    if not pool:
        return []
    widest = max(run[1] - run[0] + 1 for _, run in pool)
    return [(swap, (run[0] + run[1]) / 2, run[1] - run[0] + 1) for swap, run in pool
            if run[1] - run[0] + 1 >= widest - tolerance]


# CHECKS

def finished(result):
    problems = []
    if not result.get("finished"):
        problems.append("the run did not finish within its cycle limit")
    if not result.get("cocotb_passed"):
        problems.append("the cocotb test failed")
    return problems


def trained(result, case, flagged=()):
    """Every bit outside `flagged` trains, and the byte's codes sample it inside a whole window."""
    problems = finished(result)
    if problems:
        return problems
    blocks = model.load(case["blocks"])
    channel = case["channel"]
    if result["byte_fail"]:
        problems.append("byte_fail is set")
    if result["timeout"]:
        problems.append("timeout is set")
    common = {swap: np.ones(CODES, dtype=bool) for swap in (0, 1)}
    for index, entry in enumerate(case["dq"]):
        if index in flagged:
            continue
        for name in ("bit_fail", "slip_fail"):
            if result[name][index]:
                problems.append(f"DQ{index}: {name} is set")
        if not result["aligned"][index]:
            problems.append(f"DQ{index}: the word boundary does not read the marker")
        boost, vref = result["boost"][index], result["vref"][index]
        passing = bit_passing(blocks, channel, entry, boost, vref)
        windows = {swap: runs(codes) for swap, codes in passing.items()}
        for swap in (0, 1):
            common[swap] &= passing[swap]
        if result["clipped"][index] and any(not clipped(run) for swap in (0, 1) for run in windows[swap]):
            problems.append(f"DQ{index}: its window is marked clipped while the model shows a whole one")
        inside = [run for run in windows[result["swap"]] if run[0] <= result["dqs"] <= run[1]]
        if not inside:
            problems.append(f"DQ{index}: code {result['dqs']} swap {result['swap']} samples outside "
                            f"the eye at boost {boost} VREF {vref}")
        widest = widest_whole(windows)
        if widest and abs(result["width"][index] - widest) > WIDTH_TOLERANCE:
            problems.append(f"DQ{index}: window width {result['width'][index]} codes, the model's "
                            f"widest whole window {widest}")

    # the byte's code at the centre of the common window
    # A bit's own window may be clipped where the byte samples it, since the common window's edges
    # come from the bits whose edges are real. Only a clipped common window is wrong while a whole
    # one exists, and byte_centres holds whole ones alone whenever there are any.
    choices = byte_centres(common)
    if not choices:
        problems.append("the model shows no common window")
    elif not any(swap == result["swap"] and abs(result["dqs"] - centre) <= CENTRE_TOLERANCE
                 for swap, centre, _ in choices):
        problems.append(f"code {result['dqs']} swap {result['swap']} is not at the centre of a widest "
                        f"common window ({', '.join(f'swap {s} code {c:g}' for s, c, _ in choices)})")
    elif not any(abs(result["byte_width"] - width) <= WIDTH_TOLERANCE for _, _, width in choices):
        problems.append(f"byte_width {result['byte_width']} codes against the model's "
                        f"{', '.join(str(width) for _, _, width in choices)}")
    return problems


def check_clean(result, case):
    return trained(result, case)


def check_flagged(index):
    def check(result, case):
        problems = trained(result, case, flagged=(index,))
        if not problems and not (result["bit_fail"][index] or result["slip_fail"][index]):
            problems.append(f"DQ{index} is stuck and carries no flag")
        return problems
    return check


def check_dqs_stopped(result, case):
    problems = finished(result)
    if problems:
        return problems
    if not all(result["bit_fail"]):
        problems.append(f"bit_fail is {result['bit_fail']} with no strobe, every bit must fail")
    if not result["byte_fail"]:
        problems.append("byte_fail is clear with no strobe")
    if not result["timeout"]:
        problems.append("timeout is clear with no strobe")
    return problems


def check_offset(result, case):
    problems = trained(result, case)
    if problems:
        return problems
    seen = [entry for log in result["log"] for entry in log if entry[1] == 32]
    if not seen:
        problems.append("no setting at VREF code 32 was driven")
    elif any(entry[4] for entry in seen):
        problems.append("the premise fails: some setting at VREF code 32 opens an eye")
    moved = [code for code in result["vref"] if code == 32]
    if moved:
        problems.append(f"VREF codes {result['vref']} still hold 32")
    return problems


def check_phases(result, case):
    problems = trained(result, case)
    moved = [(final - entry["phase"]) % 16 for final, entry in zip(result.get("phase", []), case["dq"])]
    if not problems and len(set(moved)) < 2:
        problems.append(f"every DQ slipped alike ({moved}), so the case did not test unequal phases")
    return problems


def leg_ohm(code, branch):
    """A trimmed leg: the fixed branch and `code` LSB branches in parallel."""
    fixed_ohm, lsb_ohm = branch
    return 1.0 / (1.0 / fixed_ohm + code / lsb_ohm)


def zq_expected(case):
    leg = leg_ohm

    def node_pu(code):
        return ZQ_OHM / (ZQ_OHM + leg(code, case["pu_leg"]))

    threshold = 0.5 + case["cmp_offset"]
    pu = next((code for code in range(64) if node_pu(code) > threshold), None)
    if pu is None or pu == 0:
        raise CaseError("the leg model gives no pull-up crossing inside the trim range")
    pull_up = leg(pu, case["pu_leg"])
    pd = next((code for code in range(64)
               if leg(code, case["pd_leg"]) / (leg(code, case["pd_leg"]) + pull_up) <= threshold), None)
    if pd is None or pd == 0:
        raise CaseError("the leg model gives no pull-down crossing inside the trim range")
    return pu, pd


def check_zq(result, case):
    problems = finished(result)
    if problems:
        return problems
    pu, pd = zq_expected(case)
    if result["fail"]:
        problems.append("fail is set with the resistor in place")
    if (result["pu_code"], result["pd_code"]) != (pu, pd):
        problems.append(f"codes {result['pu_code']}/{result['pd_code']}, the leg model gives {pu}/{pd}")
    return problems


def check_zq_top(result, case):
    problems = check_zq(result, case)
    if not problems and (result["pu_trim"], result["pd_trim"]) != (result["pu_code"], result["pd_code"]):
        problems.append(f"the trim outputs {result['pu_trim']}/{result['pd_trim']} differ from the ZQ "
                        f"register {result['pu_code']}/{result['pd_code']}")
    return problems


def check_zq_missing(result, case):
    problems = finished(result)
    if problems:
        return problems
    bound = 2 * 64 * (result["settle"] + 1)
    if not result["fail"]:
        problems.append("fail is clear with no resistor")
    if result["cycles"] > bound + 16:
        problems.append(f"calibration took {result['cycles']} cycles, more than {bound}")
    if (result["pu_code"], result["pd_code"]) != (32, 32):
        problems.append(f"codes {result['pu_code']}/{result['pd_code']} after a failure, 32/32 expected")
    return problems


# CASE LIST

def zq_case(folder, data, resistor):
    return {"pu_leg": PU_LEG, "pd_leg": PD_LEG, "zq_ohm": resistor, "cmp_offset": ZQ_CMP_OFFSET,
            "cycles": ZQ_CYCLES, "seed": 3}


def stuck(index, level):
    def setup(folder, data):
        case = training(data, folder)
        case["dq"][index]["hold"] = level
        return case
    return setup


def skewed(skew):
    def setup(folder, data):
        case = training(ff_cold_line(data), folder)
        case["dq"] = with_skew(case["dq"], skew)
        return case
    return setup


def cases(ui=5e-10):
    read = ("read_player", "tb.read_training")
    zq = ("zq_cal", "tb.zq_calibration")
    found = [
        Case("clean_byte_tt", *read, lambda folder, data: training(data, folder), check_clean,
             "a clean byte on the made tt blocks"),
        Case("r2_rtt66_eye90mv", *read, lambda folder, data: training(r2_termination(data), folder),
             check_clean, "pad centre of a 66 ohm termination, eye scaled to 90 mV"),
        Case("r6_dq_stuck_low", *read, stuck(3, 0), check_flagged(3), "DQ3 held at 0"),
        Case("r6_dq_stuck_high", *read, stuck(5, 1), check_flagged(5), "DQ5 held at 1"),
        Case("r6_dqs_stopped", *read, lambda folder, data: training(data, folder, dqs_stopped=True),
             check_dqs_stopped, "no strobe, so no word arrives"),
        Case("s2_offset_eye", *read, lambda folder, data: training(offset_eye(data), folder),
             check_offset, "no window at VREF code 32"),
        Case("s1_deser_phases", *read,
             lambda folder, data: dict(training(data, folder), dq=byte(phases=S1_PHASES)),
             check_phases, "unequal word boundaries across the byte"),
    ]
    for point in range(SKEW_POINTS):
        skew = ui * point / SKEW_POINTS
        found.append(Case(f"g4_skew_{round(skew * 1e12):03d}ps", *read, skewed(skew), check_clean,
                          f"DQ-to-DQS skew {skew * 1e12:.1f} ps at the ff_cold step"))
    found += [
        Case("zq_no_resistor", *zq, lambda folder, data: zq_case(folder, data, None), check_zq_missing,
             "ZQ pin open"),
        Case("zq_240ohm", *zq, lambda folder, data: zq_case(folder, data, ZQ_OHM), check_zq,
             "ZQ pin at 240 ohm"),
        Case("zq_registers", "dqslice_ctrl", "tb.top_zq", lambda folder, data: zq_case(folder, data, ZQ_OHM),
             check_zq_top, "ZQ started and read back through the register bus of the top"),
    ]
    return found
