#!/usr/bin/env python3
import argparse
import sys

import eq_common as common
from dqslice import spice

KICK = 0.25                  # differential kick on the eq outputs, V
MIDDLE_KICK = 0.3            # and on the ctle outputs
SETTLED = 0.005              # allowed distance from the operating point at the end, V
STOP = 100e-9


def pad(vddq):
    return f"vpad padsrc 0 {0.7 * vddq:.4f}\nrpad padsrc in {common.PAD_OHM}"


def impedance(corner, lfeq):
    vdd, vddq = common.supply(corner)
    body = "\n".join([
        pad(vddq),
        "iprobediff outn outp dc 0 ac 1",
        "iprobecmp 0 outp dc 0 ac 0",
        "iprobecmn 0 outn dc 0 ac 0",
    ])
    lines = []
    for code in range(8):
        lines += [
            common.set_codes(code, lfeq, vdd),
            "alter @iprobediff[acmag] = 1",
            "alter @iprobecmp[acmag] = 0",
            "alter @iprobecmn[acmag] = 0",
            "ac dec 40 1e3 2e10",
            "let zdiff = v(outp) - v(outn)",
            f"wrdata zdiff_{corner}_{lfeq}_{code}.txt real(zdiff)",
            "alter @iprobediff[acmag] = 0",
            "alter @iprobecmp[acmag] = 0.5",
            "alter @iprobecmn[acmag] = 0.5",
            "ac dec 40 1e3 2e10",
            "let zcm = (v(outp) + v(outn)) / 2",
            f"wrdata zcm_{corner}_{lfeq}_{code}.txt real(zcm)",
        ]
    name = f"zout_{corner}_{lfeq}"
    common.run(name, common.deck(corner, name, body, "\n".join(lines)))
    rows = []
    for code in range(8):
        frequency, zdiff = common.table(common.WORK / f"zdiff_{corner}_{lfeq}_{code}.txt", 1)
        _, zcm = common.table(common.WORK / f"zcm_{corner}_{lfeq}_{code}.txt", 1)
        rows.append((code, zdiff.min(), frequency[zdiff.argmin()], zdiff[0], zcm.min(),
                     frequency[zcm.argmin()]))
    return rows


def load_ratio(corner):
    """gm of the ncap pair over the afeq load conductance, both from the corner's own devices.

    The load resistors are copied from the schematic, whose sizes LVS holds to the drawn ones, and
    on the extraction the gm is the sum over the fingers of xcrossp.
    """
    vdd, vddq = common.supply(corner)
    lines = (common.ROOT / "circuits" / "afeq.sp").read_text().splitlines()
    copies = []
    for index, label in enumerate(("xloadupp", "xloaddnp")):
        parts = next(line for line in lines if line.startswith(label + " ")).split("$")[0].split()
        copies.append(f"vtest{index} test{index} 0 1\n{parts[0]}copy test{index} 0 0 {' '.join(parts[4:])}")
    gm = [f"@{instance}[gm]" for instance in common.mosfets()["ncap.xcrossp"]]
    name = f"ratio_{corner}"
    stdout, _ = common.run(name, common.deck(corner, name, pad(vddq) + "\n" + "\n".join(copies),
                                             f"op\nprint {' '.join(gm)} i(vtest0) i(vtest1)"))
    conductance = abs(common.printed(stdout, "i(vtest0)")) + abs(common.printed(stdout, "i(vtest1)"))
    return sum(common.printed(stdout, vector) for vector in gm), conductance


def startup(corner, code, lfeq, sign):
    vdd, vddq = common.supply(corner)
    name = f"startup_{corner}_{code}_{lfeq}_{'p' if sign > 0 else 'n'}"
    control = "\n".join([
        common.set_codes(code, lfeq, vdd),
        "op",
        "print v(outp) v(outn)",
        f"tran 20p {STOP}",
        f"wrdata {name}.txt v(outp) v(outn)",
    ])

    # The kick is held as initial conditions and released at time zero, so the cross-coupled
    # pair starts as far from balance as a full-swing input leaves it.
    initial = "\n".join([
        f".ic v(outp)={1.2 + sign * KICK / 2:.3f} v(outn)={1.2 - sign * KICK / 2:.3f}",
        f".ic v(xeq.midp)={1.45 + sign * MIDDLE_KICK / 2:.3f} v(xeq.midn)={1.45 - sign * MIDDLE_KICK / 2:.3f}",
    ])
    stdout, _ = common.run(name, common.deck(corner, name, pad(vddq) + "\n" + initial, control,
                                             vref="source"))
    _, outp, outn = common.table(common.WORK / f"{name}.txt", 2)
    balanced = common.printed(stdout, "v(outp)") - common.printed(stdout, "v(outn)")
    difference = outp - outn
    return difference[0], difference[-1], balanced


def report(corner):
    failed = False

    for lfeq in (0, 1):
        print(f"## Output impedance, {corner}, LFEQ {'on' if lfeq else 'off'}")
        print()
        print("| code | min Re Zdiff (ohm) | at (Hz) | Re Zdiff at 1 kHz (ohm) | min Re Zcm (ohm) | at (Hz) |")
        print("|---|---|---|---|---|---|")
        for code, zmin, fmin, zlow, cmin, cfmin in impedance(corner, lfeq):
            print(f"| {code} | {zmin:.1f} | {fmin:.3g} | {zlow:.1f} | {cmin:.1f} | {cfmin:.3g} |")
            failed |= zmin <= 0 or cmin <= 0
        print()

    transconductance, conductance = load_ratio(corner)
    print(f"## ncap against the afeq load, {corner}")
    print()
    print("| ncap gm (mS) | afeq load conductance a side (mS) | ratio |")
    print("|---|---|---|")
    print(f"| {transconductance * 1e3:.3f} | {conductance * 1e3:.3f} | {transconductance / conductance:.2f} |")
    print()
    failed |= transconductance >= conductance

    print(f"## Start-up from a {KICK * 1e3:.0f} mV kick, {corner}")
    print()
    print("| code | LFEQ | kick | outp - outn at 0 (mV) | at 100 ns (mV) | operating point (mV) |")
    print("|---|---|---|---|---|---|")
    for code in (0, 7):
        for lfeq in (0, 1):
            for sign in (1, -1):
                start, final, balanced = startup(corner, code, lfeq, sign)
                print(f"| {code} | {'on' if lfeq else 'off'} | {'+' if sign > 0 else '-'} | "
                      f"{start * 1e3:.0f} | {final * 1e3:.1f} | {balanced * 1e3:.1f} |")
                failed |= abs(final - balanced) > SETTLED
    print()
    return failed


def main():
    parser = argparse.ArgumentParser(description="Eq output impedance and start-up (R10)")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--extracted-eq", help="the eq's extracted netlist in place of its schematic")
    args = parser.parse_args()
    try:
        if args.extracted_eq:
            common.use_extraction(args.extracted_eq)
        failed = report(args.corner)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"eq_stability: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
        return 2
    print(f"RESULT eq_stability {args.corner} {'FAIL' if failed else 'PASS'} "
          f"({'extracted' if common.EXTRACTED else 'schematic'} eq)")
    print(f"cpu_s = {spice.process_cpu_seconds():.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
