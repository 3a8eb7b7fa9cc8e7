"""Header and cell netlist for a command bench, under signoff or by hand."""
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import corners

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "dqslice.toml"


@dataclass
class Setup:
    corner: str
    folder: Path
    header: Path
    netlist: Path
    behavioural: list = field(default_factory=list)


def prepare(leaves, corner, folder, behavioural=(), circuits=None, extra=(), drawn=None):
    """Signoff's header and cells when it runs the bench, else the design-time ones.

    By hand, each leaf comes from circuits (or from benches/behavioural when it is
    named in behavioural, or from its extracted netlist when drawn maps it to one),
    and the text of each file in extra is appended.
    """
    corner = os.environ.get("SIGNOFF_CORNER", corner)
    if "SIGNOFF_DIR" in os.environ:
        return Setup(corner, Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.write_header(corner, folder / "header.spice")
    circuits = Path(circuits or ROOT / "circuits")
    parts = []
    for leaf in leaves:
        if leaf in behavioural:
            parts.append((ROOT / "benches" / "behavioural" / f"{leaf}.sp").read_text())
        elif drawn and leaf in drawn:
            parts.append(Path(drawn[leaf]).read_text())
        else:
            parts += [(circuits / name).read_text() for name in schematic_files(leaf)]
    parts += [Path(path).read_text() for path in extra]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return Setup(corner, folder, header, netlist, list(behavioural))


def extraction_problem(extracted, layout=ROOT / "build" / "gds" / "eq.gds"):
    """Why a by-hand extraction cannot stand in for the eq's schematic, or None when it can."""
    extracted = Path(extracted)
    if not extracted.is_file():
        return f"no extracted eq {extracted}: run `make layout` and `signoff extract signoff/dqslice.toml eq`"
    if layout.is_file() and layout.stat().st_mtime > extracted.stat().st_mtime:
        return f"{extracted} is older than {layout}: run `signoff extract signoff/dqslice.toml eq`"
    return None


def schematic_files(leaf):
    """File names of a leaf's schematic: its [[cell]] list in the configuration, else LEAF.sp.

    The drawn eq is one leaf whose schematic holds the stages under it, as signoff reads it.
    """
    configuration = tomllib.loads(CONFIGURATION.read_text())
    for cell in configuration.get("cell", []):
        if cell.get("name") == leaf and cell.get("schematic"):
            listed = cell["schematic"]
            return [Path(path).name for path in ([listed] if isinstance(listed, str) else listed)]
    return [f"{leaf}.sp"]
