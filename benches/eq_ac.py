#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import blocks, spice  # noqa: E402
from dqslice.benchsetup import extraction_problem, prepare  # noqa: E402
from dqslice.measure import MeasureError  # noqa: E402
from tb import zq_cal  # noqa: E402

LEAVES = ["esd", "pu_leg", "pd_leg", "predrv", "vref_dac", "eq", "slicer", "deser8", "zq_ref"]
LEVELS = ["circuits/dq_drv.sp"]
LOW = 1e6
NYQUIST = 1e9
BOOSTS = range(8)
SWEEP = "dec 40 1e5 1e10"
PAIR_FIT = (1e6, 2e9)        # CTLE fit band
LFEQ_FIT = (1e5, 3e8)        # LFEQ fit band, on over off
BIAS = {
    "reference": "xctle.xrefdiode",
    "ctle tail, each": "xctle.xtailp",
    "afeq tail": "xafeq.xtail",
    "feedback tail": "xafeq.xfbtail",
    "ncap tail, each": "xncap.xtailp",
}


# FITS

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


def level(frequency, response, point):
    return float(np.interp(np.log10(point), np.log10(frequency), 20 * np.log10(np.abs(response))))


# DECK

def device_current(path):
    return f"@m.xeq.{path}.msky130_fd_pr__nfet_01v8[id]"


def hierarchical(netlist_text):
    """Whether the eq is simulated as its schematic, with its stages as subcircuits.

    The extracted eq is one flat subcircuit, where a net xctle/sourcep is named xctle_sourcep and
    the devices are renumbered, so its tail currents cannot be probed by name.
    """
    return any(line.split()[:2] == [".subckt", "ctle"] for line in netlist_text.lower().splitlines())


def ctle_net(netlist_text, net):
    return f"xeq.xctle{'.' if hierarchical(netlist_text) else '_'}{net}"


def curve_file(code, lfeq):
    return f"ac_{code}_{lfeq}.dat"


def ac_deck(setup, vdd, vddq, trim, vref_code=blocks.VREF_CODE):
    """The eq behind the read pad, loaded by both slicers, in an ac run at every boost code with LFEQ
    off and on.

    The 40 ohm DRAM driver sits at its mean level, so the pad settles where the termination legs
    (trim, the pull-up and pull-down codes) put the middle of a read, and the ac source is its own. The CTLE fit reads the
    pair's source and gate swings as well as the output.
    """
    lines = [f"* eq ac through the read pad, leg trims {trim[0]} and {trim[1]}, vref code {vref_code}"]
    lines += blocks.include_lines(setup)[:2] + [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".include {ROOT / 'benches' / 'dram.sp'}"]
    lines += blocks.read_supplies(vdd, vddq)
    lines += [
        "",
        "* DRAM DRIVER",
        f"vdram dram_src 0 dc {vddq / 2:.5g} ac 1",
        f"rdram dram_src pad {blocks.DRAM_OHM}",
        "xdram pad 0 dram_pad",
        "",
        "* REGISTERS",
    ]
    lines += blocks.static_code("put", blocks.bits_of(trim[0], 6))
    lines += blocks.static_code("pdt", blocks.bits_of(trim[1], 6))
    lines += blocks.static_code("vc", blocks.bits_of(vref_code, 6))
    lines += blocks.static_code("ser_out", [0]) + blocks.static_code("oe", [0]) + blocks.static_code("odt", [1])
    for index in range(3):
        lines += [f"vvb{index} vb{index}_src 0 0", f"rcode_b{index} vb{index}_src b{index} {blocks.CODE_OHM}"]
    lines += ["vvlfeq lfeq_src 0 0", f"rcode_lfeq lfeq_src lfeq_en {blocks.CODE_OHM}"]
    lines += [
        "",
        "* READ PAD, EQ AND SLICERS",
        "* The slicers sit at static clocks, one evaluating and one precharging, as clk_e and clk_o",
        "* leave them between edges.",
    ]
    lines += blocks.read_receiver(vdd, lfeq="lfeq_en")
    lines += [
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
    ]
    probes = {"supply": "i(vvdd_rx)", "pad": "v(pad)", "core": "v(core)", "vref": "v(vref)",
              "outp": "v(eqp)", "outn": "v(eqn)"}
    netlist_text = Path(setup.netlist).read_text()
    if hierarchical(netlist_text):
        probes.update({f"bias_{index}": device_current(path) for index, path in enumerate(BIAS.values())})
    source = [ctle_net(netlist_text, net) for net in ("sourcep", "sourcen", "gatep", "gaten")]
    for name, vector in probes.items():
        lines += [f"let op_{name} = {vector}", f'echo "op_{name} = $&op_{name}"']
    for code in BOOSTS:
        for lfeq in (0, 1):
            lines += [f"alter vvb{index} = {vdd * bit:g}" for index, bit in enumerate(blocks.bits_of(code, 3))]
            lines += [f"alter vvlfeq = {vdd * lfeq:g}",
                      f"ac {SWEEP}",
                      "let gain_re = real((v(eqp) - v(eqn)) / v(pad))",
                      "let gain_im = imag((v(eqp) - v(eqn)) / v(pad))",
                      f"let swing = (v({source[0]}) - v({source[1]})) / (v({source[2]}) - v({source[3]}))",
                      "let source_re = real(swing)",
                      "let source_im = imag(swing)",
                      f"wrdata {curve_file(code, lfeq)} gain_re gain_im source_re source_im",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(probes)


# MEASURE

def read_curves(folder):
    """{(code, lfeq): (frequency, gain from the pad, CTLE source over gate swing)}."""
    curves = {}
    for code in BOOSTS:
        for lfeq in (0, 1):
            path = Path(folder) / curve_file(code, lfeq)
            data = spice.read_wrdata(path, ["frequency", "gain_re", "gain_im", "source_re", "source_im"])
            frequency = data["frequency"]
            gain = data["gain_re"] + 1j * data["gain_im"]
            source = data["source_re"] + 1j * data["source_im"]
            if frequency[0] > LOW or frequency[-1] < NYQUIST:
                raise MeasureError(f"{path.name} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
            if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(source))) or np.any(gain == 0):
                raise MeasureError(f"{path.name} holds a gain that is zero or not finite")
            curves[code, lfeq] = frequency, gain, source
    return curves


def code_rows(curves):
    """Per code and LFEQ state: gain at 1 MHz and 1 GHz, peak and the fitted CTLE pair."""
    rows = {}
    for (code, lfeq), (frequency, gain, source) in curves.items():
        # One minus the source swing over the gate swing is 1 / (1 + gm Zs/2), which carries the
        # CTLE zero and pole without the afeq loop around the ctle outputs.
        zero, pole = fit_pair(frequency, 1 - source, *PAIR_FIT)
        magnitude = np.abs(gain)
        rows[code, lfeq] = {"low": level(frequency, gain, LOW), "high": level(frequency, gain, NYQUIST),
                            "peak": 20 * np.log10(magnitude.max()), "peak_at": frequency[magnitude.argmax()],
                            "zero": zero, "pole": pole}
    return rows


def lfeq_pairs(curves):
    """LFEQ zero and pole at each code, fitted to the LFEQ-on response over the LFEQ-off one."""
    pairs = {}
    for code in BOOSTS:
        frequency, off, _ = curves[code, 0]
        on_frequency, on, _ = curves[code, 1]
        if on_frequency.shape != frequency.shape or np.any(on_frequency != frequency):
            raise MeasureError(f"the LFEQ runs at code {code} differ in their frequencies")
        pairs[code] = fit_pair(frequency, on / off, *LFEQ_FIT)
    return pairs


def figures(rows):
    """Boost of the lowest and highest code, lowest CTLE zero and highest pole, all with LFEQ off."""
    codes = sorted(code for code, lfeq in rows if lfeq == 0)
    if not codes:
        raise MeasureError("no run with LFEQ off")
    boost = {code: rows[code, 0]["high"] - rows[code, 0]["low"] for code in codes}
    return {"boost_lowest_db": boost[codes[0]], "boost_highest_db": boost[codes[-1]],
            "ctle_zero_ghz": min(rows[code, 0]["zero"] for code in codes) / 1e9,
            "ctle_pole_ghz": max(rows[code, 0]["pole"] for code in codes) / 1e9}


def table(corner, rows, pairs, operating, trim, cpu):
    lines = [f"## {corner}, leg trims {trim[0]} and {trim[1]}", "",
             "| code | LFEQ | gain 1 MHz (dB) | gain 1 GHz (dB) | 1 GHz over 1 MHz (dB) | peak (dB) | "
             "peak at (GHz) | CTLE zero (MHz) | CTLE pole (MHz) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for code in BOOSTS:
        for lfeq in (0, 1):
            row = rows[code, lfeq]
            lines.append(f"| {code} | {'on' if lfeq else 'off'} | {row['low']:.2f} | {row['high']:.2f} | "
                         f"{row['high'] - row['low']:.2f} | {row['peak']:.2f} | {row['peak_at'] / 1e9:.2f} | "
                         f"{row['zero'] / 1e6:.0f} | {row['pole'] / 1e6:.0f} |")
    lines += ["", "| code | LFEQ zero (MHz) | LFEQ pole (MHz) | LFEQ lift (dB) |", "|---|---|---|---|"]
    for code, (zero, pole) in pairs.items():
        lines.append(f"| {code} | {zero / 1e6:.1f} | {pole / 1e6:.1f} | {20 * np.log10(pole / zero):.2f} |")
    lines += ["", "| operating point | value |", "|---|---|",
              f"| eq and slicer supply current | {-operating['supply'] * 1e3:.2f} mA |",
              f"| pad | {operating['pad']:.4f} V |",
              f"| eq input (core) | {operating['core']:.4f} V |",
              f"| vref from the DAC | {operating['vref']:.4f} V |",
              f"| output common mode | {(operating['outp'] + operating['outn']) / 2:.3f} V |",
              f"| output offset | {(operating['outp'] - operating['outn']) * 1e3:.1f} mV |"]
    if "bias_0" in operating:
        lines += [f"| {label} | {abs(operating[f'bias_{index}']) * 1e6:.0f} uA |" for index, label in enumerate(BIAS)]
    else:
        lines += ["", "Tail currents are not listed: the extracted eq renumbers its devices."]
    lines += ["", f"ngspice CPU {cpu:.1f} s.", ""]
    return "\n".join(lines)


def run(setup, trim):
    vdd, vddq = blocks.supplies(setup.corner)
    folder = Path(setup.folder) / "eq_ac"
    folder.mkdir(parents=True, exist_ok=True)
    text, probes = ac_deck(setup, vdd, vddq, trim)
    deck = folder / "eq_ac.sp"
    deck.write_text(text)
    log, cpu = spice.run_with_cpu(deck, folder)
    values = spice.measures(log, [f"op_{name}" for name in probes])
    operating = {name: values[f"op_{name}"] for name in probes}
    curves = read_curves(folder)
    rows = code_rows(curves)
    pairs = lfeq_pairs(curves)
    return rows, pairs, operating, cpu


def main():
    parser = argparse.ArgumentParser(description="Eq gain, CTLE and LFEQ pairs behind the read pad, one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--trim", type=int, nargs=2, metavar=("PU", "PD"),
                        help="leg trim codes in place of ZQ calibration")
    parser.add_argument("--table", help="write the per-code table (markdown) here")
    parser.add_argument("--extracted-eq", help="the eq's extracted netlist in place of its schematic, by hand "
                        "(signoff's own runs always take the extraction)")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    drawn = {}
    if args.extracted_eq:
        problem = extraction_problem(args.extracted_eq)
        if problem:
            print(f"eq_ac: {problem}", file=sys.stderr)
            print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
            return 1
        drawn["eq"] = Path(args.extracted_eq)
    setup = prepare(LEAVES, corner, args.folder or ROOT / "build" / "eq_ac" / corner, drawn=drawn)
    try:
        trim, zq_cpu = zq_cal.trim_codes(setup, Path(setup.folder) / "zq", given=args.trim)
        rows, pairs, operating, cpu = run(setup, trim)
    except (MeasureError, spice.SimulationError, RuntimeError, OSError, ValueError) as error:
        print(f"eq_ac: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        return 1
    found = figures(rows)
    text = table(setup.corner, rows, pairs, operating, trim, cpu)
    if args.table:
        Path(args.table).write_text(text)
    print(text, file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    # one value a code, each judged against the LFEQ band
    for code in BOOSTS:
        print(f"lfeq_zero_mhz = {pairs[code][0] / 1e6:.6g}")
    print(f"pu_trim = {trim[0]}")
    print(f"pd_trim = {trim[1]}")
    print(f"zq_cpu_s = {zq_cpu:.6g}")
    print(f"ngspice_cpu_s = {cpu:.6g}")
    print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
