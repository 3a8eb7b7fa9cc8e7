#!/usr/bin/env python3
import argparse

import numpy as np
from scipy.optimize import least_squares

import eq_common as common

LOW = 1e6
NYQUIST = 1e9
BOOST_MAX_CODE0 = 2.0        # dB, slow corner
BOOST_MIN_CODE7 = 6.0
SUPPLY_MAX = 4e-3
PAIR_BAND = (0.15e9, 1e9)
LFEQ_BAND = (10e6, 100e6)
CURRENTS = {
    "reference": "xctle.xrefdiode",
    "ctle tail, each": "xctle.xtailp",
    "afeq tail": "xafeq.xtail",
    "feedback tail": "xafeq.xfbtail",
    "ncap tail, each": "xncap.xtailp",
}


def fit_pair(frequency, response, start, stop):
    """Zero and pole of K (1 + s/wz) / (1 + s/wp) fitted to a complex response."""
    keep = (frequency >= start) & (frequency <= stop)
    f = frequency[keep]
    h = response[keep]

    def error(p):
        gain, zero, pole = p
        model = gain * (1 + 1j * f / 10 ** zero) / (1 + 1j * f / 10 ** pole)
        difference = (model - h) / np.abs(h)
        return np.concatenate([difference.real, difference.imag])

    guess = [abs(h[0]), np.log10(f[len(f) // 3]), np.log10(f[2 * len(f) // 3])]
    result = least_squares(error, guess)
    _, zero, pole = result.x
    return 10 ** zero, 10 ** pole


def device_current(path):
    return f"@m.xeq.{path}.msky130_fd_pr__nfet_01v8[id]"


def simulate(corner):
    vdd, vddq = common.supply(corner)
    body = f"vpad padsrc 0 dc {0.7 * vddq:.4f} ac 1\nrpad padsrc in {common.PAD_OHM}"
    currents = " ".join(device_current(path) for path in CURRENTS.values())
    lines = ["op", f"print i(vsupplyeq) v(outp) v(outn) v(xeq.midp) v(vref) {currents}"]
    for code in range(8):
        for lfeq in (0, 1):
            lines += [
                common.set_codes(code, lfeq, vdd),
                "ac dec 40 1e5 1e10",
                "let hd = (v(outp) - v(outn)) / v(in)",
                "let hs = (v(xeq.xctle.sourcep) - v(xeq.xctle.sourcen))"
                " / (v(xeq.xctle.gatep) - v(xeq.xctle.gaten))",
                f"wrdata ac_{corner}_{code}_{lfeq}.txt real(hd) imag(hd) real(hs) imag(hs)",
            ]
    name = f"ac_{corner}"
    stdout, cpu = common.run(name, common.deck(corner, name, body, "\n".join(lines)))
    bias = {label: abs(common.printed(stdout, device_current(path))) for label, path in CURRENTS.items()}
    operating = {key: common.printed(stdout, vector) for key, vector in (
        ("supply", "i(vsupplyeq)"), ("outp", "v(outp)"), ("outn", "v(outn)"),
        ("midp", "v(xeq.midp)"), ("vref", "v(vref)"))}
    curves = {}
    for code in range(8):
        for lfeq in (0, 1):
            columns = common.table(common.WORK / f"ac_{corner}_{code}_{lfeq}.txt", 4)
            curves[code, lfeq] = (columns[0], columns[1] + 1j * columns[2], columns[3] + 1j * columns[4])
    return curves, bias, operating, cpu


def level(frequency, response, point):
    return float(np.interp(np.log10(point), np.log10(frequency), 20 * np.log10(np.abs(response))))


def report(corner):
    curves, bias, operating, cpu = simulate(corner)
    failed = []
    print(f"## {corner}")
    print()
    print("| code | LFEQ | gain 1 MHz (dB) | gain 1 GHz (dB) | 1 GHz over 1 MHz (dB) | peak (dB) | "
          "peak at (GHz) | CTLE zero (MHz) | CTLE pole (MHz) |")
    print("|---|---|---|---|---|---|---|---|---|")
    outside = []
    for code in range(8):
        for lfeq in (0, 1):
            frequency, gain, source = curves[code, lfeq]
            low = level(frequency, gain, LOW)
            high = level(frequency, gain, NYQUIST)
            peak = 20 * np.log10(np.abs(gain)).max()
            peak_at = frequency[np.abs(gain).argmax()]
            # The source swing over the gate swing is gm Zs/2 / (1 + gm Zs/2), so one minus it
            # carries the CTLE zero and pole without the afeq loop around the ctle outputs.
            zero, pole = fit_pair(frequency, 1 - source, 1e6, 2e9)
            print(f"| {code} | {'on' if lfeq else 'off'} | {low:.2f} | {high:.2f} | {high - low:.2f} | "
                  f"{peak:.2f} | {peak_at / 1e9:.2f} | {zero / 1e6:.0f} | {pole / 1e6:.0f} |")
            if lfeq:
                continue
            if zero < PAIR_BAND[0] or pole > PAIR_BAND[1]:
                outside.append(code)
            if corner == "ss_hot" and code == 0 and high - low > BOOST_MAX_CODE0:
                failed.append("code 0 boost")
            if corner == "ss_hot" and code == 7 and high - low < BOOST_MIN_CODE7:
                failed.append("code 7 boost")
    print()
    print("| code | LFEQ zero (MHz) | LFEQ pole (MHz) | LFEQ lift (dB) |")
    print("|---|---|---|---|")
    for code in (0, 7):
        frequency, off, _ = curves[code, 0]
        _, on, _ = curves[code, 1]
        zero, pole = fit_pair(frequency, on / off, 1e5, 3e8)
        print(f"| {code} | {zero / 1e6:.1f} | {pole / 1e6:.1f} | {20 * np.log10(pole / zero):.2f} |")
        if not LFEQ_BAND[0] <= zero <= LFEQ_BAND[1]:
            failed.append(f"LFEQ zero at code {code}")
    print()
    print("| operating point | value |")
    print("|---|---|")
    print(f"| eq supply current | {-operating['supply'] * 1e3:.2f} mA |")
    print(f"| output common mode | {(operating['outp'] + operating['outn']) / 2:.3f} V |")
    print(f"| output offset, pad at 0.7 VDDQ | {(operating['outp'] - operating['outn']) * 1e3:.1f} mV |")
    print(f"| ctle output common mode | {operating['midp']:.3f} V |")
    print(f"| vref from the DAC | {operating['vref']:.4f} V |")
    for label, value in bias.items():
        print(f"| {label} | {value * 1e6:.0f} uA |")
    print()
    if -operating["supply"] > SUPPLY_MAX:
        failed.append("supply current")
    if outside:
        failed.append(f"CTLE pair outside {PAIR_BAND[0] / 1e9:.2f} to {PAIR_BAND[1] / 1e9:.0f} GHz "
                      f"at codes {outside}")
    print(f"ngspice CPU {cpu:.1f} s. Misses: {', '.join(failed) if failed else 'none'}.")
    print()
    return failed


def main():
    parser = argparse.ArgumentParser(description="Eq ac gain, CTLE and LFEQ pairs and bias at each corner")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    args = parser.parse_args()
    failed = [miss for corner in args.corner for miss in report(corner)]
    print(f"RESULT eq_ac {' '.join(args.corner)} {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
