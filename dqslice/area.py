import ast
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from .clockload import logical_lines

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_\d$")
DIODE = re.compile(r"sky130_fd_pr__diode_\w+$")
KIT = re.compile(r"sky130_fd_pr__\w+$")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(ValueError):
    pass


@dataclass
class Area:
    """Summed device areas in um^2."""
    gate: float = 0.0          # W * L of every MOS device
    diffusion: float = 0.0     # ad + as
    resistor: float = 0.0      # poly body, width * length
    mim: float = 0.0
    diode: float = 0.0
    devices: float = 0

    @property
    def total(self):
        return self.gate + self.diffusion + self.resistor + self.mim + self.diode

    def add(self, other, count=1):
        for name in ("gate", "diffusion", "resistor", "mim", "diode", "devices"):
            setattr(self, name, getattr(self, name) + count * getattr(other, name))
        return self


@dataclass
class Subcircuit:
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)


# NETLISTS

def subcircuits(paths):
    """Every .subckt of the files, with its default parameters."""
    found = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            fields = line.replace(" = ", "=").split()
            if fields[0] == ".subckt":
                name = fields[1]
                if name in found:
                    raise AreaError(f"subcircuit {name} is defined twice")
                defaults = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
                current = found[name] = Subcircuit([f for f in fields[2:] if "=" not in f], defaults)
            elif fields[0] == ".ends":
                current = None
            elif current is not None:
                current.lines.append(fields)
    return found


def evaluate(text, scope):
    """A number, or a {expression} of numbers and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise AreaError(f"cannot read the value {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in scope:
            return evaluate(scope[node.id], {})
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise AreaError(f"cannot read the value {text!r}")

    return value(tree)


# AREA

def device_area(model, parameters, where):
    def number(name, default=None):
        if name not in parameters:
            if default is None:
                raise AreaError(f"{where}: {model} has no {name}")
            return default
        return parameters[name]

    count = number("m", 1.0) * number("mult", 1.0)
    area = Area(devices=1)
    if FET.match(model):
        width, length = number("w"), number("l")
        area.gate = width * length
        area.diffusion = number("ad") + number("as")
    elif RESISTOR.match(model):
        whole, fraction = RESISTOR.match(model).groups()
        area.resistor = float(f"{whole}.{fraction}") * number("l")
    elif MIM.match(model):
        area.mim = number("w") * number("l")
    elif DIODE.match(model):
        area.diode = number("area")
    else:
        raise AreaError(f"{where}: no area rule for {model}")
    return Area().add(area, count)


def cell_area(cells, name, scope=None, where=""):
    """Device area of subcircuit name and everything under it."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    cell = cells[name]
    scope = dict(cell.defaults, **(scope or {}))
    total = Area()
    for fields in cell.lines:
        if not fields[0].startswith("x"):
            continue
        plain = [item for item in fields[1:] if "=" not in item]
        given = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
        model = plain[-1]
        place = f"{where}{name}.{fields[0]}"
        if KIT.match(model):
            values = {key: evaluate(value, scope) for key, value in given.items()}
            total.add(device_area(model, values, place))
        else:
            inner = {key: str(evaluate(value, scope)) for key, value in given.items()}
            total.add(cell_area(cells, model, inner, place + "."))
    return total


def instance_counts(cells, name, counts=None, factor=1):
    """How many times each subcircuit appears under name, name itself included."""
    counts = {} if counts is None else counts
    counts[name] = counts.get(name, 0) + factor
    for fields in cells[name].lines:
        if fields[0].startswith("x"):
            model = [item for item in fields[1:] if "=" not in item][-1]
            if not KIT.match(model):
                instance_counts(cells, model, counts, factor)
    return counts


def netlist_cells(folder=CIRCUITS):
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise AreaError(f"no netlists under {folder}")
    return subcircuits(paths)
