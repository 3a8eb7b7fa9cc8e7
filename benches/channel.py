#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from dqslice import channel, spice
from dqslice.measure import MeasureError

LOSS_FIGURES = {"chan_long": "long_loss_db", "chan_short": "short_loss_db"}
PLOT_CHANNELS = ("chan_long", "chan_short", "chan_12db")
PULSE_CHANNEL = "chan_long"

AC_START = 100e6
AC_STOP = 4e9
AC_POINTS = 40
AC_AGREEMENT_DB = 0.05  # ngspice against scikit-rf, where the loss is under 40 dB

PULSE_WIDTH = 500e-12
PULSE_EDGE = 30e-12
PULSE_START = 100e-12
TRAN_STEP = 5e-12
TRAN_STOP = 16e-9
FFT_POINTS = 1 << 14


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "channel")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# CHANNEL FILES

def check_channel_files(names):
    for name in names:
        path = channel.channel_path(name)
        if not path.exists():
            raise BenchError(f"{path} is missing, remake it with python3 -m dqslice.channel")
        if not channel.same_text(path.read_text(), channel.channel_file(channel.CHANNELS[name])):
            raise BenchError(f"{path} differs from dqslice/channel.py, "
                             "remake it with python3 -m dqslice.channel")


# AC

def ac_deck(names):
    lines = ["channel ac, 50 ohm ports"]
    lines += [f".include {channel.channel_path(name)}" for name in names]
    for name in names:
        lines += [f"v_{name} in_{name} 0 dc 0 ac 1",
                  f"rs_{name} in_{name} a_{name} {channel.PORT_OHMS:g}",
                  f"x_{name} a_{name} b_{name} {name}",
                  f"rl_{name} b_{name} 0 {channel.PORT_OHMS:g}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}"]
    vectors = []
    for name in names:
        lines += [f"let re_{name} = 2 * real(v(b_{name}))",
                  f"let im_{name} = 2 * imag(v(b_{name}))"]
        vectors += [f"re_{name}", f"im_{name}"]
    lines += [f"wrdata ac.dat {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ac(folder, names):
    deck = folder / "ac.sp"
    deck.write_text(ac_deck(names))
    (folder / "ac.dat").unlink(missing_ok=True)
    spice.run(deck, folder)
    columns = ["frequency"] + [f"{part}_{name}" for name in names for part in ("re", "im")]
    data = spice.read_wrdata(folder / "ac.dat", columns)
    frequency = data["frequency"]
    expected = np.linspace(AC_START, AC_STOP, AC_POINTS)
    if frequency.shape != expected.shape or np.abs(frequency - expected).max() > 1.0:
        raise MeasureError(f"ac.dat holds {frequency.size} frequencies, "
                           f"not the {AC_POINTS} asked for")
    s21 = {name: data[f"re_{name}"] + 1j * data[f"im_{name}"] for name in names}
    for name, values in s21.items():
        if not np.all(np.isfinite(values)) or np.any(np.abs(values) == 0):
            raise MeasureError(f"the ac result of {name} holds a zero or a value "
                               "that is not finite")
    return frequency, s21


def loss_at(frequency, s21, target=channel.REFERENCE_HZ):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1.0:
        raise MeasureError(f"the ac sweep has no point at {target:g} Hz")
    return -20 * np.log10(np.abs(s21[index]))


def check_agreement(frequency, s21):
    for name, values in s21.items():
        model = channel.network(channel.CHANNELS[name], frequency).s[:, 1, 0]
        simulated_db = 20 * np.log10(np.abs(values))
        model_db = 20 * np.log10(np.abs(model))
        keep = model_db > -40
        worst = np.abs(simulated_db - model_db)[keep].max()
        if worst > AC_AGREEMENT_DB:
            raise BenchError(f"{name}: ngspice and scikit-rf differ by {worst:.3f} dB in |S21|")


# PULSE

def tran_deck(name):
    source = (f"pulse(0 1 {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
              f"{PULSE_WIDTH - PULSE_EDGE:g} 1)")
    return "\n".join([
        "channel pulse, 50 ohm ports",
        f".include {channel.channel_path(name)}",
        f"v_source in 0 {source}",
        f"r_source in a {channel.PORT_OHMS:g}",
        f"x_channel a b {name}",
        f"r_load b 0 {channel.PORT_OHMS:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g}",
        "linearize v(b)",
        "wrdata tran.dat v(b)",
        ".endc",
        ".end",
    ]) + "\n"


def run_pulse(folder, name):
    deck = folder / "tran.sp"
    deck.write_text(tran_deck(name))
    (folder / "tran.dat").unlink(missing_ok=True)
    spice.run(deck, folder)
    data = spice.read_wrdata(folder / "tran.dat", ["time", "v(b)"])
    time = data["time"]
    if time[-1] < 0.99 * TRAN_STOP:
        raise MeasureError(f"tran.dat stops at {time[-1] * 1e9:.2f} ns of {TRAN_STOP * 1e9:.0f}")
    return time, data["v(b)"]


def reference_pulse(name, scale=1.0):
    frequency = np.fft.rfftfreq(FFT_POINTS, TRAN_STEP)
    s21 = channel.network(channel.CHANNELS[name], frequency).s[:, 1, 0]
    return channel.pulse_response(scale * s21, TRAN_STEP, FFT_POINTS, PULSE_WIDTH, PULSE_EDGE,
                                  PULSE_START)


# PLOT

def plot(path, frequency, s21):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fine = np.linspace(10e6, AC_STOP, 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, colour in zip(PLOT_CHANNELS, ("C0", "C1", "C2")):
        model = channel.network(channel.CHANNELS[name], fine).s[:, 1, 0]
        label = channel.CHANNELS[name].title
        axes.plot(fine / 1e9, 20 * np.log10(np.abs(model)), color=colour,
                  label=f"{label}, scikit-rf")
        axes.plot(frequency / 1e9, 20 * np.log10(np.abs(s21[name])), "o", color=colour,
                  markersize=3, label=f"{label}, ngspice")
    axes.axvline(1.0, color="0.6", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(0, AC_STOP / 1e9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# MAIN

def measure(plot_path=None):
    folder = work_folder()
    names = PLOT_CHANNELS if plot_path else tuple(LOSS_FIGURES)
    check_channel_files(names)

    frequency, s21 = run_ac(folder, names)
    check_agreement(frequency, s21)
    figures = {figure: loss_at(frequency, s21[name]) for name, figure in LOSS_FIGURES.items()}

    time, simulated = run_pulse(folder, PULSE_CHANNEL)
    reference = reference_pulse(PULSE_CHANNEL)
    figures["pulse_err_pct"] = channel.pulse_error_pct(time, simulated, reference, TRAN_STEP)
    if plot_path:
        plot(plot_path, frequency, s21)
    figures["cpu_s"] = spice.process_cpu_seconds()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel ladders against scikit-rf.")
    parser.add_argument("--plot", metavar="PNG", help="also draw |S21| of every channel")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.plot)
    except (BenchError, MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
