"""Corner headers for design-time decks.

Signoff writes its own header for every run it makes. Sizing scripts and review
runs that are not signoff benches take the same corners from the locked limits
and load the kit in the same way, so their numbers agree with signoff's. The
crossed corners are review runs only and never enter the limits.
"""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dqslice.limits.toml"

RESCAP = {"nom": "typical", "low": "low", "high": "high"}
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

# Crossings that the supply and temperature ranges allow, with the passives set apart from the
# transistors. VDDQ follows VDD.
CROSSED = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high",
     "params": {"vddq": 1.71}},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low",
     "params": {"vddq": 1.71}},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high",
     "params": {"vddq": 1.89}},
    {"name": "ss_rc_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low",
     "params": {"vddq": 1.71}},
]


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def supplies(name):
    """VDD and VDDQ of a corner, VDDQ at VDD where the corner does not set it."""
    corner = corners()[name]
    return corner["vdd"], corner.get("params", {}).get("vddq", corner["vdd"])


def crossed():
    return {corner["name"]: corner for corner in CROSSED}


def every():
    """The locked corners and then the crossed ones."""
    return {**corners(), **crossed()}


def header(name):
    corner = every()[name]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    passive = corner.get("res", "nom")
    rescap = f"res_{RESCAP[passive]}__cap_{RESCAP[corner.get('cap', 'nom')]}"
    lines = [f"* {name}"]
    for switch in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                   "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {switch}")
    lines.append(f".include {pdk}/continuous/parameters_fet_{process}.spice")
    lines.append(f".include {pdk}/continuous/parameters_res_{passive}.spice")
    lines.append(f".include {pdk}/continuous/parameters_cap_{corner.get('cap', 'nom')}.spice")
    for part in MODEL_FILES:
        lines.append(f".include {pdk}/continuous/models_{part}.spice")
    lines.append(f".include {pdk}/corners/{process}.spice")
    lines.append(f".include {pdk}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {pdk}/rescap/{rescap}.spice")
    lines.append(f".include {pdk}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def write_header(name, path):
    Path(path).write_text(header(name))
    return Path(path)


if __name__ == "__main__":
    import sys
    sys.stdout.write(header(sys.argv[1]))
