"""The byte's clock load on clk_e and clk_o, taken from the slicer and deser8 netlists."""
import re
from pathlib import Path

BYTE_BITS = 8
WIRE_FARAD_PER_BIT = 15e-15          # about 100 um of met3 clock spine across one DQ slice

# leaf and its clock pins, each mapped to the byte clock it takes
LOAD_PINS = (
    ("slicer", {"clk": "clk_e"}),
    ("slicer", {"clk": "clk_o"}),
    ("deser8", {"clk_e": "clk_e", "clk_o": "clk_o"}),
)
RAILS = ("vdd", "vss")
FET = re.compile(r"sky130_fd_pr__([np])fet_\w+$", re.IGNORECASE)
GEOMETRY = ("w", "l", "nf", "ad", "as", "pd", "ps", "m", "mult")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ClockLoadError(ValueError):
    pass


# NETLIST READING

def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ClockLoadError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Every .subckt as name -> (ports, element lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise ClockLoadError(f"subcircuit {current} is not closed before {fields[1]}")
            ports = [field for field in fields[2:] if "=" not in field]
            current = fields[1]
            found[current] = (ports, [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise ClockLoadError(f"subcircuit {current} is not closed")
    return found


def split_instance(line):
    """Nodes, model and parameters of an x line."""
    fields = line.replace(" = ", "=").split()
    plain = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key] = value
    if len(plain) < 2:
        raise ClockLoadError(f"instance without nodes: {line!r}")
    return fields[0], plain[:-1], plain[-1], parameters


def clock_devices(leaves, leaf, pins, path=""):
    """FETs in leaf whose gate is one of pins, as (name, model, type, nodes, parameters, clock, scope).

    Subcircuit instances that take a clock pin are followed. Every geometry value must be a plain
    number, because the load is built outside the leaf and its parameters.
    """
    if leaf not in leaves:
        raise ClockLoadError(f"the netlist holds no subcircuit {leaf}")
    ports, lines = leaves[leaf]
    missing = [pin for pin in list(pins) + list(RAILS) if pin not in ports]
    if missing:
        raise ClockLoadError(f"subcircuit {leaf} has no port {', '.join(missing)}")
    devices = []
    for line in lines:
        if not line.startswith("x"):
            continue
        name, nodes, model, parameters = split_instance(line)
        kind = FET.match(model)
        if kind:
            if len(nodes) != 4:
                raise ClockLoadError(f"{leaf}: {name} has {len(nodes)} terminals")
            if nodes[1] not in pins:
                continue
            for key in GEOMETRY:
                if key in parameters and not NUMBER.match(parameters[key]):
                    raise ClockLoadError(f"{leaf}: {name} has {key}={parameters[key]}, not a number")
            if "w" not in parameters or "l" not in parameters:
                raise ClockLoadError(f"{leaf}: {name} lacks w or l")
            devices.append((path + name, model, kind.group(1), nodes, parameters, pins[nodes[1]], path))
        elif any(node in pins for node in nodes):
            if parameters:
                raise ClockLoadError(f"{leaf}: {name} takes a clock pin into {model} with parameters")
            child_ports = leaves.get(model, ([], []))[0]
            if len(child_ports) != len(nodes):
                raise ClockLoadError(f"{leaf}: {name} does not match the ports of {model}")
            inner = {port: pins[node] for port, node in zip(child_ports, nodes) if node in pins}
            rails = {port: node for port, node in zip(child_ports, nodes) if node in RAILS}
            if set(rails) != set(RAILS) or any(port != node for port, node in rails.items()):
                raise ClockLoadError(f"{leaf}: {name} does not pass vdd and vss straight to {model}")
            devices += clock_devices(leaves, model, inner, path + name + "_")
    return devices


# LOAD

def reset_rails(devices):
    """The rail each non-clock node of the clock devices sits at while the clock is low.

    A clock PMOS conducts while the clock is low and precharges every node it touches to vdd. Any other
    node goes to vss. That is where the slicer's tail node falls once the clock rises, so the tail's whole
    channel charge stays on the clock, the heavier case.
    """
    high = set()
    for _, _, kind, nodes, _, _, scope in devices:
        if kind == "p":
            high.update((scope, node) for node in (nodes[0], nodes[2]))
    return high


def shared_nodes(devices):
    """Nodes that a clock PMOS and a clock NMOS both touch, such as a clock inverter's output.

    Such a node stays a node of the load. Tied to a rail it would put one of the two devices
    straight across the supply whenever the clock turns it on.
    """
    touched = {"p": set(), "n": set()}
    for _, _, kind, nodes, _, _, scope in devices:
        touched[kind].update((scope, node) for node in (nodes[0], nodes[2]) if node not in RAILS)
    return touched["p"] & touched["n"]


def subcircuit(netlist_path, dq_count):
    """SPICE text of byte_clock_load: the clock pins of dq_count DQ bits and the byte's clock wire."""
    if not isinstance(dq_count, int) or not 1 <= dq_count <= BYTE_BITS:
        raise ClockLoadError(f"dq_count must be 1 to {BYTE_BITS}, not {dq_count!r}")
    path = Path(netlist_path)
    if not path.exists():
        raise ClockLoadError(f"netlist {path} does not exist")
    leaves = subcircuits(path.read_text(errors="replace"))

    groups = []
    for leaf, pins in LOAD_PINS:
        devices = clock_devices(leaves, leaf, pins)
        if not devices:
            raise ClockLoadError(f"no device of {leaf} has its gate on {', '.join(pins)}")
        groups.append(devices)

    lines = [".subckt byte_clock_load clk_e clk_o vdd vss"]
    for bit in range(dq_count):
        lines.append(f"* DQ {bit}")
        for group, devices in enumerate(groups):
            high = reset_rails(devices)
            shared = shared_nodes(devices)

            def terminal(node, scope):
                if node in RAILS:
                    return node
                if (scope, node) in shared:
                    return f"n{group}_{scope}{node}_{bit}"
                return "vdd" if (scope, node) in high else "vss"

            for name, model, kind, nodes, parameters, clock, scope in devices:
                drain, _, source, body = (terminal(node, scope) for node in nodes)
                values = " ".join(f"{key}={value}" for key, value in parameters.items())
                lines.append(f"x{group}_{name}_{bit} {drain} {clock} {source} {body} {model} {values}")

    lines.append("* CLOCK WIRE")
    wire = WIRE_FARAD_PER_BIT * BYTE_BITS
    lines.append(f"cwire_clk_e clk_e vss {wire * 1e15:g}f")
    lines.append(f"cwire_clk_o clk_o vss {wire * 1e15:g}f")
    lines.append(".ends byte_clock_load")
    return "\n".join(lines) + "\n"
