import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import corners  # noqa: E402
from dqslice.benchsetup import extraction_problem  # noqa: E402

WORK = ROOT / "build" / "work" / "eq"
EXTRACTED = None             # the eq's extracted netlist in place of its schematic
EQ_LEAVES = ["ctle", "afeq", "ncap"]
LEAVES = EQ_LEAVES + ["slicer", "vref_dac"]
VREF_CODE = 32               # 0.70 VDDQ
VREF_OHM = 2000              # Thevenin stand-in for the DAC
VREF_DECAP = 5.2e-12         # the DAC's own MIM decoupling
PAD_OHM = 24                 # 40 ohm driver against 60 ohm termination
CODE_OHM = 1000              # register output driving a static code
PLAIN_LOAD = 50e-15          # per output, in place of the slicers for the cost run


def header(corner):
    path = ROOT / "build" / "hdr" / f"{corner}.spice"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        corners.write_header(corner, path)
    return path


def use_extraction(path):
    """Simulate the eq's extraction from here on, in a work folder of its own."""
    global EXTRACTED, WORK
    problem = extraction_problem(path)
    if problem:
        raise RuntimeError(problem)
    EXTRACTED = Path(path).resolve()
    WORK = ROOT / "build" / "work" / "eq_extracted"


# DEVICES

def schematic_mosfets(circuits=ROOT / "circuits"):
    """Every MOSFET of the eq's schematic as (label, model, drain, gate, source, BSIM instance).

    The nets carry the flat extraction's names: a stage's own net xctle/sourcep is xctle_sourcep,
    and a stage's port takes the name of the eq's net on it.
    """
    found = []
    for line in (Path(circuits) / "eq.sp").read_text().lower().splitlines():
        parts = line.split("$")[0].split()
        if not parts or not parts[0].startswith("x"):
            continue
        stage, outer, leaf = parts[0], parts[1:-1], parts[-1]
        text = (Path(circuits) / f"{leaf}.sp").read_text().lower().splitlines()
        ports = next(row.split()[2:] for row in text if row.startswith(".subckt"))
        nets = dict(zip(ports, outer))
        for row in text:
            cells = row.split("$")[0].split()
            if len(cells) > 5 and cells[0].startswith("x") and "fet_01v8" in cells[5]:
                drain, gate, source = (nets.get(net, f"{stage}_{net}") for net in cells[1:4])
                found.append((f"{leaf}.{cells[0]}", cells[5], drain, gate, source,
                              f"m.xeq.{stage}.{cells[0]}.m{cells[5]}"))
    return found


def mosfets(circuits=ROOT / "circuits", extracted=None):
    """{label: [BSIM instances]} of every MOSFET of the eq, one instance a device.

    On the extraction a device is found by its model, its gate and its pair of channel nets, and
    each finger is an instance of its own. Shorted dummies are left out. A device found in one
    netlist and not in the other raises, so a check never skips part of the eq.
    """
    listed = schematic_mosfets(circuits)
    extracted = extracted or EXTRACTED
    if extracted is None:
        return {label: [instance] for label, *_, instance in listed}

    # Parallel devices of one size in the schematic are one device in the extraction.
    labels = {}
    for label, model, drain, gate, source, _ in listed:
        labels.setdefault((model, frozenset((drain, source)), gate), []).append(label)
    found = {"/".join(names): [] for names in labels.values()}
    for line in Path(extracted).read_text().lower().splitlines():
        cells = line.split()
        if len(cells) > 5 and cells[0].startswith("x") and "fet_01v8" in cells[5]:
            drain, gate, source = cells[1:4]
            if drain == source:
                continue
            names = labels.get((cells[5], frozenset((drain, source)), gate))
            if not names:
                raise ValueError(f"{cells[0]} of {Path(extracted).name} ({cells[5]}, gate {gate}) "
                                 "matches no device of the schematic")
            found["/".join(names)].append(f"m.xeq.{cells[0]}.m{cells[5]}")
    missing = [label for label, instances in found.items() if not instances]
    if missing:
        raise ValueError(f"{Path(extracted).name} holds no device for {', '.join(missing)}")
    return found


def supply(corner):
    text = header(corner).read_text()
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", text, re.M).group(1))
    found = re.search(r"^\.param vddq=([0-9.]+)", text, re.M)
    return vdd, float(found.group(1)) if found else vdd


def code_bits(code, width=3):
    return [(code >> bit) & 1 for bit in range(width)]


def deck(corner, title, body, control, vref="dac", slicers=True):
    """Eq on its own supply with the pad source, the vref DAC at code 32 and both slicers.

    With vref="source" a source named vladder behind VREF_OHM and VREF_DECAP stands in for the
    DAC. The DC sweep of vref needs it, since the DAC only moves by code, and the
    transients use it because the DAC alone costs over ten times the eq's CPU time.
    """
    vdd, vddq = supply(corner)
    if EXTRACTED is None:
        files = [ROOT / "circuits" / f"{name}.sp" for name in LEAVES + ["eq"]]
    else:
        files = [ROOT / "circuits" / f"{name}.sp" for name in LEAVES if name not in EQ_LEAVES] + [EXTRACTED]
    includes = "\n".join(f".include {path}" for path in files)
    if vref == "dac":
        reference = "\n".join(
            [f"vdac{bit} dac{bit}drv 0 {value * vdd}\nrdac{bit} dac{bit}drv dac{bit} {CODE_OHM}"
             for bit, value in enumerate(code_bits(VREF_CODE, 6))]
            + ["xvref dac0 dac1 dac2 dac3 dac4 dac5 vref vddq 0 vref_dac"])
    else:
        reference = (f"vladder ladder 0 {0.7 * vddq:.4f}\nrladder ladder vref {VREF_OHM}\n"
                     f"cladder vref 0 {VREF_DECAP}")
    if slicers:
        load = "\n".join([
            "* One slicer evaluates and the other precharges, as clk_e and clk_o leave them in the lane.",
            f"vclock_e clk_e 0 {vdd}",
            "vclock_o clk_o 0 0",
            "xslice_e outp outn clk_e de den vdd 0 slicer",
            "xslice_o outp outn clk_o do don vdd 0 slicer",
        ])
    else:
        load = f"cloadp outp 0 {PLAIN_LOAD}\ncloadn outn 0 {PLAIN_LOAD}"
    return f"""* {title}
.include {header(corner)}
{includes}
.option num_threads=1

* SUPPLIES
vsupply vdd 0 {vdd}
vsupplyeq vddeq 0 {vdd}
vsupplyq vddq 0 {vddq}

* VREF
{reference}

* CODES
vb0 b0drv 0 0
vb1 b1drv 0 0
vb2 b2drv 0 0
vlfeq lfeqdrv 0 0
rb0 b0drv b0 {CODE_OHM}
rb1 b1drv b1 {CODE_OHM}
rb2 b2drv b2 {CODE_OHM}
rlfeq lfeqdrv lfeq_en {CODE_OHM}

* LOAD
{load}

* PAD
{body}

xeq in vref outp outn b0 b1 b2 lfeq_en vddeq 0 eq

.control
set num_threads=1
{control}
.endc
.end
"""


def set_codes(code, lfeq, vdd):
    lines = [f"alter vb{bit} = {value * vdd}" for bit, value in enumerate(code_bits(code))]
    lines.append(f"alter vlfeq = {lfeq * vdd}")
    return "\n".join(lines)


def run(name, text):
    """Run one deck in batch and return its stdout and the CPU seconds of the ngspice process."""
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=WORK, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = result.stdout + result.stderr
    (WORK / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|Fatal", log, re.M):
        raise RuntimeError(f"ngspice failed on {path}, see {WORK / (name + '.log')}")
    return result.stdout, cpu


def printed(stdout, name):
    """Last value of `name = x` printed by ngspice. A missing value raises."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", stdout, re.M)
    if not found:
        raise ValueError(f"{name} missing from ngspice output")
    return float(found[-1])


def table(path, columns):
    """Columns of a wrdata file, scale first. wrdata repeats the scale before every vector."""
    data = np.loadtxt(path)
    if data.ndim == 1:
        data = data[None, :]
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]
