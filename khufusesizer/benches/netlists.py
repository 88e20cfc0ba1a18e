# Netlist flattening

import re

from ..kit import spice_number
from .runner import BenchError

# Elements that a flattened cell may hold, with their count of nodes; X takes all positional tokens but its model
NODE_COUNTS = {"r": 2, "c": 2}
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
GROUND = {"0", "gnd"}


def statements(text):
    """Lines of a netlist with comments dropped and continuation lines joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise BenchError("netlist", f"line {number}: a continuation line opens the netlist")
            joined[-1][1] += " " + line.lstrip()[1:].strip()
            continue
        joined.append([number, line.strip()])
    return [(number, line) for number, line in joined]


def subcircuits(text, source):
    """{name: (ports, [(line number, statement)])} of every subcircuit in a netlist, names in lower case."""
    found = {}
    current = None
    for number, line in statements(text):
        opening = SUBCKT.match(line)
        if opening:
            if current is not None:
                raise BenchError(source, f"line {number}: .subckt {opening.group(1)} opens inside {current}")
            current = opening.group(1).lower()
            ports = [token for token in opening.group(2).split() if "=" not in token]
            if current in found:
                raise BenchError(source, f"line {number}: subcircuit {opening.group(1)} is defined twice")
            found[current] = (ports, [])
        elif ENDS.match(line):
            if current is None:
                raise BenchError(source, f"line {number}: .ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append((number, line))
    if current is not None:
        raise BenchError(source, f"subcircuit {current} has no .ends")
    return found


def flatten(text, top, source):
    """The ports of a subcircuit and its elements with every own subcircuit expanded, nets named parent_net."""
    found = subcircuits(text, source)
    if top.lower() not in found:
        raise BenchError(source, f"holds no subcircuit {top}")
    ports, _ = found[top.lower()]
    lines = []
    _expand(found, top.lower(), {port: port for port in ports}, "", lines, source, [])
    return ports, lines


def _expand(found, name, nets, prefix, lines, source, path):
    ports, body = found[name]
    if name in path:
        raise BenchError(source, f"subcircuit {name} instantiates itself")

    def net(node):
        if node in nets:
            return nets[node]
        return node if node.lower() in GROUND else f"{prefix}{node}"

    for number, line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            model, nodes = positional[-1], positional[:-1]
            if model.lower() in found:
                child_ports = found[model.lower()][0]
                if len(nodes) != len(child_ports):
                    raise BenchError(source, f"line {number}: {tokens[0]} gives {len(nodes)} nodes to {model}, "
                                             f"which has {len(child_ports)} ports")
                if len(positional) != len(tokens) - 1:
                    raise BenchError(source, f"line {number}: {tokens[0]} gives parameters to the own "
                                             f"subcircuit {model}")
                child = {port: net(node) for port, node in zip(child_ports, nodes)}
                _expand(found, model.lower(), child, f"{prefix}{tokens[0]}_", lines, source, path + [name])
                continue
            count = len(nodes)
        elif kind in NODE_COUNTS:
            count = NODE_COUNTS[kind]
        else:
            raise BenchError(source, f"line {number}: element {tokens[0]} is of a kind that the benches do not "
                                     "flatten (X, R and C)")
        mapped = [net(node) for node in tokens[1:1 + count]]
        element = tokens[0][0] + prefix + tokens[0][1:] if prefix else tokens[0]
        lines.append(" ".join([element, *mapped, *tokens[1 + count:]]))


# Geometry parameters that add up when parallel fingers become one device
ADDED = ("w", "ad", "as", "pd", "ps")


def merge_parallel(lines):
    """Flat elements with every set of kit MOS instances that share model, nodes and other parameters merged.

    Magic writes each finger of a device as an instance of its own. Parallel fingers of one width become one
    instance with their widths, areas and perimeters added and ng counting the fingers, which the kit's models
    take as one device of that many fingers. A finger that Magic wrote with drain and source exchanged joins the
    others.
    """
    groups = {}
    merged = []
    for line in lines:
        tokens = line.split()
        positional = [token for token in tokens[1:] if "=" not in token]
        if tokens[0][0].lower() != "x" or not positional[-1].lower().startswith("sg13_"):
            merged.append(line)
            continue
        values = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        if len(positional) != 5 or not all(name in values for name in ("w", "l")):
            merged.append(line)
            continue

        # Turn each finger to one orientation, since the kit's MOS models are symmetric in drain and source
        if positional[2].lower() < positional[0].lower():
            positional = [positional[2], positional[1], positional[0], *positional[3:]]
            for drain, source in (("ad", "as"), ("pd", "ps")):
                if drain in values or source in values:
                    values[drain], values[source] = values.get(source, "0"), values.get(drain, "0")
        finger = spice_number(values["w"]) / int(float(values.get("ng", "1")))
        key = (tuple(node.lower() for node in positional), f"{finger:.6g}",
               tuple(sorted((name, value) for name, value in values.items() if name not in ADDED + ("ng",))))
        if key in groups:
            groups[key][1].append(values)
            continue
        groups[key] = [tokens[0], [values], positional]
        merged.append(key)
    return [_merged(*groups[item]) if isinstance(item, tuple) else item for item in merged]


def _merged(name, fingers, positional):
    if len(fingers) == 1:
        values = fingers[0]
    else:
        values = dict(fingers[0])
        for parameter in ADDED:
            if parameter in values:
                values[parameter] = _si(sum(spice_number(finger[parameter]) for finger in fingers))
        values["ng"] = str(sum(int(float(finger.get("ng", "1"))) for finger in fingers))
    return " ".join([name, *positional, *(f"{parameter}={value}" for parameter, value in values.items())])


def _si(value):
    return f"{value:.6g}"
