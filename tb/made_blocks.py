import json
import math
import resource
from pathlib import Path

import numpy as np

from dqslice import channel as channels
from dqslice.blocks import DRAM_OHM, EDGE, STEP, UI
from dqslice.model import FORMAT, TAIL_LEFT, VREF_CODES, VREF_MID

CORNER = "tt"
VDD = 1.8
VDDQ = 1.8
LENGTH = 40e-9               # kept pulse, as long as a block run's
POINTS = 2 ** 15             # FFT grid of 164 ns, so the LFEQ tail does not wrap into the kept pulse
CHANNELS = {"long": "chan_long"}

# PAD
DRAM_PAD = 250e-15           # benches/dram.sp
TERMINATION = 60.0
PIN = 931e-15                # pin capacitance at ss_hot, benches/leg_pincap.py

# EQ
# tt schematic ac run with LFEQ off (doc/review_runs/eq_ac.md): gain at 1 MHz (dB), CTLE zero and pole (Hz)
CTLE = {
    0: (6.08, 423e6, 517e6),
    1: (4.12, 234e6, 342e6),
    2: (2.19, 305e6, 535e6),
    3: (0.91, 259e6, 507e6),
    4: (-0.75, 224e6, 519e6),
    5: (-1.67, 214e6, 535e6),
    6: (-2.68, 219e6, 593e6),
    7: (-3.41, 219e6, 629e6),
}
# LFEQ zero and pole (Hz) from the same record, which gives codes 0 and 7; the codes between are
# interpolated in the code
LFEQ = {0: (17.1e6, 28.3e6), 7: (16.6e6, 28.9e6)}
OUTPUT_LIMIT = 0.5           # V, differential; see swing()
TRANSFER_REACH = 2.5         # V before the limit, either side of the operating point; the ends stay apart after rounding
TRANSFER_POINTS = 401

# VREF DAC
VREF_LOW = 0.55              # VDDQ at code 0
VREF_HIGH = 0.85             # VDDQ at code 63

# SLICER
# typical figures of the tt block runs (doc/review_runs/blocks.md), nominal offset without mismatch
SLICER = {"offset": 1.6e-3, "sensitivity": 2e-3, "aperture": 50e-12, "clock_to_q": 174e-12,
          "sample_delay": 13e-12}

# DQS
# clk_e rose 6060 ps after the DRAM boundary through the long channel (3.23 ns) at code 0 in the tt
# block runs, and the 7-bit line spanned 1808 ps (doc/review_runs/blocks.md)
STROBE_PATH = 2.83e-9        # DQS pad to slicer clock pin at code 0
CODE_STEP = 1808e-12 / 127
DQS_CODES = 128


class MadeError(RuntimeError):
    pass


def frequencies():
    return np.fft.rfftfreq(POINTS, STEP)


# READ PATH

def pad_transfer(name, frequency):
    """Pad voltage over the DRAM source voltage.

    The 40 ohm driver with the DRAM's pad capacitance is taken as its Thevenin equivalent, and
    the far end of the channel sees the termination in parallel with the pin capacitance. The
    channel's S-parameters (50 ohm ports) come from the scikit-rf view of the same RLGC
    description that gives the ngspice ladder.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    s = channels.network(channels.CHANNELS[CHANNELS[name]], frequency).s
    s11, s21, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 1, 1]
    z0 = channels.PORT_OHMS

    source_divider = 1.0 / (1.0 + 1j * omega * DRAM_OHM * DRAM_PAD)
    source = DRAM_OHM * source_divider
    load = 1.0 / (1.0 / TERMINATION + 1j * omega * PIN)
    gamma_source = (source - z0) / (source + z0)
    gamma_load = (load - z0) / (load + z0)
    gamma_in = s11 + s21 * s21 * gamma_load / (1 - s22 * gamma_load)
    return (source_divider * s21 * (1 + gamma_load) * (1 - gamma_source)
            / (2 * (1 - s22 * gamma_load) * (1 - gamma_source * gamma_in)))


def lfeq_pair(boost):
    share = boost / 7
    return tuple(low + (high - low) * share for low, high in zip(LFEQ[0], LFEQ[7]))


def eq_gain(boost):
    return 10 ** (CTLE[boost][0] / 20)


def eq_transfer(boost, frequency):
    """Small-signal eq, pad to differential output: a gain, the CTLE pair and the LFEQ pair.

    The CTLE zero is 1/(Rs Cs) and its pole (1 + gm Rs / 2)/(Rs Cs). The ac record fits them to
    the degeneration term alone, so the afeq loop's own peaking is left out.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    _, zero, pole = CTLE[boost]
    lfeq_zero, lfeq_pole = lfeq_pair(boost)
    return eq_gain(boost) * (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole)) \
        * (1 + s / (2 * math.pi * lfeq_zero)) / (1 + s / (2 * math.pi * lfeq_pole))


def response(transfer, amplitude, edge=EDGE, count=POINTS):
    """Output over LENGTH to a one-UI pulse of `amplitude` with linear edges, from t = 0 at its
    leading boundary (half-way up the first edge), as the block runs sample it."""
    frequency = np.fft.rfftfreq(count, STEP)
    spectrum = amplitude * channels.trapezoid_spectrum(frequency, UI, edge, -edge / 2)
    wave = np.fft.irfft(transfer * spectrum, n=count) / STEP
    return wave[:int(round(LENGTH / STEP))]


def swing(value):
    """Output limit of the eq: a tanh of +-OUTPUT_LIMIT.

    The ac record is small-signal, and a pulse through it alone peaks at 2.0 V at boost 0. The
    limit is set so that boost 0 peaks near the 1.0 V of the tt block runs' transistor pulse.
    """
    return OUTPUT_LIMIT * np.tanh(np.asarray(value) / OUTPUT_LIMIT)


def settled(pulse):
    """The pulse's largest value in its last UI against its peak, as the model requires."""
    pulse = np.asarray(pulse, dtype=float)
    per_ui = int(round(UI / STEP))
    peak = np.abs(pulse).max()
    if pulse.size < 2 * per_ui or not peak > 0:
        raise MadeError("a pulse needs two UIs or more and a peak")
    return np.abs(pulse[-per_ui:]).max() <= TAIL_LEFT * peak


def pad_mean(name):
    """Pad level with the DRAM source at VDDQ/2, through the channel's DC resistance."""
    series = DRAM_OHM + channels.CHANNELS[CHANNELS[name]].r_dc
    return VDDQ / 2 + VDDQ / 2 * series / (series + TERMINATION)


def read_run(name, boost, pad, vref):
    """Mean output at VREF code 32, the small-signal pulse, the output transfer and the vref gain
    at one boost code.

    As in a block run, the pulse is the small-signal response scaled to a full swing, and the
    transfer maps the small-signal superposition onto the eq's limited output, so that it passes
    through the mean with unit slope. The eq is pseudo-differential, so vref enters with the
    opposite sign of the pad.
    """
    gain = eq_gain(boost)
    centre = gain * (pad_mean(name) - vref)
    slope = 1.0 - math.tanh(centre / OUTPUT_LIMIT) ** 2
    pulse = slope * 2 * response(pad * eq_transfer(boost, frequencies()), VDDQ / 2)
    if not settled(pulse):
        raise MadeError(f"the {name} channel's pulse at boost {boost} has not settled in its last UI")
    mean = float(swing(centre))
    before = np.linspace(-TRANSFER_REACH, TRANSFER_REACH, TRANSFER_POINTS)
    transfer = {"in": mean + slope * before, "out": swing(centre + before)}
    return {"mean": mean, "pulse": pulse, "transfer": transfer, "vref_gain": -gain * slope}


# VREF, DQS

def vref_levels():
    return VDDQ * np.linspace(VREF_LOW, VREF_HIGH, VREF_CODES)


def strobe(name):
    """clk_e and clk_o rises at code 0 after a rising DRAM boundary; swap exchanges the clocks."""
    even = channels.CHANNELS[CHANNELS[name]].delay + STROBE_PATH
    return {"clk_e": {"0": even, "1": even + UI}, "clk_o": {"0": even + UI, "1": even}}


# RECORD

def record(names=("long",)):
    """A block-run file made from the read path's equations at tt, with no transistor run.

    The read path is the 40 ohm DRAM driver's 80 ps edge, the channel's S21, the termination and
    pin capacitance, and the eq as its gain, zeros and poles from the tt ac record with an output
    limit. VREF is the nominal ladder, the slicer takes its typical figures and the DQS table is
    the channel delay plus a fixed path at code 0 and an even step a code. As in the block runs,
    the pulse is small-signal and the limit acts on the superposition. On the long channel the
    model's best codes on it are boost 2 and VREF 33, with a PRBS7 eye of 868 mV and 0.93 UI, a
    wide eye of the same shape as the tt transistor one, so the logic bench's cases see the
    training problem that the lanes see. These are no transistor
    figures: the design's eye comes from the blocks and lane benches alone.
    """
    start = resource.getrusage(resource.RUSAGE_SELF)
    unknown = [name for name in names if name not in CHANNELS]
    if unknown or not names:
        raise MadeError(f"no channel {unknown or names!r}; the channels are {sorted(CHANNELS)}")
    vref = vref_levels()
    read, gains = {}, {}
    for name in names:
        pad = pad_transfer(name, frequencies())
        read[name] = {}
        for boost in CTLE:
            run = read_run(name, boost, pad, vref[VREF_MID])
            read[name][str(boost)] = {"mean": round(run["mean"], 7),
                                      "pulse": [round(float(value), 7) for value in run["pulse"]],
                                      "transfer": {side: [round(float(value), 7) for value in values]
                                                   for side, values in run["transfer"].items()}}
            if name == names[0]:
                gains[str(boost)] = round(run["vref_gain"], 6)
    table = (CODE_STEP * np.arange(DQS_CODES)).tolist()
    used = resource.getrusage(resource.RUSAGE_SELF)
    return {
        "format": FORMAT,
        "generator": "tb/made_blocks.py, from equations, no transistor run",
        "corner": CORNER,
        "vdd": VDD,
        "vddq": VDDQ,
        "ui": UI,
        "step": STEP,
        "read": read,
        "vref": [round(float(level), 7) for level in vref],
        "vref_gain": gains,
        "slicer": dict(SLICER),
        "dqs": {"path": {name: strobe(name) for name in names},
                "code_delay": {"clk_e": table, "clk_o": list(table)}},
        "cpu_s": round(used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime, 1),
    }


def write(path, names=("long",)):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = record(names)
    path.write_text(json.dumps(data, separators=(",", ":")) + "\n")
    return data
