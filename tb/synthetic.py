from math import erf, sqrt

import numpy as np

UI = 5e-10
STEP = 5e-12
VDDQ = 1.8


def pulse(amplitude, delay=8e-10, spread=1.4e-10, tail=0.03, length=8e-9):
    """A one-UI pulse smoothed by a Gaussian edge, with an optional slow tail."""
    t = np.arange(0.0, length, STEP)
    rise = np.array([erf(x) for x in (t - delay) / (sqrt(2) * spread)])
    fall = np.array([erf(x) for x in (t - delay - UI) / (sqrt(2) * spread)])
    shape = 0.5 * (rise - fall)
    slow = tail * amplitude * np.exp(-np.clip(t - delay - UI, 0.0, None) / 5e-9) * (t > delay + UI)
    return amplitude * shape + slow


def record(amplitudes=(0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3), mean=0.0, gain=-0.8,
           clk_e=1.0e-9, code_step=9e-12, codes=128, channels=("long",)):
    """Boost code k gets amplitudes[k]; VREF code 32 sits at 0.70 VDDQ."""
    read = {}
    for channel in channels:
        read[channel] = {str(code): {"mean": float(mean), "pulse": pulse(amplitude).tolist(),
                                     "transfer": {"in": [-VDDQ, 0.0, VDDQ], "out": [-VDDQ, 0.0, VDDQ]}}
                         for code, amplitude in enumerate(amplitudes)}
    vref = (VDDQ * (0.70 + (np.arange(64) - 32) * 0.30 / 63)).tolist()
    delay = (code_step * np.arange(codes)).tolist()
    return {
        "format": "dqslice-blocks-2", "corner": "tt", "vdd": VDDQ, "vddq": VDDQ,
        "ui": UI, "step": STEP,
        "read": read,
        "vref": vref,
        "vref_gain": {str(code): gain for code in range(len(amplitudes))},
        "slicer": {"offset": 0.0, "sensitivity": 0.003, "aperture": 2e-11, "clock_to_q": 1.5e-10},
        "dqs": {"path": {channel: {"clk_e": {"0": clk_e, "1": clk_e + UI},
                                   "clk_o": {"0": clk_e + UI, "1": clk_e + 2 * UI}} for channel in channels},
                "code_delay": {"clk_e": delay, "clk_o": delay}},
        "cpu_s": 0.0,
    }
